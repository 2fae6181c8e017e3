// trokel_seq_cosim: trokel_seq for ngspice's d_cosim through Verilator.
//
// One input vector and one output vector, since the wrapper that
// `ngspice vlnggen` generates orders separate ports its own way.
//   din  = {WAKE, RST_N, CLK}                  din[2] = WAKE, din[0] = CLK
//   dout = {BOOST, PRESET, EN_LOOP, EN_BIAS}   dout[3] = BOOST, dout[0] = EN_BIAS
// d_cosim takes a vector's most significant bit first, so the XSPICE
// instance lists its nodes as [wake rst_n clk] and [boost preset en_loop en_bias].

`timescale 1ns / 1ps

module trokel_seq_cosim (
    input  logic [2:0] din,
    output logic [3:0] dout
);

    // the sequencer's own window lengths (its parameter defaults), so that
    // the analog benches run the product's timing
    trokel_seq u_seq (
        .CLK    (din[0]),
        .RST_N  (din[1]),
        .WAKE   (din[2]),
        .EN_BIAS(dout[0]),
        .EN_LOOP(dout[1]),
        .PRESET (dout[2]),
        .BOOST  (dout[3])
    );

endmodule
