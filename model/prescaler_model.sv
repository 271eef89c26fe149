`timescale 1ps/1fs

// tspc_prescaler: divide by P = psel + 2, high for one cycle in three at P = 3
module prescaler_model #(
  parameter real CLOCK_TO_OUTPUT = 80e-12
) (
  input  logic       clock,
  input  logic [1:0] psel,
  output logic       out
);
  localparam real PS = 1e-12;

  integer count;
  integer ratio;

  initial begin
    count = 0;
    out = 1'b0;
  end

  always @(posedge clock) begin
    ratio = 32'(psel) + 2;
    count = (count + 1) % ratio;
    out <= #(CLOCK_TO_OUTPUT / PS) (count < ratio / 2);
  end
endmodule
