`timescale 1ps/1fs

// ref_buffer and output_buffer: a fixed delay
module buffer_model #(
  parameter real DELAY = 100e-12
) (
  input  logic in,
  output logic out
);
  localparam real PS = 1e-12;

  initial out = 1'b0;
  always @(in) out <= #(DELAY / PS) in;
endmodule
