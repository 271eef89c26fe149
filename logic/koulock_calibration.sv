`timescale 1ns/1ps

// Calibration of one channel. A binary search over the bands at the middle tap
// finds the two bands either side of the target, each existing neighbour is
// counted at the low and high taps, and the band whose predicted lock position
// lies nearest the window centre is kept if it lies inside the window. The pump
// code comes from the chosen band's two counts through a sequential divider.
module koulock_calibration #(
    parameter int SEARCH_CYCLES      = 64,
    parameter int GAIN_CYCLES        = 512,
    parameter int TAP_SETTLE_CYCLES  = 128,
    parameter int BAND_SETTLE_CYCLES = 8
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [1:0]  channel,
    // monitor
    input  logic        monitor_ready,
    input  logic        monitor_done,
    input  logic [15:0] monitor_count,
    output logic        monitor_start,
    output logic [15:0] monitor_gate_cycles,
    // ring controls
    output logic [2:0]  band,
    output logic [1:0]  preset,
    // result
    output logic        done,
    output logic        failed,
    output logic [2:0]  result_band,
    output logic [6:0]  result_pump_code
);

    localparam logic [1:0] PRESET_LOW    = 2'd1;
    localparam logic [1:0] PRESET_MIDDLE = 2'd2;
    localparam logic [1:0] PRESET_HIGH   = 2'd3;
    localparam logic [6:0] PUMP_CODE_MIN = 7'd20;

    // Window centre and edges in 1/256 of the tap span
    localparam int CENTRE      = 39;
    localparam int WINDOW_LOW  = 272;
    localparam int WINDOW_HIGH = 350;

    // pump_code = round(6.336 sum / difference) = floor((1584 sum + 125 difference) / (250 difference))
    localparam int PUMP_SUM_FACTOR        = 1584;
    localparam int PUMP_DIFFERENCE_FACTOR = 125;
    localparam int PUMP_DIVISOR_FACTOR    = 250;

    typedef enum logic [3:0] {
        IDLE,
        PLAN,
        SETTLE,
        COUNT_START,
        COUNT_WAIT,
        CHOOSE,
        DIVIDE_START,
        DIVIDE_WAIT,
        FINISH
    } state_t;

    state_t      state;
    logic [1:0]  channel_held;
    logic        searching;
    logic [3:0]  search_low;
    logic [3:0]  search_high;
    logic [2:0]  gain_step;
    logic        first_count;
    logic [15:0] settle_timer;
    logic [15:0] low_below;
    logic [15:0] high_below;
    logic [15:0] low_above;
    logic [15:0] high_above;
    logic [15:0] chosen_low_count;
    logic [15:0] chosen_high_count;

    // Search and gain targets: 4 N and 32 N with N = 16, 24, 32
    logic [15:0] search_target;
    logic [15:0] gain_target;
    assign search_target = 16'd64 + 16'(channel_held) * 16'd32;
    assign gain_target   = 16'd512 + 16'(channel_held) * 16'd256;

    // Neighbours: above = slowest band with count >= target, below = the band under it
    logic       below_exists;
    logic       above_exists;
    logic [2:0] below_band;
    logic [2:0] above_band;
    logic [2:0] search_middle;
    assign below_exists  = search_low != 4'd0;
    assign above_exists  = search_low <= 4'd7;
    assign below_band    = 3'(search_low - 4'd1);
    assign above_band    = search_low[2:0];
    assign search_middle = 3'((search_low + search_high) >> 1);

    // Gain steps: below and above at the low tap, then above and below at the high tap
    logic       step_exists;
    logic [2:0] step_band;
    logic [1:0] step_preset;
    always_comb begin
        case (gain_step)
            3'd0:    begin step_exists = below_exists; step_band = below_band; step_preset = PRESET_LOW;  end
            3'd1:    begin step_exists = above_exists; step_band = above_band; step_preset = PRESET_LOW;  end
            3'd2:    begin step_exists = above_exists; step_band = above_band; step_preset = PRESET_HIGH; end
            default: begin step_exists = below_exists; step_band = below_band; step_preset = PRESET_HIGH; end
        endcase
    end

    // Predicted lock position, scaled by 256 (c_low - c_high):
    // offset = 256 (c_low - T) - 39 (c_low - c_high), distance compared by cross-multiplication
    logic signed [27:0] below_difference;
    logic signed [27:0] above_difference;
    logic signed [27:0] below_position;
    logic signed [27:0] above_position;
    logic signed [27:0] below_offset;
    logic signed [27:0] above_offset;
    logic        [27:0] below_distance;
    logic        [27:0] above_distance;
    logic        [55:0] below_cross;
    logic        [55:0] above_cross;
    logic               below_valid;
    logic               above_valid;
    logic               choose_below;
    logic               chosen_valid;
    logic signed [27:0] chosen_difference;
    logic signed [27:0] chosen_position;
    logic               chosen_in_window;

    assign below_difference = 28'(low_below) - 28'(high_below);
    assign above_difference = 28'(low_above) - 28'(high_above);
    assign below_position   = (28'(low_below) - 28'(gain_target)) <<< 8;
    assign above_position   = (28'(low_above) - 28'(gain_target)) <<< 8;
    assign below_offset     = below_position - below_difference * 28'(CENTRE);
    assign above_offset     = above_position - above_difference * 28'(CENTRE);
    assign below_distance   = below_offset < 0 ? 28'(-below_offset) : 28'(below_offset);
    assign above_distance   = above_offset < 0 ? 28'(-above_offset) : 28'(above_offset);
    assign below_cross      = 56'(below_distance) * 56'(above_difference);
    assign above_cross      = 56'(above_distance) * 56'(below_difference);
    assign below_valid      = below_exists && below_difference > 0;
    assign above_valid      = above_exists && above_difference > 0;

    // A tie keeps the lower band
    assign choose_below      = below_valid && (!above_valid || below_cross <= above_cross);
    assign chosen_valid      = below_valid || above_valid;
    assign chosen_difference = choose_below ? below_difference : above_difference;
    assign chosen_position   = choose_below ? below_position : above_position;
    assign chosen_in_window  = chosen_position >= -(chosen_difference * 28'(WINDOW_LOW))
                            && chosen_position <= chosen_difference * 28'(WINDOW_HIGH);

    // Pump code divider
    logic [16:0] pump_sum;
    logic [15:0] pump_difference;
    logic [28:0] pump_numerator;
    logic [23:0] pump_denominator;
    logic        divider_start;
    logic        divider_done;
    logic [6:0]  divider_quotient;

    assign pump_sum         = 17'(chosen_low_count) + 17'(chosen_high_count);
    assign pump_difference  = chosen_low_count - chosen_high_count;
    assign pump_numerator   = 29'(pump_sum) * 29'(PUMP_SUM_FACTOR)
                            + 29'(pump_difference) * 29'(PUMP_DIFFERENCE_FACTOR);
    assign pump_denominator = 24'(pump_difference) * 24'(PUMP_DIVISOR_FACTOR);
    assign divider_start    = (state == DIVIDE_START);

    koulock_divider #(
        .NUMERATOR_WIDTH   (29),
        .DENOMINATOR_WIDTH (24),
        .QUOTIENT_WIDTH    (7)
    ) pump_divider (
        .clock       (clock),
        .reset_n     (reset_n),
        .start       (divider_start),
        .numerator   (pump_numerator),
        .denominator (pump_denominator),
        .done        (divider_done),
        .quotient    (divider_quotient)
    );

    assign monitor_start = (state == COUNT_START) && monitor_ready;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state               <= IDLE;
            channel_held        <= '0;
            searching           <= 1'b0;
            search_low          <= '0;
            search_high         <= '0;
            gain_step           <= '0;
            first_count         <= 1'b0;
            settle_timer        <= '0;
            low_below           <= '0;
            high_below          <= '0;
            low_above           <= '0;
            high_above          <= '0;
            chosen_low_count      <= '0;
            chosen_high_count     <= '0;
            monitor_gate_cycles <= '0;
            band                <= '0;
            preset              <= '0;
            done                <= 1'b0;
            failed              <= 1'b0;
            result_band         <= '0;
            result_pump_code    <= PUMP_CODE_MIN;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        channel_held <= channel;
                        searching    <= 1'b1;
                        search_low   <= 4'd0;
                        search_high  <= 4'd8;
                        gain_step    <= 3'd0;
                        first_count  <= 1'b1;
                        low_below    <= '0;
                        high_below   <= '0;
                        low_above    <= '0;
                        high_above   <= '0;
                        state        <= PLAN;
                    end
                end
                PLAN: begin
                    if (searching) begin
                        if (search_low < search_high) begin
                            band                <= search_middle;
                            preset              <= PRESET_MIDDLE;
                            monitor_gate_cycles <= 16'(SEARCH_CYCLES);
                            if (first_count || preset != PRESET_MIDDLE)
                                settle_timer <= 16'(TAP_SETTLE_CYCLES);
                            else if (band != search_middle)
                                settle_timer <= 16'(BAND_SETTLE_CYCLES);
                            else
                                settle_timer <= '0;
                            first_count <= 1'b0;
                            state       <= SETTLE;
                        end else begin
                            searching <= 1'b0;
                        end
                    end else if (gain_step == 3'd4) begin
                        state <= CHOOSE;
                    end else if (!step_exists) begin
                        gain_step <= gain_step + 3'd1;
                    end else begin
                        band                <= step_band;
                        preset              <= step_preset;
                        monitor_gate_cycles <= 16'(GAIN_CYCLES);
                        if (preset != step_preset)
                            settle_timer <= 16'(TAP_SETTLE_CYCLES);
                        else if (band != step_band)
                            settle_timer <= 16'(BAND_SETTLE_CYCLES);
                        else
                            settle_timer <= '0;
                        state <= SETTLE;
                    end
                end
                SETTLE: begin
                    if (settle_timer == '0) state <= COUNT_START;
                    else                    settle_timer <= settle_timer - 16'd1;
                end
                COUNT_START: begin
                    if (monitor_ready) state <= COUNT_WAIT;
                end
                COUNT_WAIT: begin
                    // A count that timed out arrives as zero.
                    if (monitor_done) begin
                        if (searching) begin
                            if (monitor_count < search_target) search_low  <= {1'b0, search_middle} + 4'd1;
                            else                               search_high <= {1'b0, search_middle};
                        end else begin
                            case (gain_step)
                                3'd0:    low_below  <= monitor_count;
                                3'd1:    low_above  <= monitor_count;
                                3'd2:    high_above <= monitor_count;
                                default: high_below <= monitor_count;
                            endcase
                            gain_step <= gain_step + 3'd1;
                        end
                        state <= PLAN;
                    end
                end
                CHOOSE: begin
                    if (chosen_valid && chosen_in_window) begin
                        result_band     <= choose_below ? below_band : above_band;
                        chosen_low_count  <= choose_below ? low_below : low_above;
                        chosen_high_count <= choose_below ? high_below : high_above;
                        failed          <= 1'b0;
                        state           <= DIVIDE_START;
                    end else begin
                        failed <= 1'b1;
                        state  <= FINISH;
                    end
                end
                DIVIDE_START: begin
                    state <= DIVIDE_WAIT;
                end
                DIVIDE_WAIT: begin
                    if (divider_done) begin
                        result_pump_code <= divider_quotient < PUMP_CODE_MIN ? PUMP_CODE_MIN
                                                                             : divider_quotient;
                        state            <= FINISH;
                    end
                end
                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
