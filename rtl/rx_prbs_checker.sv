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
    // A word is compared with the state as it arrives, its errors are summed in the next cycle, and it is
    // judged when the next word arrives two cycles after it. The state therefore advances with every word
    // without waiting for the sum. A reseed asked for by a word is taken from the word that arrives as it
    // is judged, and that word, compared with the state that the reseed replaces, is not judged.
    wire  [6:0]  seed;
    wire  [31:0] mismatch;
    logic [3:0][3:0] group_errors;                 // eight bits each
    logic [5:0]  word_errors;
    logic        compared, summed, reseed, demand;

    for (genvar i = 0; i < 7; i++) begin : seed_bits
        assign seed[i] = bits[31 - i];
    end

    assign mismatch = expected ^ bits;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            group_errors <= '0;
            word_errors <= '0;
        end else begin
            if (bits_valid) begin
                for (int group = 0; group < 4; group++) begin
                    group_errors[group] <= 4'(mismatch[8 * group]) + 4'(mismatch[8 * group + 1])
                                           + 4'(mismatch[8 * group + 2]) + 4'(mismatch[8 * group + 3])
                                           + 4'(mismatch[8 * group + 4]) + 4'(mismatch[8 * group + 5])
                                           + 4'(mismatch[8 * group + 6]) + 4'(mismatch[8 * group + 7]);
                end
            end
            word_errors <= 6'(group_errors[0]) + 6'(group_errors[1]) + 6'(group_errors[2])
                           + 6'(group_errors[3]);
        end
    end

    assign demand = summed && word_errors >= 6'(RESEED_ERRORS);
    assign reseed = !seeded || demand;

    // SEED AND LOCK
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            seeded <= 1'b0;
            good_words <= '0;
            locked <= 1'b0;
            compared <= 1'b0;
            summed <= 1'b0;
        end else if (clear || !enable) begin
            seeded <= 1'b0;
            good_words <= '0;
            locked <= 1'b0;
            compared <= 1'b0;
            summed <= 1'b0;
        end else begin
            summed <= compared;
            compared <= 1'b0;

            if (summed) begin
                if (demand) begin
                    seeded <= 1'b0;
                    good_words <= '0;
                    locked <= 1'b0;
                end else if (word_errors != 0) begin
                    if (!locked) good_words <= '0;
                end else if (!locked) begin
                    if (good_words == 4'(LOCK_WORDS - 1)) locked <= 1'b1;
                    good_words <= good_words + 4'd1;
                end
            end

            if (bits_valid) begin
                if (reseed) begin
                    // Seven zeros never occur in PRBS7, so such a seed is refused.
                    seeded <= seed_ok && seed != 7'd0;
                    state <= seed;
                end else begin
                    state <= state_next;
                    compared <= 1'b1;
                end
            end
        end
    end

    // ERROR COUNT
    // The low byte takes a word's errors and carries into the upper 16 bits a cycle later. ERRORS reads a
    // copy that loads only while no carry is pending, so it never shows the low byte wrapped. A clear drops
    // a pending carry, and a carry into an all-ones upper field holds the count at its top.
    logic [7:0]  errors_low;
    logic [15:0] errors_high;
    logic        carry;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors_low <= '0;
            errors_high <= '0;
            carry <= 1'b0;
            errors <= '0;
        end else if (clear || errors_clear) begin
            errors_low <= '0;
            errors_high <= '0;
            carry <= 1'b0;
            errors <= '0;
        end else begin
            if (!carry) errors <= {errors_high, errors_low};

            carry <= 1'b0;
            if (enable && summed && locked) {carry, errors_low} <= 9'(errors_low) + 9'(word_errors);

            if (carry) begin
                if (errors_high == 16'hffff) errors_low <= 8'hff;
                else                         errors_high <= errors_high + 16'd1;
            end
        end
    end

endmodule
