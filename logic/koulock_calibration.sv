`timescale 1ns/1ps

// Calibration of one channel. A binary search over the bands at the middle tap
// finds the slowest band that reaches the target there. From it the search
// walks down a band at a time, counting each band at the low and high taps,
// until a band's predicted lock position lies at or below the window centre or
// band 0 is counted. Positions rise with the band, so the nearest band to the
// centre is one of the last two, and it is kept if it lies inside the window.
// The pump code comes from the kept band's two counts through a divider.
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
        COMPARE,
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
    logic [2:0]  walk_band;
    logic        second_tap;
    logic        first_count;
    logic [15:0] settle_timer;
    logic [15:0] walk_low;
    logic [15:0] walk_high;
    logic        best_valid;
    logic [2:0]  best_band;
    logic [15:0] best_low;
    logic [15:0] best_high;

    // Search and gain targets: 4 N and 32 N with N = 16, 24, 32
    logic [15:0] search_target;
    logic [15:0] gain_target;
    assign search_target = 16'd64 + 16'(channel_held) * 16'd32;
    assign gain_target   = 16'd512 + 16'(channel_held) * 16'd256;

    logic [2:0] search_middle;
    assign search_middle = 3'((search_low + search_high) >> 1);

    // A band's first count stays at the tap already set, the second goes to the other.
    logic [1:0] step_preset;
    always_comb begin
        if (!second_tap) step_preset = (preset == PRESET_HIGH) ? PRESET_HIGH : PRESET_LOW;
        else             step_preset = (preset == PRESET_LOW) ? PRESET_HIGH : PRESET_LOW;
    end

    // Predicted lock position, scaled by 256 (c_low - c_high):
    // offset = 256 (c_low - T) - 39 (c_low - c_high), distance compared by cross-multiplication.
    // With 16-bit counts a distance fits in 25 bits and a valid difference in 16.
    logic signed [27:0] walk_difference;
    logic signed [27:0] best_difference;
    logic signed [27:0] walk_position;
    logic signed [27:0] best_position;
    logic signed [27:0] walk_offset;
    logic signed [27:0] best_offset;
    logic        [24:0] walk_distance;
    logic        [24:0] best_distance;
    logic        [40:0] walk_cross;
    logic        [40:0] best_cross;
    logic               walk_valid;
    logic               walk_nearer;
    logic               walk_at_centre;
    logic               best_in_window;

    assign walk_difference = 28'(walk_low) - 28'(walk_high);
    assign best_difference = 28'(best_low) - 28'(best_high);
    assign walk_position   = (28'(walk_low) - 28'(gain_target)) <<< 8;
    assign best_position   = (28'(best_low) - 28'(gain_target)) <<< 8;
    assign walk_offset     = walk_position - walk_difference * 28'(CENTRE);
    assign best_offset     = best_position - best_difference * 28'(CENTRE);
    assign walk_distance   = walk_offset < 0 ? 25'(-walk_offset) : 25'(walk_offset);
    assign best_distance   = best_offset < 0 ? 25'(-best_offset) : 25'(best_offset);
    assign walk_cross      = 41'(walk_distance) * 41'(best_difference[15:0]);
    assign best_cross      = 41'(best_distance) * 41'(walk_difference[15:0]);
    // A band with c_low <= c_high is no candidate.
    assign walk_valid      = walk_difference > 0;
    // The walk goes down, so a tie keeps the lower band.
    assign walk_nearer     = walk_valid && (!best_valid || walk_cross <= best_cross);
    assign walk_at_centre  = walk_valid && walk_offset <= 0;
    assign best_in_window  = best_position >= -(best_difference * 28'(WINDOW_LOW))
                          && best_position <= best_difference * 28'(WINDOW_HIGH);

    // Pump code divider
    logic [16:0] pump_sum;
    logic [15:0] pump_difference;
    logic [28:0] pump_numerator;
    logic [23:0] pump_denominator;
    logic        divider_start;
    logic        divider_done;
    logic [6:0]  divider_quotient;

    assign pump_sum         = 17'(best_low) + 17'(best_high);
    assign pump_difference  = best_low - best_high;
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
            walk_band           <= '0;
            second_tap          <= 1'b0;
            first_count         <= 1'b0;
            settle_timer        <= '0;
            walk_low            <= '0;
            walk_high           <= '0;
            best_valid          <= 1'b0;
            best_band           <= '0;
            best_low            <= '0;
            best_high           <= '0;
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
                        second_tap   <= 1'b0;
                        first_count  <= 1'b1;
                        walk_low     <= '0;
                        walk_high    <= '0;
                        best_valid   <= 1'b0;
                        best_low     <= '0;
                        best_high    <= '0;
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
                            // The walk starts at the slowest band that reaches the target, or at band 7.
                            searching <= 1'b0;
                            walk_band <= search_low[3] ? 3'd7 : search_low[2:0];
                        end
                    end else begin
                        band                <= walk_band;
                        preset              <= step_preset;
                        monitor_gate_cycles <= 16'(GAIN_CYCLES);
                        if (preset != step_preset)
                            settle_timer <= 16'(TAP_SETTLE_CYCLES);
                        else if (band != walk_band)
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
                            state <= PLAN;
                        end else begin
                            if (preset == PRESET_LOW) walk_low  <= monitor_count;
                            else                      walk_high <= monitor_count;
                            second_tap <= !second_tap;
                            if (second_tap) state <= COMPARE;
                            else            state <= PLAN;
                        end
                    end
                end
                COMPARE: begin
                    if (walk_nearer) begin
                        best_valid <= 1'b1;
                        best_band  <= walk_band;
                        best_low   <= walk_low;
                        best_high  <= walk_high;
                    end
                    if (walk_at_centre || walk_band == 3'd0) begin
                        state <= CHOOSE;
                    end else begin
                        walk_band <= walk_band - 3'd1;
                        state     <= PLAN;
                    end
                end
                CHOOSE: begin
                    if (best_valid && best_in_window) begin
                        result_band <= best_band;
                        failed      <= 1'b0;
                        state       <= DIVIDE_START;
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
