`timescale 1ns / 1ps

module tb_elliq_sar;

    localparam realtime PERIOD     = 10ns;
    localparam int      DONE_EDGE  = 78;
    localparam realtime DONE_LIMIT = 800ns;
    localparam int      QUIET      = 50;

    typedef enum {HELD_HIGH, HELD_LOW, BALANCED} comparator_t;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cmp = 1'b0;
    logic [31:0] sel_b;
    logic [4:0]  code;
    logic        done, type2, type2_b, mux_i, mux_q;
    logic        samp_i, samp_i_b, samp_q, samp_q_b;
    logic        az, az_b, latch, latch_b, clear, clear_b, en, en_b;

    comparator_t mode = HELD_LOW;
    real         balance = 0.0;
    int          held_i, held_q;
    logic        cmp_at_edge;

    int errors = 0;
    int passed = 0;
    int failed = 0;
    int gated_edges = 0;
    int register_changes = 0;
    logic check_outputs = 1'b1;

    elliq_sar dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // comparator: each half holds the code it tracked, the latch resolves the mean
    always @(negedge clk) begin
        if (samp_i) held_i = code;
        if (samp_q) held_q = code;
    end

    always @(posedge latch)
        case (mode)
            HELD_HIGH: cmp = 1'b1;
            HELD_LOW:  cmp = 1'b0;
            default:   cmp = (held_i + held_q) > 2.0 * balance;
        endcase

    always @(negedge latch) begin
        #1ns;
        if (mode == BALANCED) cmp = 1'b0;
    end

    always @(posedge clk) cmp_at_edge <= cmp;

    // activity after done
    always @(posedge dut.gclk) gated_edges++;

    always @(dut.reset_sync or dut.count or dut.decision or dut.up
             or dut.latch_rise or dut.latch_fall or sel_b or code or done
             or type2 or mux_i or mux_q or samp_i or samp_q or az or latch or clear or en)
        register_changes++;

    task automatic fail(input string message);
        if (errors < 20) $display("  error at %0t: %s", $time, message);
        errors++;
    endtask

    // Icarus reports a concatenation wider than 32 bits as unknown when it is
    // not, so the outputs are gathered into one vector before the check.
    logic [53:0] observed;
    assign observed = {clear_b, clear, en_b, en, latch_b, latch, az_b, az, samp_q_b, samp_q, samp_i_b, samp_i,
                       mux_q, mux_i, type2_b, type2, done, code, sel_b};

    // invariants checked shortly after every clock edge
    always @(clk) begin
        #1ns;
        if (check_outputs) begin
            if ($isunknown(observed)) fail($sformatf("unknown output %b", observed));
            else begin
                if (sel_b !== ~(32'd1 << code)) fail($sformatf("sel_b %h for code %0d", sel_b, code));
                if (type2_b !== !type2)   fail("type2_b is not the complement of type2");
                if (samp_i_b !== !samp_i) fail("samp_i_b is not the complement of samp_i");
                if (samp_q_b !== !samp_q) fail("samp_q_b is not the complement of samp_q");
                if (az_b !== !az)         fail("az_b is not the complement of az");
                if (clear_b !== !clear)   fail("clear_b is not the complement of clear");
                if (clear && (samp_i || samp_q)) fail("a hold integrates while cleared");
                if (latch_b !== !latch)   fail("latch_b is not the complement of latch");
                if (en_b !== !en)         fail("en_b is not the complement of en");
                if (en !== !done)         fail("en is not the complement of done");
                if (type2 !== done)       fail("type2 differs from done");
            end
        end
    end

    task automatic expect_state(input string where, input int want_code, input logic want_mux_i,
                                input logic want_mux_q, input logic want_samp_i,
                                input logic want_samp_q, input logic want_az,
                                input logic want_latch, input logic want_done);
        if (code !== want_code[4:0] || mux_i !== want_mux_i || mux_q !== want_mux_q
            || samp_i !== want_samp_i || samp_q !== want_samp_q || az !== want_az
            || latch !== want_latch || done !== want_done)
            fail($sformatf("%s: code %0d mux %b%b samp %b%b az %b latch %b done %b, want code %0d mux %b%b samp %b%b az %b latch %b done %b",
                           where, code, mux_i, mux_q, samp_i, samp_q, az, latch, done,
                           want_code, want_mux_i, want_mux_q, want_samp_i, want_samp_q,
                           want_az, want_latch, want_done));
    endtask

    // reset is a clear phase: holds cleared, I passed, comparator zeroing
    task automatic expect_reset(input string where);
        expect_state(where, 16, 1, 0, 0, 0, 1, 0, 0);
        if (clear !== 1'b1) fail($sformatf("%s: clear %b", where, clear));
        if (en !== 1'b1 || type2 !== 1'b0) fail($sformatf("%s: en %b type2 %b", where, en, type2));
    endtask

    task automatic enter_reset();
        #3ns;
        rst_n = 1'b0;
        #1ns;
        expect_reset("reset asserted");
        repeat (3) @(posedge clk);
    endtask

    // one calibration from release to done, checked edge by edge
    task automatic calibrate(input comparator_t how, input real level, input int expected,
                             output int final_code);
        int      edge_count;
        int      trial;
        int      track;
        int      settle;
        int      want_code;
        realtime released;

        mode = how;
        balance = level;
        @(negedge clk);
        rst_n = 1'b1;
        released = $realtime;
        edge_count = 0;

        // synchroniser
        repeat (2) begin
            @(posedge clk);
            #1ns;
            edge_count++;
            expect_reset("synchroniser");
        end

        trial = 16;
        for (int decision = 0; decision < 6; decision++) begin
            settle = decision == 1 ? 2 : decision == 2 ? 1 : 0;
            track = settle + (decision < 4 ? 4 : 7);
            for (int cycle = 0; cycle <= 2 * track - settle + 1; cycle++) begin
                @(posedge clk);
                #1ns;
                edge_count++;

                if (cycle == 0 && decision > 0) begin
                    if (cmp_at_edge) trial &= ~(1 << (5 - decision));
                    if (decision < 5) trial |= 1 << (4 - decision);
                end

                want_code = trial;
                if (decision == 5 && cycle > track && trial < 31) want_code = trial + 1;
                expect_state($sformatf("decision %0d cycle %0d", decision, cycle), want_code,
                             cycle <= track, cycle > track, cycle > settle && cycle <= track,
                             cycle > track && cycle <= 2 * track - settle,
                             cycle <= 2 * track - settle, 1'b0, 1'b0);
                if (clear !== (cycle <= settle))
                    fail($sformatf("decision %0d cycle %0d: clear %b", decision, cycle, clear));

                // latch strobe over the compare cycle
                if (cycle == 2 * track - settle + 1) begin
                    @(negedge clk);
                    #1ns;
                    if (latch !== 1'b1) fail($sformatf("decision %0d: no latch strobe", decision));
                end
            end
        end

        @(posedge clk);
        #1ns;
        edge_count++;
        if (!cmp_at_edge && trial < 31) trial++;
        final_code = trial;
        expect_state("done", trial, 0, 0, 0, 0, 0, 0, 1);
        if (edge_count != DONE_EDGE)
            fail($sformatf("done at edge %0d after release, want %0d", edge_count, DONE_EDGE));
        if ($realtime - released > DONE_LIMIT)
            fail($sformatf("done %0t after release", $realtime - released));
        if (final_code != expected)
            fail($sformatf("final code %0d, want %0d", final_code, expected));

        // clock gated, nothing moves
        gated_edges = 0;
        register_changes = 0;
        repeat (QUIET) @(posedge clk);
        #1ns;
        if (gated_edges != 0) fail($sformatf("%0d gated clock edges after done", gated_edges));
        if (register_changes != 0) fail($sformatf("%0d register changes after done", register_changes));
        expect_state("after done", expected, 0, 0, 0, 0, 0, 0, 1);
    endtask

    task automatic run_case(input string name, input comparator_t how, input real level,
                            input int expected);
        int errors_before;
        int final_code;

        errors_before = errors;
        calibrate(how, level, expected, final_code);
        enter_reset();
        if (errors == errors_before) begin
            passed++;
            $display("pass  %-28s code %0d", name, final_code);
        end else begin
            failed++;
            $display("FAIL  %-28s code %0d, want %0d", name, final_code, expected);
        end
    endtask

    task automatic run_abort(input string name);
        int errors_before;

        errors_before = errors;
        mode = BALANCED;
        balance = 5.2;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (30) @(posedge clk);
        enter_reset();
        if (errors == errors_before) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    initial begin
        int errors_before;

        // reset asserted from unknown, as at power-up
        errors_before = errors;
        #100ps;
        rst_n = 1'b0;
        #1ns;
        expect_reset("power-up reset");
        repeat (3) @(posedge clk);
        if (errors == errors_before) begin
            passed++;
            $display("pass  reset state");
        end else begin
            failed++;
            $display("FAIL  reset state");
        end

        run_case("comparator held high", HELD_HIGH, 0.0, 0);
        run_case("comparator held low", HELD_LOW, 0.0, 31);
        run_case("balance 0", BALANCED, 0.0, 0);
        run_case("balance 15", BALANCED, 15.0, 15);
        run_case("balance 16", BALANCED, 16.0, 16);
        run_case("balance 30", BALANCED, 30.0, 30);
        run_case("balance 31", BALANCED, 31.0, 31);
        run_case("balance 12.4", BALANCED, 12.4, 12);
        run_case("balance 12.6", BALANCED, 12.6, 13);
        run_case("balance 7.45", BALANCED, 7.45, 7);
        run_case("balance 7.55", BALANCED, 7.55, 8);
        run_case("balance 0.4", BALANCED, 0.4, 0);
        run_case("balance 0.6", BALANCED, 0.6, 1);
        run_case("balance 30.6", BALANCED, 30.6, 31);
        run_case("balance below range", BALANCED, -3.0, 0);
        run_case("balance above range", BALANCED, 40.0, 31);
        run_abort("reset during calibration");
        run_case("balance 21.3 after abort", BALANCED, 21.3, 21);

        if (failed != 0) $fatal(0);
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
