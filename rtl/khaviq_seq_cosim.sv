// Khaviq sequencer for d_cosim

`timescale 1ns / 1ps

// The ivlng shim maps one input and one output vector, MSB first in the
// XSPICE port list: din = {code[7:0], flag, por, pd, clk}, dout = {sw[7:0], en, ready}.
module khaviq_seq_cosim (
    input  logic [11:0] din,
    output logic [9:0]  dout
);

    khaviq_seq seq (
        .clk   (din[0]),
        .pd    (din[1]),
        .por   (din[2]),
        .flag  (din[3]),
        .code  (din[11:4]),
        .en    (dout[1]),
        .sw    (dout[9:2]),
        .ready (dout[0])
    );

    // Report the counts in the simulation log
    initial $display("khaviq_seq_cosim: HOLD %0d, SETTLE %0d, STEP %0d cycles",
                     seq.HOLD, seq.SETTLE, seq.STEP);

endmodule
