`timescale 1ns/1ps

module reset_test;

    localparam int SLICES = 15;
    localparam int OUTPUTS = 3 + SLICES + 4 * SLICES;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 200;

    logic                    clk = 1'b0;
    logic                    rst_n;
    logic                    held;
    logic                    trim_start;
    logic [SLICES:1]         decision;
    logic [SLICES:1]         fuse_sign;
    logic [SLICES:1][3:0]    fuse_mag;
    logic                    readout_load;
    logic                    readout_clk;
    logic                    trim_en;
    logic [SLICES:1]         sign;
    logic [SLICES:1][3:0]    mag;
    logic                    trim_done;
    logic                    readout_data;

    logic [OUTPUTS-1:0]      outputs;
    logic [OUTPUTS-1:0]      ever_unknown = '0;
    int                      unknown_before = 0;

    trim_search search (
        .clk          (clk),
        .rst_n        (rst_n),
        .trim_start   (trim_start),
        .decision     (decision),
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

    assign outputs = {trim_en, trim_done, readout_data, sign, mag};

    always #1 clk = ~clk;

    task automatic sample_outputs;
        for (int n = 0; n < OUTPUTS; n++)
            if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1)
                ever_unknown[n] = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("held=%b", held) || $isunknown(held))
            $fatal(1, "reset_test: give +held=0 or +held=1");

        // registers power up unknown, reset not yet asserted
        rst_n = 1'b1;
        trim_start = held;
        decision = {SLICES{held}};
        fuse_sign = {SLICES{held}};
        fuse_mag = {4 * SLICES{held}};
        readout_load = held;
        readout_clk = held;
        #0.5;
        for (int n = 0; n < OUTPUTS; n++)
            if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1)
                unknown_before++;
        if (unknown_before == 0)
            $fatal(1, "reset_test: no output was unknown before reset, so the test shows nothing");
        repeat (2) @(negedge clk);

        rst_n = 1'b0;
        #0.1;
        sample_outputs();
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample_outputs();
        end

        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            sample_outputs();
        end

        $display("inputs held at %b, %0d of %0d outputs unknown before reset", held, unknown_before, OUTPUTS);
        $display("reset_unknowns = %0d", $countones(ever_unknown));
        if (ever_unknown != '0)
            $fatal(1, "reset_test: %0d outputs unknown after reset", $countones(ever_unknown));
        $finish;
    end

endmodule
