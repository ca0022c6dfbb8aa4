// Sequencer testbench
`timescale 1ns / 1ps

module burst_seq_tb;

    localparam real PERIOD = 3.2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic       burst_start = 1'b0;
    logic       burst_reset = 1'b0;
    logic [4:0] fast_count = 5'd9;
    logic [4:0] wake_count = 5'd20;
    logic       clear, bw_switch;

    integer failures = 0;
    integer checks = 0;
    integer cycle = 0;

    burst_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) cycle <= cycle + 1;

    // Record the last clear and bw_switch edges
    integer clear_fell = -1, clear_rose = -1, bw_fell = -1, clear_falls = 0;
    always @(negedge clear) begin clear_fell = cycle; clear_falls = clear_falls + 1; end
    always @(posedge clear) clear_rose = cycle;
    always @(negedge bw_switch) bw_fell = cycle;

    task automatic expect_true(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.1f ns (cycle %0d): %s", $realtime, cycle, what);
        end
    endtask

    // Drive synchronous pins away from the rising edge
    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start(input integer width);
        burst_start = 1'b1;
        cycles(width);
        burst_start = 1'b0;
    endtask

    task automatic power_cycle;
        pd = 1'b1;
        burst_reset = 1'b0;
        burst_start = 1'b0;
        cycles(6);
        expect_true(clear && bw_switch, "clear and bw_switch high in power-down");
    endtask

    task automatic wake_and_start(output integer start_cycle);
        pd = 1'b0;
        cycles(wake_count + 4);
        start_cycle = cycle;
        pulse_start(1);
    endtask

    integer start_cycle, clear_cycle, falls_before, offset_ps;

    initial begin
        $display("sequencer bench: reset");
        cycles(3);
        expect_true(clear === 1'b1 && bw_switch === 1'b1, "outputs high in reset");
        rst_n = 1'b1;
        cycles(3);

        // Normal burst
        $display("sequencer bench: normal burst");
        wake_and_start(start_cycle);
        cycles(2);
        expect_true(!clear, "clear low after start");
        expect_true(clear_fell == start_cycle + 1, $sformatf("clear falls at the sampling edge (fell %0d, start %0d)", clear_fell, start_cycle));
        cycles(fast_count + 2);
        expect_true(bw_fell - clear_fell == fast_count, $sformatf("bw_switch high for fast_count cycles (%0d)", bw_fell - clear_fell));

        // End of burst
        $display("sequencer bench: burst_reset");
        burst_reset = 1'b1;
        cycles(1);
        burst_reset = 1'b0;
        cycles(1);
        expect_true(clear && bw_switch, "burst_reset raises clear and bw_switch");
        cycles(40);
        expect_true(clear, "no release without a new start");

        // DR-9 case A
        $display("sequencer bench: start during wake, then pd cycled with no burst");
        power_cycle();
        pd = 1'b0;
        cycles(5);
        pulse_start(1);
        cycles(3);
        power_cycle();
        pd = 1'b0;
        falls_before = clear_falls;
        cycles(wake_count + 20);
        expect_true(clear && clear_falls == falls_before, "stale start discarded by pd");
        start_cycle = cycle;
        pulse_start(1);
        cycles(2);
        expect_true(!clear && clear_fell == start_cycle + 1, "real start honoured after stale one");

        // DR-9 case B
        $display("sequencer bench: start with burst_reset in one cycle");
        cycles(20);
        start_cycle = cycle;
        burst_start = 1'b1;
        burst_reset = 1'b1;
        cycles(1);
        burst_start = 1'b0;
        burst_reset = 1'b0;
        expect_true(clear, "restart raises clear");
        cycles(4);
        expect_true(!clear && clear_fell - clear_rose == 1, $sformatf("clear high one cycle on restart (%0d)", clear_fell - clear_rose));
        cycles(fast_count + 2);
        expect_true(bw_fell - clear_fell == fast_count, "fresh fast window after restart");

        // Start with burst_reset while idle
        $display("sequencer bench: start with burst_reset between bursts");
        burst_reset = 1'b1;
        cycles(3);
        burst_reset = 1'b0;
        cycles(2);
        expect_true(clear, "idle after burst_reset");
        start_cycle = cycle;
        burst_start = 1'b1;
        burst_reset = 1'b1;
        cycles(1);
        burst_start = 1'b0;
        burst_reset = 1'b0;
        cycles(2);
        expect_true(!clear && clear_fell == start_cycle + 1, "a start with burst_reset is not dropped");

        // Start during a burst, in payload and in the fast window
        $display("sequencer bench: start during a burst");
        cycles(10);
        expect_true(!bw_switch, "payload before the restart");
        start_cycle = cycle;
        pulse_start(1);
        expect_true(clear && bw_switch, "start in payload restarts");
        cycles(4);
        expect_true(!clear && clear_fell - clear_rose == 1, $sformatf("payload restart clears one cycle (%0d)", clear_fell - clear_rose));
        expect_true(clear_rose == start_cycle + 1, "payload restart raises clear at the first edge");
        cycles(fast_count + 2);
        expect_true(bw_fell - clear_fell == fast_count, "full fast window after a payload restart");
        cycles(5);
        pulse_start(1);
        cycles(4);
        pulse_start(1);
        cycles(3);
        expect_true(!clear && bw_switch, "a second restart in the fast window clears again");
        cycles(fast_count + 2);
        expect_true(bw_fell - clear_fell == fast_count, "full fast window after a second restart");

        // Long start levels
        $display("sequencer bench: burst_start held for 8 cycles and for a whole burst");
        for (int hold = 0; hold < 2; hold++) begin
            power_cycle();
            pd = 1'b0;
            cycles(wake_count + 4);
            falls_before = clear_falls;
            start_cycle = cycle;
            burst_start = 1'b1;
            cycles(hold == 0 ? 8 : 60);
            expect_true(!clear && clear_falls == falls_before + 1 && clear_fell == start_cycle + 1,
                        $sformatf("a held start releases clear once, at once (hold %0d)", hold));
            burst_start = 1'b0;
            cycles(4);
            expect_true(!clear, "clear stays low after a held start");
        end

        // Start held through wake-up
        $display("sequencer bench: burst_start held from pd falling");
        power_cycle();
        pd = 1'b0;
        burst_start = 1'b1;
        falls_before = clear_falls;
        cycles(wake_count + 10);
        expect_true(!clear && clear_falls == falls_before + 1, "a start held through wake-up is kept");
        burst_start = 1'b0;

        // Counts at their ends
        $display("sequencer bench: fast_count and wake_count at 0 and 31");
        for (int setting = 0; setting < 4; setting++) begin
            fast_count = setting[0] ? 5'd31 : 5'd0;
            wake_count = setting[1] ? 5'd31 : 5'd0;
            power_cycle();
            pd = 1'b0;
            burst_start = 1'b1;
            start_cycle = cycle;
            cycles(1);
            burst_start = 1'b0;
            cycles(wake_count + 6);
            expect_true(!clear, $sformatf("released with wake_count %0d", wake_count));
            expect_true(clear_fell - start_cycle >= wake_count + 2 && clear_fell - start_cycle <= wake_count + 4,
                        $sformatf("clear held for wake_count (%0d cycles for %0d)", clear_fell - start_cycle, wake_count));
            cycles(fast_count + 2);
            expect_true(!bw_switch && bw_fell - clear_fell == fast_count,
                        $sformatf("bw_switch for fast_count %0d (%0d)", fast_count, bw_fell - clear_fell));
        end
        fast_count = 5'd9;
        wake_count = 5'd20;

        // Sweep pd falling across a clock period with a start in the same cycle
        $display("sequencer bench: pd edge swept across a period with a one-cycle start");
        for (offset_ps = 0; offset_ps < 3200; offset_ps = offset_ps + 200) begin
            power_cycle();
            @(posedge clk);
            #(offset_ps / 1000.0);
            pd = 1'b0;
            @(negedge clk);
            if ($realtime > 0) begin
                falls_before = clear_falls;
                pulse_start(1);
                cycles(wake_count + 8);
                expect_true(!clear && clear_falls == falls_before + 1,
                            $sformatf("start kept with pd falling %0d ps after an edge", offset_ps));
            end
        end

        // Start arriving exactly at the edge that sees pd low late
        $display("sequencer bench: pd falling just after the edge that samples the start");
        power_cycle();
        @(negedge clk);
        burst_start = 1'b1;
        @(posedge clk);
        #0.05 pd = 1'b0;
        @(negedge clk);
        burst_start = 1'b0;
        falls_before = clear_falls;
        cycles(wake_count + 8);
        expect_true(!clear && clear_falls == falls_before + 1, "start sampled with pd still high is kept");

        // Reset in a burst
        $display("sequencer bench: reset during a burst");
        rst_n = 1'b0;
        #1;
        expect_true(clear === 1'b1 && bw_switch === 1'b1, "asynchronous reset raises both outputs");
        cycles(2);
        rst_n = 1'b1;
        cycles(2);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
