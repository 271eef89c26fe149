`timescale 1ps/1fs

// loop_filter: C2 at vctl, R (with Rs across it while wide) to the zero node, C1 at the zero
// node, both capacitors returned to vdd. The preset switch ties vctl to a tap through
// PRESET_RESISTANCE. The pump current is constant between events, so the network is solved in
// closed form from one event to the next and published every PUBLISH_STEP.
module loop_filter_model #(
  parameter real R = 5e3,
  parameter real RS = 0.7e3,
  parameter real C1 = 58e-12,
  parameter real C2 = 2.4e-12,
  parameter real PRESET_RESISTANCE = 10e3,
  parameter real VDD = 1.8,
  parameter real TAP_LOW = 0.42,
  parameter real TAP_MIDDLE = 0.50,
  parameter real TAP_HIGH = 0.58,
  parameter real START_VCTL = 0.8,
  parameter real PUBLISH_STEP = 10e-12
) (
  input  real        current,
  input  logic       wide,
  input  logic [1:0] preset,
  output real        vctl
);
  localparam real PS = 1e-12;

  real voltage;
  real zero;
  real last;

  real conductance;
  real preset_conductance;
  real tap;
  real applied_current;

  // Without the preset: the charge on C1 and C2 rises with the current, and the difference
  // across R settles with the time constant of R and C1 in series with C2.
  task automatic advance_free(input real elapsed);
    real charge;
    real difference;
    real settled;
    real time_constant;
    charge = C2 * voltage + C1 * zero + applied_current * elapsed;
    time_constant = C1 * C2 / (conductance * (C1 + C2));
    settled = applied_current * C1 / (conductance * (C1 + C2));
    difference = settled + (voltage - zero - settled) * $exp(-elapsed / time_constant);
    voltage = (charge + C1 * difference) / (C1 + C2);
    zero = (charge - C2 * difference) / (C1 + C2);
  endtask

  // With the preset: x' = A x + b has a steady state, and e^(A t) follows from the two
  // real eigenvalues of A (Sylvester's formula).
  task automatic advance_preset(input real elapsed);
    real a11, a12, a21, a22;
    real b1;
    real trace, determinant, root;
    real lambda1, lambda2, e1, e2;
    real steady_voltage, steady_zero;
    real x1, x2;
    a11 = -(conductance + preset_conductance) / C2;
    a12 = conductance / C2;
    a21 = conductance / C1;
    a22 = -conductance / C1;
    b1 = (applied_current + preset_conductance * tap) / C2;
    trace = a11 + a22;
    determinant = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - determinant);
    lambda1 = trace / 2.0 + root;
    lambda2 = trace / 2.0 - root;
    // steady state: A x = -b
    steady_voltage = -b1 * a22 / determinant;
    steady_zero = b1 * a21 / determinant;
    x1 = voltage - steady_voltage;
    x2 = zero - steady_zero;
    e1 = $exp(lambda1 * elapsed);
    e2 = $exp(lambda2 * elapsed);
    voltage = steady_voltage + (((a11 - lambda2) * e1 - (a11 - lambda1) * e2) * x1
                               + a12 * (e1 - e2) * x2) / (lambda1 - lambda2);
    zero = steady_zero + (a21 * (e1 - e2) * x1
                          + ((a22 - lambda2) * e1 - (a22 - lambda1) * e2) * x2) / (lambda1 - lambda2);
  endtask

  // A product with $realtime as a factor truncates it to an integer in Verilator 5.046, and the sum
  // with zero keeps it real.
  task automatic advance;
    real now;
    now = ($realtime + 0.0) * PS;
    if (now > last) begin
      if (preset_conductance > 0.0) advance_preset(now - last);
      else advance_free(now - last);
    end
    last = now;
    vctl = voltage;
  endtask

  function automatic real tap_voltage(input logic [1:0] code);
    case (code)
      2'd1: tap_voltage = TAP_LOW * VDD;
      2'd2: tap_voltage = TAP_MIDDLE * VDD;
      default: tap_voltage = TAP_HIGH * VDD;
    endcase
  endfunction

  initial begin
    voltage = START_VCTL;
    zero = START_VCTL;
    last = 0.0;
    vctl = START_VCTL;
    conductance = 1.0 / R;
    preset_conductance = 0.0;
    tap = 0.0;
    applied_current = 0.0;
  end

  // events: the network up to now, then its new inputs
  always @(current or wide or preset) begin
    advance();
    conductance = wide ? 1.0 / R + 1.0 / RS : 1.0 / R;
    preset_conductance = (preset != 2'd0) ? 1.0 / PRESET_RESISTANCE : 0.0;
    tap = tap_voltage(preset);
    applied_current = current;
  end

  // publish
  always begin
    #(PUBLISH_STEP / PS);
    advance();
  end
endmodule
