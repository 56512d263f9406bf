// Sequencer with its ports packed into one input and one output vector for ngspice's d_cosim.
// d_cosim maps the first node of each list to the top bit, so the benches list clk first.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [12:0] in_bits,
    output logic [23:0] out_bits
);

    sequencer core (
        .clk    (in_bits[12]),
        .rst_n  (in_bits[11]),
        .line   (in_bits[10]),
        .code   (in_bits[9:0]),
        .refresh(out_bits[23]),
        .s1     (out_bits[22]),
        .s_y    (out_bits[21]),
        .s_x    (out_bits[20]),
        .fine   (out_bits[19:16]),
        .grp    (out_bits[15:8]),
        .row    (out_bits[7:0])
    );

endmodule
