`timescale 1ns / 1ps

module tb_elliq_model;

    localparam realtime PERIOD      = 10ns;
    localparam realtime DONE_LIMIT  = 800ns;
    localparam int      START_CODE  = 16;
    localparam int      DONE_EDGE   = 78;
    localparam int      QUIET       = 20;
    localparam int      LONG_QUIET  = 1000;
    localparam int      RESET_HOLD  = 10;
    localparam int      EDGE_LIMIT  = 1500;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       done;
    logic [4:0] code;
    logic       cmp;

    string name = "unnamed";
    string scenario = "calibrate";
    int    expected = -1;
    int    abort_edge = 0;
    int    errors = 0;
    int    final_code = -1;

    logic cmp_at_edge;
    int   gated_edges = 0;

    elliq_model dut (.clk(clk), .rst_n(rst_n), .done(done), .code(code), .cmp(cmp));

    always #(PERIOD / 2) clk = !clk;

    always @(posedge clk) cmp_at_edge <= cmp;

    always @(posedge dut.sar.gclk) gated_edges++;

    task automatic fail(input string message);
        if (errors < 10) $display("error at %.1f ns: %s", $realtime, message);
        errors++;
    endtask

    // outputs of the SAR as one vector, for the quiet check after done
    function automatic logic [58:0] sar_state();
        return {dut.sar.sel_b, dut.sar.code, dut.sar.done, dut.sar.type2, dut.sar.mux_i,
                dut.sar.mux_q, dut.sar.samp_i, dut.sar.samp_q, dut.sar.az, dut.sar.latch,
                dut.sar.clear, dut.sar.en, dut.sar.reset_sync, dut.sar.count, dut.sar.decision,
                dut.sar.up, dut.sar.latch_rise, dut.sar.latch_fall};
    endfunction

    // complementary outputs and the one-hot-low tap select
    task automatic expect_pairs(input string where);
        if (dut.sar.sel_b !== ~(32'd1 << dut.sar.code) || dut.sar.type2_b !== !dut.sar.type2
            || dut.sar.samp_i_b !== !dut.sar.samp_i || dut.sar.samp_q_b !== !dut.sar.samp_q
            || dut.sar.az_b !== !dut.sar.az || dut.sar.latch_b !== !dut.sar.latch
            || dut.sar.clear_b !== !dut.sar.clear || dut.sar.en_b !== !dut.sar.en
            || dut.sar.type2 !== dut.sar.done || dut.sar.en !== !dut.sar.done)
            fail($sformatf("%s: sel_b %h or a complementary output disagrees", where,
                           dut.sar.sel_b));
    endtask

    // reset is a clear phase: holds cleared, I passed, comparator zeroing
    task automatic expect_reset(input string where);
        expect_pairs(where);
        if (code !== START_CODE[4:0] || done !== 1'b0 || dut.sar.clear !== 1'b1
            || dut.sar.mux_i !== 1'b1 || dut.sar.mux_q !== 1'b0 || dut.sar.samp_i !== 1'b0
            || dut.sar.samp_q !== 1'b0 || dut.sar.az !== 1'b1 || dut.sar.latch !== 1'b0
            || dut.sar.en !== 1'b1)
            fail($sformatf("%s: code %0d done %b, control not at reset", where, code, done));
    endtask

    task automatic expect_control(input string where, input int want_code, input logic want_clear,
                                  input logic want_mux_i, input logic want_samp_i,
                                  input logic want_mux_q, input logic want_samp_q,
                                  input logic want_az);
        expect_pairs(where);
        if (code !== want_code[4:0] || done !== 1'b0 || dut.sar.clear !== want_clear
            || dut.sar.mux_i !== want_mux_i || dut.sar.samp_i !== want_samp_i
            || dut.sar.mux_q !== want_mux_q || dut.sar.samp_q !== want_samp_q
            || dut.sar.az !== want_az || dut.sar.latch !== 1'b0 || dut.sar.en !== 1'b1)
            fail({where, $sformatf(": code %0d done %b clear %b mux %b%b samp %b%b az %b", code, done,
                                   dut.sar.clear, dut.sar.mux_i, dut.sar.mux_q, dut.sar.samp_i,
                                   dut.sar.samp_q, dut.sar.az),
                  $sformatf(", want code %0d clear %b mux %b%b samp %b%b az %b", want_code,
                            want_clear, want_mux_i, want_mux_q, want_samp_i, want_samp_q, want_az)});
    endtask

    // Every flop starts at 0 in a two-state simulation, where a reset held low
    // from time zero makes no edge, so the first reset is judged when it ends.
    task automatic reset_for(input int cycles, input logic asynchronous);
        rst_n = 1'b0;
        #1ns;
        if (asynchronous) expect_reset("reset asserted");
        repeat (cycles) begin
            @(posedge clk);
            #1ns;
            if (asynchronous) expect_reset("reset held");
        end
        expect_reset("end of reset");
    endtask

    // one search checked edge by edge, cut short at edge abort_at
    task automatic search(input int abort_at, output logic aborted);
        realtime released;
        int      edges;
        int      trial;
        int      settle;
        int      track;
        int      want_code;

        aborted = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        released = $realtime;
        edges = 0;

        repeat (2) begin
            @(posedge clk);
            #1ns;
            edges++;
            expect_reset("synchroniser");
        end

        trial = START_CODE;
        for (int decision = 0; decision < 6; decision++) begin
            settle = decision == 1 ? 2 : decision == 2 ? 1 : 0;
            track = decision < 4 ? 4 : 7;
            for (int cycle = 0; cycle <= settle + 2 * track + 1; cycle++) begin
                @(posedge clk);
                #1ns;
                edges++;
                if (abort_at != 0 && edges == abort_at) begin
                    aborted = 1'b1;
                    return;
                end

                if (cycle == 0 && decision > 0) begin
                    if (cmp_at_edge) trial &= ~(1 << (5 - decision));
                    if (decision < 5) trial |= 1 << (4 - decision);
                end

                // the rounding decision tracks Q one code up, and never past 31
                want_code = trial;
                if (decision == 5 && cycle > settle + track && trial < 31) want_code = trial + 1;

                expect_control($sformatf("decision %0d cycle %0d", decision, cycle), want_code,
                               cycle <= settle, cycle <= settle + track,
                               cycle > settle && cycle <= settle + track,
                               cycle > settle + track,
                               cycle > settle + track && cycle <= settle + 2 * track,
                               cycle <= settle + 2 * track);

                if (cycle == settle + 2 * track + 1) begin
                    @(negedge clk);
                    #1ns;
                    if (dut.sar.latch !== 1'b1)
                        fail($sformatf("decision %0d: no latch strobe", decision));
                end
            end
        end

        @(posedge clk);
        #1ns;
        edges++;
        if (!cmp_at_edge && trial < 31) trial++;
        final_code = int'(code);
        if (done !== 1'b1) fail("done low after the rounding decision");
        if (code !== trial[4:0])
            fail($sformatf("code %0d at done, the comparator's decisions give %0d", code, trial));
        if (edges != DONE_EDGE) fail($sformatf("done at edge %0d, want %0d", edges, DONE_EDGE));
        if ($realtime - released > DONE_LIMIT)
            fail($sformatf("done %.1f ns after release", $realtime - released));
    endtask

    // nothing may move once done is high, because the clock is gated
    task automatic quiet(input int cycles);
        logic [58:0] held;
        logic [4:0]  held_code;

        held = sar_state();
        held_code = code;
        gated_edges = 0;
        repeat (cycles) begin
            @(posedge clk);
            #1ns;
            expect_pairs("after done");
            if (sar_state() !== held || code !== held_code || done !== 1'b1)
                fail("a register changed after done");
        end
        if (gated_edges != 0) fail($sformatf("%0d gated clock edges after done", gated_edges));
    endtask

    task automatic calibrate();
        logic ended_early;

        search(0, ended_early);
        quiet(QUIET);
    endtask

    initial begin
        logic aborted;

        void'($value$plusargs("case=%s", name));
        void'($value$plusargs("scenario=%s", scenario));
        void'($value$plusargs("expect=%d", expected));
        void'($value$plusargs("abort=%d", abort_edge));

        reset_for(RESET_HOLD, 1'b0);

        case (scenario)
            "calibrate": calibrate();
            "held_high": begin
                force dut.cmp = 1'b1;
                calibrate();
            end
            "held_low": begin
                force dut.cmp = 1'b0;
                calibrate();
            end
            "abort": begin
                search(abort_edge, aborted);
                if (!aborted) fail("the search ended before the reset");
                #2.7ns;
                reset_for(RESET_HOLD, 1'b1);
                calibrate();
            end
            "recalibrate": begin
                calibrate();
                #3.1ns;
                reset_for(RESET_HOLD, 1'b1);
                calibrate();
            end
            "gated": begin
                search(0, aborted);
                quiet(LONG_QUIET);
            end
            default: fail($sformatf("unknown scenario %s", scenario));
        endcase

        if (expected < 0) fail("no expected code given");
        else if (final_code != expected)
            fail($sformatf("final code %0d, want %0d", final_code, expected));

        $display("%s %s code %0d", errors == 0 ? "pass" : "FAIL", name, final_code);
        $finish;
    end

    // a search that never ends is cut off as a failed case
    initial begin
        #(PERIOD * EDGE_LIMIT);
        fail("no done within the edge limit");
        $display("FAIL %s code %0d", name, final_code);
        $finish;
    end

endmodule
