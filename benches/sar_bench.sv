// ============================================================================
// sar_bench.sv    self-checking testbench of the SAR logic
// ============================================================================
`timescale 1ns / 1ps

module sar_bench;

  `include "row_timing.svh"

  // ------------------------------------------------------------- column constants
  localparam real LSB_E        = 100.0;
  localparam real TRIM_STEP    = 1.035;
  localparam int  CENTRE_TRIM  = 8;
  localparam real EDGE_E       = 1.0;
  localparam int  SAMPLE_NS    = CLOCK_NS / 4;
  localparam int  COMPARATOR_NS = 8;
  localparam int  REPORTED     = 20;

  // ------------------------------------------------------------- device under test
  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp   = 1'b0;
  logic [3:0] trim  = 4'd8;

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

  // ------------------------------------------------------------- comparator
  // The DAC threshold of a code scales with the trim's span.
  real charge_e = 0.0;

  function automatic real threshold_e(input int value, input int trim_code);
    return value * LSB_E * TRIM_STEP ** (trim_code - CENTRE_TRIM);
  endfunction

  function automatic int ideal_code(input real charge, input int trim_code);
    int count = 0;
    for (int value = 1; value < 16; value++)
      if (charge > threshold_e(value, trim_code)) count++;
    return count;
  endfunction

  // In the offset cycles the input is zero and the latch decides on its own
  // offset, in step units, less the steps already taken.
  real latch_offset = 0.0;

  function automatic real step_units(input int index);
    return index == 0 ? 1.0 : real'(1 << (index - 1));
  endfunction

  function automatic real imbalance(input logic [4:0] raised_p, input logic [4:0] raised_n);
    real sum = latch_offset;
    for (int index = 0; index < 5; index++) begin
      if (raised_p[index] == 1'b1) sum = sum + step_units(index);
      if (raised_n[index] == 1'b1) sum = sum - step_units(index);
    end
    return sum;
  endfunction

  always @(posedge latch) begin
    #(COMPARATOR_NS);
    if (in_phase(row_cycle, OFFSET_FIRST, OFFSET_LAST))
      cmp = imbalance(step_p, step_n) > 0.0;
    else
      cmp = charge_e > threshold_e(int'(code), int'(trim_q));
  end

  // ------------------------------------------------------------- reference model
  // A row starts on a rising edge with START high while no row runs or the
  // running row is in its last cycle. Each row's outputs are planned at its
  // start from the latched trim and the charge.
  bit         row_active   = 1'b0;
  int         row_cycle    = 0;
  int         row_trim     = CENTRE_TRIM;
  int         row_result   = 0;
  int         shown_result = 0;
  int         row_codes[ROW_CYCLES];
  logic [4:0] row_steps_p[ROW_CYCLES];
  logic [4:0] row_steps_n[ROW_CYCLES];
  int         rows         = 0;
  int         failures     = 0;
  int         covered[16][16];

  function automatic bit in_phase(input int value, input int first, input int last);
    return value >= first && value <= last;
  endfunction

  // Each decision's step shows from the next cycle to the row's end. The
  // search must leave the latch within one unit of balance.
  task automatic plan_offset();
    logic [4:0] raised_p = 5'd0;
    logic [4:0] raised_n = 5'd0;
    foreach (row_steps_p[index]) begin
      row_steps_p[index] = 5'd0;
      row_steps_n[index] = 5'd0;
    end
    for (int decision = OFFSET_FIRST; decision <= OFFSET_LAST; decision++) begin
      int index = OFFSET_LAST - decision;
      if (imbalance(raised_p, raised_n) > 0.0) raised_n[index] = 1'b1;
      else                                     raised_p[index] = 1'b1;
      for (int cycle = decision + 1; cycle < ROW_CYCLES; cycle++) begin
        row_steps_p[cycle] = raised_p;
        row_steps_n[cycle] = raised_n;
      end
    end
    if (imbalance(raised_p, raised_n) > 1.0 || imbalance(raised_p, raised_n) < -1.0) begin
      failures++;
      $display("model: latch offset %0.2f units left at %0.2f", latch_offset, imbalance(raised_p, raised_n));
    end
  endtask

  // The first trial reaches the DAC with the hold, long before its decision.
  task automatic plan_row();
    int value = 0;
    latch_offset = 16.0 * ((rows * 37) % 64) / 32.0 - 15.7;
    plan_offset();
    foreach (row_codes[index]) row_codes[index] = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      int decision_cycle = SEARCH_FIRST + 3 - bit_index;
      int trial = value | (1 << bit_index);
      if (bit_index == 3)
        for (int cycle = HOLD_FIRST + 1; cycle < decision_cycle; cycle++) row_codes[cycle] = trial;
      row_codes[decision_cycle] = trial;
      if (charge_e > threshold_e(trial, row_trim)) value = trial;
    end
    row_result = value;
    if (row_result != ideal_code(charge_e, row_trim)) begin
      failures++;
      $display("model: %0.1f e- at trim %0d searches to %0d, ideal %0d",
               charge_e, row_trim, row_result, ideal_code(charge_e, row_trim));
    end
    covered[row_trim][row_result]++;
    rows++;
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_active   = 1'b0;
      row_cycle    = 0;
      row_trim     = CENTRE_TRIM;
      shown_result = 0;
    end else if (!row_active || row_cycle == ROW_CYCLES - 1) begin
      row_active = start;
      row_cycle  = 0;
      if (start) begin
        row_trim = int'(trim);
        plan_row();
      end
    end else begin
      row_cycle = row_cycle + 1;
      if (row_cycle == SEARCH_LAST + 1) shown_result = row_result;
    end
  end

  // ------------------------------------------------------------- expected outputs
  // Every output in one vector, named below for the report.
  localparam int OUTPUTS = 34;
  typedef logic [OUTPUTS-1:0] outputs_t;

  function automatic outputs_t expected(input bit low_half);
    bit running  = row_active && rst_n;
    int cycle    = row_cycle;
    int previous = low_half ? cycle : cycle - 1;
    logic sel_e, rst_e, clamp_e, az_sh_e, xfer_e, hold_e, az_e, rel0_e, rel1_e, rel2_e, latch_e, valid_e;
    logic [3:0] code_e, trim_e, dout_e;
    logic [4:0] step_p_e, step_n_e;

    sel_e   = running && in_phase(cycle, SEL_FIRST, SEL_LAST);
    rst_e   = running && cycle == RST_CYCLE;
    clamp_e = running && in_phase(cycle, CLAMP_FIRST, CLAMP_LAST);
    az_sh_e = running && in_phase(cycle, AZ_SH_FIRST, AZ_SH_LAST);
    xfer_e  = running && in_phase(cycle, XFER_FIRST, XFER_LAST);
    hold_e  = running && in_phase(cycle, HOLD_FIRST, HOLD_LAST);
    rel0_e  = running && in_phase(cycle, RELEASE_FIRST, RELEASE_LAST);
    rel2_e  = running && in_phase(cycle, RELEASE2_FIRST, RELEASE_LAST);

    // half a cycle late
    rel1_e  = running && in_phase(previous, RELEASE_FIRST, RELEASE_LAST);
    az_e    = !(running && in_phase(previous, INPUT_FIRST, RELEASE_LAST));

    latch_e = running && low_half && (in_phase(cycle, OFFSET_FIRST, OFFSET_LAST) ||
                                      in_phase(cycle, SEARCH_FIRST, SEARCH_LAST));
    code_e  = running ? 4'(row_codes[cycle]) : 4'd0;
    trim_e  = 4'(row_trim);
    dout_e  = 4'(shown_result);
    valid_e = running && cycle == SEARCH_LAST + 1;
    step_p_e = running ? row_steps_p[cycle] : 5'd0;
    step_n_e = running ? row_steps_n[cycle] : 5'd0;

    return {sel_e, rst_e, clamp_e, az_sh_e, xfer_e, hold_e, az_e, rel0_e, rel1_e, rel2_e, latch_e,
            code_e, trim_e, dout_e, valid_e, step_p_e, step_n_e};
  endfunction

  `include "sar_outputs.svh"

  task automatic check(input bit low_half, input string where);
    outputs_t seen = {sel, rst, clamp, az_sh, xfer, hold, az, rel0, rel1, rel2, latch,
                      code, trim_q, dout, valid, step_p, step_n};
    outputs_t want = expected(low_half);
    for (int position = 0; position < OUTPUTS; position++) begin
      if (seen[position] !== want[position]) begin
        failures++;
        if (failures <= REPORTED)
          $display("%t %s, cycle %0d: %s is %b, expected %b", $time, where,
                   row_active ? row_cycle : -1, output_name(position), seen[position], want[position]);
      end
    end
  endtask

  // ------------------------------------------------------------- sampling
  // Outputs are read in the middle of each half cycle.
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      #(SAMPLE_NS);
      check(1'b0, "high half");
      #(CLOCK_NS / 2);
      check(1'b1, "low half");
      #(CLOCK_NS / 2 - SAMPLE_NS);
    end
  end

  // ------------------------------------------------------------- stimulus helpers
  task automatic wait_cycle(input int cycle);
    forever begin
      @(posedge clk);
      #1;
      if (row_active && row_cycle == cycle) break;
    end
    #(SAMPLE_NS / 2 - 1);
  endtask

  // One row: the trim is scrambled after the row start and the charge
  // changed after the search, so a late latch or a late comparison shows.
  // The search ends in the row's last cycle, where the next row is set up.
  task automatic convert(input real charge, input int trim_code, input bit keep_start);
    charge_e = charge;
    trim     = 4'(trim_code);
    start    = 1'b1;
    wait_cycle(0);
    start    = keep_start;
    wait_cycle(RST_CYCLE);
    trim     = ~4'(trim_code);
    wait_cycle(SEARCH_LAST + 1);
    charge_e = 0.5 * charge + 777.0;
  endtask

  task automatic idle(input int cycles);
    start = 1'b0;
    repeat (cycles) @(posedge clk);
    #(CLOCK_NS / 3);
  endtask

  // ------------------------------------------------------------- stimulus
  int trims[3] = '{CENTRE_TRIM, 0, 15};

  // Reset falls 1 ns into the run, because Verilator gives an initial
  // value no edge and the falling-edge registers would keep theirs.
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1;
    rst_n = 1'b0;
    #(RESET_RELEASE_NS - 1);
    rst_n = 1'b1;

    // every code centre and both sides of every transition, back to back
    foreach (trims[index]) begin
      automatic int trim_code = trims[index];
      automatic real lsb = threshold_e(1, trim_code);
      convert(0.0, trim_code, 1'b1);
      for (int value = 0; value < 16; value++)
        convert((value + 0.5) * lsb, trim_code, 1'b1);
      for (int value = 1; value < 16; value++) begin
        convert(value * lsb - EDGE_E, trim_code, 1'b1);
        convert(value * lsb + EDGE_E, trim_code, 1'b1);
      end
      convert(20.0 * lsb, trim_code, 1'b1);
    end

    // single rows with idle gaps, START raised at either half
    for (int gap = 0; gap < 4; gap++) begin
      idle(gap + 1);
      if (gap % 2 == 1) #(CLOCK_NS / 2);
      convert((3 * gap + 2.5) * LSB_E, 4 * gap + 1, 1'b0);
    end
    idle(3);

    // reset in every half cycle of a row, then a full row
    for (int position = 0; position < 2 * ROW_CYCLES; position++) begin
      charge_e = 1234.0;
      trim     = 4'(position % 16);
      start    = 1'b1;
      wait_cycle(position / 2);
      start    = position % 3 != 0;
      if (position % 2 == 1) #(CLOCK_NS / 2);
      rst_n = 1'b0;
      #1;
      check(position % 2 == 1, "in reset");
      #(CLOCK_NS + CLOCK_NS / 3);
      check(!clk, "in reset");
      rst_n = 1'b1;
      convert(((position * 7) % 16 + 0.5) * threshold_e(1, 15 - position % 16), 15 - position % 16, 1'b0);
      idle(2);
    end

    // coverage of every code at the trim extremes and the centre
    foreach (trims[index])
      for (int value = 0; value < 16; value++)
        if (covered[trims[index]][value] == 0) begin
          failures++;
          $display("coverage: code %0d never converted at trim %0d", value, trims[index]);
        end

    $display("rows = %0d", rows);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
