`timescale 1ns/1ps

// Start-up, calibration and acquisition sequencer. A cold start holds the delay
// line for the bias, releases it, calibrates the three channels and acquires
// the first channel that calibrated. A warm start idles until a control write.
// Acquisition presets the indicator, waits for wide to fall and retries from
// the middle tap after a time-out. A channel that acquired is watched while it
// runs: wide high for LOSS_CYCLES, or a count out of the window after lock,
// starts acquisition again from the middle tap. Every wait is bounded by a
// cycle count.
module koulock_sequencer #(
    parameter int BIAS_CYCLES            = 64,
    parameter int LINE_CYCLES            = 128,
    parameter int ACQUIRE_TIMEOUT_CYCLES = 128,
    parameter int PRESET_CYCLES          = 128,
    parameter int TRIES                  = 3,
    parameter int LOSS_CYCLES            = 128
) (
    input  logic            clock,
    input  logic            reset_n,
    input  logic            warm,
    input  logic            wide_sync,
    // commands and stored codes
    input  logic            command,
    input  logic [1:0]      command_channel,
    input  logic            command_recalibrate,
    input  logic [2:0][2:0] band_codes,
    input  logic [2:0][6:0] pump_codes,
    input  logic [2:0]      cal_fail,
    output logic            command_enable,
    output logic            codes_open,
    output logic            busy,
    output logic [2:0]      acquire_fail,
    // calibration
    output logic            calibration_start,
    output logic [1:0]      calibration_channel,
    input  logic            calibration_done,
    input  logic            calibration_failed,
    input  logic [2:0]      calibration_band,
    input  logic [1:0]      calibration_preset,
    // monitor and lock
    output logic            running,
    output logic            monitor_abort,
    input  logic            locked,
    input  logic            window_miss,
    // analog controls
    output logic [2:0]      band,
    output logic [1:0]      psel,
    output logic [6:0]      pump_code,
    output logic            align,
    output logic            dll_hold,
    output logic            force_wide,
    output logic            pumps_off,
    output logic [1:0]      preset
);

    localparam logic [1:0] PRESET_OFF    = 2'd0;
    localparam logic [1:0] PRESET_MIDDLE = 2'd2;
    localparam logic [1:0] PSEL_FOUR     = 2'd2;
    localparam logic [6:0] PUMP_CODE_RESET = 7'd20;
    localparam logic [3:0] TRIES_LAST    = 4'(TRIES);

    typedef enum logic [3:0] {
        START,
        BIAS,
        LINE,
        CALIBRATION_START,
        CALIBRATION_WAIT,
        ACQUIRE_ENTER,
        ACQUIRE_WAIT,
        ACQUIRE_PRESET,
        RUN,
        IDLE
    } state_t;

    state_t      state, state_next;
    logic        watched, watched_next;
    logic        lock_seen, lock_seen_next;
    logic        loss;
    logic [15:0] timer, timer_next;
    logic [1:0]  channel, channel_next;
    logic [1:0]  calibration_channel_next;
    logic        chain, chain_next;
    logic [3:0]  tries, tries_next;
    logic        wide_seen, wide_seen_next;
    logic        warm_idle;
    logic        warm_idle_next;
    logic [2:0]  acquire_fail_next;
    logic [2:0]  band_next;
    logic [1:0]  psel_next;
    logic [6:0]  pump_code_next;
    logic        align_next;
    logic        dll_hold_next;
    logic        force_wide_next;
    logic        pumps_off_next;
    logic [1:0]  preset_next;

    logic        start_try;
    logic        new_acquisition;
    logic [1:0]  try_channel;
    logic [2:0]  fail_after;
    logic        any_channel;
    logic [1:0]  first_channel;

    // The stored codes take port writes from the start state of a warm start
    // on, so a warm start's codes and control go in on consecutive edges. The
    // sequencer sits in START through a reset, which keeps the codes only
    // while reset_n blocks their writes.
    assign codes_open     = warm_idle || (state == START && warm && reset_n);
    assign command_enable = (state == IDLE) || (state == RUN) || (state == ACQUIRE_ENTER)
                         || (state == ACQUIRE_WAIT) || (state == ACQUIRE_PRESET);
    assign busy           = !((state == IDLE) || (state == RUN) || (state == START));
    assign running        = (state == RUN);
    // A count in progress belongs to the run being left.
    assign monitor_abort  = command || loss;

    // cal_fail with the result of the calibration just finishing
    always_comb begin
        fail_after = cal_fail;
        fail_after[calibration_channel] = calibration_failed;
        any_channel   = fail_after != 3'b111;
        first_channel = !fail_after[0] ? 2'd0 : (!fail_after[1] ? 2'd1 : 2'd2);
    end

    always_comb begin
        state_next               = state;
        watched_next             = watched;
        lock_seen_next           = lock_seen;
        loss                     = 1'b0;
        timer_next               = timer;
        channel_next             = channel;
        calibration_channel_next = calibration_channel;
        chain_next               = chain;
        tries_next               = tries;
        wide_seen_next           = wide_seen;
        warm_idle_next           = warm_idle;
        acquire_fail_next        = acquire_fail;
        band_next                = band;
        psel_next                = psel;
        pump_code_next           = pump_code;
        align_next               = align;
        dll_hold_next            = dll_hold;
        force_wide_next          = 1'b0;
        pumps_off_next           = pumps_off;
        preset_next              = preset;
        calibration_start        = 1'b0;
        start_try                = 1'b0;
        new_acquisition          = 1'b0;
        try_channel              = channel;

        case (state)
            START: begin
                // warm is sampled on the first cycle after reset release
                if (warm) begin
                    warm_idle_next = 1'b1;
                    state_next     = IDLE;
                end else begin
                    dll_hold_next  = 1'b1;
                    pumps_off_next = 1'b1;
                    timer_next     = 16'(BIAS_CYCLES - 1);
                    state_next     = BIAS;
                end
            end
            BIAS: begin
                if (timer == '0) begin
                    dll_hold_next = 1'b0;
                    timer_next    = 16'(LINE_CYCLES - 1);
                    state_next    = LINE;
                end else begin
                    timer_next = timer - 16'd1;
                end
            end
            LINE: begin
                if (timer == '0) begin
                    calibration_channel_next = 2'd0;
                    chain_next               = 1'b1;
                    state_next               = CALIBRATION_START;
                end else begin
                    timer_next = timer - 16'd1;
                end
            end
            CALIBRATION_START: begin
                calibration_start = 1'b1;
                pumps_off_next    = 1'b1;
                align_next        = 1'b0;
                psel_next         = PSEL_FOUR;
                state_next        = CALIBRATION_WAIT;
            end
            CALIBRATION_WAIT: begin
                band_next   = calibration_band;
                preset_next = calibration_preset;
                if (calibration_done) begin
                    if (chain && calibration_channel != 2'd2) begin
                        calibration_channel_next = calibration_channel + 2'd1;
                        state_next               = CALIBRATION_START;
                    end else begin
                        chain_next = 1'b0;
                        if (chain ? any_channel : !calibration_failed) begin
                            channel_next = chain ? first_channel : calibration_channel;
                            tries_next   = '0;
                            state_next   = ACQUIRE_ENTER;
                        end else begin
                            state_next = IDLE;
                        end
                    end
                end
            end
            ACQUIRE_ENTER: begin
                // Codes stored by the calibration are read one cycle after it ends.
                start_try       = 1'b1;
                new_acquisition = 1'b1;
            end
            ACQUIRE_WAIT: begin
                // Only a fall after wide was seen high counts, not a stale low from before the preset.
                if (wide_sync) wide_seen_next = 1'b1;
                if (wide_seen && !wide_sync) begin
                    watched_next = 1'b1;
                    timer_next   = 16'(LOSS_CYCLES - 1);
                    state_next   = RUN;
                end else if (timer == '0) begin
                    if (tries >= TRIES_LAST) begin
                        // Left running unwatched: the host decides what follows.
                        acquire_fail_next[channel] = 1'b1;
                        state_next                 = RUN;
                    end else begin
                        pumps_off_next = 1'b1;
                        preset_next    = PRESET_MIDDLE;
                        timer_next     = 16'(PRESET_CYCLES - 1);
                        state_next     = ACQUIRE_PRESET;
                    end
                end else begin
                    timer_next = timer - 16'd1;
                end
            end
            ACQUIRE_PRESET: begin
                if (timer == '0) start_try  = 1'b1;
                else             timer_next = timer - 16'd1;
            end
            RUN: begin
                // timer counts the cycles of wide high
                if (locked) lock_seen_next = 1'b1;
                if (!wide_sync)       timer_next = 16'(LOSS_CYCLES - 1);
                else if (timer != '0) timer_next = timer - 16'd1;
                if (watched && ((lock_seen && window_miss) || (wide_sync && timer == '0))) begin
                    // loss of lock: acquisition again from the middle tap
                    loss                       = 1'b1;
                    acquire_fail_next[channel] = 1'b0;
                    tries_next                 = '0;
                    pumps_off_next             = 1'b1;
                    preset_next                = PRESET_MIDDLE;
                    timer_next                 = 16'(PRESET_CYCLES - 1);
                    state_next                 = ACQUIRE_PRESET;
                end
            end
            IDLE: begin
                pumps_off_next = 1'b1;
                preset_next    = PRESET_OFF;
            end
            default: state_next = IDLE;
        endcase

        if (command) begin
            warm_idle_next = 1'b0;
            if (command_recalibrate) begin
                calibration_channel_next = command_channel;
                chain_next               = 1'b0;
                state_next               = CALIBRATION_START;
            end else begin
                channel_next    = command_channel;
                try_channel     = command_channel;
                start_try       = 1'b1;
                new_acquisition = 1'b1;
            end
        end

        if (start_try) begin
            band_next      = band_codes[try_channel];
            psel_next      = try_channel;
            pump_code_next = pump_codes[try_channel];
            preset_next    = PRESET_OFF;
            align_next     = 1'b1;
            pumps_off_next = 1'b0;
            force_wide_next = 1'b1;
            wide_seen_next = 1'b0;
            watched_next   = 1'b0;
            lock_seen_next = 1'b0;
            timer_next     = 16'(ACQUIRE_TIMEOUT_CYCLES - 1);
            tries_next     = new_acquisition ? 4'd1 : tries + 4'd1;
            if (new_acquisition) acquire_fail_next[try_channel] = 1'b0;
            state_next     = ACQUIRE_WAIT;
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state               <= START;
            watched             <= 1'b0;
            lock_seen           <= 1'b0;
            timer               <= '0;
            channel             <= '0;
            calibration_channel <= '0;
            chain               <= 1'b0;
            tries               <= '0;
            wide_seen           <= 1'b0;
            warm_idle           <= 1'b0;
            acquire_fail        <= '0;
            band                <= '0;
            psel                <= PSEL_FOUR;
            pump_code           <= PUMP_CODE_RESET;
            align               <= 1'b0;
            dll_hold            <= 1'b0;
            force_wide          <= 1'b0;
            pumps_off           <= 1'b1;
            preset              <= PRESET_OFF;
        end else begin
            state               <= state_next;
            watched             <= watched_next;
            lock_seen           <= lock_seen_next;
            timer               <= timer_next;
            channel             <= channel_next;
            calibration_channel <= calibration_channel_next;
            chain               <= chain_next;
            tries               <= tries_next;
            wide_seen           <= wide_seen_next;
            warm_idle           <= warm_idle_next;
            acquire_fail        <= acquire_fail_next;
            band                <= band_next;
            psel                <= psel_next;
            pump_code           <= pump_code_next;
            align               <= align_next;
            dll_hold            <= dll_hold_next;
            force_wide          <= force_wide_next;
            pumps_off           <= pumps_off_next;
            preset              <= preset_next;
        end
    end

endmodule
