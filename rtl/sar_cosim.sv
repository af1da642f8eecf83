// ============================================================================
// sar_cosim.sv    sar with one input and one output vector
// ============================================================================
// vlnggen reorders ports, so d_cosim sees the logic through two vectors.
module sar_cosim (
    input  logic [7:0]  inputs,
    output logic [33:0] outputs
);

  sar core (
      .clk   (inputs[0]),
      .rst_n (inputs[1]),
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
