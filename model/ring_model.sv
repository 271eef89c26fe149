`timescale 1ps/1fs

// ring_oscillator with ring_to_cmos. The phase advances at a fixed step, and each edge is placed
// at the exact instant its phase crosses a half cycle. The frequency follows a control voltage
// through a piecewise-linear fit of the fitted band. A share CONTROL_FAST_SHARE of the control
// follows vctl at once through the tuned loads, and the rest lags it through the replica bias
// with CONTROL_TIME_CONSTANT. Other bands scale the fitted band by BAND_RATIO per band code.
module ring_model #(
  parameter real STEP = 10e-12,
  parameter real CONTROL_TIME_CONSTANT = 20e-9,
  parameter real CONTROL_FAST_SHARE = 0.5,
  parameter real CONVERTER_DELAY = 150e-12,
  parameter real START_VCTL = 0.8,
  parameter integer FIT_BAND = 2,
  parameter real BAND_RATIO = 1.12,
  parameter integer POINTS = 2,
  parameter real VCTL_0 = 0.45, parameter real FREQUENCY_0 = 1.2e9,
  parameter real VCTL_1 = 1.15, parameter real FREQUENCY_1 = 0.8e9,
  parameter real VCTL_2 = 0.0, parameter real FREQUENCY_2 = 0.0,
  parameter real VCTL_3 = 0.0, parameter real FREQUENCY_3 = 0.0,
  parameter real VCTL_4 = 0.0, parameter real FREQUENCY_4 = 0.0,
  parameter real VCTL_5 = 0.0, parameter real FREQUENCY_5 = 0.0,
  parameter real VCTL_6 = 0.0, parameter real FREQUENCY_6 = 0.0,
  parameter real VCTL_7 = 0.0, parameter real FREQUENCY_7 = 0.0
) (
  input  real        vctl,
  input  logic [2:0] band,
  output logic       ring_clk,
  output real        frequency
);
  localparam real PS = 1e-12;
  localparam real LOWEST_FREQUENCY = 1e6;

  real lag;
  real control_voltage;
  real phase;
  real next_phase;
  real edge_phase;
  real table_vctl [0:7];
  real table_frequency [0:7];

  // piecewise-linear fit, extended along its end segments
  function automatic real fitted_frequency(input real v);
    integer k;
    integer segment;
    segment = 0;
    for (k = 1; k < POINTS - 1; k = k + 1)
      if (v > table_vctl[k]) segment = k;
    fitted_frequency = table_frequency[segment] + (v - table_vctl[segment])
                       * (table_frequency[segment + 1] - table_frequency[segment])
                       / (table_vctl[segment + 1] - table_vctl[segment]);
  endfunction

  function automatic real band_frequency(input integer code, input real v);
    band_frequency = fitted_frequency(v) * $pow(BAND_RATIO, code - FIT_BAND);
    if (band_frequency < LOWEST_FREQUENCY) band_frequency = LOWEST_FREQUENCY;
  endfunction

  initial begin
    table_vctl[0] = VCTL_0; table_frequency[0] = FREQUENCY_0;
    table_vctl[1] = VCTL_1; table_frequency[1] = FREQUENCY_1;
    table_vctl[2] = VCTL_2; table_frequency[2] = FREQUENCY_2;
    table_vctl[3] = VCTL_3; table_frequency[3] = FREQUENCY_3;
    table_vctl[4] = VCTL_4; table_frequency[4] = FREQUENCY_4;
    table_vctl[5] = VCTL_5; table_frequency[5] = FREQUENCY_5;
    table_vctl[6] = VCTL_6; table_frequency[6] = FREQUENCY_6;
    table_vctl[7] = VCTL_7; table_frequency[7] = FREQUENCY_7;
    if (POINTS < 2 || POINTS > 8) $fatal(1, "ring_model: POINTS must lie in 2..8, got %0d", POINTS);
    for (integer k = 1; k < POINTS; k = k + 1)
      if (!(table_vctl[k] > table_vctl[k - 1]))
        $fatal(1, "ring_model: fit voltages must rise, point %0d", k);
    lag = START_VCTL;
    control_voltage = START_VCTL;
    phase = 0.0;
    ring_clk = 1'b0;
    frequency = band_frequency(32'(band), control_voltage);
  end

  // phase step
  always begin
    #(STEP / PS);
    lag = vctl + (lag - vctl) * $exp(-STEP / CONTROL_TIME_CONSTANT);
    control_voltage = CONTROL_FAST_SHARE * vctl + (1.0 - CONTROL_FAST_SHARE) * lag;
    frequency = band_frequency(32'(band), control_voltage);
    next_phase = phase + frequency * STEP;
    // Rising edges at whole cycles, falling edges half way. A step covers far less than half a cycle.
    if ($floor(2.0 * next_phase) > $floor(2.0 * phase)) begin
      edge_phase = $floor(2.0 * next_phase) / 2.0;
      ring_clk <= #(((edge_phase - phase) / frequency + CONVERTER_DELAY) / PS) (edge_phase == $floor(edge_phase));
    end
    phase = next_phase;
  end
endmodule
