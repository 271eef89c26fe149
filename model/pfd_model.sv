`timescale 1ps/1fs

// pfd: tri-state phase detector. Both outputs clear RESET_WIDTH after both are high, which is
// the width of the pulses with equal inputs.
module pfd_model #(
  parameter real CLOCK_TO_OUTPUT = 100e-12,
  parameter real RESET_WIDTH = 270e-12
) (
  input  logic reference,
  input  logic feedback,
  output logic up,
  output logic dn
);
  localparam real PS = 1e-12;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge reference) up <= #(CLOCK_TO_OUTPUT / PS) 1'b1;
  always @(posedge feedback) dn <= #(CLOCK_TO_OUTPUT / PS) 1'b1;

  // reset
  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(RESET_WIDTH / PS) 1'b0;
      dn <= #(RESET_WIDTH / PS) 1'b0;
    end
endmodule
