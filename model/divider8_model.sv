`timescale 1ps/1fs

// divider8: divide by 8 with its reload. Two flops sample the reference on the falling clock
// edge. When align and wide are high and the sample sees the reference rise, the counter loads
// the state that makes the output rise on the 8th rising clock edge after the sample.
module divider8_model #(
  parameter real CLOCK_TO_OUTPUT = 200e-12
) (
  input  logic clock,
  input  logic reference,
  input  logic align,
  input  logic wide,
  output logic out
);
  localparam real PS = 1e-12;

  integer count;
  logic sample;
  logic previous;

  initial begin
    count = 0;
    sample = 1'b0;
    previous = 1'b0;
    out = 1'b0;
  end

  // reload
  always @(negedge clock) begin
    previous = sample;
    sample = reference;
    if (align && wide && sample && !previous) count = 0;
  end

  // count and output flop
  always @(posedge clock) begin
    count = (count + 1) % 8;
    out <= #(CLOCK_TO_OUTPUT / PS) (count < 4);
  end
endmodule
