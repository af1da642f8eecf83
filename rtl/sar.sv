// ============================================================================
// sar.sv    row sequencer and 4-bit successive approximation
// ============================================================================
module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [3:0] trim,
    // pixel
    output logic       sel,
    output logic       rst,
    output logic       clamp,
    // sample-and-hold
    output logic       az_sh,
    output logic       xfer,
    output logic       hold,
    // comparator
    output logic       az,
    output logic       rel0,
    output logic       rel1,
    output logic       rel2,
    output logic       latch,
    output logic [4:0] step_p,
    output logic [4:0] step_n,
    // dac
    output logic [3:0] code,
    output logic [3:0] trim_q,
    // result
    output logic [3:0] dout,
    output logic       valid
);

  `include "row_timing.svh"

  // ------------------------------------------------------------- cycle count
  localparam logic [3:0] LAST = 4'(ROW_CYCLES - 1);

  logic [3:0] cycle;
  logic       running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= LAST;
      running <= 1'b0;
    end else if (cycle == LAST) begin
      running <= start;
      cycle   <= start ? 4'd0 : LAST;
    end else begin
      cycle <= cycle + 4'd1;
    end
  end

  // ------------------------------------------------------------- rising-edge phases
  function automatic logic in_range(input logic [3:0] value, input logic [3:0] first, input logic [3:0] last);
    return value >= first && value <= last;
  endfunction

  logic [3:0] next_cycle;
  logic       next_running;
  assign next_running = (cycle == LAST) ? start : running;
  assign next_cycle   = (cycle == LAST) ? (start ? 4'd0 : LAST) : cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel    <= 1'b0;
      rst    <= 1'b0;
      clamp  <= 1'b0;
      az_sh  <= 1'b0;
      xfer   <= 1'b0;
      hold   <= 1'b0;
      rel0   <= 1'b0;
      rel2   <= 1'b0;
      trim_q <= 4'd8;
    end else begin
      sel   <= next_running && in_range(next_cycle, SEL_FIRST, SEL_LAST);
      rst   <= next_running && next_cycle == RST_CYCLE;
      clamp <= next_running && in_range(next_cycle, CLAMP_FIRST, CLAMP_LAST);
      az_sh <= next_running && in_range(next_cycle, AZ_SH_FIRST, AZ_SH_LAST);
      xfer  <= next_running && in_range(next_cycle, XFER_FIRST, XFER_LAST);
      hold  <= next_running && in_range(next_cycle, HOLD_FIRST, HOLD_LAST);
      rel0  <= next_running && in_range(next_cycle, RELEASE_FIRST, RELEASE_LAST);
      rel2  <= next_running && in_range(next_cycle, RELEASE2_FIRST, RELEASE_LAST);
      if (next_cycle == 4'd0) trim_q <= trim;
    end
  end

  // ------------------------------------------------------------- falling-edge phases
  // The A2-input clamps open half a cycle after the clamps before them, so
  // each release is stored by the next stage. The INN capacitor leaves VSH
  // only after the latch's offset has been searched.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rel1 <= 1'b0;
      az   <= 1'b1;
    end else begin
      rel1 <= running && in_range(cycle, RELEASE_FIRST, RELEASE_LAST);
      az   <= !(running && in_range(cycle, INPUT_FIRST, RELEASE_LAST));
    end
  end

  // ------------------------------------------------------------- latch strobe
  // Strobe on the low half of the offset and search cycles. The enable is held
  // in a latch that is open while the clock is high, so the strobe cannot
  // glitch. The latch has no reset, so RUNNING also gates the strobe: it ends
  // a strobe at once on reset and keeps the output known before the clock
  // first rises.
  logic strobe_window;
  logic strobe_enable;

  assign strobe_window = running && (in_range(cycle, OFFSET_FIRST, OFFSET_LAST) ||
                                     in_range(cycle, SEARCH_FIRST, SEARCH_LAST));

  always_latch begin
    if (clk) strobe_enable = strobe_window;
  end

  assign latch = strobe_enable & running & ~clk;

  // ------------------------------------------------------------- latch offset search
  // With the input still at zero, each decision lifts the latch input that
  // lost, in steps of 8, 4, 2, 1 and 1 units. The lines fall while the
  // latch-input clamps are closed.
  logic [2:0] step_index;

  assign step_index = 3'(OFFSET_LAST - cycle);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_p <= 5'd0;
      step_n <= 5'd0;
    end else if (next_cycle == 4'd0 || !next_running) begin
      step_p <= 5'd0;
      step_n <= 5'd0;
    end else if (running && in_range(cycle, OFFSET_FIRST, OFFSET_LAST)) begin
      if (cmp) step_n[step_index] <= 1'b1;
      else     step_p[step_index] <= 1'b1;
    end
  end

  // ------------------------------------------------------------- search
  logic [3:0] trial;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 4'd0;
      trial <= 4'd0;
      dout  <= 4'd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (running && cycle == HOLD_FIRST) begin
        code  <= 4'b1000;
        trial <= 4'b1000;
      end else if (running && in_range(cycle, SEARCH_FIRST, SEARCH_LAST)) begin
        if (trial == 4'b0001) begin
          dout  <= cmp ? code : code & ~trial;
          valid <= 1'b1;
          code  <= 4'd0;
          trial <= 4'd0;
        end else begin
          code  <= (cmp ? code : code & ~trial) | (trial >> 1);
          trial <= trial >> 1;
        end
      end
    end
  end

endmodule
