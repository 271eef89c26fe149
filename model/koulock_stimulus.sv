`timescale 1ps/1fs

// Drives koulock_model as the logic will: the band, P, pump code, align and presets held, and
// force_wide pulsed at the start. The reference runs from RUN_IN_CYCLES before the bench's time
// zero, so the model reaches rest before the steps. It takes a phase step at reference cycle
// PHASE_STEP_CYCLE and a frequency step at FREQUENCY_STEP_CYCLE. Narrow PFD edges, wide and
// vctl go to model_record.txt, with times on the bench's clock.
module koulock_stimulus;
  `include "koulock_parameters.svh"

  localparam real PS = 1e-12;
  localparam real RUN_IN = RUN_IN_CYCLES * REFERENCE_PERIOD;

  logic       ref_in;
  logic [2:0] band;
  logic [1:0] psel;
  logic [6:0] code;
  logic       align;
  logic       dll_hold;
  logic       force_wide;
  logic       pumps_off;
  logic [1:0] preset;
  logic       clk_out;
  logic       ref_clk;
  logic       mon_clk;
  logic       wide;

  integer record;

  koulock_model #(
    .RING_STEP(RING_STEP), .RING_CONTROL_TIME_CONSTANT(RING_CONTROL_TIME_CONSTANT),
    .RING_CONTROL_FAST_SHARE(RING_CONTROL_FAST_SHARE),
    .RING_CONVERTER_DELAY(RING_CONVERTER_DELAY), .RING_FIT_BAND(RING_FIT_BAND),
    .RING_BAND_RATIO(RING_BAND_RATIO), .RING_POINTS(RING_POINTS),
    .RING_VCTL_0(RING_VCTL_0), .RING_FREQUENCY_0(RING_FREQUENCY_0),
    .RING_VCTL_1(RING_VCTL_1), .RING_FREQUENCY_1(RING_FREQUENCY_1),
    .RING_VCTL_2(RING_VCTL_2), .RING_FREQUENCY_2(RING_FREQUENCY_2),
    .RING_VCTL_3(RING_VCTL_3), .RING_FREQUENCY_3(RING_FREQUENCY_3),
    .RING_VCTL_4(RING_VCTL_4), .RING_FREQUENCY_4(RING_FREQUENCY_4),
    .RING_VCTL_5(RING_VCTL_5), .RING_FREQUENCY_5(RING_FREQUENCY_5),
    .RING_VCTL_6(RING_VCTL_6), .RING_FREQUENCY_6(RING_FREQUENCY_6),
    .RING_VCTL_7(RING_VCTL_7), .RING_FREQUENCY_7(RING_FREQUENCY_7),
    .OUTPUT_BUFFER_DELAY(OUTPUT_BUFFER_DELAY),
    .PRESCALER_CLOCK_TO_OUTPUT(PRESCALER_CLOCK_TO_OUTPUT), .DIVIDER_CLOCK_TO_OUTPUT(DIVIDER_CLOCK_TO_OUTPUT),
    .MONITOR_CLOCK_TO_OUTPUT(MONITOR_CLOCK_TO_OUTPUT),
    .REFERENCE_BUFFER_DELAY(REFERENCE_BUFFER_DELAY), .LINE_START_DELAY(LINE_START_DELAY),
    .LINE_MINIMUM_DELAY(LINE_MINIMUM_DELAY), .LINE_MAXIMUM_DELAY(LINE_MAXIMUM_DELAY), .LINE_GAIN(LINE_GAIN),
    .COMBINER_DELAY(COMBINER_DELAY),
    .EDGE_ERROR_0(EDGE_ERROR_0), .EDGE_ERROR_1(EDGE_ERROR_1), .EDGE_ERROR_2(EDGE_ERROR_2),
    .EDGE_ERROR_3(EDGE_ERROR_3), .EDGE_ERROR_4(EDGE_ERROR_4), .EDGE_ERROR_5(EDGE_ERROR_5),
    .EDGE_ERROR_6(EDGE_ERROR_6), .EDGE_ERROR_7(EDGE_ERROR_7),
    .RETIMER_CLOCK_TO_OUTPUT(RETIMER_CLOCK_TO_OUTPUT),
    .PFD_CLOCK_TO_OUTPUT(PFD_CLOCK_TO_OUTPUT), .PFD_RESET_WIDTH(PFD_RESET_WIDTH),
    .NARROW_UP_UNIT_CURRENT(NARROW_UP_UNIT_CURRENT), .NARROW_DOWN_UNIT_CURRENT(NARROW_DOWN_UNIT_CURRENT),
    .NARROW_OFFSET_CURRENT(NARROW_OFFSET_CURRENT),
    .WIDE_UP_UNIT_CURRENT(WIDE_UP_UNIT_CURRENT), .WIDE_DOWN_UNIT_CURRENT(WIDE_DOWN_UNIT_CURRENT),
    .PUMP_ENABLE_TIME_CONSTANT(PUMP_ENABLE_TIME_CONSTANT),
    .FILTER_R(FILTER_R), .FILTER_RS(FILTER_RS), .FILTER_C1(FILTER_C1), .FILTER_C2(FILTER_C2),
    .PRESET_RESISTANCE(PRESET_RESISTANCE), .VDD(VDD), .START_VCTL(START_VCTL),
    .INDICATOR_HANDOVER_DUTY(INDICATOR_HANDOVER_DUTY), .INDICATOR_RETURN_DUTY(INDICATOR_RETURN_DUTY),
    .INDICATOR_DWELL(INDICATOR_DWELL), .INDICATOR_DWELL_DUTY(INDICATOR_DWELL_DUTY),
    .INDICATOR_THRESHOLD_LOW(INDICATOR_THRESHOLD_LOW), .INDICATOR_THRESHOLD_HIGH(INDICATOR_THRESHOLD_HIGH)
  ) model (
    .ref_in(ref_in), .band(band), .psel(psel), .code(code), .align(align), .dll_hold(dll_hold),
    .force_wide(force_wide), .pumps_off(pumps_off), .preset(preset),
    .clk_out(clk_out), .ref_clk(ref_clk), .mon_clk(mon_clk), .wide(wide)
  );

  // bench time of the model's present instant
  function automatic real bench_time();
    bench_time = $realtime * PS - RUN_IN;
  endfunction

  // rising edge of reference cycle k on the bench's clock
  function automatic real reference_rise(input integer k);
    real stepped;
    if (k < PHASE_STEP_CYCLE)
      reference_rise = FIRST_RISE + k * REFERENCE_PERIOD;
    else if (k < FREQUENCY_STEP_CYCLE)
      reference_rise = FIRST_RISE + k * REFERENCE_PERIOD + PHASE_STEP;
    else begin
      stepped = FIRST_RISE + FREQUENCY_STEP_CYCLE * REFERENCE_PERIOD + PHASE_STEP;
      reference_rise = stepped + (k - FREQUENCY_STEP_CYCLE) * REFERENCE_PERIOD / (1.0 + FREQUENCY_STEP);
    end
  endfunction

  // logic outputs
  initial begin
    band = 3'(BAND);
    psel = 2'(PSEL);
    code = 7'(CODE);
    align = 1'b1;
    dll_hold = 1'b0;
    pumps_off = 1'b0;
    preset = 2'd0;
    force_wide = 1'b1;
    #(FORCE_WIDE_TIME / PS) force_wide = 1'b0;
  end

  // reference: each edge crosses half supply half way through its ramp
  initial begin : reference
    integer k;
    real rise;
    real fall;
    ref_in = 1'b0;
    k = -RUN_IN_CYCLES;
    while (reference_rise(k) + RUN_IN < 0.0) k = k + 1;
    forever begin
      rise = reference_rise(k) + RUN_IN + REFERENCE_EDGE / 2.0;
      fall = 0.5 * (reference_rise(k) + reference_rise(k + 1)) + RUN_IN + REFERENCE_EDGE / 2.0;
      #((rise - $realtime * PS) / PS) ref_in = 1'b1;
      #((fall - $realtime * PS) / PS) ref_in = 1'b0;
      k = k + 1;
    end
  end

  // record
  initial begin
    record = $fopen("model_record.txt", "w");
    if (record == 0) $fatal(1, "koulock_stimulus: cannot open model_record.txt");
    $fdisplay(record, "start %.12e", bench_time());
  end

  always @(posedge model.ref_retimed) $fdisplay(record, "reference %.12e", bench_time());
  always @(posedge model.divided) $fdisplay(record, "feedback %.12e", bench_time());
  always @(wide) $fdisplay(record, "wide %.12e %0d", bench_time(), wide);

  initial begin
    forever begin
      #(RECORD_STEP / PS);
      $fdisplay(record, "vctl %.12e %.6f", bench_time(), model.vctl);
    end
  end

  initial begin
    #((STOP + RUN_IN) / PS);
    $fdisplay(record, "end %.12e", bench_time());
    $fclose(record);
    $finish;
  end
endmodule
