module elliq_model (
    input  logic       clk,
    input  logic       rst_n,
    output logic       done,
    output logic [4:0] code,
    output logic       cmp
);

    localparam int CODES = 32;
    localparam int POINTS_MAX = 64;

    // outputs that the model has no use for
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] sel_b;
    logic        type2, type2_b;
    logic        mux_i, mux_q;
    logic        samp_i, samp_i_b, samp_q, samp_q_b;
    logic        az, az_b, latch, latch_b, clear, clear_b, en, en_b;
    /* verilator lint_on UNUSEDSIGNAL */

    elliq_sar sar (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .sel_b    (sel_b),
        .code     (code),
        .done     (done),
        .type2    (type2),
        .type2_b  (type2_b),
        .mux_i    (mux_i),
        .mux_q    (mux_q),
        .samp_i   (samp_i),
        .samp_i_b (samp_i_b),
        .samp_q   (samp_q),
        .samp_q_b (samp_q_b),
        .az       (az),
        .az_b     (az_b),
        .latch    (latch),
        .latch_b  (latch_b),
        .clear    (clear),
        .clear_b  (clear_b),
        .en       (en),
        .en_b     (en_b)
    );

    // parameters
    real tone_v;
    real clock_period_s;
    real pair_level_v;
    real detector_level_v;
    real detector_gain;
    real hold_tau_s;
    real gate_tau_s;
    real hold_offset_i_v;
    real hold_offset_q_v;
    real comparator_offset_v;
    real noise_v;
    int  noise_on;
    int  seed;
    real taps_v [CODES];
    int  points;
    real gate_v [POINTS_MAX];
    real i_db [POINTS_MAX];
    real q_db [POINTS_MAX];
    int  irr_points;
    real irr_gate_v [POINTS_MAX];
    real irr_table_db [POINTS_MAX];

    // state
    real    gate;
    real    gate_start;
    real    gate_read;
    real    gate_decay;
    real    gate_share;
    real    pair_v;
    real    detector_v;
    real    hold_i, hold_q;
    /* verilator lint_off UNUSEDSIGNAL */
    real    decision_v;
    /* verilator lint_on UNUSEDSIGNAL */
    real    imbalance_db;
    real    irr_db;
    int     decisions;
    longint unsigned random_state;

    // parameter file
    function automatic void fail(input string message);
        $fatal(1, "elliq_model: %s", message);
    endfunction

    function automatic real read_real(input int file, input string name);
        real value;
        if ($fscanf(file, "%f", value) != 1) fail({"bad value for ", name});
        return value;
    endfunction

    function automatic int read_count(input int file, input string name, input int expected);
        int count;
        if ($fscanf(file, "%d", count) != 1) fail({"bad count for ", name});
        if (count < 2 || count > expected) fail({"wrong count for ", name});
        return count;
    endfunction

    task automatic load(input string path);
        int    file, count, version;
        string name, missing;
        bit    seen [string];
        string required [$] = '{"tone_v", "clock_period_s", "pair_level_v", "detector_level_v",
                                "detector_gain", "hold_tau_s", "gate_tau_s", "hold_offset_i_v",
                                "hold_offset_q_v", "comparator_offset_v", "noise_v",
                                "noise_on", "seed", "taps_v", "gate_v", "i_db", "q_db", "irr_db"};

        file = $fopen(path, "r");
        if (file == 0) fail({"cannot open ", path});
        if ($fscanf(file, "%s %d", name, version) != 2 || name != "elliq_model" || version != 1)
            fail({path, " is not an elliq_model parameter file"});

        points = 0;
        irr_points = 0;
        while ($fscanf(file, "%s", name) == 1) begin
            if (seen.exists(name)) fail({"repeated ", name});
            seen[name] = 1'b1;
            case (name)
                "tone_v":              tone_v = read_real(file, name);
                "clock_period_s":      clock_period_s = read_real(file, name);
                "pair_level_v":        pair_level_v = read_real(file, name);
                "detector_level_v":    detector_level_v = read_real(file, name);
                "detector_gain":       detector_gain = read_real(file, name);
                "hold_tau_s":          hold_tau_s = read_real(file, name);
                "gate_tau_s":          gate_tau_s = read_real(file, name);
                "hold_offset_i_v":     hold_offset_i_v = read_real(file, name);
                "hold_offset_q_v":     hold_offset_q_v = read_real(file, name);
                "comparator_offset_v": comparator_offset_v = read_real(file, name);
                "noise_v":             noise_v = read_real(file, name);
                "noise_on":            noise_on = int'(read_real(file, name));
                "seed":                seed = int'(read_real(file, name));
                "taps_v": begin
                    if (read_count(file, name, CODES) != CODES) fail("taps_v needs 32 values");
                    for (int index = 0; index < CODES; index++) taps_v[index] = read_real(file, name);
                end
                "gate_v", "i_db", "q_db": begin
                    count = read_count(file, name, POINTS_MAX);
                    if (points != 0 && count != points) fail({"table length differs in ", name});
                    points = count;
                    for (int index = 0; index < count; index++)
                        case (name)
                            "gate_v": gate_v[index] = read_real(file, name);
                            "i_db":   i_db[index] = read_real(file, name);
                            default:  q_db[index] = read_real(file, name);
                        endcase
                end
                "irr_gate_v", "irr_db": begin
                    count = read_count(file, name, POINTS_MAX);
                    if (irr_points != 0 && count != irr_points) fail({"table length differs in ", name});
                    irr_points = count;
                    for (int index = 0; index < count; index++)
                        if (name == "irr_db") irr_table_db[index] = read_real(file, name);
                        else irr_gate_v[index] = read_real(file, name);
                end
                default: fail({"unknown parameter ", name});
            endcase
        end
        $fclose(file);

        missing = "";
        foreach (required[index])
            if (!seen.exists(required[index])) missing = {missing, " ", required[index]};
        if (missing != "") fail({"missing", missing});
        // without a grid of its own the Type-II table shares gate_v
        if (!seen.exists("irr_gate_v")) begin
            if (irr_points != points) fail("irr_db needs the length of gate_v");
            irr_gate_v = gate_v;
        end
        for (int index = 1; index < points; index++)
            if (gate_v[index] <= gate_v[index - 1]) fail("gate_v must rise");
        for (int index = 1; index < irr_points; index++)
            if (irr_gate_v[index] <= irr_gate_v[index - 1]) fail("irr_gate_v must rise");
        if (hold_tau_s <= 0.0 || clock_period_s <= 0.0 || tone_v <= 0.0)
            fail("tone, clock period and hold time constant must be positive");
        if (gate_tau_s < 0.0) fail("gate time constant must not be negative");
    endtask

    // table interpolation, linear in the gate voltage and flat beyond the ends
    function automatic real lookup(input real grid [POINTS_MAX], input int count,
                                   input real values [POINTS_MAX], input real x);
        int index;
        if (x <= grid[0]) return values[0];
        if (x >= grid[count - 1]) return values[count - 1];
        index = 0;
        while (grid[index + 1] < x) index++;
        return values[index] + (values[index + 1] - values[index])
               * (x - grid[index]) / (grid[index + 1] - grid[index]);
    endfunction

    // Gaussian draws from a seeded xorshift and Box-Muller, which keeps the
    // sequence to the seed alone and out of the simulator's own generator
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
        load(path);
        // share of a gate step left after one clock period, and its average over that period
        gate_decay = 0.0;
        gate_share = 0.0;
        if (gate_tau_s > 0.0) begin
            gate_decay = $exp(-clock_period_s / gate_tau_s);
            gate_share = gate_tau_s / clock_period_s * (1.0 - gate_decay);
        end
        gate_start = taps_v[CODES / 2];
        random_state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
        hold_i = 0.0;
        hold_q = 0.0;
        cmp = 1'b0;
        decisions = 0;
    end

    // filter and DAC, settled
    always_comb begin
        gate = taps_v[code];
        imbalance_db = lookup(gate_v, points, i_db, gate) - lookup(gate_v, points, q_db, gate);
        irr_db = lookup(irr_gate_v, irr_points, irr_table_db, gate);
    end

    // The gate relaxes toward the tap with one time constant, and the
    // detector sees its average over each clock period. In reset it has settled.
    always @(posedge clk)
        gate_start <= rst_n ? gate + (gate_start - gate) * gate_decay : gate;

    always_comb gate_read = gate + (gate_start - gate) * gate_share;

    // mux and detector, linear about the tone's pair level
    always_comb begin
        pair_v = 0.0;
        if (mux_i) pair_v = tone_v * 10.0 ** (lookup(gate_v, points, i_db, gate_read) / 20.0);
        if (mux_q) pair_v = tone_v * 10.0 ** (lookup(gate_v, points, q_db, gate_read) / 20.0);
        detector_v = detector_level_v + detector_gain * (pair_v - pair_level_v);
    end

    // holds, one clock period at a time
    always @(posedge clk) begin
        if (clear) begin
            hold_i <= 0.0;
            hold_q <= 0.0;
        end else begin
            if (samp_i) hold_i <= hold_i + (detector_v - hold_i) * (1.0 - $exp(-clock_period_s / hold_tau_s));
            if (samp_q) hold_q <= hold_q + (detector_v - hold_q) * (1.0 - $exp(-clock_period_s / hold_tau_s));
        end
    end

    // comparator, high when I is above Q
    always @(posedge latch) begin
        real difference;
        difference = (hold_i + hold_offset_i_v) - (hold_q + hold_offset_q_v) + comparator_offset_v;
        if (noise_on != 0) difference += noise_v * gaussian();
        decision_v <= difference;
        cmp <= difference > 0.0;
        decisions <= decisions + 1;
    end

endmodule
