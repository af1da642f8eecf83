// ============================================================================
// sar_view.sv    SAR logic in Icarus on the view bench's inputs
// ============================================================================
`timescale 1ns / 1ps

module sar_view;

  `include "row_timing.svh"

  // ------------------------------------------------------------- device under test
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [3:0] trim;

  logic       sel, rst, clamp, az_sh, xfer, hold, az, rel0, rel1, rel2, latch, valid;
  logic [3:0] code, trim_q, dout;
  logic [4:0] step_p, step_n;

  sar dut (.*);

  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2);
      clk = 1'b0;
      #(CLOCK_NS / 2);
    end
  end

  // ------------------------------------------------------------- inputs
  // Each line of the events file holds a time in ns and the inputs from then on.
  string events_path;
  int    stop_ns;
  int    events;
  int    at_ns;
  int    read_count;
  logic  next_rst_n, next_start, next_cmp;
  logic [3:0] next_trim;

  initial begin
    if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("stop_ns=%d", stop_ns)) begin
      $display("error: +events=FILE and +stop_ns=N are required");
      $finish;
    end
    events = $fopen(events_path, "r");
    if (events == 0) begin
      $display("error: cannot open %s", events_path);
      $finish;
    end
    while (!$feof(events)) begin
      read_count = $fscanf(events, "%d %b %b %b %b\n", at_ns, next_rst_n, next_start, next_cmp, next_trim);
      if (read_count != 5) begin
        $display("error: unread line in %s", events_path);
        $finish;
      end
      if (at_ns < $time) begin
        $display("error: events out of order at %0d ns", at_ns);
        $finish;
      end
      #(at_ns - $time);
      {rst_n, start, cmp, trim} = {next_rst_n, next_start, next_cmp, next_trim};
    end
    $fclose(events);
  end

  // ------------------------------------------------------------- outputs
  // A quarter cycle after each clock edge, in the bit order of sar_outputs.svh
  initial begin
    #(FIRST_EDGE_NS + CLOCK_NS / 4);
    while ($time <= stop_ns) begin
      $display("sample %0d %b", $time, {sel, rst, clamp, az_sh, xfer, hold, az, rel0, rel1, rel2, latch,
                                        code, trim_q, dout, valid, step_p, step_n});
      #(CLOCK_NS / 2);
    end
    $finish;
  end

endmodule
