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

  koulock_model model (
    .ref_in(ref_in), .band(band), .psel(psel), .code(code), .align(align), .dll_hold(dll_hold),
    .force_wide(force_wide), .pumps_off(pumps_off), .preset(preset),
    .clk_out(clk_out), .ref_clk(ref_clk), .mon_clk(mon_clk), .wide(wide)
  );

  // bench time of the model's present instant. A product with $realtime as a factor truncates it
  // to an integer in Verilator 5.046, and the sum with zero keeps it real.
  function automatic real bench_time();
    bench_time = ($realtime + 0.0) * PS - RUN_IN;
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
      #((rise - ($realtime + 0.0) * PS) / PS) ref_in = 1'b1;
      #((fall - ($realtime + 0.0) * PS) / PS) ref_in = 1'b0;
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
