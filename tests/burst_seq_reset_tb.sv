// Sequencer reset test
`timescale 1ns / 1ps

module burst_seq_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd = 1'bx;
    logic       burst_start = 1'bx;
    logic       burst_reset = 1'bx;
    logic [4:0] fast_count = 5'bx;
    logic [4:0] wake_count = 5'bx;
    logic       clear, bw_switch;

    integer unknowns = 0;
    integer samples = 0;
    integer seed = 7;

    burst_seq dut (.*);

    always #1.6 clk = ~clk;

    // Count unknown outputs at every falling edge
    always @(negedge clk) begin
        samples = samples + 1;
        if (((^{clear, bw_switch}) === 1'bx)) begin
            unknowns = unknowns + 1;
            if (unknowns <= 5) $display("unknown output at %0.1f ns: clear %b, bw_switch %b", $realtime, clear, bw_switch);
        end
    end

    initial begin
        $display("reset test: inputs unknown while rst_n is low");
        rst_n = 1'b0;
        #0.1;
        if (((^{clear, bw_switch}) === 1'bx)) unknowns = unknowns + 1;
        repeat (8) @(negedge clk);

        // Define the inputs, then release reset
        pd = 1'b1;
        burst_start = 1'b0;
        burst_reset = 1'b0;
        fast_count = 5'd9;
        wake_count = 5'd20;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        $display("reset test: 2000 cycles of random pins");
        repeat (2000) begin
            @(negedge clk);
            pd = ($urandom(seed) % 50) == 0 ? ~pd : pd;
            burst_start = ($urandom(seed) % 8) == 0;
            burst_reset = ($urandom(seed) % 40) == 0;
            if (($urandom(seed) % 200) == 0) fast_count = $urandom(seed);
            if (($urandom(seed) % 200) == 0) wake_count = $urandom(seed);
        end

        $display("reset test: reset asserted mid-run");
        rst_n = 1'b0;
        #0.2;
        if (clear !== 1'b1 || bw_switch !== 1'b1) unknowns = unknowns + 1;
        repeat (2) @(negedge clk);

        $display("%0d samples", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
