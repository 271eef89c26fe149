`timescale 1ns/1ps

// Two-flop synchroniser
module koulock_synchroniser #(
    parameter bit RESET_VALUE = 1'b0
) (
    input  logic clock,
    input  logic reset_n,
    input  logic data_in,
    output logic data_out
);

    logic [1:0] stages;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) stages <= {2{RESET_VALUE}};
        else          stages <= {stages[0], data_in};
    end

    assign data_out = stages[1];

endmodule
