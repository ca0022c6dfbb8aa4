// Sequencer wrapper for d_cosim
`timescale 1ns / 1ps

// Pack the pins into one input and one output vector, because the co-simulation
// bridge maps ports by position.
module burst_seq_cosim (
    input  logic [14:0] pins_in,
    output logic [1:0]  pins_out
);

    burst_seq sequencer (
        .clk        (pins_in[0]),
        .rst_n      (pins_in[1]),
        .pd         (pins_in[2]),
        .burst_start(pins_in[3]),
        .burst_reset(pins_in[4]),
        .fast_count (pins_in[9:5]),
        .wake_count (pins_in[14:10]),
        .clear      (pins_out[0]),
        .bw_switch  (pins_out[1])
    );

endmodule
