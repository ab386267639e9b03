`timescale 1ns/1ps

module model_harness;

    localparam int SLICES = 15;
    localparam real PERIOD_NS = 2.0;

    real vinp = 0.7;
    real vinn = 0.7;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_start = 1'b0;
    logic [15:1] fuse_sign = '0;
    logic [15:1][3:0] fuse_mag = '0;
    logic trim_en;
    logic trim_done;
    logic [15:1] sign;
    logic [15:1][3:0] mag;
    logic [15:1] d;
    logic [15:1] db;

    vanflash_model model (
        .vinp(vinp), .vinn(vinn), .clk(clk), .trim_en(trim_en), .sign(sign), .mag(mag), .d(d), .db(db)
    );

    trim_search search (
        .clk(clk), .rst_n(rst_n), .trim_start(trim_start), .decision(d), .fuse_sign(fuse_sign),
        .fuse_mag(fuse_mag), .trim_en(trim_en), .sign(sign), .mag(mag), .trim_done(trim_done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    string mode;
    real window_mv = 4.0;
    real resolution_mv = 0.25;
    real noise_mv [1:SLICES];
    real offset_mv [1:SLICES];
    real sigma_mv [1:SLICES];

    function automatic real ideal_mv(int k);
        return (k - 8) * 40.0;
    endfunction

    // one decision of slice k, the input set before the edge and d read just before the next
    task automatic decide(input int k, input real input_mv, output logic decision);
        vinp = 0.7 + input_mv / 2e3;
        vinn = 0.7 - input_mv / 2e3;
        @(posedge clk);
        #(0.99 * PERIOD_NS);
        decision = d[k];
    endtask

    // bisection after a decision of 0, on the grid of the transistor benches: the window is
    // halved first, an end is probed only when the search closes on it, and a preset below
    // the window precedes every probe that follows a 1
    task automatic bisect(input int k, input real expected_mv, output real result_mv);
        real low = expected_mv - window_mv;
        real high = expected_mv + window_mv;
        real span = 2.0 * window_mv;
        real margin = 2.0 * window_mv;
        real probe;
        bit low_known = 0;
        bit high_known = 0;
        bit narrow;
        int widenings = 0;
        int misses = 0;
        logic last = 1'bx;
        logic decision;

        for (int cycle = 0; cycle < 200; cycle++) begin
            narrow = high - low <= resolution_mv * (1 + 1e-6);
            if (narrow && low_known && high_known)
                break;
            if (!narrow || (low_known && high_known))
                probe = (low + high) / 2.0;
            else
                probe = low_known ? high : low;

            if (last !== 1'b0) begin
                decide(k, (low < probe ? low : probe) - margin, decision);
                if (decision !== 1'b0) begin
                    misses++;
                    margin = 2.0 * margin;
                    if (misses > 5)
                        $fatal(1, "model_harness: slice %0d gave %b on its preset six times", k, decision);
                end
                last = decision;
                continue;
            end

            decide(k, probe, decision);
            last = decision;
            if (decision !== 1'b0 && decision !== 1'b1)
                $fatal(1, "model_harness: slice %0d gave %b at %f mV", k, decision, probe);
            if (!narrow) begin
                if (decision) begin
                    high = probe;
                    high_known = 1;
                end else begin
                    low = probe;
                    low_known = 1;
                end
            end else if (!low_known) begin
                if (!decision)
                    low_known = 1;
                else begin
                    high = low;
                    high_known = 1;
                    span = 2.0 * span;
                    low = high - span;
                    widenings++;
                end
            end else if (decision)
                high_known = 1;
            else begin
                low = high;
                low_known = 1;
                span = 2.0 * span;
                high = low + span;
                widenings++;
            end
            if (widenings > 6)
                $fatal(1, "model_harness: slice %0d has no threshold within %f to %f mV", k, low, high);
        end
        if (!(low_known && high_known && high - low <= resolution_mv * (1 + 1e-6)))
            $fatal(1, "model_harness: slice %0d has no threshold after 200 cycles", k);
        result_mv = (low + high) / 2.0;
    endtask

    task automatic quiet();
        for (int k = 1; k <= SLICES; k++)
            model.noise_mv[k] = 0.0;
    endtask

    task automatic noisy();
        for (int k = 1; k <= SLICES; k++)
            model.noise_mv[k] = noise_mv[k];
    endtask

    task automatic thresholds(input int code);
        real found;
        quiet();
        for (int k = 1; k <= SLICES; k++) begin
            fuse_sign[k] = code > 0;
            fuse_mag[k] = code < 0 ? -code : code;
        end
        for (int k = 1; k <= SLICES; k++) begin
            bisect(k, ideal_mv(k), found);
            $display("threshold_%0d_mv = %.4f", k, found);
        end
    endtask

    // clock edge to d after a preset of the opposite decision, at overdrives beyond the
    // threshold after a 0, bisected finely since a call into the model's functions from here
    // leaves its outputs unknown in Icarus 13
    task automatic delays(input int k);
        real overdrives [0:10] = '{0.5, 1.0, 2.0, 3.0, 5.0, 10.0, 20.0, 30.0, 50.0, 100.0, 200.0};
        real level;
        real edge_ns;
        logic decision;
        quiet();
        resolution_mv = 1.0 / 64.0;
        bisect(k, ideal_mv(k), level);
        resolution_mv = 0.25;
        foreach (overdrives[i]) begin
            decide(k, level - 50.0, decision);
            if (decision !== 1'b0)
                $fatal(1, "model_harness: slice %0d did not preset to 0", k);
            vinp = 0.7 + (level + overdrives[i]) / 2e3;
            vinn = 0.7 - (level + overdrives[i]) / 2e3;
            @(posedge clk);
            edge_ns = $realtime;
            fork : wait_rise
                @(posedge d[k]) disable wait_rise;
                #(PERIOD_NS) disable wait_rise;
            join
            if (d[k] !== 1'b1 || db[k] !== 1'b0)
                $fatal(1, "model_harness: slice %0d did not decide 1 within a cycle at %f mV", k, overdrives[i]);
            $display("delay_%0d_at_%gmv_ns = %.4f", k, overdrives[i], $realtime - edge_ns);
            #(0.5 * PERIOD_NS);
        end
    endtask

    // mismatch draws trimmed by the logic with noise, then bisected without it
    task automatic draws(input int count, input int draw_seed);
        int cycles;
        real level;
        real found [1:SLICES];
        string line;
        for (int n = 1; n <= count; n++) begin
            for (int k = 1; k <= SLICES; k++)
                model.offset_mv[k] = offset_mv[k] + sigma_mv[k] * $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
            noisy();
            fuse_sign = '0;
            fuse_mag = '0;
            @(negedge clk);
            trim_start = 1'b1;
            cycles = 0;
            while (trim_done !== 1'b1) begin
                @(negedge clk);
                cycles++;
                if (cycles > 60)
                    $fatal(1, "model_harness: draw %0d, the search had not finished after 60 cycles", n);
            end
            fuse_sign = sign;
            fuse_mag = mag;
            trim_start = 1'b0;
            @(negedge clk);
            if (trim_en !== 1'b0)
                $fatal(1, "model_harness: draw %0d, trim_en is still high", n);
            quiet();
            // Icarus 13 writes a task's output into the wrong element of an indexed array
            for (int k = 1; k <= SLICES; k++) begin
                bisect(k, ideal_mv(k), level);
                found[k] = level;
            end
            line = $sformatf("draw %0d", n);
            for (int k = 1; k <= SLICES; k++)
                line = {line, $sformatf(" %0d", fuse_sign[k] ? int'(fuse_mag[k]) : -int'(fuse_mag[k]))};
            for (int k = 1; k <= SLICES; k++)
                line = {line, $sformatf(" %.4f", found[k])};
            $display("%s", line);
        end
    endtask

    task automatic read_sigmas();
        string path;
        int handle;
        real value;
        if (!$value$plusargs("sigmas=%s", path))
            $fatal(1, "model_harness: no sigma file, give +sigmas=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_harness: cannot open the sigma file %s", path);
        for (int k = 1; k <= SLICES; k++) begin
            if ($fscanf(handle, "%f", value) != 1 || value < 0.0)
                $fatal(1, "model_harness: %s holds no valid sigma for slice %0d", path, k);
            sigma_mv[k] = value;
        end
        $fclose(handle);
    endtask

    int count = 200;
    int draw_seed = 1;
    int chosen = 8;
    int code = 0;

    initial begin

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_harness: give +mode=thresholds, +mode=delays or +mode=draws");
        void'($value$plusargs("draws=%d", count));
        void'($value$plusargs("draw_seed=%d", draw_seed));
        void'($value$plusargs("slice=%d", chosen));
        void'($value$plusargs("code=%d", code));
        if (code < -15 || code > 15)
            $fatal(1, "model_harness: code %0d is out of range", code);
        #(0.1 * PERIOD_NS);
        rst_n = 1'b1;
        for (int j = 1; j <= SLICES; j++) begin
            noise_mv[j] = model.noise_mv[j];
            offset_mv[j] = model.offset_mv[j];
        end

        // Icarus 13 miscompiles a case on a string
        if (mode == "thresholds")
            thresholds(code);
        else if (mode == "delays")
            delays(chosen);
        else if (mode == "draws") begin
            read_sigmas();
            draws(count, draw_seed);
        end else
            $fatal(1, "model_harness: unknown mode %s", mode);
        $display("done");
        $finish;
    end

endmodule
