// vlnggen orders the ports of the top module by itself, so every signal is
// packed into one input and one output vector with a fixed bit map.
module elliq_logic (
    input  logic [2:0]  din,
    output logic [53:0] dout
);

    elliq_sar sar (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .sel_b    (dout[31:0]),
        .code     (dout[36:32]),
        .done     (dout[37]),
        .type2    (dout[38]),
        .type2_b  (dout[39]),
        .mux_i    (dout[40]),
        .mux_q    (dout[41]),
        .samp_i   (dout[42]),
        .samp_i_b (dout[43]),
        .samp_q   (dout[44]),
        .samp_q_b (dout[45]),
        .az       (dout[46]),
        .az_b     (dout[47]),
        .latch    (dout[48]),
        .latch_b  (dout[49]),
        .en       (dout[50]),
        .en_b     (dout[51]),
        .clear    (dout[52]),
        .clear_b  (dout[53])
    );

endmodule
