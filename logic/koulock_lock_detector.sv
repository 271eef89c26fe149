`timescale 1ns/1ps

// Lock detector: locked needs the synchronised wide low for LOCK_CYCLES
// consecutive cycles and the last monitor count within 512 +- window, while the
// channel runs. Lock is lost when wide rises or a count leaves the window in
// lock. Leaving the run for a command or a recalibration clears locked without
// a loss.
module koulock_lock_detector #(
    parameter int LOCK_CYCLES = 64
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        wide_sync,
    input  logic        result_valid,
    input  logic [15:0] result_count,
    input  logic [7:0]  window,
    output logic        locked,
    output logic        out_of_window,
    output logic        window_miss,
    output logic        lock_lost_set
);

    localparam logic [15:0] LOCK_FULL = 16'(LOCK_CYCLES);
    localparam logic [16:0] CENTRE    = 17'd512;

    logic [15:0] wide_low_cycles;
    logic        count_ok;
    logic        in_window;
    logic        locked_next;

    assign in_window = ({1'b0, result_count} >= CENTRE - 17'(window))
                    && ({1'b0, result_count} <= CENTRE + 17'(window));

    assign locked_next   = enable && !wide_sync && wide_low_cycles == LOCK_FULL && count_ok;
    assign window_miss   = enable && result_valid && !in_window;
    assign lock_lost_set = enable && locked && (wide_sync || window_miss);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            wide_low_cycles <= '0;
            count_ok        <= 1'b0;
            locked          <= 1'b0;
            out_of_window   <= 1'b0;
        end else begin
            locked <= locked_next;
            if (!enable) begin
                wide_low_cycles <= '0;
                count_ok        <= 1'b0;
            end else begin
                if (wide_sync)                         wide_low_cycles <= '0;
                else if (wide_low_cycles != LOCK_FULL) wide_low_cycles <= wide_low_cycles + 16'd1;
                if (result_valid) begin
                    count_ok      <= in_window;
                    out_of_window <= !in_window;
                end
            end
        end
    end

endmodule
