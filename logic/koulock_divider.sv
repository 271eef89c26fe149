`timescale 1ns/1ps

// Restoring divider for the pump code. A quotient that does not fit in
// QUOTIENT_WIDTH bits saturates to all ones. One quotient bit a cycle.
module koulock_divider #(
    parameter int NUMERATOR_WIDTH   = 29,
    parameter int DENOMINATOR_WIDTH = 24,
    parameter int QUOTIENT_WIDTH    = 7
) (
    input  logic                         clock,
    input  logic                         reset_n,
    input  logic                         start,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic                         done,
    output logic [QUOTIENT_WIDTH-1:0]    quotient
);

    localparam int WORK_WIDTH = (NUMERATOR_WIDTH > DENOMINATOR_WIDTH + QUOTIENT_WIDTH)
                              ? NUMERATOR_WIDTH + 1 : DENOMINATOR_WIDTH + QUOTIENT_WIDTH + 1;
    localparam int INDEX_WIDTH = (QUOTIENT_WIDTH > 1) ? $clog2(QUOTIENT_WIDTH) : 1;

    logic [WORK_WIDTH-1:0]  remainder;
    logic [WORK_WIDTH-1:0]  divisor;
    logic [INDEX_WIDTH-1:0] index;
    logic                   running;

    logic [WORK_WIDTH-1:0] numerator_wide;
    logic [WORK_WIDTH-1:0] full_scale;
    logic [WORK_WIDTH-1:0] trial;

    assign numerator_wide = WORK_WIDTH'(numerator);
    assign full_scale     = WORK_WIDTH'(denominator) << QUOTIENT_WIDTH;
    assign trial          = divisor << index;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            divisor   <= '0;
            index     <= '0;
            running   <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                if (numerator_wide >= full_scale) begin
                    quotient <= '1;
                    done     <= 1'b1;
                    running  <= 1'b0;
                end else begin
                    remainder <= numerator_wide;
                    divisor   <= WORK_WIDTH'(denominator);
                    index     <= INDEX_WIDTH'(QUOTIENT_WIDTH - 1);
                    quotient  <= '0;
                    running   <= 1'b1;
                end
            end else if (running) begin
                if (remainder >= trial) begin
                    remainder       <= remainder - trial;
                    quotient[index] <= 1'b1;
                end
                if (index == '0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end else begin
                    index <= index - 1'b1;
                end
            end
        end
    end

endmodule
