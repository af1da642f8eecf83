// ============================================================================
// sar_cosim.sv    sar with one input vector and two output vectors
// ============================================================================
// vlnggen reorders ports, so d_cosim sees the logic through vectors. The
// outputs are split at 32 bits, because the Verilator shim of ngspice tests
// output bits with a shift of an int and misreads bits 31 and up of a wider
// port. d_cosim lists outputs_high[1:0] ahead of outputs_low[31:0].
module sar_cosim (
    input  logic [7:0]  inputs,
    output logic [1:0]  outputs_high,
    output logic [31:0] outputs_low
);

  logic [33:0] outputs;

  assign {outputs_high, outputs_low} = outputs;

  // Every signal starts at 0 in the Verilator model, so an RST_N that is
  // low from power-up never falls and the registers would wait for a clock
  // edge to reset. The core's reset line starts high and falls in the first
  // evaluation, as it does in an event-driven simulator.
  logic core_rst_n = 1'b1;

  always @* core_rst_n = inputs[1];

  sar core (
      .clk   (inputs[0]),
      .rst_n (core_rst_n),
      .start (inputs[2]),
      .cmp   (inputs[3]),
      .trim  (inputs[7:4]),
      .sel   (outputs[0]),
      .rst   (outputs[1]),
      .clamp (outputs[2]),
      .az_sh (outputs[3]),
      .xfer  (outputs[4]),
      .hold  (outputs[5]),
      .az    (outputs[6]),
      .rel0  (outputs[7]),
      .rel1  (outputs[8]),
      .rel2  (outputs[9]),
      .latch (outputs[10]),
      .code  (outputs[14:11]),
      .trim_q(outputs[18:15]),
      .dout  (outputs[22:19]),
      .valid (outputs[23]),
      .step_p(outputs[28:24]),
      .step_n(outputs[33:29])
  );

endmodule
