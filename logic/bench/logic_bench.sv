`timescale 1ps/1fs

// Register addresses and codes widen and narrow in the bench's sums as the language defines, and
// the width lint of Verilator reports each one.
// verilator lint_off WIDTHEXPAND
// verilator lint_off WIDTHTRUNC

// Self-checking bench of koulock_logic closed around the real-number model of koulock. +case=NAME
// runs one case, which prints "case NAME pass" or "case NAME fail: reason". Every wait is bounded
// by a count of reference cycles, and a bound that runs out fails the case.
module logic_bench;
  `include "koulock_parameters.svh"

  localparam real PS = 1e-12;
  localparam real REFERENCE_FREQUENCY = 31.25e6;
  localparam integer HALF_PERIOD = 16000;
  localparam integer FIRST_RISE = 2000;

  // taps and window in units of the tap span
  localparam real TAP_LOW = 0.42;
  localparam real TAP_HIGH = 0.58;
  localparam real WINDOW_CENTRE = 39.0 / 256.0;
  localparam real WINDOW_LOW = -272.0 / 256.0;
  localparam real WINDOW_HIGH = 350.0 / 256.0;
  // Either of the two nearest bands passes when their distances differ by this share of the span.
  localparam real NEIGHBOUR_SHARE = 0.02;
  localparam real FREQUENCY_TOLERANCE = 1e-3;
  localparam integer CODE_TOLERANCE = 3;
  localparam integer CODE_MINIMUM = 20;
  localparam integer CODE_MAXIMUM = 127;

  // registers
  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] WINDOW = 4'd2;
  localparam logic [3:0] COUNT_LOW = 4'd3;
  localparam logic [3:0] COUNT_HIGH = 4'd4;
  localparam logic [3:0] BAND_CODE = 4'd5;
  localparam logic [3:0] PUMP_CODE = 4'd8;
  localparam logic [3:0] FAULT = 4'd11;
  localparam integer STATUS_LOCKED = 0;
  localparam integer STATUS_LOCK_LOST = 1;
  localparam integer STATUS_MONITOR_TIMEOUT = 5;
  localparam integer STATUS_CHANNEL_ERROR = 6;
  localparam integer STATUS_BUSY = 7;

  // bounds in reference cycles
  localparam integer RESET_CYCLES = 4;
  // A channel's calibration: four search counts and at most eight bands of two gain counts
  localparam integer CALIBRATION_BOUND = 10500;
  localparam integer START_BOUND = 200 + 3 * CALIBRATION_BOUND;
  localparam integer LOCK_BOUND = 625;
  localparam integer RELOCK_BOUND = 1250;
  localparam integer FORCE_WIDE_BOUND = 2;
  // reference edges from rst_n's release to force_wide in a warm start
  localparam integer QUICK_START_EDGES = 5;
  localparam integer LOCKED_FALL_BOUND = 8;
  localparam integer MONITOR_BOUND = 700;
  localparam integer STALL_BOUND = 2000;
  localparam integer SLIP_WIDE_BOUND = 128;
  localparam integer CASE_BOUND = 2 * START_BOUND;
  // wide held high in lock, under the logic's 128-cycle loss bound
  localparam integer WIDE_PULSE_CYCLES = 32;
  localparam integer RECOVERY_BOUND = 3000;
  localparam integer MEASURE_CYCLES = 64;
  localparam integer SETTLE_WINDOW = 1;
  localparam integer SETTLED_WINDOWS = 64;

  // prescaler top frequencies of the stall cases. The ring of the set's table runs at most a few
  // percent faster at vctl 0 V than at the window's low end, so the stall's top is taken from the
  // channel's band on the set's own table, just below the ring at the stall's start.
  localparam real STALL_TOP_SHARE = 0.97;
  localparam real STALL_TOP_NEVER = 0.8e9;
  localparam real STALL_START_VCTL = 0.05;

  logic       ref_in;
  logic       rst_n;
  logic       warm;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [2:0] band;
  logic [1:0] psel;
  logic [6:0] pump_code;
  logic       align;
  logic       dll_hold;
  logic       force_wide;
  logic       pumps_off;
  logic [1:0] preset;
  logic [7:0] reg_rdata;
  logic       locked;
  logic       lock_lost;
  logic [2:0] cal_fail;
  logic       clk_out;
  logic       ref_clk;
  logic       mon_clk;
  logic       wide;

  // bench overrides into the logic
  logic wide_held;
  logic mon_stopped;
  logic wide_to_logic;
  logic mon_to_logic;
  assign wide_to_logic = wide_held ? 1'b1 : wide;
  assign mon_to_logic = mon_stopped ? 1'b0 : mon_clk;

  // The filter publishes vctl every 100 ps instead of 10 ps, which halves the run time. It still
  // solves the network exactly at every pump event, and its fastest time constant is 1.5 ns.
  koulock_model #(.FILTER_PUBLISH_STEP(100e-12)) model (
    .ref_in(ref_in), .band(band), .psel(psel), .code(pump_code), .align(align), .dll_hold(dll_hold),
    .force_wide(force_wide), .pumps_off(pumps_off), .preset(preset),
    .clk_out(clk_out), .ref_clk(ref_clk), .mon_clk(mon_clk), .wide(wide)
  );

  koulock_logic control_logic (
    .ref_clk(ref_clk), .rst_n(rst_n), .warm(warm), .mon_clk(mon_to_logic), .wide(wide_to_logic),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .band(band), .psel(psel), .pump_code(pump_code), .align(align), .dll_hold(dll_hold),
    .force_wide(force_wide), .pumps_off(pumps_off), .preset(preset), .reg_rdata(reg_rdata),
    .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail)
  );

  // rst_n falls 1 ps in, a reset edge that no process can miss at time zero. It starts high, since
  // a two-state simulator reads an unknown start as low and sees no edge.
  initial begin
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
  end

  // reference
  initial begin
    ref_in = 1'b0;
    #(FIRST_RISE);
    forever begin
      ref_in = 1'b1;
      #(HALF_PERIOD);
      ref_in = 1'b0;
      #(HALF_PERIOD);
    end
  end

  // bench state
  string  case_name;
  string  first_miss;
  integer misses;
  logic   finished;
  integer cycles;
  integer waited;
  integer write_cycle;
  integer writes;
  integer force_wide_rise_cycle;
  integer force_wide_pulses;
  integer preset_middle_cycles;
  logic   psel_zero_seen;
  logic   align_fell;
  real    prescaler_top;
  logic   rails_clamped;
  logic   after_reset;

  always @(posedge ref_clk) begin
    cycles = cycles + 1;
    if (reg_we) writes = writes + 1;
    if (preset == 2'd2) preset_middle_cycles = preset_middle_cycles + 1;
    if (after_reset && psel == 2'd0) psel_zero_seen = 1'b1;
    if (cycles > CASE_BOUND) fail($sformatf("case not done within %0d cycles", CASE_BOUND));
  end

  always @(posedge force_wide) begin
    force_wide_rise_cycle = cycles;
    force_wide_pulses = force_wide_pulses + 1;
  end

  always @(negedge align) if (after_reset && rst_n) align_fell = 1'b1;

  // A prescaler above its top frequency drops input edges: its count holds.
  always @(negedge model.ring_clk)
    if (prescaler_top > 0.0 && model.ring_frequency > prescaler_top && model.prescaler.ratio > 0)
      model.prescaler.count = (model.prescaler.count + model.prescaler.ratio - 1) % model.prescaler.ratio;

  // The model's filter has no rails. The stall cases pin vctl against them as the pumps would.
  always begin
    #1000;
    if (rails_clamped) begin
      if (model.filter.voltage < 0.0) model.filter.voltage = 0.0;
      if (model.filter.zero < 0.0) model.filter.zero = 0.0;
      if (model.filter.voltage > VDD) model.filter.voltage = VDD;
      if (model.filter.zero > VDD) model.filter.zero = VDD;
    end
  end

  // +trace: the loop's state every 16 cycles
  initial begin
    if ($test$plusargs("trace"))
      forever begin
        repeat (16) @(posedge ref_clk);
        $display("trace %0d wide %b locked %b force_wide %b pumps_off %b preset %0d band %0d psel %0d code %0d vctl %.4f f %.2f MHz",
                 cycles, wide, locked, force_wide, pumps_off, preset, band, psel, pump_code, model.vctl,
                 model.ring_frequency / 1e6);
      end
  end

  // A missed check that lets the case go on: the first one gives the verdict's reason.
  task automatic miss(input string reason);
    if (!finished) begin
      $display("note %0s: miss: %0s", case_name, reason);
      misses = misses + 1;
      if (misses == 1) first_miss = reason;
    end
  endtask

  task automatic fail(input string reason);
    if (!finished) begin
      finished = 1'b1;
      if (misses == 0) $display("case %0s fail: %0s", case_name, reason);
      else begin
        $display("note %0s: miss: %0s", case_name, reason);
        $display("case %0s fail: %0s", case_name, first_miss);
      end
      $finish;
    end
  endtask

  task automatic note(input string text);
    if (!finished) $display("note %0s: %0s", case_name, text);
  endtask

  function automatic real microseconds(input integer count);
    microseconds = count * 32e-3;
  endfunction

  // Waits a bounded number of cycles for a condition, sampled 1 ps after each rising reference edge.
  `define WAIT_UNTIL(condition, bound, what) \
    begin \
      waited = 0; \
      while (!(condition) && waited < (bound)) begin \
        @(posedge ref_clk); \
        #1; \
        waited = waited + 1; \
      end \
      if (!(condition)) fail($sformatf("%0s not within %0d cycles", what, bound)); \
    end

  task automatic idle(input integer count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  // register port
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge ref_clk);
    #1;
    write_cycle = cycles;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // Three writes on consecutive edges, from the next falling edge.
  task automatic write_burst(input logic [3:0] first_address, input logic [7:0] first_data,
                             input logic [3:0] second_address, input logic [7:0] second_data,
                             input logic [3:0] third_address, input logic [7:0] third_data);
    @(negedge ref_clk);
    reg_addr = first_address;
    reg_wdata = first_data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_addr = second_address;
    reg_wdata = second_data;
    @(negedge ref_clk);
    reg_addr = third_address;
    reg_wdata = third_data;
    @(posedge ref_clk);
    #1;
    write_cycle = cycles;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
    if ($isunknown(data)) fail($sformatf("register %0d reads unknown", address));
  endtask

  task automatic read_count(output integer count);
    logic [7:0] high;
    logic [7:0] low;
    logic [7:0] again;
    read_register(COUNT_HIGH, high);
    read_register(COUNT_LOW, low);
    read_register(COUNT_HIGH, again);
    // a new count between the reads
    if (again != high) read_register(COUNT_LOW, low);
    count = {again, low};
  endtask

  // Polls a register bit, one read a cycle, until it equals value.
  task automatic poll_bit(input logic [3:0] address, input integer position, input logic value,
                          input integer bound, input string what);
    logic [7:0] data;
    integer reads;
    reads = 0;
    read_register(address, data);
    while (data[position] !== value && reads < bound) begin
      read_register(address, data);
      reads = reads + 1;
    end
    if (data[position] !== value) fail($sformatf("%0s not within %0d cycles", what, bound));
  endtask

  // The ring's mean frequency over count reference cycles, from its own phase.
  task automatic measure_frequency(input integer count, output real frequency);
    real phase;
    real start;
    @(posedge ref_clk);
    phase = model.ring.phase;
    start = $realtime;
    repeat (count) @(posedge ref_clk);
    frequency = (model.ring.phase - phase) / (($realtime - start) * PS);
  endtask

  function automatic real channel_frequency(input integer channel);
    channel_frequency = 8.0 * (channel + 2) * REFERENCE_FREQUENCY;
  endfunction

  task automatic check_frequency(input integer channel);
    real frequency;
    real target;
    target = channel_frequency(channel);
    measure_frequency(MEASURE_CYCLES, frequency);
    note($sformatf("ring at %.4f MHz for %.1f MHz", frequency / 1e6, target / 1e6));
    if (frequency / target - 1.0 > FREQUENCY_TOLERANCE || 1.0 - frequency / target > FREQUENCY_TOLERANCE)
      miss($sformatf("ring at %.4f MHz, not within 0.1 %% of %.1f MHz", frequency / 1e6, target / 1e6));
  endtask

  // Expected calibration, from the ring model's own frequency at the taps

  function automatic real ring_at(input integer band_code, input real vctl);
    ring_at = model.ring.band_frequency(band_code, vctl);
  endfunction

  function automatic integer expected_code(input integer band_code);
    real low;
    real high;
    integer code;
    low = ring_at(band_code, TAP_LOW * VDD);
    high = ring_at(band_code, TAP_HIGH * VDD);
    code = $rtoi($floor(6.336 * (low + high) / (low - high) + 0.5));
    if (code < CODE_MINIMUM) code = CODE_MINIMUM;
    if (code > CODE_MAXIMUM) code = CODE_MAXIMUM;
    expected_code = code;
  endfunction

  // The band whose predicted lock lies nearest the window's centre, and the runner-up when the two
  // distances lie within NEIGHBOUR_SHARE of the tap span (else -1). best is -1 when no band's lock
  // lies inside the window.
  task automatic expected_band(input integer channel, output integer best, output integer alternate);
    real target;
    real low;
    real high;
    real position;
    real distance;
    real best_distance;
    real second_distance;
    integer second;
    target = channel_frequency(channel);
    best = -1;
    second = -1;
    best_distance = 1e9;
    second_distance = 1e9;
    for (integer k = 0; k < 8; k = k + 1) begin
      low = ring_at(k, TAP_LOW * VDD);
      high = ring_at(k, TAP_HIGH * VDD);
      if (low > high) begin
        position = (low - target) / (low - high);
        distance = position > WINDOW_CENTRE ? position - WINDOW_CENTRE : WINDOW_CENTRE - position;
        if (position >= WINDOW_LOW && position <= WINDOW_HIGH) begin
          if (distance < best_distance) begin
            second = best;
            second_distance = best_distance;
            best = k;
            best_distance = distance;
          end else if (distance < second_distance) begin
            second = k;
            second_distance = distance;
          end
        end
      end
    end
    alternate = (second >= 0 && second_distance - best_distance <= NEIGHBOUR_SHARE) ? second : -1;
  endtask

  // A channel's stored band and code against the bench's own calculation.
  task automatic check_calibration(input integer channel);
    integer best;
    integer alternate;
    integer code;
    logic [7:0] stored_band;
    logic [7:0] stored_code;
    expected_band(channel, best, alternate);
    read_register(BAND_CODE + channel, stored_band);
    read_register(PUMP_CODE + channel, stored_code);
    if (best < 0) begin
      note($sformatf("channel %0d: no band inside the window, cal_fail %0d, band %0d, pump_code %0d",
                     channel, cal_fail[channel], stored_band, stored_code));
      if (cal_fail[channel] !== 1'b1) miss($sformatf("cal_fail[%0d] clear with no band inside the window", channel));
      if (stored_band != 0 || stored_code != CODE_MINIMUM)
        miss($sformatf("channel %0d failed calibration but stores band %0d, pump_code %0d",
                       channel, stored_band, stored_code));
    end else begin
      code = expected_code(stored_band);
      note($sformatf("channel %0d: band %0d (expected %0d or %0d), pump_code %0d (expected %0d)",
                     channel, stored_band, best, alternate, stored_code, code));
      if (cal_fail[channel] !== 1'b0) miss($sformatf("cal_fail[%0d] set", channel));
      if (stored_band != best && stored_band != alternate)
        miss($sformatf("channel %0d stores band %0d, expected %0d", channel, stored_band, best));
      if (stored_code > code + CODE_TOLERANCE || stored_code + CODE_TOLERANCE < code)
        miss($sformatf("channel %0d stores pump_code %0d, expected %0d", channel, stored_code, code));
    end
  endtask

  // Outputs of a running channel against its stored codes.
  task automatic check_running(input integer channel);
    logic [7:0] stored_band;
    logic [7:0] stored_code;
    read_register(BAND_CODE + channel, stored_band);
    read_register(PUMP_CODE + channel, stored_code);
    if (band !== stored_band[2:0] || psel !== 2'(channel) || pump_code !== stored_code[6:0])
      fail($sformatf("channel %0d runs band %0d, psel %0d, pump_code %0d, stored %0d and %0d",
                     channel, band, psel, pump_code, stored_band, stored_code));
    if (align !== 1'b1 || pumps_off !== 1'b0 || preset !== 2'd0)
      fail($sformatf("channel %0d runs with align %b, pumps_off %b, preset %0d", channel, align, pumps_off, preset));
  endtask

  task automatic check_reset_outputs(input string when);
    if (band !== 3'd0 || psel !== 2'd2 || pump_code !== 7'd20 || align !== 1'b0 || dll_hold !== 1'b0 ||
        force_wide !== 1'b0 || pumps_off !== 1'b1 || preset !== 2'd0 || reg_rdata !== 8'd0 ||
        locked !== 1'b0 || lock_lost !== 1'b0 || cal_fail !== 3'd0)
      fail($sformatf({"%0s: band %b psel %b pump_code %b align %b dll_hold %b force_wide %b pumps_off %b ",
                      "preset %b reg_rdata %b locked %b lock_lost %b cal_fail %b"}, when, band, psel, pump_code,
                     align, dll_hold, force_wide, pumps_off, preset, reg_rdata, locked, lock_lost, cal_fail));
  endtask

  // Sequence steps

  // warm settles 1 ns before rst_n falls, as a strap does.
  task automatic start(input logic warm_start);
    @(negedge ref_clk);
    after_reset = 1'b0;
    warm = warm_start;
    #1000;
    rst_n = 1'b0;
    idle(RESET_CYCLES);
    @(negedge ref_clk);
    rst_n = 1'b1;
    after_reset = 1'b1;
  endtask

  // A prescaler top just below the ring at the stall's start in the channel's band, and above the channel.
  task automatic set_stall_top(input integer channel);
    integer best;
    integer alternate;
    expected_band(channel, best, alternate);
    prescaler_top = STALL_TOP_SHARE * ring_at(best, STALL_START_VCTL);
    if (prescaler_top <= 1.02 * channel_frequency(channel))
      fail($sformatf("stall top %.0f MHz lies at or below channel %0d", prescaler_top / 1e6, channel));
  endtask

  task automatic write_warm_codes(input integer channel);
    integer best;
    integer alternate;
    expected_band(channel, best, alternate);
    if (best < 0) fail($sformatf("no band of channel %0d inside the window", channel));
    write_register(BAND_CODE + channel, 8'(best));
    write_register(PUMP_CODE + channel, 8'(expected_code(best)));
  endtask

  // A control write, with force_wide within FORCE_WIDE_BOUND cycles of it.
  task automatic start_channel(input logic [7:0] control);
    force_wide_rise_cycle = -1;
    write_register(CONTROL, control);
    idle(FORCE_WIDE_BOUND + 1);
    if (force_wide_rise_cycle < write_cycle || force_wide_rise_cycle > write_cycle + FORCE_WIDE_BOUND)
      fail($sformatf("force_wide not within %0d cycles of the control write", FORCE_WIDE_BOUND));
  endtask

  task automatic warm_start(input integer channel);
    start(1'b1);
    idle(8);
    if (pumps_off !== 1'b1 || force_wide !== 1'b0) fail("warm idle with pumps on or wide forced");
    write_warm_codes(channel);
    start_channel(8'h08 | 8'(channel));
  endtask

  task automatic wait_locked(input integer from_cycle, input integer bound, input string since = "acquisition started");
    integer remaining;
    remaining = bound - (cycles - from_cycle);
    `WAIT_UNTIL(locked === 1'b1, remaining, "locked")
    note($sformatf("locked %.2f us after %0s", microseconds(cycles - from_cycle), since));
  endtask

  // Cold start up to the first acquisition, with pumps off and align low until then.
  task automatic cold_start_to_acquisition(input logic hold_wide);
    logic dll_hold_seen;
    logic early;
    start(1'b0);
    wide_held = hold_wide;
    dll_hold_seen = 1'b0;
    early = 1'b0;
    force_wide_pulses = 0;
    waited = 0;
    while (force_wide !== 1'b1 && waited < START_BOUND) begin
      if (dll_hold === 1'b1) dll_hold_seen = 1'b1;
      if (align !== 1'b0 || pumps_off !== 1'b1) early = 1'b1;
      @(posedge ref_clk);
      #1;
      waited = waited + 1;
    end
    if (force_wide !== 1'b1) fail($sformatf("acquisition not started within %0d cycles", START_BOUND));
    wide_held = 1'b0;
    note($sformatf("acquisition starts %.2f us after reset", microseconds(waited)));
    if (!dll_hold_seen) fail("dll_hold never high in the cold start");
    if (early) fail("align high or pumps on before acquisition");
  endtask

  // Cases

  task automatic case_cold_start(input logic hold_wide);
    integer acquisition;
    cold_start_to_acquisition(hold_wide);
    acquisition = cycles;
    if (cal_fail !== 3'b000) miss($sformatf("cal_fail %b", cal_fail));
    for (integer channel = 0; channel < 3; channel = channel + 1) check_calibration(channel);
    check_running(0);
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(0);
  endtask

  task automatic case_warm_start;
    integer acquisition;
    warm_start(2);
    acquisition = write_cycle;
    check_running(2);
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(2);
  endtask

  // Warm start with the band and pump code written on the first edge the logic takes a write, and
  // the control write on the next but one: force_wide within QUICK_START_EDGES edges of the release.
  task automatic case_warm_start_quick;
    integer released;
    integer best;
    integer alternate;
    integer acquisition;
    expected_band(2, best, alternate);
    if (best < 0) fail("no band of channel 2 inside the window");
    force_wide_rise_cycle = -1;
    start(1'b1);
    released = cycles;
    // edges 1 and 2: the reset synchroniser, then one write an edge
    repeat (2) @(posedge ref_clk);
    write_burst(BAND_CODE + 2, 8'(best), PUMP_CODE + 2, 8'(expected_code(best)), CONTROL, 8'h02);
    acquisition = write_cycle;
    idle(FORCE_WIDE_BOUND + 1);
    note($sformatf("force_wide %0d edges after the release", force_wide_rise_cycle - released));
    if (force_wide_rise_cycle < 0 || force_wide_rise_cycle - released > QUICK_START_EDGES)
      fail($sformatf("force_wide not within %0d edges of the release", QUICK_START_EDGES));
    if (band !== 3'(best) || pump_code !== 7'(expected_code(best)))
      fail($sformatf("runs band %0d and pump_code %0d, written %0d and %0d", band, pump_code, best,
                     expected_code(best)));
    check_running(2);
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(2);
  endtask

  task automatic case_channel_changes;
    integer acquisition;
    integer order [0:5];
    logic [7:0] status;
    integer channel;
    integer window_count;
    integer settled_at;
    integer locked_at;
    logic fell;
    real frequency;
    real ratio;
    // all six transitions between the three channels
    order[0] = 1;
    order[1] = 2;
    order[2] = 0;
    order[3] = 2;
    order[4] = 1;
    order[5] = 0;
    start(1'b1);
    idle(8);
    for (integer c = 0; c < 3; c = c + 1) write_warm_codes(c);
    start_channel(8'h08);
    acquisition = write_cycle;
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(0);
    for (integer step = 0; step < 6; step = step + 1) begin
      channel = order[step];
      force_wide_rise_cycle = -1;
      write_register(CONTROL, 8'(channel));
      acquisition = write_cycle;
      // 0.1 % settling over windows of SETTLE_WINDOW cycles from the write on
      window_count = 0;
      settled_at = acquisition;
      locked_at = -1;
      fell = 1'b0;
      while (!(locked_at >= 0 && window_count >= SETTLED_WINDOWS)) begin
        if (cycles - acquisition > RELOCK_BOUND)
          fail($sformatf("channel %0d not locked and within 0.1 %% within %0d cycles", channel, RELOCK_BOUND));
        measure_frequency(SETTLE_WINDOW, frequency);
        window_count = window_count + 1;
        ratio = frequency / channel_frequency(channel);
        if (ratio - 1.0 > FREQUENCY_TOLERANCE || 1.0 - ratio > FREQUENCY_TOLERANCE) begin
          settled_at = cycles;
          window_count = 0;
        end
        if (locked !== 1'b1) fell = 1'b1;
        if (locked_at < 0 && fell && locked === 1'b1) locked_at = cycles;
        if (locked_at >= 0 && locked !== 1'b1) fail($sformatf("locked fell again on channel %0d", channel));
        if (!fell && cycles - acquisition > LOCKED_FALL_BOUND) fail("locked not falling after a channel write");
      end
      if (force_wide_rise_cycle < acquisition || force_wide_rise_cycle > acquisition + FORCE_WIDE_BOUND)
        fail($sformatf("force_wide not within %0d cycles of the control write", FORCE_WIDE_BOUND));
      note($sformatf("channel %0d within 0.1 %% %0d cycles (%.2f us) after the write, locked after %.2f us", channel,
                     settled_at - acquisition, microseconds(settled_at - acquisition), microseconds(locked_at - acquisition)));
      check_running(channel);
      check_frequency(channel);
      // A channel write is no loss of lock.
      read_register(STATUS, status);
      if (status[STATUS_LOCK_LOST] !== 1'b0 || lock_lost !== 1'b0)
        miss($sformatf("lock_lost reads %b after the change to channel %0d", status[STATUS_LOCK_LOST], channel));
    end
  endtask

  task automatic case_out_of_band;
    integer acquisition;
    logic [7:0] status;
    logic [2:0] running_band;
    cold_start_to_acquisition(1'b0);
    acquisition = cycles;
    if (cal_fail !== 3'b001) miss($sformatf("cal_fail %b, expected 001", cal_fail));
    for (integer channel = 0; channel < 3; channel = channel + 1) check_calibration(channel);
    check_running(1);
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(1);
    running_band = band;
    write_register(CONTROL, 8'h00);
    read_register(STATUS, status);
    if (status[STATUS_CHANNEL_ERROR] !== 1'b1) fail("a write of channel 0 does not set channel_error");
    idle(64);
    if (psel !== 2'd1 || band !== running_band || locked !== 1'b1) fail("a write of channel 0 moved the running channel");
    if (psel_zero_seen) fail("channel 0 selected");
  endtask

  task automatic case_channel_three;
    integer acquisition;
    logic [2:0] held_band;
    logic [1:0] held_psel;
    logic [6:0] held_code;
    logic [7:0] status;
    warm_start(2);
    acquisition = write_cycle;
    wait_locked(acquisition, LOCK_BOUND);
    idle(64);
    held_band = band;
    held_psel = psel;
    held_code = pump_code;
    write_register(CONTROL, 8'h03);
    for (integer k = 0; k < 128; k = k + 1) begin
      idle(1);
      if (band !== held_band || psel !== held_psel || pump_code !== held_code)
        fail("a write of channel 3 changed band, psel or pump_code");
      if (locked !== 1'b1) fail("locked fell after a write of channel 3");
    end
    read_register(STATUS, status);
    if (status[STATUS_CHANNEL_ERROR] !== 1'b1) fail("a write of channel 3 does not set channel_error");
    if (status[STATUS_LOCKED] !== 1'b1) fail("status does not read locked");
    check_frequency(2);
  endtask

  task automatic case_reset_in_acquisition;
    integer acquisition;
    warm_start(2);
    idle(16);
    if (locked !== 1'b0 || align !== 1'b1) fail("not acquiring 16 cycles after the control write");
    // reset half way through a cycle, reading control
    @(negedge ref_clk);
    reg_addr = CONTROL;
    #5000;
    rst_n = 1'b0;
    #1000;
    check_reset_outputs("1 ns into reset");
    idle(3);
    check_reset_outputs("3 cycles into reset");
    warm_start(2);
    acquisition = write_cycle;
    check_running(2);
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(2);
  endtask

  task automatic case_stopped_mon_clk;
    integer acquisition;
    integer count;
    integer lowest;
    integer highest;
    logic [7:0] data;
    warm_start(2);
    acquisition = write_cycle;
    wait_locked(acquisition, LOCK_BOUND);
    idle(64);
    mon_stopped = 1'b1;
    poll_bit(STATUS, STATUS_MONITOR_TIMEOUT, 1'b1, MONITOR_BOUND, "monitor_timeout");
    `WAIT_UNTIL(locked === 1'b0, MONITOR_BOUND, "locked falling with mon_clk stopped")
    read_register(WINDOW, data);
    if (data !== 8'd3) fail($sformatf("window reads %0d with mon_clk stopped", data));
    read_count(count);
    if (count != 0) fail($sformatf("count reads %0d after a monitor time-out", count));
    mon_stopped = 1'b0;
    waited = 0;
    count = 0;
    while (count == 0 && waited < MONITOR_BOUND) begin
      read_count(count);
      waited = waited + 3;
    end
    if (count == 0) fail($sformatf("no count within %0d cycles of mon_clk returning", MONITOR_BOUND));
    note($sformatf("first count %0d after mon_clk returns", count));
    // A gate cut short by the stop may count less, never more than a whole gate.
    if (count > 513) miss($sformatf("first count %0d after mon_clk returns, above a whole gate", count));
    write_register(STATUS, 8'h00);
    // The first gate may have opened while mon_clk was stopped: later counts are judged.
    idle(300);
    lowest = 65535;
    highest = 0;
    for (integer k = 0; k < 200; k = k + 1) begin
      read_count(count);
      if (count < lowest) lowest = count;
      if (count > highest) highest = count;
    end
    note($sformatf("counts %0d to %0d after mon_clk returns", lowest, highest));
    if (lowest < 511 || highest > 513) fail($sformatf("counts %0d to %0d after mon_clk returns", lowest, highest));
    read_register(STATUS, data);
    if (data[STATUS_MONITOR_TIMEOUT] !== 1'b0) fail("monitor_timeout again after mon_clk returns");
    note($sformatf("locked %b at the end", locked));
  endtask

  // Holds the prescaler's count over count ring edges.
  task automatic drop_prescaler_edges(input integer count);
    repeat (count) begin
      @(negedge model.ring_clk);
      model.prescaler.count = (model.prescaler.count + model.prescaler.ratio - 1) % model.prescaler.ratio;
    end
  endtask

  task automatic case_prescaler_slip;
    integer acquisition;
    integer writes_before;
    logic [7:0] status;
    warm_start(0);
    acquisition = write_cycle;
    wait_locked(acquisition, LOCK_BOUND);
    idle(32);
    if (lock_lost !== 1'b0) fail("lock_lost set before the slip");
    if (wide !== 1'b0) fail("wide high before the slip");
    writes_before = writes;
    align_fell = 1'b0;
    // one prescaler cycle: P ring edges at P = 2
    drop_prescaler_edges(2);
    acquisition = cycles;
    `WAIT_UNTIL(wide === 1'b1, SLIP_WIDE_BOUND, "wide rising after the slip")
    note($sformatf("wide rises %0d cycles after the slip", cycles - acquisition));
    `WAIT_UNTIL(wide === 1'b0, RELOCK_BOUND, "wide falling after the slip")
    note($sformatf("wide falls %.2f us after the slip", microseconds(cycles - acquisition)));
    wait_locked(acquisition, RELOCK_BOUND, "the slip");
    if (lock_lost !== 1'b1) fail("lock_lost not set after the slip");
    read_register(STATUS, status);
    if (status[STATUS_LOCK_LOST] !== 1'b1) fail("status does not read lock_lost");
    if (align_fell) fail("align fell after the slip");
    if (writes != writes_before) fail("a register write after the slip");
    check_frequency(0);
  endtask

  task automatic case_acquisition_stall(input logic never);
    integer acquisition;
    logic [7:0] data;
    start(1'b1);
    idle(8);
    write_warm_codes(2);
    // vctl near 0 V: the ring runs above the prescaler's top
    model.filter.voltage = STALL_START_VCTL;
    model.filter.zero = STALL_START_VCTL;
    model.ring.lag = STALL_START_VCTL;
    rails_clamped = 1'b1;
    if (never) prescaler_top = STALL_TOP_NEVER;
    else set_stall_top(2);
    force_wide_pulses = 0;
    preset_middle_cycles = 0;
    align_fell = 1'b0;
    start_channel(8'h0a);
    acquisition = write_cycle;
    if (never) begin
      poll_bit(FAULT, 2, 1'b1, STALL_BOUND, "acquire_fail[2]");
      note($sformatf("acquire_fail after %0d tries, %.2f us", force_wide_pulses, microseconds(cycles - acquisition)));
      if (force_wide_pulses != 3) fail($sformatf("acquire_fail after %0d tries, expected 3", force_wide_pulses));
      idle(4);
      read_register(STATUS, data);
      if (data[STATUS_BUSY] !== 1'b0) fail("busy still high after acquire_fail");
      if (pumps_off !== 1'b0 || align !== 1'b1) fail("pumps off or align low after acquire_fail");
      read_register(FAULT, data);
      if (data[1:0] !== 2'b00) fail($sformatf("acquire_fail %b", data[2:0]));
    end else begin
      wait_locked(acquisition, STALL_BOUND);
      note($sformatf("locked after %0d tries, %0d cycles at the middle tap", force_wide_pulses, preset_middle_cycles));
      if (force_wide_pulses < 2 || preset_middle_cycles == 0) fail("locked without a retry from the middle tap");
      read_register(FAULT, data);
      if (data[2:0] !== 3'b000) fail($sformatf("acquire_fail %b", data[2:0]));
      check_running(2);
      check_frequency(2);
    end
  endtask

  task automatic case_band_step_sweep(input integer percent);
    integer acquisition;
    real scale;
    start(1'b1);
    idle(8);
    scale = percent / 100.0;
    // every band's frequency scaled
    model.ring.scale = scale;
    note($sformatf("ring scaled by %.2f", scale));
    write_register(CONTROL, 8'h06);
    waited = 0;
    `WAIT_UNTIL(force_wide === 1'b1 || cal_fail[2] === 1'b1, CALIBRATION_BOUND, "acquisition after the recalibration")
    if (force_wide !== 1'b1) fail("channel 2 failed its recalibration");
    acquisition = cycles;
    check_calibration(2);
    check_running(2);
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(2);
  endtask

  // wide high in lock, shorter than the logic's loss bound: lock_lost set, no new acquisition
  task automatic case_wide_in_lock;
    integer acquisition;
    logic [7:0] status;
    warm_start(0);
    acquisition = write_cycle;
    wait_locked(acquisition, LOCK_BOUND);
    idle(32);
    read_register(STATUS, status);
    if (status[STATUS_LOCK_LOST] !== 1'b0) fail("lock_lost set before wide rose");
    force_wide_pulses = 0;
    wide_held = 1'b1;
    idle(WIDE_PULSE_CYCLES);
    read_register(STATUS, status);
    note($sformatf("lock_lost %b, locked %b with wide high for %0d cycles in lock", status[STATUS_LOCK_LOST],
                   status[STATUS_LOCKED], WIDE_PULSE_CYCLES));
    if (status[STATUS_LOCK_LOST] !== 1'b1 || lock_lost !== 1'b1) miss("lock_lost clear with wide high in lock");
    if (status[STATUS_LOCKED] !== 1'b0) miss("locked reads 1 with wide high");
    wide_held = 1'b0;
    acquisition = cycles;
    wait_locked(acquisition, RELOCK_BOUND, "wide fell");
    if (force_wide_pulses != 0) miss($sformatf("%0d new tries after wide high for %0d cycles", force_wide_pulses,
                                               WIDE_PULSE_CYCLES));
    read_register(STATUS, status);
    if (status[STATUS_LOCK_LOST] !== 1'b1) miss("lock_lost not held until written");
    write_register(STATUS, 8'h00);
    read_register(STATUS, status);
    if (status[STATUS_LOCK_LOST] !== 1'b0 || lock_lost !== 1'b0) miss("lock_lost not cleared by a status write");
    check_running(0);
    check_frequency(0);
  endtask

  // A warm reset keeps the codes that a cold start stored: a channel write without new codes locks.
  task automatic case_warm_reset_codes;
    integer acquisition;
    logic [2:0][7:0] bands;
    logic [2:0][7:0] codes;
    logic [7:0] data;
    // Two loops that each declare their variable crash Icarus 13 in this task.
    integer c;
    cold_start_to_acquisition(1'b0);
    acquisition = cycles;
    wait_locked(acquisition, LOCK_BOUND);
    // Icarus passes no output argument into an element of an array: each read goes through data.
    for (c = 0; c < 3; c = c + 1) begin
      read_register(BAND_CODE + c, data);
      bands[c] = data;
      read_register(PUMP_CODE + c, data);
      codes[c] = data;
    end
    note($sformatf("stored bands %0d %0d %0d, pump codes %0d %0d %0d", bands[0], bands[1], bands[2], codes[0],
                   codes[1], codes[2]));
    start(1'b1);
    idle(8);
    if (cal_fail !== 3'b000) miss($sformatf("cal_fail %b after a warm reset", cal_fail));
    if (pumps_off !== 1'b1 || force_wide !== 1'b0) fail("warm idle with pumps on or wide forced");
    for (c = 0; c < 3; c = c + 1) begin
      read_register(BAND_CODE + c, data);
      if (data !== bands[c]) miss($sformatf("channel %0d band %0d after a warm reset, %0d before", c, data, bands[c]));
      read_register(PUMP_CODE + c, data);
      if (data !== codes[c])
        miss($sformatf("channel %0d pump_code %0d after a warm reset, %0d before", c, data, codes[c]));
    end
    start_channel(8'h02);
    acquisition = write_cycle;
    check_running(2);
    if (band !== bands[2][2:0] || pump_code !== codes[2][6:0])
      miss($sformatf("channel 2 runs band %0d, pump_code %0d after a warm reset, %0d and %0d before", band,
                     pump_code, bands[2], codes[2]));
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(2);
  endtask

  // A channel that failed calibration stays failed through a warm reset.
  task automatic case_warm_reset_failed;
    integer acquisition;
    logic [7:0] status;
    logic [7:0] band_before;
    logic [7:0] code_before;
    cold_start_to_acquisition(1'b0);
    acquisition = cycles;
    if (cal_fail !== 3'b001) miss($sformatf("cal_fail %b, expected 001", cal_fail));
    wait_locked(acquisition, LOCK_BOUND);
    read_register(BAND_CODE + 1, band_before);
    read_register(PUMP_CODE + 1, code_before);
    start(1'b1);
    idle(8);
    note($sformatf("cal_fail %b after a warm reset", cal_fail));
    if (cal_fail !== 3'b001) miss($sformatf("cal_fail %b after a warm reset, 001 before", cal_fail));
    force_wide_pulses = 0;
    write_register(CONTROL, 8'h00);
    read_register(STATUS, status);
    if (status[STATUS_CHANNEL_ERROR] !== 1'b1) miss("a write of channel 0 after a warm reset does not set channel_error");
    idle(64);
    if (force_wide_pulses != 0 || psel_zero_seen) miss("channel 0 selected after a warm reset");
    write_register(STATUS, 8'h00);
    start_channel(8'h01);
    acquisition = write_cycle;
    check_running(1);
    if (band !== band_before[2:0] || pump_code !== code_before[6:0])
      miss($sformatf("channel 1 runs band %0d, pump_code %0d after a warm reset, %0d and %0d before", band,
                     pump_code, band_before, code_before));
    wait_locked(acquisition, LOCK_BOUND);
    check_frequency(1);
  endtask

  // A control write during calibration is held and carried out when calibration ends.
  task automatic case_control_in_calibration;
    integer acquisition;
    logic [7:0] status;
    logic [7:0] control;
    start(1'b1);
    idle(8);
    for (integer c = 0; c < 3; c = c + 1) write_warm_codes(c);
    start_channel(8'h08);
    acquisition = write_cycle;
    wait_locked(acquisition, LOCK_BOUND);
    write_register(CONTROL, 8'h06);
    idle(16);
    read_register(STATUS, status);
    if (status[STATUS_BUSY] !== 1'b1) fail("not busy 16 cycles after a recalibration of channel 2");
    force_wide_pulses = 0;
    write_register(CONTROL, 8'h01);
    read_register(STATUS, status);
    if (status[STATUS_BUSY] !== 1'b1) fail("busy fell at a control write during calibration");
    `WAIT_UNTIL(force_wide === 1'b1, CALIBRATION_BOUND, "acquisition after the recalibration")
    acquisition = cycles;
    note($sformatf("acquisition of channel %0d after the recalibration", psel));
    check_calibration(2);
    check_running(1);
    read_register(STATUS, status);
    if (status[STATUS_CHANNEL_ERROR] !== 1'b0) miss("channel_error set by a control write during calibration");
    read_register(CONTROL, control);
    if (control[1:0] !== 2'd1) miss($sformatf("control reads channel %0d, written 1", control[1:0]));
    wait_locked(acquisition, LOCK_BOUND);
    if (force_wide_pulses != 1) miss($sformatf("%0d tries after the recalibration, expected 1", force_wide_pulses));
    check_frequency(1);
  endtask

  // vctl pulled to ground in lock: the loop latches above the prescaler's top, and the logic
  // acquires again from the middle tap by itself.
  task automatic case_latch_recovery;
    integer acquisition;
    integer writes_before;
    logic [7:0] data;
    warm_start(2);
    acquisition = write_cycle;
    wait_locked(acquisition, LOCK_BOUND);
    idle(32);
    writes_before = writes;
    force_wide_pulses = 0;
    preset_middle_cycles = 0;
    model.filter.voltage = STALL_START_VCTL;
    model.filter.zero = STALL_START_VCTL;
    model.ring.lag = STALL_START_VCTL;
    rails_clamped = 1'b1;
    set_stall_top(2);
    acquisition = cycles;
    `WAIT_UNTIL(locked === 1'b0, SLIP_WIDE_BOUND, "locked falling with vctl at ground")
    `WAIT_UNTIL(force_wide === 1'b1, RECOVERY_BOUND, "a new acquisition with vctl at ground")
    note($sformatf("new acquisition %.2f us after vctl was pulled, vctl %.3f V", microseconds(cycles - acquisition),
                   model.vctl));
    wait_locked(acquisition, RECOVERY_BOUND, "vctl was pulled to ground");
    note($sformatf("locked after %0d tries, %0d cycles at the middle tap", force_wide_pulses, preset_middle_cycles));
    if (preset_middle_cycles == 0) miss("locked again without a preset to the middle tap");
    if (lock_lost !== 1'b1) miss("lock_lost clear after the latch");
    if (writes != writes_before) fail("a register write after the latch");
    read_register(FAULT, data);
    if (data[2:0] !== 3'b000) miss($sformatf("acquire_fail %b", data[2:0]));
    check_running(2);
    check_frequency(2);
  endtask

  initial begin
    integer percent;
    finished = 1'b0;
    misses = 0;
    cycles = 0;
    writes = 0;
    force_wide_pulses = 0;
    force_wide_rise_cycle = -1;
    preset_middle_cycles = 0;
    psel_zero_seen = 1'b0;
    align_fell = 1'b0;
    prescaler_top = 0.0;
    rails_clamped = 1'b0;
    after_reset = 1'b0;
    warm = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    reg_we = 1'b0;
    wide_held = 1'b0;
    mon_stopped = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) begin
      case_name = "none";
      fail("no +case=NAME given");
    end
    if (case_name == "cold_start") case_cold_start(1'b0);
    else if (case_name == "wide_held_high") case_cold_start(1'b1);
    else if (case_name == "warm_start") case_warm_start;
    else if (case_name == "warm_start_quick") case_warm_start_quick;
    else if (case_name == "channel_changes") case_channel_changes;
    else if (case_name == "out_of_band") case_out_of_band;
    else if (case_name == "channel_three") case_channel_three;
    else if (case_name == "reset_in_acquisition") case_reset_in_acquisition;
    else if (case_name == "stopped_mon_clk") case_stopped_mon_clk;
    else if (case_name == "prescaler_slip") case_prescaler_slip;
    else if (case_name == "acquisition_stall") case_acquisition_stall(1'b0);
    else if (case_name == "acquisition_stall_never") case_acquisition_stall(1'b1);
    else if (case_name == "wide_in_lock") case_wide_in_lock;
    else if (case_name == "warm_reset_codes") case_warm_reset_codes;
    else if (case_name == "warm_reset_failed") case_warm_reset_failed;
    else if (case_name == "control_in_calibration") case_control_in_calibration;
    else if (case_name == "latch_recovery") case_latch_recovery;
    else if ($sscanf(case_name, "band_step_sweep_%d", percent) == 1) case_band_step_sweep(percent);
    else fail("unknown case");
    if (!finished && misses > 0) begin
      finished = 1'b1;
      $display("case %0s fail: %0s", case_name, first_miss);
    end
    if (!finished) begin
      finished = 1'b1;
      $display("case %0s pass", case_name);
    end
    $finish;
  end
endmodule
