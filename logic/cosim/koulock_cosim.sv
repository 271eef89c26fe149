`timescale 1ns/1ps

// koulock_logic for co-simulation in ngspice through d_cosim. ngspice's
// vlnggen orders a top module's ports by its own rule, so the logic's pins
// come here as one input vector and one output vector, each listed from its
// most significant bit, the order in which d_cosim connects them. Read data,
// lock_lost and cal_fail have no node in the loop bench's top.
module koulock_cosim (
    // ref_clk, rst_n, warm, mon_clk, wide, reg_we, reg_addr[3:0], reg_wdata[7:0]
    input  logic [17:0] pins_in,
    // band[2:0], psel[1:0], pump_code[6:0], align, dll_hold, force_wide,
    // pumps_off, preset[1:0], locked
    output logic [18:0] pins_out
);

    logic       ref_clk;
    logic       rst_n;
    logic       warm;
    logic       mon_clk;
    logic       wide;
    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;

    logic [2:0] band;
    logic [1:0] psel;
    logic [6:0] pump_code;
    logic       align;
    logic       dll_hold;
    logic       force_wide;
    logic       pumps_off;
    logic [1:0] preset;
    logic       locked;

    assign {ref_clk, rst_n, warm, mon_clk, wide, reg_we, reg_addr, reg_wdata} = pins_in;
    assign pins_out = {band, psel, pump_code, align, dll_hold, force_wide, pumps_off, preset, locked};

    koulock_logic logic_core (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .warm       (warm),
        .mon_clk    (mon_clk),
        .wide       (wide),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .band       (band),
        .psel       (psel),
        .pump_code  (pump_code),
        .align      (align),
        .dll_hold   (dll_hold),
        .force_wide (force_wide),
        .pumps_off  (pumps_off),
        .preset     (preset),
        .locked     (locked),
        // no node on the top
        /* verilator lint_off PINCONNECTEMPTY */
        .reg_rdata  (),
        .lock_lost  (),
        .cal_fail   ()
        /* verilator lint_on PINCONNECTEMPTY */
    );

endmodule
