`timescale 1ps/1fs

// monitor_divider: free-running divide by 4, never reloaded
module monitor_divider_model #(
  parameter real CLOCK_TO_OUTPUT = 100e-12
) (
  input  logic clock,
  output logic out
);
  localparam real PS = 1e-12;

  integer count;

  initial begin
    count = 0;
    out = 1'b0;
  end

  always @(posedge clock) begin
    count = (count + 1) % 4;
    out <= #(CLOCK_TO_OUTPUT / PS) (count < 2);
  end
endmodule
