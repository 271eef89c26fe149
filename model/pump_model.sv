`timescale 1ps/1fs

// pump_narrow and pump_wide: current into vctl, sinking on up and sourcing on dn, at code times
// the unit current of each half. After enable rises, both halves approach their current with
// ENABLE_TIME_CONSTANT, held piecewise constant over ENABLE_STEP. Disable is immediate.
// OFFSET_CURRENT flows while enabled: the pumps' switching charge and leakage of a reference
// cycle with no phase error, spread over the cycle.
module pump_model #(
  parameter real UP_UNIT_CURRENT = 2e-6,
  parameter real DOWN_UNIT_CURRENT = 2e-6,
  parameter real OFFSET_CURRENT = 0.0,
  parameter real ENABLE_TIME_CONSTANT = 8e-9,
  parameter real ENABLE_STEP = 0.5e-9
) (
  input  logic       up,
  input  logic       dn,
  input  logic       enable,
  input  logic [6:0] code,
  output real        current
);
  localparam real PS = 1e-12;
  localparam real SETTLED = 0.999;

  real level;
  real enabled_at;

  initial begin
    level = 0.0;
    enabled_at = 0.0;
    current = 0.0;
  end

  function automatic real pumped(input real on);
    pumped = on * (code * (DOWN_UNIT_CURRENT * dn - UP_UNIT_CURRENT * up) + OFFSET_CURRENT);
  endfunction

  // enable transient. A product with $realtime as a factor truncates it to an
  // integer in Verilator 5.046, and the sum with zero keeps it real.
  always @(enable) begin
    level = 0.0;
    enabled_at = ($realtime + 0.0) * PS;
  end

  always begin
    #(ENABLE_STEP / PS);
    if (enable && level < 1.0) begin
      level = 1.0 - $exp(-(($realtime + 0.0) * PS - enabled_at) / ENABLE_TIME_CONSTANT);
      if (level > SETTLED) level = 1.0;
    end
  end

  always @(up or dn or code or level or enable) current = pumped(enable ? level : 0.0);
endmodule
