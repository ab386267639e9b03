module trim_search #(
    parameter int SLICES = 15,
    parameter int VOTES = 7
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    trim_start,
    input  logic [SLICES:1]         decision,
    input  logic [SLICES:1]         fuse_sign,
    input  logic [SLICES:1][3:0]    fuse_mag,
    output logic                    trim_en,
    output logic [SLICES:1]         sign,
    output logic [SLICES:1][3:0]    mag,
    output logic                    trim_done,
    input  logic                    readout_load,
    input  logic                    readout_clk,
    output logic                    readout_data
);

    localparam int COUNT_BITS = $clog2(VOTES + 1);
    localparam int MAJORITY = VOTES / 2 + 1;
    localparam int READOUT_BITS = 5 * SLICES;

    // state[0] is trim_en and state[1] trim_done, so both leave on a register
    typedef enum logic [1:0] {IDLE = 2'b00, SEARCH = 2'b01, DONE = 2'b11} state_t;

    state_t                       state;
    logic                         sign_step;
    logic [3:0]                   bit_mask;
    logic [COUNT_BITS-1:0]        cycle;
    logic                         last_cycle;
    logic [SLICES:1][COUNT_BITS-1:0] ones;
    logic [SLICES:1]              trial_sign;
    logic [SLICES:1][3:0]         trial_mag;
    logic [SLICES:1]              first_vote;
    logic [2:0]                   strobe_sync;
    logic [1:0]                   load_sync;
    logic                         readout_capture;
    logic                         readout_advance;
    logic [READOUT_BITS-1:0]      readout_shift;

    // the sign step first, then bit_mask walks from mag[3] down to mag[0]; cycle 0 of a
    // step lets the new trial code settle and cycles 1 to VOTES are counted
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            sign_step  <= 1'b0;
            bit_mask   <= '0;
            cycle      <= '0;
            last_cycle <= 1'b0;
            ones       <= '0;
            trial_sign <= '0;
            trial_mag  <= '0;
            first_vote <= '0;
        end else begin
            case (state)
                IDLE:
                    if (trim_start) begin
                        state      <= SEARCH;
                        sign_step  <= 1'b1;
                        bit_mask   <= '0;
                        cycle      <= '0;
                        last_cycle <= 1'b0;
                        ones       <= '0;
                        trial_sign <= '0;
                        trial_mag  <= '0;
                    end

                SEARCH:
                    if (!trim_start) begin
                        state <= IDLE;
                    end else if (!last_cycle) begin
                        cycle      <= cycle + 1'b1;
                        last_cycle <= cycle == COUNT_BITS'(VOTES - 1);
                        if (cycle != '0)
                            for (int k = 1; k <= SLICES; k++)
                                ones[k] <= ones[k] + COUNT_BITS'(decision[k]);
                    end else begin
                        // the count with the last decision is compared without an adder,
                        // which keeps the path from the decision inputs short
                        for (int k = 1; k <= SLICES; k++) begin
                            logic last_vote;
                            last_vote = ones[k] >= COUNT_BITS'(MAJORITY)
                                        || (ones[k] == COUNT_BITS'(MAJORITY - 1) && decision[k]);
                            if (sign_step) begin
                                first_vote[k] <= last_vote;
                                trial_sign[k] <= last_vote;
                                trial_mag[k]  <= 4'b1000;
                            end else begin
                                if (last_vote != first_vote[k])
                                    trial_mag[k] <= (trial_mag[k] & ~bit_mask) | (bit_mask >> 1);
                                else
                                    trial_mag[k] <= trial_mag[k] | (bit_mask >> 1);
                            end
                        end
                        cycle      <= '0;
                        last_cycle <= 1'b0;
                        ones       <= '0;
                        if (sign_step) begin
                            sign_step <= 1'b0;
                            bit_mask  <= 4'b1000;
                        end else if (bit_mask[0]) begin
                            state <= DONE;
                        end else begin
                            bit_mask <= bit_mask >> 1;
                        end
                    end

                DONE:
                    if (!trim_start)
                        state <= IDLE;

                default:
                    state <= IDLE;
            endcase
        end
    end

    assign trim_en   = state[0];
    assign trim_done = state[1];

    // fuse codes pass through whenever the search is not running
    assign sign = trim_en ? trial_sign : fuse_sign;
    assign mag  = trim_en ? trial_mag : fuse_mag;

    // readout_clk and readout_load come from the tester unrelated to clk, so both are
    // synchronised and readout_clk is used only as a strobe whose rising edge is detected
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_sync     <= '0;
            load_sync       <= '0;
            readout_capture <= 1'b0;
            readout_advance <= 1'b0;
            readout_shift   <= '0;
            readout_data    <= 1'b0;
        end else begin
            strobe_sync     <= {strobe_sync[1:0], readout_clk};
            load_sync       <= {load_sync[0], readout_load};
            readout_capture <= load_sync[1] && trim_done;
            readout_advance <= !load_sync[1] && strobe_sync[1] && !strobe_sync[2];

            if (readout_capture) begin
                for (int k = 1; k <= SLICES; k++)
                    readout_shift[READOUT_BITS - 5 * k +: 5] <= {trial_sign[k], trial_mag[k]};
            end else if (readout_advance) begin
                readout_data  <= readout_shift[READOUT_BITS-1];
                readout_shift <= readout_shift << 1;
            end
        end
    end

endmodule
