`timescale 1ps/1fs

// koulock top: the blocks' real-number models wired as the transistor top. The ring's edges
// clock the prescaler, whose output goes to the wide PFD, divider8 and monitor_divider. The
// reference passes ref_buffer into the delay line, whose combined clock feeds the wide PFD and,
// through ref_retimer, the narrow one. Both pumps drive one loop filter, and the lock indicator
// on the wide PFD picks which pump is enabled. Every block value comes from koulock_parameters.svh,
// which this module and ring_model include, so a bench picks a parameter set by the folder it
// compiles in. The filter's publish step is the one value a bench may set on the instance.
module koulock_model #(
  parameter real FILTER_PUBLISH_STEP = 10e-12
) (
  input  logic       ref_in,
  input  logic [2:0] band,
  input  logic [1:0] psel,
  input  logic [6:0] code,
  input  logic       align,
  input  logic       dll_hold,
  input  logic       force_wide,
  input  logic       pumps_off,
  input  logic [1:0] preset,
  output logic       clk_out,
  output logic       ref_clk,
  output logic       mon_clk,
  output logic       wide
);
  `include "koulock_parameters.svh"

  real  vctl;
  real  ring_frequency;
  real  line_delay;
  real  narrow_current;
  real  wide_current;
  real  pump_current;
  logic ring_clk;
  logic prescaled;
  logic divided;
  logic combined;
  logic tap15;
  logic ref_retimed;
  logic up_wide, dn_wide;
  logic up_narrow, dn_narrow;

  // oscillator
  ring_model ring (.vctl(vctl), .band(band), .ring_clk(ring_clk), .frequency(ring_frequency));

  buffer_model #(.DELAY(OUTPUT_BUFFER_DELAY)) output_buffer (.in(ring_clk), .out(clk_out));

  // dividers
  prescaler_model #(.CLOCK_TO_OUTPUT(PRESCALER_CLOCK_TO_OUTPUT))
    prescaler (.clock(ring_clk), .psel(psel), .out(prescaled));
  divider8_model #(.CLOCK_TO_OUTPUT(DIVIDER_CLOCK_TO_OUTPUT))
    divider (.clock(prescaled), .reference(ref_clk), .align(align), .wide(wide), .out(divided));
  monitor_divider_model #(.CLOCK_TO_OUTPUT(MONITOR_CLOCK_TO_OUTPUT))
    monitor (.clock(prescaled), .out(mon_clk));

  // reference, delay line and combined clock
  buffer_model #(.DELAY(REFERENCE_BUFFER_DELAY)) ref_buffer (.in(ref_in), .out(ref_clk));
  delay_line_model #(
    .START_DELAY(LINE_START_DELAY), .MINIMUM_DELAY(LINE_MINIMUM_DELAY), .MAXIMUM_DELAY(LINE_MAXIMUM_DELAY),
    .LINE_GAIN(LINE_GAIN), .COMBINER_DELAY(COMBINER_DELAY),
    .EDGE_ERROR_0(EDGE_ERROR_0), .EDGE_ERROR_1(EDGE_ERROR_1), .EDGE_ERROR_2(EDGE_ERROR_2),
    .EDGE_ERROR_3(EDGE_ERROR_3), .EDGE_ERROR_4(EDGE_ERROR_4), .EDGE_ERROR_5(EDGE_ERROR_5),
    .EDGE_ERROR_6(EDGE_ERROR_6), .EDGE_ERROR_7(EDGE_ERROR_7)
  ) line (.ref_clk(ref_clk), .dll_hold(dll_hold), .combined(combined), .tap15(tap15), .line_delay(line_delay));
  ref_retimer_model #(.CLOCK_TO_OUTPUT(RETIMER_CLOCK_TO_OUTPUT))
    retimer (.clock(combined), .tap15(tap15), .out(ref_retimed));

  // phase detectors and lock indicator
  pfd_model #(.CLOCK_TO_OUTPUT(PFD_CLOCK_TO_OUTPUT), .RESET_WIDTH(PFD_RESET_WIDTH))
    pfd_wide (.reference(combined), .feedback(prescaled), .up(up_wide), .dn(dn_wide));
  pfd_model #(.CLOCK_TO_OUTPUT(PFD_CLOCK_TO_OUTPUT), .RESET_WIDTH(PFD_RESET_WIDTH))
    pfd_narrow (.reference(ref_retimed), .feedback(divided), .up(up_narrow), .dn(dn_narrow));
  lock_indicator_model #(
    .HANDOVER_DUTY(INDICATOR_HANDOVER_DUTY), .RETURN_DUTY(INDICATOR_RETURN_DUTY),
    .DWELL(INDICATOR_DWELL), .DWELL_DUTY(INDICATOR_DWELL_DUTY), .TOP(VDD),
    .THRESHOLD_LOW(INDICATOR_THRESHOLD_LOW), .THRESHOLD_HIGH(INDICATOR_THRESHOLD_HIGH)
  ) indicator (.up(up_wide), .dn(dn_wide), .force_wide(force_wide), .wide(wide));

  // pumps and filter
  pump_model #(
    .UP_UNIT_CURRENT(NARROW_UP_UNIT_CURRENT), .DOWN_UNIT_CURRENT(NARROW_DOWN_UNIT_CURRENT),
    .OFFSET_CURRENT(NARROW_OFFSET_CURRENT),
    .ENABLE_TIME_CONSTANT(PUMP_ENABLE_TIME_CONSTANT)
  ) pump_narrow (.up(up_narrow), .dn(dn_narrow), .enable(!wide && !pumps_off), .code(code),
                 .current(narrow_current));
  pump_model #(
    .UP_UNIT_CURRENT(WIDE_UP_UNIT_CURRENT), .DOWN_UNIT_CURRENT(WIDE_DOWN_UNIT_CURRENT),
    .ENABLE_TIME_CONSTANT(PUMP_ENABLE_TIME_CONSTANT)
  ) pump_wide (.up(up_wide), .dn(dn_wide), .enable(wide && !pumps_off), .code(code),
               .current(wide_current));

  assign pump_current = narrow_current + wide_current;

  loop_filter_model #(
    .R(FILTER_R), .RS(FILTER_RS), .C1(FILTER_C1), .C2(FILTER_C2), .PRESET_RESISTANCE(PRESET_RESISTANCE),
    .VDD(VDD), .START_VCTL(START_VCTL), .PUBLISH_STEP(FILTER_PUBLISH_STEP)
  ) filter (.current(pump_current), .wide(wide), .preset(preset), .vctl(vctl));
endmodule
