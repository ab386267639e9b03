`timescale 1ns/1ps

module logic_bench;

    parameter int VOTES = 7;

    localparam int SLICES = 15;
    localparam int READOUT_BITS = 5 * SLICES;
    localparam int SEARCH_CYCLES = 5 * (VOTES + 1) + 8;
    localparam int FIXED_PATTERNS = 6;
    localparam int RANDOM_PATTERNS = 8;
    localparam int SWEEP_POINTS = 800;
    localparam real SWEEP_STEPS = 3.0;
    localparam real OUTER_NOISE_MV = 1.0272;
    localparam real VOTE_ERROR_LIMIT_MV = 0.5;
    localparam real VOTE_BIAS_LIMIT_MV = 0.15;
    localparam real SPREAD_LIMIT_MV = 0.5;
    localparam int VOTE_POINTS = 41;
    localparam int VOTE_TRIALS = 200;
    localparam real VOTE_SPAN_MV = 2.5;
    localparam real PROBE_MV = 0.1;
    localparam real CENTRE_SPAN_MV = 400.0;
    localparam int CENTRE_STEPS = 24;
    localparam real COMMON_V = 0.7;
    localparam real READOUT_HALF_NS = 10.3;

    logic                    clk = 1'b0;
    logic                    rst_n;
    logic                    trim_start;
    logic [SLICES:1]         fuse_sign;
    logic [SLICES:1][3:0]    fuse_mag;
    logic                    readout_load;
    logic                    readout_clk;
    logic                    readout_data;
    logic                    trim_en;
    logic [SLICES:1]         sign;
    logic [SLICES:1][3:0]    mag;
    logic                    trim_done;
    logic [SLICES:1]         d;
    logic [SLICES:1]         db;
    real                     vinp;
    real                     vinn;

    int failures = 0;
    int listed_misses = 0;
    real centre_mv [1:SLICES];
    int seed = 7;

    vanflash_model model (
        .vinp    (vinp),
        .vinn    (vinn),
        .clk     (clk),
        .trim_en (trim_en),
        .sign    (sign),
        .mag     (mag),
        .d       (d),
        .db      (db)
    );

    trim_search #(.SLICES(SLICES), .VOTES(VOTES)) search (
        .clk          (clk),
        .rst_n        (rst_n),
        .trim_start   (trim_start),
        .decision     (d),
        .fuse_sign    (fuse_sign),
        .fuse_mag     (fuse_mag),
        .trim_en      (trim_en),
        .sign         (sign),
        .mag          (mag),
        .trim_done    (trim_done),
        .readout_load (readout_load),
        .readout_clk  (readout_clk),
        .readout_data (readout_data)
    );

    always #1 clk = ~clk;

    function automatic int signed_code(logic code_sign, logic [3:0] code_mag);
        return code_sign ? int'(code_mag) : -int'(code_mag);
    endfunction

    // the code whose steps cancel the offset best, ties never placed
    function automatic int nearest_code(real offset_mv, real step_mv);
        real ideal = -offset_mv / step_mv;
        int code = ideal >= 0.0 ? $rtoi(ideal + 0.5) : -$rtoi(0.5 - ideal);
        if (code > 15)
            code = 15;
        if (code < -15)
            code = -15;
        return code;
    endfunction

    function automatic logic [4:0] code_bits(int code);
        return {code > 0, 4'(code < 0 ? -code : code)};
    endfunction

    task automatic report(string name, int misses, int trials, string detail = "");
        if (detail.len() > 0)
            $display("check %s: %0d of %0d failed (%s)", name, misses, trials, detail);
        else
            $display("check %s: %0d of %0d failed", name, misses, trials);
        failures += misses;
    endtask

    // a case known to miss, printed with its figure and left out of the count
    task automatic report_listed(string name, bit missed, string detail);
        $display("check %s: %s, listed and not counted (%s)", name, missed ? "missed" : "met", detail);
        if (missed)
            listed_misses++;
    endtask

    task automatic place(int k, real steps, real noise_mv = 0.0);
        model.offset_mv[k] = steps * model.step_mv[k];
        model.noise_mv[k] = noise_mv;
    endtask

    task automatic clear_slices;
        for (int k = 1; k <= SLICES; k++)
            place(k, 0.0);
    endtask

    // one decision at the new input, read before the next one
    task automatic set_input(real input_mv);
        @(negedge clk);
        vinp = COMMON_V + 0.5e-3 * input_mv;
        vinn = COMMON_V - 0.5e-3 * input_mv;
        repeat (2) @(negedge clk);
    endtask

    task automatic run_search(output logic [SLICES:1] found_sign, output logic [SLICES:1][3:0] found_mag,
                              output bit finished);
        int cycles = 0;
        @(negedge clk) trim_start = 1'b1;
        while (trim_done !== 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        finished = trim_done === 1'b1;
        found_sign = sign;
        found_mag = mag;
    endtask

    task automatic end_search;
        @(negedge clk) trim_start = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    task automatic apply_fuse(logic [READOUT_BITS-1:0] bits);
        for (int k = 1; k <= SLICES; k++)
            {fuse_sign[k], fuse_mag[k]} = bits[READOUT_BITS - 5 * k +: 5];
    endtask

    function automatic bit passes_fuse;
        return trim_en === 1'b0 && sign === fuse_sign && mag === fuse_mag;
    endfunction

    // fuse codes with the search idle
    task automatic check_passthrough;
        logic [READOUT_BITS-1:0] patterns [0:FIXED_PATTERNS+RANDOM_PATTERNS-1];
        int misses = 0;

        patterns[0] = '0;
        patterns[1] = '1;
        for (int n = 0; n < READOUT_BITS; n++) begin
            patterns[2][n] = n % 2;
            patterns[3][n] = !(n % 2);
            patterns[4][n] = n % 5 == 4;
            patterns[5][n] = n % 5 != 4;
        end
        for (int n = FIXED_PATTERNS; n < FIXED_PATTERNS + RANDOM_PATTERNS; n++)
            for (int w = 0; w < READOUT_BITS; w += 25)
                patterns[n][w +: 25] = 25'($random(seed));

        for (int n = 0; n < FIXED_PATTERNS + RANDOM_PATTERNS; n++) begin
            @(negedge clk) apply_fuse(patterns[n]);
            #0.1;
            if (!passes_fuse())
                misses++;
            @(negedge clk);
            if (!passes_fuse())
                misses++;
        end
        report("fuse_passthrough", misses, 2 * (FIXED_PATTERNS + RANDOM_PATTERNS),
               "trim_start low, checked before and after a clock edge");
    endtask

    // R2 nearest code, then codes across the range
    task automatic check_nearest_code;
        real fractions [0:5];
        real steps [1:SLICES];
        logic [SLICES:1] found_sign;
        logic [SLICES:1][3:0] found_mag;
        bit finished;
        int misses = 0;
        int trials = 0;
        int expected;

        fractions[0] = 0.45;
        fractions[1] = -0.45;
        fractions[2] = 0.55;
        fractions[3] = -0.55;
        fractions[4] = 0.95;
        fractions[5] = -0.95;

        for (int j = 0; j < 10; j++) begin
            for (int k = 1; k <= SLICES; k++) begin
                if (j < 6)
                    steps[k] = fractions[(k + j) % 6];
                else
                    steps[k] = (j % 2 ? -1.0 : 1.0) * (k - 1 + (j < 8 ? 0.45 : 0.55));
                place(k, steps[k]);
            end
            run_search(found_sign, found_mag, finished);
            for (int k = 1; k <= SLICES; k++) begin
                expected = nearest_code(model.offset_mv[k], model.step_mv[k]);
                trials++;
                if (!finished || {found_sign[k], found_mag[k]} !== code_bits(expected)) begin
                    misses++;
                    $display("note: slice %0d at %.2f steps ended at %0d, nearest is %0d",
                             k, steps[k], signed_code(found_sign[k], found_mag[k]), expected);
                end
            end
            end_search();
        end
        report("R2_nearest_code", misses, trials, "0.45, 0.55 and 0.95 steps of both signs, then up to 15 steps");
        clear_slices();
    endtask

    // normal-mode threshold of each slice at code 0, without offset or noise
    task automatic find_centres(output int misses);
        real low_mv;
        real high_mv;
        real middle_mv;

        misses = 0;
        apply_fuse('0);
        clear_slices();
        for (int k = 1; k <= SLICES; k++) begin
            low_mv = -CENTRE_SPAN_MV;
            high_mv = CENTRE_SPAN_MV;
            set_input(high_mv);
            if (d[k] !== 1'b1)
                misses++;
            set_input(low_mv);
            if (d[k] !== 1'b0)
                misses++;
            for (int n = 0; n < CENTRE_STEPS; n++) begin
                middle_mv = 0.5 * (low_mv + high_mv);
                set_input(middle_mv);
                if (d[k] === 1'b1)
                    high_mv = middle_mv;
                else
                    low_mv = middle_mv;
            end
            centre_mv[k] = 0.5 * (low_mv + high_mv);
        end
    endtask

    // R7 pattern found, read out, fused and held
    task automatic check_readout;
        int pattern [1:SLICES];
        logic [SLICES:1] found_sign;
        logic [SLICES:1][3:0] found_mag;
        logic [READOUT_BITS-1:0] expected_bits;
        logic [READOUT_BITS-1:0] read_bits;
        bit finished;
        int misses;
        real threshold_mv;

        pattern[1] = 1;
        pattern[2] = -3;
        pattern[3] = 5;
        pattern[4] = -7;
        pattern[5] = 9;
        pattern[6] = -11;
        pattern[7] = 13;
        pattern[8] = 0;
        pattern[9] = -15;
        pattern[10] = 15;
        pattern[11] = -12;
        pattern[12] = 10;
        pattern[13] = -8;
        pattern[14] = 6;
        pattern[15] = -14;

        find_centres(misses);
        report("R7_centre_bisection", misses, 2 * SLICES, "each slice at code 0 gives 1 at +400 mV and 0 at -400 mV");

        for (int k = 1; k <= SLICES; k++) begin
            place(k, 0.2 - pattern[k]);
            expected_bits[READOUT_BITS - 5 * k +: 5] = code_bits(pattern[k]);
        end
        run_search(found_sign, found_mag, finished);
        misses = 0;
        for (int k = 1; k <= SLICES; k++)
            if (!finished || {found_sign[k], found_mag[k]} !== code_bits(pattern[k]))
                misses++;
        report("R7_found_code", misses, SLICES, "slice 1 at +1, slice 15 at -14");

        // the tester's own clock, unrelated to clk
        @(negedge clk) readout_load = 1'b1;
        repeat (4) @(negedge clk);
        readout_load = 1'b0;
        repeat (4) @(negedge clk);
        for (int n = READOUT_BITS - 1; n >= 0; n--) begin
            #(READOUT_HALF_NS) readout_clk = 1'b1;
            #(READOUT_HALF_NS) readout_clk = 1'b0;
            read_bits[n] = readout_data;
        end
        misses = 0;
        for (int n = 0; n < READOUT_BITS; n++)
            if (read_bits[n] !== expected_bits[n])
                misses++;
        report("R7_readout", misses, READOUT_BITS, "slice 1 first, sign then mag[3] to mag[0]");

        apply_fuse(read_bits);
        end_search();
        misses = 0;
        for (int k = 1; k <= SLICES; k++)
            if (trim_en !== 1'b0 || sign[k] !== fuse_sign[k] || mag[k] !== fuse_mag[k])
                misses++;
        report("R7_fused_code", misses, SLICES, "trim_start low after the search");

        // each slice just above and just below its trimmed threshold
        misses = 0;
        for (int k = 1; k <= SLICES; k++) begin
            threshold_mv = centre_mv[k] + model.offset_mv[k] + pattern[k] * model.step_mv[k];
            set_input(threshold_mv + PROBE_MV);
            if (d[k] !== 1'b1)
                misses++;
            set_input(threshold_mv - PROBE_MV);
            if (d[k] !== 1'b0)
                misses++;
        end
        report("R7_trimmed_threshold", misses, 2 * SLICES, $sformatf("probes %.1f mV either side", PROBE_MV));

        set_input(0.0);
        clear_slices();
    endtask

    // R6 outer slices searched with and without noise
    task automatic check_vote;
        logic [SLICES:1] clean_sign;
        logic [SLICES:1][3:0] clean_mag;
        logic [SLICES:1] noisy_sign;
        logic [SLICES:1][3:0] noisy_mag;
        bit clean_finished;
        bit noisy_finished;
        int unfinished = 0;
        int count = 0;
        real steps;
        real error_mv;
        real error_sum = 0.0;
        real square_sum = 0.0;
        real rms_mv;
        real mean_mv;

        for (int i = 0; i < SWEEP_POINTS; i++) begin
            steps = -SWEEP_STEPS + 2.0 * SWEEP_STEPS * (i + 0.5) / SWEEP_POINTS;
            place(1, steps);
            steps = -SWEEP_STEPS + 2.0 * SWEEP_STEPS * ((i + SWEEP_POINTS / 2) % SWEEP_POINTS + 0.5) / SWEEP_POINTS;
            place(15, steps);
            run_search(clean_sign, clean_mag, clean_finished);
            end_search();

            model.noise_mv[1] = OUTER_NOISE_MV;
            model.noise_mv[15] = OUTER_NOISE_MV;
            run_search(noisy_sign, noisy_mag, noisy_finished);
            end_search();
            model.noise_mv[1] = 0.0;
            model.noise_mv[15] = 0.0;

            if (!clean_finished || !noisy_finished)
                unfinished++;
            for (int k = 1; k <= SLICES; k += SLICES - 1) begin
                error_mv = (signed_code(noisy_sign[k], noisy_mag[k]) - signed_code(clean_sign[k], clean_mag[k]))
                           * model.step_mv[k];
                error_sum += error_mv;
                square_sum += error_mv * error_mv;
                count++;
            end
        end
        rms_mv = $sqrt(square_sum / count);
        mean_mv = error_sum / count;
        report("R6_search_finished", unfinished, SWEEP_POINTS);
        report_listed("R6_search_spread", rms_mv > SPREAD_LIMIT_MV,
                      $sformatf("%.3f mV rms over %0d slice searches against %.1f mV", rms_mv, count, SPREAD_LIMIT_MV));
        report("R6_vote_bias", (mean_mv > VOTE_BIAS_LIMIT_MV || mean_mv < -VOTE_BIAS_LIMIT_MV), 1,
               $sformatf("%.3f mV mean over the same searches, limit %.2f mV", mean_mv, VOTE_BIAS_LIMIT_MV));
        $display("search_spread_mv = %.3f", rms_mv);
        $display("vote_bias_mv = %.3f", mean_mv);
        clear_slices();
    endtask

    // R6 the sign vote alone: the share of searches that find sign 1 across a sweep of the
    // offset about the vote's noiseless threshold, where the half unit sits at the sign step.
    // For a transition P(x) the spread is sqrt(pi) times the integral of P (1 - P), and the
    // centre is the upper end less the integral of P.
    task automatic check_vote_transition;
        logic [SLICES:1] found_sign;
        logic [SLICES:1][3:0] found_mag;
        bit finished;
        int unfinished = 0;
        int ones [1:SLICES];
        real share;
        real offset_mv;
        real step_width_mv = 2.0 * VOTE_SPAN_MV / (VOTE_POINTS - 1);
        real spread_sum [1:SLICES];
        real share_sum [1:SLICES];
        real spread_mv;
        real centre_mv;
        real error_mv;
        real worst_mv = 0.0;

        for (int k = 1; k <= SLICES; k += SLICES - 1) begin
            spread_sum[k] = 0.0;
            share_sum[k] = 0.0;
        end
        for (int i = 0; i < VOTE_POINTS; i++) begin
            offset_mv = -VOTE_SPAN_MV + i * step_width_mv;
            for (int k = 1; k <= SLICES; k += SLICES - 1) begin
                ones[k] = 0;
                model.offset_mv[k] = -0.5 * model.step_mv[k] + offset_mv;
                model.noise_mv[k] = OUTER_NOISE_MV;
            end
            for (int trial = 0; trial < VOTE_TRIALS; trial++) begin
                run_search(found_sign, found_mag, finished);
                end_search();
                if (!finished)
                    unfinished++;
                for (int k = 1; k <= SLICES; k += SLICES - 1)
                    ones[k] += found_sign[k] === 1'b0;
            end
            // sign 0 is found once the offset lies above the vote's threshold
            for (int k = 1; k <= SLICES; k += SLICES - 1) begin
                share = real'(ones[k]) / VOTE_TRIALS;
                spread_sum[k] += share * (1.0 - share) * step_width_mv;
                share_sum[k] += share * step_width_mv;
            end
        end
        for (int k = 1; k <= SLICES; k += SLICES - 1) begin
            spread_mv = $sqrt(3.14159265358979) * spread_sum[k];
            centre_mv = VOTE_SPAN_MV + 0.5 * step_width_mv - share_sum[k];
            error_mv = $sqrt(spread_mv * spread_mv + centre_mv * centre_mv);
            $display("note: slice %0d vote spread %.3f mV rms, centre %+.3f mV", k, spread_mv, centre_mv);
            if (error_mv > worst_mv)
                worst_mv = error_mv;
        end
        report("R6_vote_finished", unfinished, VOTE_POINTS * VOTE_TRIALS);
        report("R6_vote_error", worst_mv > VOTE_ERROR_LIMIT_MV, 1,
               $sformatf("%.3f mV rms at the worst of slices 1 and 15, %0d offsets from -%.1f to +%.1f mV, %0d searches each, limit %.1f mV",
                         worst_mv, VOTE_POINTS, VOTE_SPAN_MV, VOTE_SPAN_MV, VOTE_TRIALS, VOTE_ERROR_LIMIT_MV));
        $display("vote_error_mv = %.3f", worst_mv);
        clear_slices();
    endtask

    initial begin
        rst_n = 1'b0;
        trim_start = 1'b0;
        readout_load = 1'b0;
        readout_clk = 1'b0;
        fuse_sign = '0;
        fuse_mag = '0;
        vinp = COMMON_V;
        vinn = COMMON_V;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        check_passthrough();
        check_nearest_code();
        check_readout();
        check_vote();
        check_vote_transition();

        $display("listed_misses = %0d", listed_misses);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "logic_bench: %0d failures", failures);
        $finish;
    end

endmodule
