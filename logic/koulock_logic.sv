`timescale 1ns/1ps

// koulock control logic. The reset is released synchronously here, once for
// each clock domain, and every flop below resets asynchronously on it. The
// stored codes and cal_fail have a reset of their own, which only a cold reset
// (warm low) asserts, so a warm reset keeps them. The monitor serves the
// calibration during calibration and the lock detector while a channel runs.
module koulock_logic #(
    parameter int BIAS_CYCLES            = 64,
    parameter int LINE_CYCLES            = 128,
    parameter int SEARCH_CYCLES          = 64,
    parameter int GAIN_CYCLES            = 512,
    parameter int TAP_SETTLE_CYCLES      = 128,
    parameter int BAND_SETTLE_CYCLES     = 8,
    parameter int MONITOR_CYCLES         = 256,
    parameter int LOCK_CYCLES            = 64,
    parameter int ACQUIRE_TIMEOUT_CYCLES = 128,
    parameter int PRESET_CYCLES          = 128,
    parameter int TRIES                  = 3,
    parameter int LOSS_CYCLES            = 128,
    parameter int MONITOR_TIMEOUT_CYCLES = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       warm,
    input  logic       mon_clk,
    input  logic       wide,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [2:0] band,
    output logic [1:0] psel,
    output logic [6:0] pump_code,
    output logic       align,
    output logic       dll_hold,
    output logic       force_wide,
    output logic       pumps_off,
    output logic [1:0] preset,
    output logic [7:0] reg_rdata,
    output logic       locked,
    output logic       lock_lost,
    output logic [2:0] cal_fail
);

    logic reset_n;
    logic codes_reset_n;
    logic cold_rst_n;
    logic mon_reset_n;
    logic wide_sync;

    // Reset release
    koulock_synchroniser reference_reset (
        .clock    (ref_clk),
        .reset_n  (rst_n),
        .data_in  (1'b1),
        .data_out (reset_n)
    );

    // warm is a strap, steady while rst_n is low. Past the OR, while rst_n is
    // high, it can't reach the reset.
    assign cold_rst_n = rst_n || warm;

    koulock_synchroniser codes_reset (
        .clock    (ref_clk),
        .reset_n  (cold_rst_n),
        .data_in  (1'b1),
        .data_out (codes_reset_n)
    );

    koulock_synchroniser monitor_reset (
        .clock    (mon_clk),
        .reset_n  (rst_n),
        .data_in  (1'b1),
        .data_out (mon_reset_n)
    );

    koulock_synchroniser wide_synchroniser (
        .clock    (ref_clk),
        .reset_n  (reset_n),
        .data_in  (wide),
        .data_out (wide_sync)
    );

    // Sequencer and registers
    logic            command;
    logic [1:0]      command_channel;
    logic            command_recalibrate;
    logic            command_enable;
    logic            codes_open;
    logic            busy;
    logic [2:0]      acquire_fail;
    logic [2:0][2:0] band_codes;
    logic [2:0][6:0] pump_codes;
    logic [7:0]      window;
    logic            running;
    logic            monitor_abort;

    // Calibration
    logic            calibration_start;
    logic [1:0]      calibration_channel;
    logic            calibration_done;
    logic            calibration_failed;
    logic [2:0]      calibration_band;
    logic [1:0]      calibration_preset;
    logic [2:0]      calibration_result_band;
    logic [6:0]      calibration_result_pump_code;
    logic            calibration_monitor_start;
    logic [15:0]     calibration_gate_cycles;

    // Monitor and lock
    logic            monitor_start;
    logic [15:0]     monitor_gate_cycles;
    logic            monitor_ready;
    logic            monitor_done;
    logic            monitor_timeout;
    logic [15:0]     monitor_count;
    logic            out_of_window;
    logic            window_miss;
    logic            lock_lost_set;

    koulock_sequencer #(
        .BIAS_CYCLES            (BIAS_CYCLES),
        .LINE_CYCLES            (LINE_CYCLES),
        .ACQUIRE_TIMEOUT_CYCLES (ACQUIRE_TIMEOUT_CYCLES),
        .PRESET_CYCLES          (PRESET_CYCLES),
        .TRIES                  (TRIES),
        .LOSS_CYCLES            (LOSS_CYCLES)
    ) sequencer (
        .clock               (ref_clk),
        .reset_n             (reset_n),
        .warm                (warm),
        .wide_sync           (wide_sync),
        .command             (command),
        .command_channel     (command_channel),
        .command_recalibrate (command_recalibrate),
        .band_codes          (band_codes),
        .pump_codes          (pump_codes),
        .cal_fail            (cal_fail),
        .command_enable      (command_enable),
        .codes_open          (codes_open),
        .busy                (busy),
        .acquire_fail        (acquire_fail),
        .calibration_start   (calibration_start),
        .calibration_channel (calibration_channel),
        .calibration_done    (calibration_done),
        .calibration_failed  (calibration_failed),
        .calibration_band    (calibration_band),
        .calibration_preset  (calibration_preset),
        .running             (running),
        .monitor_abort       (monitor_abort),
        .locked              (locked),
        .window_miss         (window_miss),
        .band                (band),
        .psel                (psel),
        .pump_code           (pump_code),
        .align               (align),
        .dll_hold            (dll_hold),
        .force_wide          (force_wide),
        .pumps_off           (pumps_off),
        .preset              (preset)
    );

    koulock_calibration #(
        .SEARCH_CYCLES      (SEARCH_CYCLES),
        .GAIN_CYCLES        (GAIN_CYCLES),
        .TAP_SETTLE_CYCLES  (TAP_SETTLE_CYCLES),
        .BAND_SETTLE_CYCLES (BAND_SETTLE_CYCLES)
    ) calibration (
        .clock               (ref_clk),
        .reset_n             (reset_n),
        .start               (calibration_start),
        .channel             (calibration_channel),
        .monitor_ready       (monitor_ready),
        .monitor_done        (monitor_done),
        .monitor_count       (monitor_count),
        .monitor_start       (calibration_monitor_start),
        .monitor_gate_cycles (calibration_gate_cycles),
        .band                (calibration_band),
        .preset              (calibration_preset),
        .done                (calibration_done),
        .failed              (calibration_failed),
        .result_band         (calibration_result_band),
        .result_pump_code    (calibration_result_pump_code)
    );

    // Gates run back to back while a channel runs.
    assign monitor_start       = running ? monitor_ready : calibration_monitor_start;
    assign monitor_gate_cycles = running ? 16'(MONITOR_CYCLES) : calibration_gate_cycles;

    koulock_monitor #(
        .MONITOR_TIMEOUT_CYCLES (MONITOR_TIMEOUT_CYCLES)
    ) monitor (
        .ref_clk     (ref_clk),
        .reset_n     (reset_n),
        .mon_clk     (mon_clk),
        .mon_reset_n (mon_reset_n),
        .start       (monitor_start),
        .abort       (monitor_abort),
        .gate_cycles (monitor_gate_cycles),
        .ready       (monitor_ready),
        .done        (monitor_done),
        .timeout     (monitor_timeout),
        .count       (monitor_count)
    );

    koulock_lock_detector #(
        .LOCK_CYCLES (LOCK_CYCLES)
    ) lock_detector (
        .clock         (ref_clk),
        .reset_n       (reset_n),
        .enable        (running),
        .wide_sync     (wide_sync),
        .result_valid  (monitor_done),
        .result_count  (monitor_count),
        .window        (window),
        .locked        (locked),
        .out_of_window (out_of_window),
        .window_miss   (window_miss),
        .lock_lost_set (lock_lost_set)
    );

    koulock_registers registers (
        .clock                 (ref_clk),
        .reset_n               (reset_n),
        .codes_reset_n         (codes_reset_n),
        .reg_addr              (reg_addr),
        .reg_wdata             (reg_wdata),
        .reg_we                (reg_we),
        .reg_rdata             (reg_rdata),
        .command_enable        (command_enable),
        .codes_open            (codes_open),
        .busy                  (busy),
        .acquire_fail          (acquire_fail),
        .command               (command),
        .command_channel       (command_channel),
        .command_recalibrate   (command_recalibrate),
        .calibration_done      (calibration_done),
        .calibration_channel   (calibration_channel),
        .calibration_failed    (calibration_failed),
        .calibration_band      (calibration_result_band),
        .calibration_pump_code (calibration_result_pump_code),
        .monitor_count         (monitor_count),
        .monitor_timeout_set   (monitor_timeout),
        .locked                (locked),
        .lock_lost_set         (lock_lost_set),
        .out_of_window         (out_of_window),
        .band_codes            (band_codes),
        .pump_codes            (pump_codes),
        .window                (window),
        .cal_fail              (cal_fail),
        .lock_lost             (lock_lost)
    );

endmodule
