`timescale 1ns/1ps

// Register file on the reference clock. A control write becomes a command for
// the sequencer when the channel exists and has calibrated (or is to be
// recalibrated), otherwise it sets channel_error and changes nothing else. A
// control write during start-up or calibration is held, the last one winning,
// and judged and carried out when the sequencer takes commands again. Band and
// pump codes take port writes only under override or in the warm idle, and
// with cal_fail they reset on a cold reset only.
module koulock_registers (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             codes_reset_n,
    // register port
    input  logic [3:0]       reg_addr,
    input  logic [7:0]       reg_wdata,
    input  logic             reg_we,
    output logic [7:0]       reg_rdata,
    // sequencer
    input  logic             command_enable,
    input  logic             codes_open,
    input  logic             busy,
    input  logic [2:0]       acquire_fail,
    output logic             command,
    output logic [1:0]       command_channel,
    output logic             command_recalibrate,
    // calibration results
    input  logic             calibration_done,
    input  logic [1:0]       calibration_channel,
    input  logic             calibration_failed,
    input  logic [2:0]       calibration_band,
    input  logic [6:0]       calibration_pump_code,
    // monitor and lock
    input  logic [15:0]      monitor_count,
    input  logic             monitor_timeout_set,
    input  logic             locked,
    input  logic             lock_lost_set,
    input  logic             out_of_window,
    // codes and status
    output logic [2:0][2:0]  band_codes,
    output logic [2:0][6:0]  pump_codes,
    output logic [7:0]       window,
    output logic [2:0]       cal_fail,
    output logic             lock_lost
);

    localparam logic [3:0] ADDRESS_CONTROL    = 4'd0;
    localparam logic [3:0] ADDRESS_STATUS     = 4'd1;
    localparam logic [3:0] ADDRESS_WINDOW     = 4'd2;
    localparam logic [3:0] ADDRESS_COUNT_LOW  = 4'd3;
    localparam logic [3:0] ADDRESS_COUNT_HIGH = 4'd4;
    localparam logic [3:0] ADDRESS_BAND_FIRST = 4'd5;
    localparam logic [3:0] ADDRESS_PUMP_FIRST = 4'd8;
    localparam logic [3:0] ADDRESS_FAULT      = 4'd11;

    localparam logic [6:0] PUMP_CODE_RESET = 7'd20;
    localparam logic [7:0] WINDOW_RESET    = 8'd3;

    logic [1:0] control_channel;
    logic       override;
    logic       monitor_timeout;
    logic       channel_error;

    logic       control_write;
    logic       held;
    logic [3:0] held_control;
    logic [3:0] dispatched_control;
    logic       dispatch;
    logic       channel_valid;
    logic       codes_writable;
    logic [7:0] read_value;

    // A write in this cycle wins over a held one.
    assign control_write       = reg_we && reg_addr == ADDRESS_CONTROL;
    assign dispatched_control  = control_write ? reg_wdata[3:0] : held_control;
    assign dispatch            = (control_write || held) && command_enable;
    assign command_channel     = dispatched_control[1:0];
    assign command_recalibrate = dispatched_control[2];
    assign channel_valid       = command_channel != 2'd3
                              && (command_recalibrate || !cal_fail[command_channel]);
    assign command             = dispatch && channel_valid;
    assign codes_writable      = override || codes_open;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            control_channel <= '0;
            override        <= 1'b0;
            held            <= 1'b0;
            held_control    <= '0;
            window          <= WINDOW_RESET;
            lock_lost       <= 1'b0;
            monitor_timeout <= 1'b0;
            channel_error   <= 1'b0;
        end else begin
            // Status flags: a set wins over a clear in the same cycle.
            if (reg_we && reg_addr == ADDRESS_STATUS) begin
                lock_lost       <= 1'b0;
                monitor_timeout <= 1'b0;
                channel_error   <= 1'b0;
            end
            if (lock_lost_set)                   lock_lost       <= 1'b1;
            if (monitor_timeout_set)             monitor_timeout <= 1'b1;
            if (dispatch && !channel_valid)      channel_error   <= 1'b1;

            if (command) begin
                control_channel <= command_channel;
                override        <= dispatched_control[3];
            end

            if (control_write && !command_enable) begin
                held         <= 1'b1;
                held_control <= reg_wdata[3:0];
            end else if (dispatch) begin
                held <= 1'b0;
            end

            if (reg_we && reg_addr == ADDRESS_WINDOW) window <= reg_wdata;
        end
    end

    // Stored codes and cal_fail, kept through a warm reset
    always_ff @(posedge clock or negedge codes_reset_n) begin
        if (!codes_reset_n) begin
            band_codes <= '0;
            pump_codes <= {3{PUMP_CODE_RESET}};
            cal_fail   <= '0;
        end else begin
            if (reg_we && codes_writable) begin
                case (reg_addr)
                    4'd5:    band_codes[0] <= reg_wdata[2:0];
                    4'd6:    band_codes[1] <= reg_wdata[2:0];
                    4'd7:    band_codes[2] <= reg_wdata[2:0];
                    4'd8:    pump_codes[0] <= reg_wdata[6:0];
                    4'd9:    pump_codes[1] <= reg_wdata[6:0];
                    4'd10:   pump_codes[2] <= reg_wdata[6:0];
                    default: ;
                endcase
            end

            // A failed calibration stores nothing.
            if (calibration_done && calibration_channel != 2'd3) begin
                cal_fail[calibration_channel] <= calibration_failed;
                if (!calibration_failed) begin
                    band_codes[calibration_channel] <= calibration_band;
                    pump_codes[calibration_channel] <= calibration_pump_code;
                end
            end
        end
    end

    always_comb begin
        case (reg_addr)
            ADDRESS_CONTROL:    read_value = {4'd0, override, 1'b0, control_channel};
            ADDRESS_STATUS:     read_value = {busy, channel_error, monitor_timeout, cal_fail,
                                              lock_lost, locked};
            ADDRESS_WINDOW:     read_value = window;
            ADDRESS_COUNT_LOW:  read_value = monitor_count[7:0];
            ADDRESS_COUNT_HIGH: read_value = monitor_count[15:8];
            4'd5, 4'd6, 4'd7:   read_value = {5'd0, band_codes[reg_addr - ADDRESS_BAND_FIRST]};
            4'd8, 4'd9, 4'd10:  read_value = {1'b0, pump_codes[reg_addr - ADDRESS_PUMP_FIRST]};
            ADDRESS_FAULT:      read_value = {4'd0, out_of_window, acquire_fail};
            default:            read_value = 8'd0;
        endcase
    end

    // Read data is zero while the logic is held in reset.
    assign reg_rdata = reset_n ? read_value : 8'd0;

endmodule
