// Burst sequencer
`timescale 1ns / 1ps

module burst_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       burst_start,
    input  logic       burst_reset,
    input  logic [4:0] fast_count,
    input  logic [4:0] wake_count,
    output logic       clear,
    output logic       bw_switch
);

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        FAST    = 2'd1,
        PAYLOAD = 2'd2,
        RESTART = 2'd3
    } state_t;

    state_t     state, state_next;
    logic [4:0] fast_left, fast_left_next;
    logic       pending, pending_next;

    // Synchronise pd
    // pd has no timing contract with clk, so it passes two flops. A start that arrives
    // while the synchroniser still shows pd high is kept in start_history and becomes
    // pending when pd is seen low, so a pd edge that just misses a clock edge loses nothing.
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // Detect the start edge
    // burst_start counts on its rising edge only, so a level held for many cycles starts once.
    logic       start_level;
    logic       start_edge;
    logic [2:0] start_history;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_level   <= 1'b0;
            start_history <= 3'b000;
        end else begin
            start_level   <= burst_start;
            start_history <= {start_history[1:0], start_edge};
        end
    end

    assign start_edge = burst_start && !start_level;

    // Count the wake-up hold
    logic [4:0] wake_left;
    logic       wake_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                 wake_left <= 5'd0;
        else if (pd_sync)           wake_left <= wake_count;
        else if (wake_left != 5'd0) wake_left <= wake_left - 5'd1;
    end

    assign wake_done = (wake_left == 5'd0);

    // Choose the next state
    always_comb begin
        state_next        = state;
        fast_left_next    = fast_left;
        pending_next      = pending;

        if (pd_sync) begin
            state_next   = IDLE;
            pending_next = start_edge || (|start_history);
        end else begin
            case (state)
                IDLE: begin
                    if (burst_reset && !start_edge) begin
                        pending_next = 1'b0;
                    end else if (wake_done && (pending || start_edge)) begin
                        pending_next   = 1'b0;
                        fast_left_next = fast_count;
                        state_next     = FAST;
                        if (fast_count == 5'd0) state_next = PAYLOAD;
                    end else if (start_edge) begin
                        pending_next = 1'b1;
                    end
                end

                FAST, PAYLOAD: begin
                    if (start_edge) begin
                        state_next = RESTART;
                    end else if (burst_reset) begin
                        state_next = IDLE;
                    end else if (state == FAST) begin
                        fast_left_next = fast_left - 5'd1;
                        if (fast_left <= 5'd1) state_next = PAYLOAD;
                    end
                end

                // Restart with one cycle of clear
                // A restart is a BURST_START and must settle like one, so clear is held for a
                // single cycle and a whole fast window follows. A further start repeats the cycle.
                default: begin
                    if (start_edge) begin
                        state_next = RESTART;
                    end else if (burst_reset) begin
                        state_next = IDLE;
                    end else begin
                        fast_left_next = fast_count;
                        state_next     = FAST;
                        if (fast_count == 5'd0) state_next = PAYLOAD;
                    end
                end
            endcase
        end
    end

    // Register state and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            fast_left    <= 5'd0;
            pending      <= 1'b0;
            clear        <= 1'b1;
            bw_switch    <= 1'b1;
        end else begin
            state        <= state_next;
            fast_left    <= fast_left_next;
            pending      <= pending_next;
            clear        <= (state_next == IDLE) || (state_next == RESTART);
            bw_switch    <= (state_next != PAYLOAD);
        end
    end

endmodule
