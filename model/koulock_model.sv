`timescale 1ps/1fs

// koulock top: the blocks' real-number models wired as the transistor top. The ring's edges
// clock the prescaler, whose output goes to the wide PFD, divider8 and monitor_divider. The
// reference passes ref_buffer into the delay line, whose combined clock feeds the wide PFD and,
// through ref_retimer, the narrow one. Both pumps drive one loop filter, and the lock indicator
// on the wide PFD picks which pump is enabled.
module koulock_model #(
  // ring and converter
  parameter real RING_STEP = 10e-12,
  parameter real RING_CONTROL_TIME_CONSTANT = 20e-9,
  parameter real RING_CONTROL_FAST_SHARE = 0.5,
  parameter real RING_CONVERTER_DELAY = 150e-12,
  parameter integer RING_FIT_BAND = 2,
  parameter real RING_BAND_RATIO = 1.12,
  parameter integer RING_POINTS = 2,
  parameter real RING_VCTL_0 = 0.45, parameter real RING_FREQUENCY_0 = 1.2e9,
  parameter real RING_VCTL_1 = 1.15, parameter real RING_FREQUENCY_1 = 0.8e9,
  parameter real RING_VCTL_2 = 0.0, parameter real RING_FREQUENCY_2 = 0.0,
  parameter real RING_VCTL_3 = 0.0, parameter real RING_FREQUENCY_3 = 0.0,
  parameter real RING_VCTL_4 = 0.0, parameter real RING_FREQUENCY_4 = 0.0,
  parameter real RING_VCTL_5 = 0.0, parameter real RING_FREQUENCY_5 = 0.0,
  parameter real RING_VCTL_6 = 0.0, parameter real RING_FREQUENCY_6 = 0.0,
  parameter real RING_VCTL_7 = 0.0, parameter real RING_FREQUENCY_7 = 0.0,
  parameter real OUTPUT_BUFFER_DELAY = 150e-12,
  // dividers
  parameter real PRESCALER_CLOCK_TO_OUTPUT = 80e-12,
  parameter real DIVIDER_CLOCK_TO_OUTPUT = 200e-12,
  parameter real MONITOR_CLOCK_TO_OUTPUT = 100e-12,
  // reference side
  parameter real REFERENCE_BUFFER_DELAY = 100e-12,
  parameter real LINE_START_DELAY = 32e-9,
  parameter real LINE_MINIMUM_DELAY = 28e-9,
  parameter real LINE_MAXIMUM_DELAY = 122e-9,
  parameter real LINE_GAIN = 0.3,
  parameter real COMBINER_DELAY = 150e-12,
  parameter real EDGE_ERROR_0 = 0.0,
  parameter real EDGE_ERROR_1 = 0.0,
  parameter real EDGE_ERROR_2 = 0.0,
  parameter real EDGE_ERROR_3 = 0.0,
  parameter real EDGE_ERROR_4 = 0.0,
  parameter real EDGE_ERROR_5 = 0.0,
  parameter real EDGE_ERROR_6 = 0.0,
  parameter real EDGE_ERROR_7 = 0.0,
  parameter real RETIMER_CLOCK_TO_OUTPUT = 200e-12,
  // phase detectors and pumps
  parameter real PFD_CLOCK_TO_OUTPUT = 100e-12,
  parameter real PFD_RESET_WIDTH = 270e-12,
  parameter real NARROW_UP_UNIT_CURRENT = 2e-6,
  parameter real NARROW_DOWN_UNIT_CURRENT = 2e-6,
  parameter real NARROW_OFFSET_CURRENT = 0.0,
  parameter real WIDE_UP_UNIT_CURRENT = 16e-6,
  parameter real WIDE_DOWN_UNIT_CURRENT = 16e-6,
  parameter real PUMP_ENABLE_TIME_CONSTANT = 8e-9,
  // loop filter
  parameter real FILTER_R = 5e3,
  parameter real FILTER_RS = 0.7e3,
  parameter real FILTER_C1 = 58e-12,
  parameter real FILTER_C2 = 2.4e-12,
  parameter real PRESET_RESISTANCE = 10e3,
  parameter real VDD = 1.8,
  parameter real START_VCTL = 0.8,
  // lock indicator
  parameter real INDICATOR_HANDOVER_DUTY = 0.20,
  parameter real INDICATOR_RETURN_DUTY = 0.42,
  parameter real INDICATOR_DWELL = 165e-9,
  parameter real INDICATOR_DWELL_DUTY = 0.06,
  parameter real INDICATOR_THRESHOLD_LOW = 0.7,
  parameter real INDICATOR_THRESHOLD_HIGH = 1.1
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
  ring_model #(
    .STEP(RING_STEP), .CONTROL_TIME_CONSTANT(RING_CONTROL_TIME_CONSTANT),
    .CONTROL_FAST_SHARE(RING_CONTROL_FAST_SHARE),
    .CONVERTER_DELAY(RING_CONVERTER_DELAY), .START_VCTL(START_VCTL),
    .FIT_BAND(RING_FIT_BAND), .BAND_RATIO(RING_BAND_RATIO), .POINTS(RING_POINTS),
    .VCTL_0(RING_VCTL_0), .FREQUENCY_0(RING_FREQUENCY_0), .VCTL_1(RING_VCTL_1), .FREQUENCY_1(RING_FREQUENCY_1),
    .VCTL_2(RING_VCTL_2), .FREQUENCY_2(RING_FREQUENCY_2), .VCTL_3(RING_VCTL_3), .FREQUENCY_3(RING_FREQUENCY_3),
    .VCTL_4(RING_VCTL_4), .FREQUENCY_4(RING_FREQUENCY_4), .VCTL_5(RING_VCTL_5), .FREQUENCY_5(RING_FREQUENCY_5),
    .VCTL_6(RING_VCTL_6), .FREQUENCY_6(RING_FREQUENCY_6), .VCTL_7(RING_VCTL_7), .FREQUENCY_7(RING_FREQUENCY_7)
  ) ring (.vctl(vctl), .band(band), .ring_clk(ring_clk), .frequency(ring_frequency));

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
    .VDD(VDD), .START_VCTL(START_VCTL)
  ) filter (.current(pump_current), .wide(wide), .preset(preset), .vctl(vctl));
endmodule
