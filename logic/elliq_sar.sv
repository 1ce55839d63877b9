module elliq_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    output logic [31:0] sel_b,
    output logic [4:0]  code,
    output logic        done,
    output logic        type2,
    output logic        type2_b,
    output logic        mux_i,
    output logic        mux_q,
    output logic        samp_i,
    output logic        samp_i_b,
    output logic        samp_q,
    output logic        samp_q_b,
    output logic        az,
    output logic        az_b,
    output logic        latch,
    output logic        latch_b,
    output logic        clear,
    output logic        clear_b,
    output logic        en,
    output logic        en_b
);

    localparam logic [2:0]  SHORT_TRACK  = 3'd4;
    localparam logic [2:0]  LONG_TRACK   = 3'd7;
    localparam logic [4:0]  START_CODE   = 5'd16;
    localparam logic [31:0] START_SELECT = ~(32'd1 << START_CODE);
    localparam logic [2:0]  LAST_BIT     = 3'd4;
    localparam logic [2:0]  ROUNDING     = 3'd5;
    localparam int          GROUPS       = 4;

    logic              gclk;
    logic              phase_clk;
    logic              step_clk;
    logic [GROUPS-1:0] select_clk;
    logic              phase_load;
    logic              step_load;
    logic [GROUPS-1:0] select_load;
    logic [1:0]        reset_sync;
    logic              reset_n;

    logic [2:0]        count, count_next;
    logic [2:0]        decision;
    logic              up;
    logic              compare;
    logic              to_clear, to_track_i, to_track_q, to_compare;
    logic [4:0]        code_next, code_up, code_down;
    logic [GROUPS-1:0] touched;
    logic [31:0]       select_next;
    logic              latch_rise, latch_fall;

    // Each group of eight taps has a clock of its own. The warning for a
    // vector driven from several clocks is waived, because no bit has two.
    /* verilator lint_off MULTIDRIVEN */
    logic [31:0]       taps;
    /* verilator lint_on MULTIDRIVEN */

    function automatic logic [2:0] track_length(input logic [2:0] step);
        track_length = (step >= LAST_BIT) ? LONG_TRACK : SHORT_TRACK;
    endfunction

    // The jumps of 8 and 4 codes take the tuning gate longer than the clear
    // cycle, so those decisions hold the holds cleared for 2 and 1 more cycles.
    function automatic logic [2:0] settle_length(input logic [2:0] step);
        case (step)
            3'd1:    settle_length = 3'd2;
            3'd2:    settle_length = 3'd1;
            default: settle_length = 3'd0;
        endcase
    endfunction

    // code after a step, for either comparator result
    function automatic logic [4:0] step_code(input logic [4:0] trial, input logic [2:0] step,
                                             input logic compared, input logic rounding_up,
                                             input logic down);
        step_code = trial;
        if (!compared) begin
            // rounding tracks q one code above i, and never past 31
            if (trial != 5'd31) step_code = trial + 5'd1;
        end else if (step < ROUNDING) begin
            if (down) step_code[LAST_BIT - step] = 1'b0;
            if (step < LAST_BIT) step_code[LAST_BIT - step - 1] = 1'b1;
        end else if (rounding_up && down) begin
            step_code = trial - 5'd1;
        end
    endfunction

    // clock gates
    // Every gate but the first opens only on the cycles where its registers
    // change. In reset the phase and step gates stay open and a select gate
    // opens where its taps are not at their reset value, because a two-state
    // simulator makes no reset edge at time zero.
    sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(!done));
    sg13g2_lgcp_1 phase_gate (.GCLK(phase_clk), .CLK(gclk), .GATE(phase_load));
    sg13g2_lgcp_1 step_gate (.GCLK(step_clk), .CLK(gclk), .GATE(step_load));

    for (genvar group = 0; group < GROUPS; group++) begin : select_group
        sg13g2_lgcp_1 select_gate (.GCLK(select_clk[group]), .CLK(step_clk),
                                   .GATE(select_load[group]));
    end

    // reset synchroniser, asynchronous assert
    always_ff @(posedge step_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // phase decode
    // The switch drives are the phase state. Clear, track I, track Q and compare
    // follow each other, and a phase ends at count 0. Reset is a clear phase that
    // lasts one cycle past the synchroniser, so whatever the state before it the
    // holds sit on the detector's level and the mux passes I when I is tracked.
    assign compare    = mux_q && !samp_q;
    assign to_clear   = compare && decision != ROUNDING;
    assign to_track_i = clear;
    assign to_track_q = samp_i;
    assign to_compare = samp_q;

    assign phase_load = !reset_n || count == 3'd0;
    assign step_load  = !reset_n || (phase_load && (compare || (samp_i && decision == ROUNDING)));

    // cycles left in the phase
    always_comb begin
        count_next = count - 3'd1;
        if (phase_load) begin
            if (to_clear)
                count_next = settle_length(decision + 3'd1);
            else if (to_track_i || to_track_q)
                count_next = track_length(decision) - 3'd1;
            else
                count_next = 3'd0;
        end
    end

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) count <= 3'd1;
        else          count <= count_next;

    // switch drives
    always_ff @(posedge phase_clk or negedge reset_n) begin
        if (!reset_n) begin
            clear   <= 1'b1;
            mux_i   <= 1'b1;
            samp_i  <= 1'b0;
            mux_q   <= 1'b0;
            samp_q  <= 1'b0;
            az      <= 1'b1;
        end else begin
            clear   <= to_clear;
            mux_i   <= to_clear || to_track_i;
            samp_i  <= to_track_i;
            mux_q   <= to_track_q || to_compare;
            samp_q  <= to_track_q;
            az      <= to_clear || to_track_i || to_track_q;
        end
    end

    // search state
    always_ff @(posedge step_clk or negedge reset_n) begin
        if (!reset_n) begin
            decision <= 3'd0;
            up       <= 1'b0;
            code     <= START_CODE;
            done     <= 1'b0;
        end else begin
            if (compare && decision != ROUNDING) decision <= decision + 3'd1;
            if (!compare) up <= code != 5'd31;
            code <= code_next;
            done <= compare && decision == ROUNDING;
        end
    end

    always_comb begin
        code_up   = step_code(code, decision, compare, up, 1'b0);
        code_down = step_code(code, decision, compare, up, 1'b1);
        code_next = cmp ? code_down : code_up;
    end

    assign select_next = ~(32'd1 << code_next);
    assign touched     = 4'b1 << code[4:3] | 4'b1 << code_up[4:3] | 4'b1 << code_down[4:3];

    // tap select
    // A group of eight is clocked where the step can change its code, and
    // in reset only where it is not at its reset value yet.
    for (genvar group = 0; group < GROUPS; group++) begin : select_register
        assign select_load[group] = reset_n ? touched[group]
                                            : taps[group * 8 +: 8] != START_SELECT[group * 8 +: 8];

        always_ff @(posedge select_clk[group] or negedge reset_n)
            if (!reset_n) taps[group * 8 +: 8] <= START_SELECT[group * 8 +: 8];
            else          taps[group * 8 +: 8] <= select_next[group * 8 +: 8];
    end

    assign sel_b = taps;

    // complements and mode drives
    assign samp_i_b = !samp_i;
    assign samp_q_b = !samp_q;
    assign az_b     = !az;
    assign clear_b  = !clear;
    assign type2    = done;
    assign type2_b  = !done;
    assign en       = !done;
    assign en_b     = done;

    // The strobe is the xor of a falling-edge and a rising-edge flop. It rises
    // mid-cycle and falls at the edge that samples cmp, cannot glitch because the
    // flops never change on the same edge, and leaves no flop to settle after done.
    always_ff @(negedge phase_clk or negedge reset_n)
        if (!reset_n) latch_rise <= 1'b0;
        else          latch_rise <= latch_fall ^ compare;

    always_ff @(posedge phase_clk or negedge reset_n)
        if (!reset_n) latch_fall <= 1'b0;
        else          latch_fall <= latch_rise;

    assign latch   = latch_rise ^ latch_fall;
    assign latch_b = !latch;

endmodule
