`timescale 1ps/1fs

// delay_line with edge_combiner. The line's delay follows the reference period as a first-order
// loop that corrects LINE_GAIN of its error each reference cycle, and dll_hold holds it at its
// minimum. The combined clock has eight 2 ns pulses a period: pulse k starts when tap 2k rises
// and ends when tap 2k+1 switches, each rising edge moved by its measured error.
module delay_line_model #(
  parameter real START_DELAY = 32e-9,
  parameter real MINIMUM_DELAY = 28e-9,
  parameter real MAXIMUM_DELAY = 122e-9,
  parameter real LINE_GAIN = 0.3,
  parameter real COMBINER_DELAY = 150e-12,
  parameter real EDGE_ERROR_0 = 0.0,
  parameter real EDGE_ERROR_1 = 0.0,
  parameter real EDGE_ERROR_2 = 0.0,
  parameter real EDGE_ERROR_3 = 0.0,
  parameter real EDGE_ERROR_4 = 0.0,
  parameter real EDGE_ERROR_5 = 0.0,
  parameter real EDGE_ERROR_6 = 0.0,
  parameter real EDGE_ERROR_7 = 0.0
) (
  input  logic ref_clk,
  input  logic dll_hold,
  output logic combined,
  output logic tap15,
  output real  line_delay
);
  localparam real PS = 1e-12;
  localparam real TAPS = 16.0;

  real edge_error [0:7];
  real last_rise;
  real tap;
  logic started;

  initial begin
    edge_error[0] = EDGE_ERROR_0; edge_error[1] = EDGE_ERROR_1;
    edge_error[2] = EDGE_ERROR_2; edge_error[3] = EDGE_ERROR_3;
    edge_error[4] = EDGE_ERROR_4; edge_error[5] = EDGE_ERROR_5;
    edge_error[6] = EDGE_ERROR_6; edge_error[7] = EDGE_ERROR_7;
    line_delay = START_DELAY;
    started = 1'b0;
    combined = 1'b0;
    tap15 = 1'b1;
  end

  // detector and pump: each tap16 edge against the next reference edge. A product with $realtime
  // as a factor truncates it to an integer in Verilator 5.046, and the sum with zero keeps it real.
  always @(posedge ref_clk) begin
    if (dll_hold)
      line_delay = MINIMUM_DELAY;
    else if (started)
      line_delay = line_delay + LINE_GAIN * (($realtime + 0.0) * PS - last_rise - line_delay);
    if (line_delay < MINIMUM_DELAY) line_delay = MINIMUM_DELAY;
    if (line_delay > MAXIMUM_DELAY) line_delay = MAXIMUM_DELAY;
    last_rise = ($realtime + 0.0) * PS;
    started = 1'b1;

    // combined pulses of this period
    tap = line_delay / TAPS;
    for (integer k = 0; k < 8; k = k + 1) begin
      combined <= #((2 * k * tap + COMBINER_DELAY + edge_error[k]) / PS) 1'b1;
      combined <= #(((2 * k + 1) * tap + COMBINER_DELAY) / PS) 1'b0;
    end
  end

  // Tap 15 is inverted, as every odd tap. Verilator 5.046 keeps one value for each delayed assignment,
  // so the 30 ns delay, longer than half a period, takes one assignment for each edge.
  always @(posedge ref_clk) tap15 <= #(15.0 * line_delay / TAPS / PS) 1'b0;
  always @(negedge ref_clk) tap15 <= #(15.0 * line_delay / TAPS / PS) 1'b1;
endmodule
