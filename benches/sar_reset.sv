// ============================================================================
// sar_reset.sv    reset test of the SAR logic in Icarus
// ============================================================================
`timescale 1ns / 1ps

module sar_reset;

  `include "row_timing.svh"

  localparam int OUTPUTS  = 34;
  localparam int REPORTED = 20;

  // ------------------------------------------------------------- device under test
  logic       clk   = 1'b0;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [3:0] trim;

  logic       sel, rst, clamp, az_sh, xfer, hold, az, rel0, rel1, rel2, latch, valid;
  logic [3:0] code, trim_q, dout;
  logic [4:0] step_p, step_n;

  sar dut (.*);

  // ------------------------------------------------------------- clock
  // The clock stays low through the first part of the reset, so the
  // outputs are read before any edge has reached a register.
  bit clock_on = 1'b0;

  always begin
    wait (clock_on);
    #(CLOCK_NS / 2) clk = 1'b1;
    #(CLOCK_NS / 2) clk = 1'b0;
  end

  // ------------------------------------------------------------- comparator
  // Unknown until its first strobe, then a known pattern of decisions.
  int decisions = 0;

  always @(posedge latch) begin
    #8;
    decisions = decisions + 1;
    cmp = (decisions * 5) % 3 == 1;
  end

  // ------------------------------------------------------------- unknown outputs
  bit seen_unknown[OUTPUTS];
  int reported = 0;
  bit checking = 1'b0;

  `include "sar_outputs.svh"

  task automatic check(input string where);
    logic [OUTPUTS-1:0] seen;
    seen = {sel, rst, clamp, az_sh, xfer, hold, az, rel0, rel1, rel2, latch, code, trim_q, dout, valid,
            step_p, step_n};
    for (int position = 0; position < OUTPUTS; position++) begin
      if (seen[position] === 1'bx || seen[position] === 1'bz) begin
        if (!seen_unknown[position] && reported < REPORTED) begin
          $display("%t %s: %s is %b", $time, where, output_name(position), seen[position]);
          reported = reported + 1;
        end
        seen_unknown[position] = 1'b1;
      end
    end
  endtask

  // Every quarter cycle once the reset has been asserted
  always begin
    #(CLOCK_NS / 4);
    if (checking) check("sampled");
  end

  // ------------------------------------------------------------- sequence
  int count;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    start = 1'bx;
    cmp   = 1'bx;
    trim  = 4'bx;
    rst_n = 1'bx;
    #1;

    // reset with the clock stopped and the inputs unknown
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check("reset, clock stopped");
    #(2 * CLOCK_NS);

    // reset with the clock running
    clock_on = 1'b1;
    #(3 * CLOCK_NS);
    start = 1'b0;
    trim  = 4'd5;
    @(negedge clk);
    #(CLOCK_NS / 5);
    rst_n = 1'b1;

    // idle, then rows back to back
    repeat (3) @(posedge clk);
    start = 1'b1;
    repeat (3 * ROW_CYCLES) @(posedge clk);

    // reset during a strobe, then one more row
    @(posedge latch);
    #2;
    rst_n = 1'b0;
    #1;
    check("reset during a strobe");
    repeat (2) @(posedge clk);
    #(CLOCK_NS / 5);
    rst_n = 1'b1;
    repeat (2 * ROW_CYCLES) @(posedge clk);
    #(CLOCK_NS / 2);

    count = 0;
    foreach (seen_unknown[position]) if (seen_unknown[position]) count = count + 1;
    $display("decisions = %0d", decisions);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
