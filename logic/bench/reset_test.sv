`timescale 1ns/1ps

// Reset test of koulock_logic: reset asserted in every phase of the sequence,
// cold and warm, with mon_clk running and stopped. After each reset every output
// is checked for unknown values and for its reset value, at once and a few
// cycles later while reset is held. A warm reset keeps cal_fail and the stored
// codes, which are read back through the register port after each release.
// warm is set before rst_n falls and held until the next release, as a strap.
module reset_test;

    localparam int REF_HALF_PERIOD  = 16;
    localparam int MON_HALF_PERIOD  = 8;
    localparam int SCENARIOS        = 11;
    localparam int WATCHDOG_CYCLES  = 200000;

    logic       ref_clk = 1'b0;
    logic       mon_clk = 1'b0;
    logic       mon_running = 1'b1;
    // Unknown until 1 ns, so that its fall is a reset edge no process misses
    logic       rst_n = 1'bx;
    logic       warm = 1'b0;
    logic       wide = 1'b1;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;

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

    koulock_logic dut (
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
        .reg_rdata  (reg_rdata),
        .locked     (locked),
        .lock_lost  (lock_lost),
        .cal_fail   (cal_fail)
    );

    always #(REF_HALF_PERIOD) ref_clk = ~ref_clk;

    always #(MON_HALF_PERIOD) mon_clk = mon_running ? ~mon_clk : 1'b0;

    // Scenarios: warm, cycles from release to reset, mode
    // mode 0: random wide, 1: acquisition with wide held high,
    // 2: acquisition with wide falling, then lock waiting
    int scenario_warm   [SCENARIOS] = '{0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1};
    int scenario_cycles [SCENARIOS] = '{20, 150, 700, 4000, 12000, 10, 50, 200, 300, 200, 2000};
    int scenario_mode   [SCENARIOS] = '{0, 0, 0, 0, 0, 0, 1, 1, 1, 2, 2};

    integer seed = 20240611;
    int     reset_unknowns = 0;
    int     reset_wrong = 0;
    int     checks = 0;
    // cal_fail and codes that the last reset keeps: the reset values after a cold one
    logic [2:0]      kept_cal_fail = 3'd0;
    logic [2:0][2:0] kept_band_codes = '0;
    logic [2:0][6:0] kept_pump_codes = {3{7'd20}};
    int     cycles = 0;
    logic   random_registers = 1'b0;
    logic   random_control = 1'b1;
    logic   random_wide = 1'b0;

    // Watchdog by cycle count
    always @(posedge ref_clk) begin
        cycles <= cycles + 1;
        if (cycles == WATCHDOG_CYCLES) begin
            $display("reset_test: watchdog at %0d cycles", cycles);
            $display("reset_unknowns = %0d", reset_unknowns + 1);
            $display("reset_wrong = %0d", reset_wrong + 1);
            $finish;
        end
    end

    // Random register and wide activity
    logic [3:0] address;
    always @(negedge ref_clk) begin
        if (random_registers) begin
            if ({$random(seed)} % 16 == 0) begin
                address = 4'({$random(seed)} % 16);
                // Lock scenarios keep their channel.
                if (!random_control && address == 4'd0) address = 4'd2;
                reg_we    <= 1'b1;
                reg_addr  <= address;
                reg_wdata <= 8'($random(seed));
            end else begin
                reg_we   <= 1'b0;
                reg_addr <= 4'({$random(seed)} % 16);
            end
        end
        if (random_wide && {$random(seed)} % 8 == 0) wide <= ~wide;
    end

    // Indicator stand-in for the lock scenarios: force_wide raises wide, which
    // falls again after WIDE_FALL_CYCLES when the mode lets it.
    localparam int WIDE_FALL_CYCLES = 8;
    logic wide_falls = 1'b0;
    int   wide_timer = 0;
    always @(negedge ref_clk) begin
        if (!random_wide) begin
            if (force_wide) begin
                wide       <= 1'b1;
                wide_timer <= WIDE_FALL_CYCLES;
            end else if (wide_timer > 0) begin
                wide_timer <= wide_timer - 1;
                if (wide_timer == 1 && wide_falls) wide <= 1'b0;
            end
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic check_field(input string name, input logic [7:0] value, input int width,
                               input logic [7:0] expected, inout int unknown, inout int wrong);
        logic [7:0] masked;
        logic       unknown_bits;
        masked = value & 8'((1 << width) - 1);
        // Icarus misjudges $isunknown of an expression inside an if, so it goes through a variable.
        unknown_bits = $isunknown(masked);
        if (unknown_bits === 1'b1) begin
            unknown = unknown + 1;
            $display("  %s unknown: %b", name, masked);
        end else if (masked !== expected) begin
            wrong = wrong + 1;
            $display("  %s wrong: %0d, expected %0d", name, masked, expected);
        end
    endtask

    task automatic check_outputs(input string label, input logic [2:0] expected_cal_fail);
        int unknown;
        int wrong;
        unknown = 0;
        wrong   = 0;
        check_field("band",       8'(band),       3, 8'd0,  unknown, wrong);
        check_field("psel",       8'(psel),       2, 8'd2,  unknown, wrong);
        check_field("pump_code",  8'(pump_code),  7, 8'd20, unknown, wrong);
        check_field("align",      8'(align),      1, 8'd0,  unknown, wrong);
        check_field("dll_hold",   8'(dll_hold),   1, 8'd0,  unknown, wrong);
        check_field("force_wide", 8'(force_wide), 1, 8'd0,  unknown, wrong);
        check_field("pumps_off",  8'(pumps_off),  1, 8'd1,  unknown, wrong);
        check_field("preset",     8'(preset),     2, 8'd0,  unknown, wrong);
        check_field("reg_rdata",  reg_rdata,      8, 8'd0,  unknown, wrong);
        check_field("locked",     8'(locked),     1, 8'd0,  unknown, wrong);
        check_field("lock_lost",  8'(lock_lost),  1, 8'd0,  unknown, wrong);
        check_field("cal_fail",   8'(cal_fail),   3, 8'(expected_cal_fail), unknown, wrong);
        checks         = checks + 1;
        reset_unknowns = reset_unknowns + unknown;
        reset_wrong    = reset_wrong + wrong;
        $display("check %0d %s: unknown %0d wrong %0d", checks, label, unknown, wrong);
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_we   = 1'b0;
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // Codes and cal_fail after a release, before any write can change them
    task automatic check_kept(input string label);
        int         unknown;
        int         wrong;
        logic [7:0] data;
        unknown = 0;
        wrong   = 0;
        for (int channel = 0; channel < 3; channel++) begin
            read_register(4'(5 + channel), data);
            check_field($sformatf("band_code %0d", channel), data, 8, 8'(kept_band_codes[channel]), unknown, wrong);
            read_register(4'(8 + channel), data);
            check_field($sformatf("pump_code %0d", channel), data, 8, 8'(kept_pump_codes[channel]), unknown, wrong);
        end
        check_field("cal_fail", 8'(cal_fail), 3, 8'(kept_cal_fail), unknown, wrong);
        checks         = checks + 1;
        reset_unknowns = reset_unknowns + unknown;
        reset_wrong    = reset_wrong + wrong;
        $display("check %0d %s kept: cal_fail %b bands %0d %0d %0d pump codes %0d %0d %0d: unknown %0d wrong %0d",
                 checks, label, kept_cal_fail, kept_band_codes[0], kept_band_codes[1], kept_band_codes[2],
                 kept_pump_codes[0], kept_pump_codes[1], kept_pump_codes[2], unknown, wrong);
    endtask

    task automatic run_scenario(input int index, input logic mon_on, input logic next_warm);
        string label;
        int    offset;
        label = $sformatf("mon_clk %s scenario %0d warm %0d mode %0d",
                          mon_on ? "running" : "stopped", index,
                          scenario_warm[index], scenario_mode[index]);

        // Release, with warm as it was through the reset
        if (warm !== (scenario_warm[index] != 0)) begin
            $display("reset_test: warm %b through the reset before scenario %0d", warm, index);
            reset_wrong = reset_wrong + 1;
        end
        wide             = 1'b1;
        random_wide      = scenario_mode[index] == 0;
        random_control   = scenario_mode[index] == 0;
        wide_falls       = scenario_mode[index] == 2;
        random_registers = 1'b0;
        reg_we           = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        check_kept(label);
        random_registers = 1'b1;
        repeat (4) @(negedge ref_clk);

        // Warm acquisition of a random channel
        if (scenario_mode[index] != 0) begin
            int channel;
            channel = {$random(seed)} % 3;
            random_registers = 1'b0;
            reg_we = 1'b0;
            write_register(4'(5 + channel), 8'({$random(seed)} % 8));
            write_register(4'(8 + channel), 8'(20 + {$random(seed)} % 100));
            write_register(4'd0, 8'(8'h08 | channel));
            random_registers = 1'b1;
        end

        repeat (scenario_cycles[index]) @(negedge ref_clk);
        $display("scenario %0s: sequencer state %0d busy %0b locked %0b before reset",
                 label, dut.sequencer.state, dut.busy, locked);

        // Reset at a random point in the cycle, off the rising edge, checked at once and
        // while held. warm is set for the next scenario before rst_n falls.
        warm   = next_warm;
        offset = {$random(seed)} % (2 * REF_HALF_PERIOD - 2) + 1;
        if (offset == REF_HALF_PERIOD) offset = offset + 1;
        #(offset);
        kept_cal_fail   = next_warm ? cal_fail : 3'd0;
        kept_band_codes = next_warm ? dut.registers.band_codes : '0;
        kept_pump_codes = next_warm ? dut.registers.pump_codes : {3{7'd20}};
        rst_n = 1'b0;
        #1;
        check_outputs({label, next_warm ? " warm reset at once" : " cold reset at once"}, kept_cal_fail);
        repeat (3) @(posedge ref_clk);
        #1;
        check_outputs({label, next_warm ? " warm reset held" : " cold reset held"}, kept_cal_fail);
    endtask

    initial begin
        // Power-up: a cold reset, as the first reset must be
        #1;
        rst_n = 1'b0;
        #1;
        check_outputs("power-up", 3'd0);
        for (int run = 0; run < 2; run++) begin
            mon_running = run == 0;
            // Each reset is warm when the scenario after it starts warm.
            for (int index = 0; index < SCENARIOS; index++)
                run_scenario(index, run == 0, index + 1 < SCENARIOS ? scenario_warm[index + 1] != 0 : 1'b0);
        end
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_wrong = %0d", reset_wrong);
        $finish;
    end

endmodule
