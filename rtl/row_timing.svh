// ============================================================================
// row_timing.svh    row timing of the column
// ============================================================================
// The logic includes this file. The decks include build/row_timing.sp and
// the scripts read the values through benches/row_timing.py, which writes
// that deck include.

// ------------------------------------------------------------- clock and rows
localparam int       CLOCK_NS         = 100;
localparam int       FIRST_EDGE_NS    = 50;
localparam int       RESET_RELEASE_NS = 120;
localparam int       FIRST_ROW_NS     = 150;
localparam int       ROW_CYCLES       = 16;
localparam int       ROW_NS           = 1600;

// ------------------------------------------------------------- phases, first and last cycle
localparam logic [3:0] SEL_FIRST      = 4'd0;
localparam logic [3:0] SEL_LAST       = 4'd5;
localparam logic [3:0] RST_CYCLE      = 4'd2;
localparam logic [3:0] CLAMP_FIRST    = 4'd2;
localparam logic [3:0] CLAMP_LAST     = 4'd5;
localparam logic [3:0] AZ_SH_FIRST    = 4'd0;
localparam logic [3:0] AZ_SH_LAST     = 4'd1;
localparam logic [3:0] XFER_FIRST     = 4'd2;
localparam logic [3:0] XFER_LAST      = 4'd3;
localparam logic [3:0] HOLD_FIRST     = 4'd4;
localparam logic [3:0] HOLD_LAST      = 4'd15;
localparam logic [3:0] RELEASE_FIRST  = 4'd4;
localparam logic [3:0] RELEASE2_FIRST = 4'd5;
localparam logic [3:0] OFFSET_FIRST   = 4'd5;
localparam logic [3:0] OFFSET_LAST    = 4'd9;
localparam logic [3:0] INPUT_FIRST    = 4'd10;
localparam logic [3:0] RELEASE_LAST   = 4'd14;
localparam logic [3:0] SEARCH_FIRST   = 4'd11;
localparam logic [3:0] SEARCH_LAST    = 4'd14;

// ------------------------------------------------------------- bench events, ns into a row
// Charge arrives in cycle 10 and leaves while the next row's reset holds
// DIODE. A code is read after VALID, VSH in hold after the transfer.
localparam int       INJECT_NS        = 1000;
localparam int       RETURN_NS        = 240;
localparam int       READ_NS          = 1560;
localparam int       HOLD_NS          = 540;
