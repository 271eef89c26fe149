`timescale 1ps/1fs

// ref_retimer: divider8's output flop with its data inverter, clocked by the combined clock.
// Tap 15 falls 2 ns before each reference edge, so the output rises on the reference-aligned edge.
module ref_retimer_model #(
  parameter real CLOCK_TO_OUTPUT = 200e-12
) (
  input  logic clock,
  input  logic tap15,
  output logic out
);
  localparam real PS = 1e-12;

  initial out = 1'b0;
  always @(posedge clock) out <= #(CLOCK_TO_OUTPUT / PS) !tap15;
endmodule
