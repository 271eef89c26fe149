`timescale 1ps/1fs

// lock_indicator: a capacitor charged while up or dn of the wide PFD is high and discharged all
// the time, at the handover duty's share of the charge current while wide and the return duty's
// share while narrow. A Schmitt trigger senses it, and force_wide presets it to its top.
// The charge rate comes from the measured dwell: the time from the top to the low threshold at
// DWELL_DUTY. Thresholds are checked at each input event and every CHECK_STEP.
module lock_indicator_model #(
  parameter real HANDOVER_DUTY = 0.20,
  parameter real RETURN_DUTY = 0.42,
  parameter real DWELL = 165e-9,
  parameter real DWELL_DUTY = 0.06,
  parameter real TOP = 1.8,
  parameter real THRESHOLD_LOW = 0.7,
  parameter real THRESHOLD_HIGH = 1.1,
  parameter real CHECK_STEP = 0.5e-9
) (
  input  logic up,
  input  logic dn,
  input  logic force_wide,
  output logic wide
);
  localparam real PS = 1e-12;
  // charge rate while pulsing, in V/s
  localparam real CHARGE_RATE = (TOP - THRESHOLD_LOW) / (DWELL * (HANDOVER_DUTY - DWELL_DUTY));

  real voltage;
  real last;
  logic charging;

  // A product with $realtime as a factor truncates it to an integer in Verilator 5.046, and the sum
  // with zero keeps it real.
  task automatic advance;
    real now;
    real rate;
    now = ($realtime + 0.0) * PS;
    rate = CHARGE_RATE * ((charging ? 1.0 : 0.0) - (wide ? HANDOVER_DUTY : RETURN_DUTY));
    voltage = voltage + rate * (now - last);
    if (voltage < 0.0) voltage = 0.0;
    if (voltage > TOP) voltage = TOP;
    last = now;
  endtask

  task automatic sense;
    if (force_wide) voltage = TOP;
    if (wide && voltage < THRESHOLD_LOW) wide = 1'b0;
    else if (!wide && voltage > THRESHOLD_HIGH) wide = 1'b1;
  endtask

  initial begin
    voltage = 0.0;
    last = 0.0;
    charging = 1'b0;
    wide = 1'b0;
  end

  // The rate before the change applies up to now.
  always @(up or dn or force_wide) begin
    advance();
    charging = up || dn;
    sense();
  end

  always begin
    #(CHECK_STEP / PS);
    advance();
    sense();
  end
endmodule
