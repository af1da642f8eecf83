// row timing with a value that is not a number
localparam int       CLOCK_NS         = 100;
localparam int       ROW_CYCLES       = 16;
localparam int       ROW_NS           = sixteen_hundred;
