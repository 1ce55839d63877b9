// Simulation only. The PDK model of this cell is built on a UDP, so the
// simulators read this model while synthesis keeps the PDK cell.
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;

endmodule
