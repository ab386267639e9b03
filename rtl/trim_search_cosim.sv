// d_cosim's Verilator shim shifts an int for each bit, so no port may be wider than 32 bits:
// the fuse and code buses are carried as three words of five slices, {sign, mag[3:0]} a slice
module trim_search_cosim (
    input  logic [17:0] control,
    input  logic [24:0] fuse_low,
    input  logic [24:0] fuse_middle,
    input  logic [24:0] fuse_high,
    output logic [1:0]  status,
    output logic [24:0] code_low,
    output logic [24:0] code_middle,
    output logic [24:0] code_high
);

    logic [15:1]      fuse_sign;
    logic [15:1][3:0] fuse_mag;
    logic [15:1]      sign;
    logic [15:1][3:0] mag;
    logic [75:1]      fuse_words;
    logic [75:1]      code_words;

    assign fuse_words = {fuse_high, fuse_middle, fuse_low};

    always_comb
        for (int k = 1; k <= 15; k++) begin
            fuse_sign[k]   = fuse_words[5 * k];
            fuse_mag[k]    = fuse_words[5 * k - 1 -: 4];
            code_words[5 * k]          = sign[k];
            code_words[5 * k - 1 -: 4] = mag[k];
        end

    assign {code_high, code_middle, code_low} = code_words;

    // control: clk, rst_n, trim_start, decision[15:1], from the most significant bit
    trim_search search (
        .clk          (control[17]),
        .rst_n        (control[16]),
        .trim_start   (control[15]),
        .decision     (control[14:0]),
        .fuse_sign    (fuse_sign),
        .fuse_mag     (fuse_mag),
        .trim_en      (status[1]),
        .sign         (sign),
        .mag          (mag),
        .trim_done    (status[0]),
        .readout_load (1'b0),
        .readout_clk  (1'b0),
        .readout_data ()
    );

endmodule
