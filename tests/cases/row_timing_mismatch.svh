// row timing whose row length disagrees with its cycles
localparam int       CLOCK_NS         = 100;
localparam int       ROW_CYCLES       = 16;
localparam int       ROW_NS           = 1500;
