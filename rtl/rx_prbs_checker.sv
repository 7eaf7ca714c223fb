// Self-seeding PRBS7 checker on 32 decoded bits a word.
module rx_prbs_checker #(
    parameter int LOCK_WORDS    = 8,               // error-free words after seeding
    parameter int RESEED_ERRORS = 8                // errors in one word that drop lock
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic [31:0] bits,                      // bit 0 oldest
    input  logic        bits_valid,
    input  logic        seed_ok,
    input  logic        errors_clear,
    output logic        locked,
    output logic [23:0] errors
);

    logic [6:0] state;                             // last seven bits, newest in bit 0
    logic       seeded;
    logic [3:0] good_words;

    // EXPECTED BITS
    // x^7 + x^6 + 1: each new bit is the XOR of the bits seven and six back. The chain holds the seven
    // state bits oldest first and then the 32 bits they predict.
    wire [38:0]  chain;
    wire [31:0]  expected;
    wire [6:0]   state_next;

    for (genvar i = 0; i < 7; i++) begin : from_state
        assign chain[i] = state[6 - i];
    end

    for (genvar i = 0; i < 32; i++) begin : predicted
        assign chain[i + 7] = chain[i] ^ chain[i + 1];
        assign expected[i]  = chain[i + 7];
    end

    for (genvar i = 0; i < 7; i++) begin : last_seven
        assign state_next[i] = chain[38 - i];
    end

    // WORD ERRORS
    // Words come every second cycle, so the error count of a word is taken in the cycle after it.
    logic [31:0] mismatch;
    logic [6:0]  word_seed, word_state;
    logic        word_seed_ok, pending;
    logic [5:0]  word_errors;
    wire  [6:0]  seed;

    for (genvar i = 0; i < 7; i++) begin : seed_bits
        assign seed[i] = bits[31 - i];
    end

    always_comb begin
        word_errors = '0;
        for (int i = 0; i < 32; i++) word_errors = word_errors + 6'(mismatch[i]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mismatch <= '0;
            word_seed <= '0;
            word_state <= '0;
            word_seed_ok <= 1'b0;
            pending <= 1'b0;
        end else begin
            pending <= bits_valid && enable && !clear;
            if (bits_valid) begin
                mismatch <= expected ^ bits;
                word_seed <= seed;
                word_state <= state_next;
                word_seed_ok <= seed_ok;
            end
        end
    end

    // SEED, LOCK AND COUNT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            seeded <= 1'b0;
            good_words <= '0;
            locked <= 1'b0;
            errors <= '0;
        end else if (clear || !enable) begin
            seeded <= 1'b0;
            good_words <= '0;
            locked <= 1'b0;
            if (clear || errors_clear) errors <= '0;
        end else begin
            if (errors_clear) errors <= '0;

            if (pending) begin
                if (!seeded || word_errors >= 6'(RESEED_ERRORS)) begin
                    // Seven zeros never occur in PRBS7, so such a seed is refused.
                    seeded <= word_seed_ok && word_seed != 7'd0;
                    state <= word_seed;
                    good_words <= '0;
                    locked <= 1'b0;
                end else begin
                    state <= word_state;
                    if (word_errors != 0) begin
                        if (!locked) good_words <= '0;
                    end else if (!locked) begin
                        if (good_words == 4'(LOCK_WORDS - 1)) locked <= 1'b1;
                        good_words <= good_words + 4'd1;
                    end
                end

                if (locked && !errors_clear) begin
                    if (errors > 24'hffffff - 24'(word_errors)) errors <= 24'hffffff;
                    else                                        errors <= errors + 24'(word_errors);
                end
            end
        end
    end

endmodule
