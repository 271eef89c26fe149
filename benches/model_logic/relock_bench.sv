`timescale 1ps/1fs

// koulock_logic closed around the real-number model, for the model bench's relock and monitor
// figures. One run a case: +case=relock runs the six channel changes in sequence, and
// +case=monitor +channel=C reads the monitor of one channel in lock and at a 1 % offset either
// way. The logic starts warm, with each channel's band and pump code written through the register
// port from +bandC= and +codeC=, so no calibration runs here. The bench writes plain records to
// records.txt for benches/relock.py to judge. Every wait is a count of reference cycles, and a
// bound that runs out ends the run with "error: ..." and no end record.
module relock_bench;
  localparam real PS = 1e-12;
  localparam integer HALF_PERIOD = 16000;
  localparam integer FIRST_RISE = 2000;

  // registers
  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] COUNT_LOW = 4'd3;
  localparam logic [3:0] COUNT_HIGH = 4'd4;
  localparam logic [3:0] BAND_CODE = 4'd5;
  localparam logic [3:0] PUMP_CODE = 4'd8;
  localparam logic [3:0] FAULT = 4'd11;
  localparam integer STATUS_LOCKED = 0;
  localparam integer FAULT_OUT_OF_WINDOW = 3;

  // counts of reference cycles
  localparam integer RESET_CYCLES = 4;
  localparam integer WARM_IDLE_CYCLES = 8;
  localparam integer LOCKED_FALL_BOUND = 8;
  localparam integer LOCK_BOUND = 1250;
  // A change's record of 9.6 us leaves the 128 cycles within 0.1 % that benches/relock.py needs
  // after a relock of up to 5.5 us.
  localparam integer CHANGE_CYCLES = 300;
  // A gate and its handshake take about 265 cycles, so reads 300 apart see different counts.
  localparam integer COUNT_SPACING = 300;
  localparam integer COUNTS_IN_LOCK = 4;
  // The first count after the offset comes within a spacing of it.
  localparam integer OFFSET_CYCLES = COUNT_SPACING;
  localparam integer CASE_BOUND = 20000;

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

  // Loop held open for the offset: the model's pumps off and its preset open, so vctl holds.
  // The phase then slips and the indicator returns to wide, so the logic is shown wide low and
  // only the monitor can flag the offset.
  logic       open_loop;
  logic       pumps_to_model;
  logic [1:0] preset_to_model;
  logic       wide_to_logic;
  assign pumps_to_model = open_loop ? 1'b1 : pumps_off;
  assign preset_to_model = open_loop ? 2'd0 : preset;
  assign wide_to_logic = open_loop ? 1'b0 : wide;

  koulock_model model (
    .ref_in(ref_in), .band(band), .psel(psel), .code(pump_code), .align(align), .dll_hold(dll_hold),
    .force_wide(force_wide), .pumps_off(pumps_to_model), .preset(preset_to_model),
    .clk_out(clk_out), .ref_clk(ref_clk), .mon_clk(mon_clk), .wide(wide)
  );

  // vctl published every 100 ps, as in the logic bench
  defparam model.filter.PUBLISH_STEP = 100e-12;

  koulock_logic control_logic (
    .ref_clk(ref_clk), .rst_n(rst_n), .warm(warm), .mon_clk(mon_clk), .wide(wide_to_logic),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .band(band), .psel(psel), .pump_code(pump_code), .align(align), .dll_hold(dll_hold),
    .force_wide(force_wide), .pumps_off(pumps_off), .preset(preset), .reg_rdata(reg_rdata),
    .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail)
  );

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
  integer records;
  integer cycle;
  integer waited;
  integer write_cycle;
  integer band_codes [0:2];
  integer pump_codes [0:2];
  logic   recording;
  real    last_phase;
  real    last_time;

  // Each reference cycle's mean ring frequency from the ring's own phase: record k covers the
  // cycle from rise k to rise k + 1.
  always @(posedge ref_clk) begin
    cycle = cycle + 1;
    if (recording)
      $fdisplay(records, "frequency %0d %.12e", cycle - 1,
                (model.ring.phase - last_phase) / (($realtime - last_time) * PS));
    last_phase = model.ring.phase;
    last_time = $realtime;
    if (cycle > CASE_BOUND) stop($sformatf("case not done within %0d cycles", CASE_BOUND));
  end

  always @(locked) if (recording) $fdisplay(records, "locked %0d %0d", cycle, locked);

  task automatic stop(input string reason);
    $display("error: %0s", reason);
    $fclose(records);
    $finish;
  endtask

  task automatic idle(input integer count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  // register port, as the logic bench drives it
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge ref_clk);
    #1;
    write_cycle = cycle;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
    if ($isunknown(data)) stop($sformatf("register %0d reads unknown", address));
  endtask

  // The last count, read again when a new count arrives between the two halves.
  task automatic read_count(output integer count);
    logic [7:0] high;
    logic [7:0] low;
    logic [7:0] again;
    read_register(COUNT_HIGH, high);
    read_register(COUNT_LOW, low);
    read_register(COUNT_HIGH, again);
    if (again != high) read_register(COUNT_LOW, low);
    count = {again, low};
  endtask

  // count, out_of_window and locked, read through the port
  task automatic read_monitor(output integer count, output integer out_of_window, output integer is_locked);
    logic [7:0] data;
    read_count(count);
    read_register(FAULT, data);
    out_of_window = data[FAULT_OUT_OF_WINDOW];
    read_register(STATUS, data);
    is_locked = data[STATUS_LOCKED];
  endtask

  task automatic warm_start;
    @(negedge ref_clk);
    rst_n = 1'b0;
    warm = 1'b1;
    idle(RESET_CYCLES);
    @(negedge ref_clk);
    rst_n = 1'b1;
    idle(WARM_IDLE_CYCLES);
    for (integer channel = 0; channel < 3; channel = channel + 1) begin
      write_register(BAND_CODE + channel, 8'(band_codes[channel]));
      write_register(PUMP_CODE + channel, 8'(pump_codes[channel]));
    end
  endtask

  task automatic select_channel(input integer channel);
    write_register(CONTROL, 8'(channel));
    if (recording) $fdisplay(records, "control %0d %0d", write_cycle, channel);
  endtask

  // locked falls within LOCKED_FALL_BOUND cycles of a control write, then rises again
  task automatic wait_locked(input integer channel);
    waited = 0;
    while (locked !== 1'b0 && waited < LOCKED_FALL_BOUND) begin
      idle(1);
      waited = waited + 1;
    end
    if (locked !== 1'b0) stop($sformatf("locked not falling within %0d cycles of the control write", LOCKED_FALL_BOUND));
    waited = 0;
    while (locked !== 1'b1 && waited < LOCK_BOUND) begin
      idle(1);
      waited = waited + 1;
    end
    if (locked !== 1'b1) stop($sformatf("channel %0d not locked within %0d cycles", channel, LOCK_BOUND));
    $display("note: channel %0d locked %0d cycles after the control write", channel, cycle - write_cycle);
  endtask

  // Cases

  task automatic case_relock;
    integer order [0:6];
    order[0] = 0;
    order[1] = 1;
    order[2] = 2;
    order[3] = 0;
    order[4] = 2;
    order[5] = 1;
    order[6] = 0;
    warm_start;
    select_channel(0);
    wait_locked(0);
    recording = 1'b1;
    for (integer step = 1; step < 7; step = step + 1) begin
      select_channel(order[step]);
      idle(CHANGE_CYCLES - (cycle - write_cycle));
    end
    recording = 1'b0;
    $fdisplay(records, "end %0d", cycle);
  endtask

  task automatic case_monitor(input integer channel);
    integer count;
    integer out_of_window;
    integer is_locked;
    real phase;
    real start;
    real frequency;
    real target;
    target = 8.0 * (channel + 2) * 31.25e6;
    warm_start;
    select_channel(channel);
    wait_locked(channel);
    for (integer k = 0; k < COUNTS_IN_LOCK; k = k + 1) begin
      if (k > 0) idle(COUNT_SPACING);
      read_monitor(count, out_of_window, is_locked);
      $fdisplay(records, "count %0d %0d %0d %0d", channel, count, out_of_window, is_locked);
    end
    // Each side starts from a fresh lock, which clears out_of_window. locked rises on a count in
    // its window, before the next gate opens, so the first count after the offset is a whole gate.
    for (integer side = 0; side < 2; side = side + 1) begin
      select_channel(channel);
      wait_locked(channel);
      open_loop = 1'b1;
      model.ring.scale = side == 0 ? 1.01 : 0.99;
      phase = model.ring.phase;
      start = $realtime;
      idle(OFFSET_CYCLES);
      frequency = (model.ring.phase - phase) / (($realtime - start) * PS);
      read_monitor(count, out_of_window, is_locked);
      $fdisplay(records, "offset %0d %s %.9f %0d %0d %0d", channel, side == 0 ? "high" : "low",
                frequency / target, count, out_of_window, is_locked);
      model.ring.scale = 1.0;
      open_loop = 1'b0;
    end
    $fdisplay(records, "end %0d", cycle);
  endtask

  initial begin
    integer channel;
    integer value;
    cycle = 0;
    recording = 1'b0;
    open_loop = 1'b0;
    last_phase = 0.0;
    last_time = 0.0;
    write_cycle = 0;
    rst_n = 1'b0;
    warm = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    reg_we = 1'b0;
    records = $fopen("records.txt", "w");
    if (records == 0) begin
      $display("error: can't open records.txt");
      $finish;
    end
    for (integer k = 0; k < 3; k = k + 1) begin
      if (!$value$plusargs($sformatf("band%0d=%%d", k), value)) stop($sformatf("no +band%0d= given", k));
      band_codes[k] = value;
      if (!$value$plusargs($sformatf("code%0d=%%d", k), value)) stop($sformatf("no +code%0d= given", k));
      pump_codes[k] = value;
      if (band_codes[k] < 0 || band_codes[k] > 7 || pump_codes[k] < 0 || pump_codes[k] > 127)
        stop($sformatf("channel %0d: band %0d or pump code %0d out of range", k, band_codes[k], pump_codes[k]));
    end
    if (!$value$plusargs("case=%s", case_name)) stop("no +case=NAME given");
    if (case_name == "relock") case_relock;
    else if (case_name == "monitor") begin
      if (!$value$plusargs("channel=%d", channel) || channel < 0 || channel > 2) stop("no +channel=0, 1 or 2 given");
      case_monitor(channel);
    end else stop($sformatf("unknown case %0s", case_name));
    $fclose(records);
    $finish;
  end
endmodule
