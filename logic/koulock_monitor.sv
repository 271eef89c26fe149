`timescale 1ns/1ps

// Frequency monitor: counts mon_clk edges over a gate of ref_clk cycles.
// The gate crosses to mon_clk as a two-bit Gray phase, which names each gate,
// and the count comes back by a four-phase req/ack handshake, the count held
// still while req is up. A handshake that has not delivered
// MONITOR_TIMEOUT_CYCLES after the gate closes ends with timeout and a count of
// zero, so a stopped mon_clk never hangs a client.
module koulock_monitor #(
    parameter int MONITOR_TIMEOUT_CYCLES = 16
) (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        mon_clk,
    input  logic        mon_reset_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] gate_cycles,
    output logic        ready,
    output logic        done,
    output logic        timeout,
    output logic [15:0] count
);

    localparam logic [15:0] TIMEOUT_LAST = 16'(MONITOR_TIMEOUT_CYCLES - 1);

    typedef enum logic [1:0] {
        IDLE,
        GATE,
        WAIT_REQUEST,
        WAIT_RELEASE
    } state_t;

    // Gate phase in Gray order: idle A, gate A, idle B, gate B.
    localparam logic [1:0] PHASE_IDLE_A = 2'b00;

    state_t      state;
    logic [1:0]  gate_phase;
    logic        acknowledge;
    logic [15:0] gate_timer;
    logic [15:0] wait_timer;
    logic        request_low_seen;
    logic        request_sync;

    // mon_clk domain
    logic [1:0]  phase_sync;
    logic [1:0]  phase_previous;
    logic        gate_open;
    logic        gate_was_open;
    logic        acknowledge_sync;
    logic        request;
    logic [15:0] mon_count;

    koulock_synchroniser request_synchroniser (
        .clock    (ref_clk),
        .reset_n  (reset_n),
        .data_in  (request),
        .data_out (request_sync)
    );

    // One bit changes at a time, so each sample is a phase that was sent.
    koulock_synchroniser phase_low_synchroniser (
        .clock    (mon_clk),
        .reset_n  (mon_reset_n),
        .data_in  (gate_phase[0]),
        .data_out (phase_sync[0])
    );

    koulock_synchroniser phase_high_synchroniser (
        .clock    (mon_clk),
        .reset_n  (mon_reset_n),
        .data_in  (gate_phase[1]),
        .data_out (phase_sync[1])
    );

    koulock_synchroniser acknowledge_synchroniser (
        .clock    (mon_clk),
        .reset_n  (mon_reset_n),
        .data_in  (acknowledge),
        .data_out (acknowledge_sync)
    );

    assign ready = (state == IDLE);

    // Reference side
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state            <= IDLE;
            gate_phase       <= PHASE_IDLE_A;
            acknowledge      <= 1'b0;
            gate_timer       <= '0;
            wait_timer       <= '0;
            request_low_seen <= 1'b0;
            done             <= 1'b0;
            timeout          <= 1'b0;
            count            <= '0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;
            if (abort) begin
                // closes a gate still open
                state       <= IDLE;
                gate_phase  <= {gate_phase[0], gate_phase[0]};
                acknowledge <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            // open: idle A to gate A, idle B to gate B
                            gate_phase       <= {gate_phase[1], ~gate_phase[1]};
                            gate_timer       <= gate_cycles - 16'd1;
                            request_low_seen <= 1'b0;
                            state            <= GATE;
                        end
                    end
                    GATE: begin
                        // A request left up by an aborted count is never taken for this one.
                        if (!request_sync) request_low_seen <= 1'b1;
                        if (gate_timer == '0) begin
                            // close: gate A to idle B, gate B to idle A
                            gate_phase <= {gate_phase[0], gate_phase[0]};
                            wait_timer <= '0;
                            state      <= WAIT_REQUEST;
                        end else begin
                            gate_timer <= gate_timer - 16'd1;
                        end
                    end
                    WAIT_REQUEST: begin
                        if (!request_sync) request_low_seen <= 1'b1;
                        if (request_sync && request_low_seen) begin
                            count       <= mon_count;
                            acknowledge <= 1'b1;
                            done        <= 1'b1;
                            state       <= WAIT_RELEASE;
                        end else if (wait_timer == TIMEOUT_LAST) begin
                            count   <= '0;
                            done    <= 1'b1;
                            timeout <= 1'b1;
                            state   <= IDLE;
                        end else begin
                            wait_timer <= wait_timer + 16'd1;
                        end
                    end
                    WAIT_RELEASE: begin
                        // The count is already delivered, a stuck request only ends the handshake.
                        if (!request_sync || wait_timer == TIMEOUT_LAST) begin
                            acknowledge <= 1'b0;
                            state       <= IDLE;
                        end else begin
                            wait_timer <= wait_timer + 16'd1;
                        end
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Monitor clock side
    assign gate_open     = ^phase_sync;
    assign gate_was_open = ^phase_previous;

    always_ff @(posedge mon_clk or negedge mon_reset_n) begin
        if (!mon_reset_n) begin
            phase_previous <= PHASE_IDLE_A;
            request        <= 1'b0;
            mon_count      <= '0;
        end else begin
            phase_previous <= phase_sync;
            if (gate_open && phase_sync != phase_previous) begin
                // A new gate, also one that opened while mon_clk was stopped in
                // an older gate, starts from one and clears a stale request.
                mon_count <= 16'd1;
                request   <= 1'b0;
            end else begin
                if (gate_open && mon_count != '1) mon_count <= mon_count + 16'd1;
                if (!gate_open && gate_was_open) request <= 1'b1;
                else if (acknowledge_sync)       request <= 1'b0;
            end
        end
    end

endmodule
