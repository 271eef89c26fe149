`timescale 1ps/1fs

// ring_oscillator with ring_to_cmos. The phase advances at a fixed step, and each edge is placed
// at the exact instant its phase crosses a half cycle. The frequency comes from a table by band
// code and vctl: linear in vctl between the table's points and held at its end points outside
// them. A share RING_CONTROL_FAST_SHARE of the control follows vctl at once through the tuned
// loads, and the rest lags it through the replica bias: 1 / (1 + s tau + (s tau / (2 zeta))^2), with
// tau RING_CONTROL_TIME_CONSTANT and zeta RING_CONTROL_DAMPING, which rings below 1. scale
// multiplies every band's frequency, for a bench's sweeps.
//
// The table and the ring's values come from koulock_parameters.svh, which this module includes
// itself: Icarus takes no array parameters, and the table holds 72 numbers.
//   RING_POINTS                  points of the table, 2 to 8
//   RING_VCTL_k                  vctl of point k in V, rising over the points used
//   RING_FREQUENCY_b_k           band b at RING_VCTL_k in Hz
// Entries past RING_POINTS are unused and read 0.
module ring_model (
  input  real        vctl,
  input  logic [2:0] band,
  output logic       ring_clk,
  output real        frequency
);
  `include "koulock_parameters.svh"

  localparam real PS = 1e-12;
  localparam integer BANDS = 8;
  localparam integer MOST_POINTS = 8;

  real scale;
  real lag;
  real lag_rate;
  real lag_acceleration;
  real lag_step;
  integer lag_substeps;
  real control_voltage;
  real phase;
  real next_phase;
  real edge_phase;
  real table_vctl [0:MOST_POINTS - 1];
  real table_frequency [0:BANDS - 1][0:MOST_POINTS - 1];
  real row [0:MOST_POINTS - 1];

  // band code b at vctl v, linear between points and held outside them
  function automatic real band_frequency(input integer code, input real v);
    integer k;
    integer segment;
    if (v <= table_vctl[0])
      band_frequency = table_frequency[code][0];
    else if (v >= table_vctl[RING_POINTS - 1])
      band_frequency = table_frequency[code][RING_POINTS - 1];
    else begin
      segment = 0;
      for (k = 1; k < RING_POINTS - 1; k = k + 1)
        if (v > table_vctl[k]) segment = k;
      band_frequency = table_frequency[code][segment] + (v - table_vctl[segment])
                       * (table_frequency[code][segment + 1] - table_frequency[code][segment])
                       / (table_vctl[segment + 1] - table_vctl[segment]);
    end
    band_frequency = band_frequency * scale;
  endfunction

  task automatic load_band(input integer code);
    for (integer k = 0; k < MOST_POINTS; k = k + 1) table_frequency[code][k] = row[k];
  endtask

  initial begin
    table_vctl = '{RING_VCTL_0, RING_VCTL_1, RING_VCTL_2, RING_VCTL_3,
                   RING_VCTL_4, RING_VCTL_5, RING_VCTL_6, RING_VCTL_7};
    row = '{RING_FREQUENCY_0_0, RING_FREQUENCY_0_1, RING_FREQUENCY_0_2, RING_FREQUENCY_0_3,
            RING_FREQUENCY_0_4, RING_FREQUENCY_0_5, RING_FREQUENCY_0_6, RING_FREQUENCY_0_7};
    load_band(0);
    row = '{RING_FREQUENCY_1_0, RING_FREQUENCY_1_1, RING_FREQUENCY_1_2, RING_FREQUENCY_1_3,
            RING_FREQUENCY_1_4, RING_FREQUENCY_1_5, RING_FREQUENCY_1_6, RING_FREQUENCY_1_7};
    load_band(1);
    row = '{RING_FREQUENCY_2_0, RING_FREQUENCY_2_1, RING_FREQUENCY_2_2, RING_FREQUENCY_2_3,
            RING_FREQUENCY_2_4, RING_FREQUENCY_2_5, RING_FREQUENCY_2_6, RING_FREQUENCY_2_7};
    load_band(2);
    row = '{RING_FREQUENCY_3_0, RING_FREQUENCY_3_1, RING_FREQUENCY_3_2, RING_FREQUENCY_3_3,
            RING_FREQUENCY_3_4, RING_FREQUENCY_3_5, RING_FREQUENCY_3_6, RING_FREQUENCY_3_7};
    load_band(3);
    row = '{RING_FREQUENCY_4_0, RING_FREQUENCY_4_1, RING_FREQUENCY_4_2, RING_FREQUENCY_4_3,
            RING_FREQUENCY_4_4, RING_FREQUENCY_4_5, RING_FREQUENCY_4_6, RING_FREQUENCY_4_7};
    load_band(4);
    row = '{RING_FREQUENCY_5_0, RING_FREQUENCY_5_1, RING_FREQUENCY_5_2, RING_FREQUENCY_5_3,
            RING_FREQUENCY_5_4, RING_FREQUENCY_5_5, RING_FREQUENCY_5_6, RING_FREQUENCY_5_7};
    load_band(5);
    row = '{RING_FREQUENCY_6_0, RING_FREQUENCY_6_1, RING_FREQUENCY_6_2, RING_FREQUENCY_6_3,
            RING_FREQUENCY_6_4, RING_FREQUENCY_6_5, RING_FREQUENCY_6_6, RING_FREQUENCY_6_7};
    load_band(6);
    row = '{RING_FREQUENCY_7_0, RING_FREQUENCY_7_1, RING_FREQUENCY_7_2, RING_FREQUENCY_7_3,
            RING_FREQUENCY_7_4, RING_FREQUENCY_7_5, RING_FREQUENCY_7_6, RING_FREQUENCY_7_7};
    load_band(7);

    // table checks
    if (RING_POINTS < 2 || RING_POINTS > MOST_POINTS)
      $fatal(1, "ring_model: RING_POINTS must lie in 2..%0d, got %0d", MOST_POINTS, RING_POINTS);
    for (integer k = 1; k < RING_POINTS; k = k + 1)
      if (!(table_vctl[k] > table_vctl[k - 1]))
        $fatal(1, "ring_model: table voltages must rise, point %0d", k);
    for (integer b = 0; b < BANDS; b = b + 1)
      for (integer k = 0; k < RING_POINTS; k = k + 1)
        if (!(table_frequency[b][k] > 0.0 && table_frequency[b][k] < 1e12))
          $fatal(1, "ring_model: band %0d point %0d reads %g Hz", b, k, table_frequency[b][k]);

    scale = 1.0;
    lag = START_VCTL;
    lag_rate = 0.0;
    // Substeps of the lag keep its fastest pole's product with the step at 0.1 or less.
    if (!(RING_CONTROL_TIME_CONSTANT > 0.0 && RING_CONTROL_DAMPING > 0.0))
      $fatal(1, "ring_model: control time constant %g s and damping %g", RING_CONTROL_TIME_CONSTANT,
             RING_CONTROL_DAMPING);
    lag_substeps = $rtoi($ceil(10.0 * RING_STEP * 4.0 * RING_CONTROL_DAMPING * RING_CONTROL_DAMPING
                               / RING_CONTROL_TIME_CONSTANT)) + 1;
    if (lag_substeps > 10000)
      $fatal(1, "ring_model: the control lag needs %0d substeps", lag_substeps);
    lag_step = RING_STEP / lag_substeps;
    control_voltage = START_VCTL;
    phase = 0.0;
    ring_clk = 1'b0;
    frequency = band_frequency(32'(band), control_voltage);
  end

  // phase step
  always begin
    #(RING_STEP / PS);
    // second-order lag, semi-implicit Euler: tau^2 / (4 zeta^2) x'' + tau x' + x = vctl
    for (integer k = 0; k < lag_substeps; k = k + 1) begin
      lag_acceleration = (vctl - lag - RING_CONTROL_TIME_CONSTANT * lag_rate) * 4.0 * RING_CONTROL_DAMPING
                         * RING_CONTROL_DAMPING / (RING_CONTROL_TIME_CONSTANT * RING_CONTROL_TIME_CONSTANT);
      lag_rate = lag_rate + lag_acceleration * lag_step;
      lag = lag + lag_rate * lag_step;
    end
    control_voltage = RING_CONTROL_FAST_SHARE * vctl + (1.0 - RING_CONTROL_FAST_SHARE) * lag;
    frequency = band_frequency(32'(band), control_voltage);
    if (!(frequency > 0.0)) $fatal(1, "ring_model: frequency %g Hz at scale %g", frequency, scale);
    next_phase = phase + frequency * RING_STEP;
    // Rising edges at whole cycles, falling edges half way. A step covers far less than half a cycle.
    if ($floor(2.0 * next_phase) > $floor(2.0 * phase)) begin
      edge_phase = $floor(2.0 * next_phase) / 2.0;
      ring_clk <= #(((edge_phase - phase) / frequency + RING_CONVERTER_DELAY) / PS) (edge_phase == $floor(edge_phase));
    end
    phase = next_phase;
  end
endmodule
