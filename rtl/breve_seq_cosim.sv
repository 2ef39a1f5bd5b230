// Sequencer wrapper for d_cosim

module breve_seq_cosim (
    input  logic [3:0] din,
    output logic [4:0] dout
);

    // Pack as {l, h, en, clk} and {valid, code, int_hold, bias_en}
    breve_seq sequencer (
        .clk      (din[0]),
        .en       (din[1]),
        .h        (din[2]),
        .l        (din[3]),
        .bias_en  (dout[0]),
        .int_hold (dout[1]),
        .code     (dout[3:2]),
        .valid    (dout[4])
    );

endmodule
