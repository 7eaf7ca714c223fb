// Level, threshold and first-tap adaptation of one half.
module rx_adapt_half #(
    parameter int LEVEL_INIT      = 24,            // codes, below the smallest outer cursor expected
    parameter int MEASURE_SAMPLES = 1024
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                clear,
    input  logic                enable,
    input  logic                coarse,
    input  logic                side,              // error slicer on -dLev when set
    input  logic                sample_ok,         // error slicer settled on its side
    input  logic [3:0][1:0]     level,             // own decisions, k = 0 oldest
    input  logic [3:0]          error,
    input  logic [3:0][1:0]     previous,          // d[n-1], decided by the other half
    input  logic [3:0][7:0]     zero,
    input  logic                measure_clear,
    input  logic                correlate,         // sum sign(e[n]) sign(d[n-1])
    input  logic                measure,           // freeze, move the error slicer in by 3/16 and count
    output logic [3:0][7:0]     code,              // t0, t1, t2, error slicer
    output logic [4:0]          tap,
    output logic [7:0]          level_up,
    output logic [7:0]          level_down,
    output logic                level_rail,
    output logic                threshold_rail,
    output logic                tap_rail,
    output logic signed [15:0]  correlation,
    output logic [15:0]         intruding,         // outer samples within 13/16 of their level
    output logic [15:0]         measured
);

    // Levels carry six fraction bits and the tap seven, so the fine steps dither below one code.
    localparam int LEVEL_FRACTION = 6;
    localparam int TAP_FRACTION   = 7;
    localparam logic [13:0] LEVEL_START = 14'(LEVEL_INIT << LEVEL_FRACTION);
    localparam logic [13:0] LEVEL_LOW   = 14'(1 << LEVEL_FRACTION);
    localparam logic [13:0] LEVEL_HIGH  = 14'(254 << LEVEL_FRACTION);
    localparam logic [11:0] TAP_HIGH    = 12'((31 << TAP_FRACTION) - 1);

    logic [13:0] up, down;
    logic [11:0] tap_sum;
    logic [3:0]  fresh;                                // threshold pipeline cycles left after a restart

    // ERROR SAMPLES
    // A sample counts when the error slicer is settled on the side of its decided outer level. The sign
    // product is +1 when the error bit agrees with the sign of the previous decision.
    wire [3:0] valid, high, low, agree, disagree;

    for (genvar k = 0; k < 4; k++) begin : sample
        assign valid[k]     = sample_ok && (side ? level[k] == 2'd0 : level[k] == 2'd3);
        assign high[k]      = valid[k] && error[k];
        assign low[k]       = valid[k] && !error[k];
        assign agree[k]     = valid[k] && error[k] == previous[k][1];
        assign disagree[k]  = valid[k] && error[k] != previous[k][1];
    end

    // LEVEL STEP
    // Each outer sample moves its level toward the sample, and each outer or inner decision of that side moves
    // it 1 unit toward equal counts of the two: outer samples beyond the level vote +4 coarse and +3 fine,
    // those inside it -2 and -1, inner decisions -1, in units of 1/16 code coarse and 1/64 fine. The count
    // term lifts a level that restarted between its inner and outer level, where the inner samples, decided
    // outer, cancel the outer samples' pull, and it is balanced once the data threshold lies between the two
    // groups. The fine step toward a sample stays 1/32 code, as without the count term. Both sides' sums are
    // formed from the samples alone, and side, sample_ok and coarse pick among them just before the register.
    wire [3:0] up_beyond, up_inside, up_inner, down_beyond, down_inside, down_inner;
    logic signed [5:0] up_fine, up_coarse, down_fine, down_coarse;     // units
    logic signed [3:0] sign_product;
    logic [2:0] valid_count, intruding_count;

    for (genvar k = 0; k < 4; k++) begin : vote
        assign up_beyond[k]   = level[k] == 2'd3 && error[k];
        assign up_inside[k]   = level[k] == 2'd3 && !error[k];
        assign up_inner[k]    = level[k] == 2'd2;
        assign down_beyond[k] = level[k] == 2'd0 && !error[k];
        assign down_inside[k] = level[k] == 2'd0 && error[k];
        assign down_inner[k]  = level[k] == 2'd1;
    end

    function automatic logic signed [5:0] ones(input logic [3:0] bits);
        ones = 6'(bits[0]) + 6'(bits[1]) + 6'(bits[2]) + 6'(bits[3]);
    endfunction

    // fine: +3 = 4 - 1 for a sample beyond, -1 for every other decision of the side
    assign up_fine     = (ones(up_beyond) <<< 2) - ones(up_beyond | up_inside | up_inner);
    assign up_coarse   = (ones(up_beyond) <<< 2) - (ones(up_inside) <<< 1) - ones(up_inner);
    assign down_fine   = (ones(down_beyond) <<< 2) - ones(down_beyond | down_inside | down_inner);
    assign down_coarse = (ones(down_beyond) <<< 2) - (ones(down_inside) <<< 1) - ones(down_inner);

    assign sign_product = 4'(agree[0]) + 4'(agree[1]) + 4'(agree[2]) + 4'(agree[3])
                          - 4'(disagree[0]) - 4'(disagree[1]) - 4'(disagree[2]) - 4'(disagree[3]);
    assign valid_count  = 3'(valid[0]) + 3'(valid[1]) + 3'(valid[2]) + 3'(valid[3]);
    assign intruding_count = side ? 3'(high[0]) + 3'(high[1]) + 3'(high[2]) + 3'(high[3])
                               : 3'(low[0]) + 3'(low[1]) + 3'(low[2]) + 3'(low[3]);

    // REGISTERED COUNTS
    // Every update below adds a step or count registered and gated in the cycle before, so no sample logic sits
    // in front of an adder. The level steps are registered already scaled, so no mux sits there either.
    logic signed [7:0] up_step, down_step;        // level changes, 1/64 code
    logic signed [3:0] tap_count, correlation_step;
    logic [2:0]        valid_step, intruding_step;
    logic              count_coarse, adapting, counting;

    assign adapting = enable && !measure && !clear;
    assign counting = enable && measure && !measure_clear;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_step <= '0;
            down_step <= '0;
            tap_count <= '0;
            count_coarse <= 1'b0;
            correlation_step <= '0;
            valid_step <= '0;
            intruding_step <= '0;
        end else begin
            up_step          <= adapting && sample_ok && !side ? (coarse ? 8'(up_coarse) <<< 2 : 8'(up_fine))
                                                                : 8'sd0;
            down_step        <= adapting && sample_ok && side ? (coarse ? 8'(down_coarse) <<< 2 : 8'(down_fine))
                                                               : 8'sd0;
            tap_count        <= adapting ? sign_product : 4'sd0;
            count_coarse     <= coarse;
            correlation_step <= enable && correlate && !measure_clear ? sign_product : 4'sd0;
            valid_step       <= counting ? valid_count : 3'd0;
            intruding_step   <= counting ? intruding_count : 3'd0;
        end
    end

    // LEVEL AND TAP STEPS
    // Tap steps of 1/16 and 1/64 of a code, coarse and fine. A level stays within codes 1 and 254 and moves by
    // at most a code a cycle, and the tap sum stays within 0 and TAP_HIGH and moves by at most a quarter code.
    // So each bound is a short compare of the upper or lower bits of the sum with a bound that depends on the
    // step alone, taken beside the add.
    logic signed [6:0] tap_step;
    logic [13:0]       up_next, down_next;
    logic [11:0]       tap_next;
    logic              up_below, up_above, down_below, down_above, tap_below, tap_above;

    assign tap_step    = count_coarse ? 7'(tap_count) <<< 3 : 7'(tap_count) <<< 1;

    function automatic logic below_low(input logic [13:0] level, input logic signed [7:0] change);
        below_low = level[13:7] == 7'd0 && {1'b0, level[6:0]} < 8'd64 - change;          // LEVEL_LOW
    endfunction

    function automatic logic above_high(input logic [13:0] level, input logic signed [7:0] change);
        above_high = level[13:8] == 6'h3f && level[7:0] > 8'h80 - change;                // LEVEL_HIGH
    endfunction

    // The low bits take the step, and the upper bits pick their value plus or minus one, made ahead, by the
    // low sum's carry or borrow, so no carry runs the whole width in the update's cycle.
    function automatic logic [13:0] level_add(input logic [13:0] level, input logic signed [7:0] change);
        logic signed [8:0] low;
        low = $signed({2'b00, level[6:0]}) + 9'(change);
        if (low[8])      level_add = {level[13:7] - 7'd1, low[6:0]};
        else if (low[7]) level_add = {level[13:7] + 7'd1, low[6:0]};
        else             level_add = {level[13:7], low[6:0]};
    endfunction

    function automatic logic [11:0] tap_add(input logic [11:0] sum, input logic signed [6:0] change);
        logic signed [7:0] low;
        low = $signed({2'b00, sum[5:0]}) + 8'(change);
        if (low[7])      tap_add = {sum[11:6] - 6'd1, low[5:0]};
        else if (low[6]) tap_add = {sum[11:6] + 6'd1, low[5:0]};
        else             tap_add = {sum[11:6], low[5:0]};
    endfunction

    assign up_next    = level_add(up, up_step);
    assign down_next  = level_add(down, down_step);
    assign tap_next   = tap_add(tap_sum, tap_step);
    assign up_below   = below_low(up, up_step);
    assign up_above   = above_high(up, up_step);
    assign down_below = below_low(down, down_step);
    assign down_above = above_high(down, down_step);
    assign tap_below  = tap_step < 7'sd0 && tap_sum[11:6] == 6'd0 && 7'(tap_sum[5:0]) < -tap_step;
    assign tap_above  = tap_sum[11:8] == 4'hf && tap_sum[7:0] > 8'h7f - 8'(tap_step);    // TAP_HIGH

    // THRESHOLDS
    // Between the levels +L and -M the level step is h = (L + M)/6 and the eye centre (L - M)/2, so the
    // data thresholds are L - h, (L - M)/2 and -(M - h), and an offset between the two outer levels
    // moves every threshold with it. Each stage holds one short add. h takes five stages (683/4096 is
    // 1/6, taken as 8 * 85 + 3), which the slow adaptation never notices.
    logic [10:0]        level_sum;                 // L + M, two fraction bits
    logic [13:0]        level_five;                // 5 (L + M)
    logic [12:0]        level_three;               // 3 (L + M)
    logic [9:0]         level_85_low, level_85_high;   // 85 (L + M), bits 8:0 with a carry and bits 17:9
    logic [13:0]        level_three_round;         // 3 (L + M) + 2048
    logic [12:0]        step_low;
    logic [9:0]         step_high;
    logic               step_carry;
    logic [9:0]         step_fine;                 // h, two fraction bits
    logic signed [8:0]  difference;                // L - M in codes, before the fraction's borrow
    logic               fraction_carry;            // no borrow from the six fraction bits
    logic [10:0]        up_round, down_round;      // L + 1/2 and M + 1/2, two fraction bits
    logic [10:0]        up_code, down_code;
    logic [10:0]        inner_up_size, inner_down_size;
    logic signed [10:0] upper_offset, lower_offset, centre;
    logic signed [10:0] t0, t1, t2, error_up, error_down, inner_up, inner_down;

    assign step_low = 13'({level_85_low[8:0], 3'b000}) + 13'(level_three_round[11:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_sum <= '0;
            level_five <= '0;
            level_three <= '0;
            level_85_low <= '0;
            level_85_high <= '0;
            level_three_round <= '0;
            step_high <= '0;
            step_carry <= 1'b0;
            step_fine <= '0;
            difference <= '0;
            fraction_carry <= 1'b0;
            up_round <= '0;
            down_round <= '0;
            up_code <= '0;
            down_code <= '0;
            inner_up_size <= '0;
            inner_down_size <= '0;
            upper_offset <= '0;
            lower_offset <= '0;
            centre <= '0;
            t0 <= '0;
            t1 <= '0;
            t2 <= '0;
            error_up <= '0;
            error_down <= '0;
            inner_up <= '0;
            inner_down <= '0;
        end else begin
            // levels
            level_sum      <= 11'(up[13:4]) + 11'(down[13:4]);
            difference     <= $signed({1'b0, up[13:6]}) - $signed({1'b0, down[13:6]});
            fraction_carry <= up[5:0] >= down[5:0];
            up_round       <= 11'(up[13:4]) + 11'd2;
            down_round     <= 11'(down[13:4]) + 11'd2;
            up_code        <= 11'(up[13:6]) + 11'(up[5]);
            down_code      <= 11'(down[13:6]) + 11'(down[5]);

            // level step h, rounded: (683 (L + M) + 2048) >> 12
            level_five        <= 14'(level_sum) + 14'({level_sum, 2'b00});
            level_three       <= 13'(level_sum) + 13'({level_sum, 1'b0});
            level_85_low      <= 10'(level_five[8:0]) + 10'({level_five[4:0], 4'b0000});
            level_85_high     <= 10'(level_five[13:5]) + 10'(level_five[13:9]);
            level_three_round <= 14'(level_three) + 14'd2048;
            step_carry        <= step_low[12];
            step_high         <= level_85_high + 10'(level_85_low[9]) + 10'(level_three_round[12]);
            step_fine         <= step_high + 10'(step_carry);

            // offsets from the zero codes
            centre          <= 11'(($signed({difference[8], difference}) + $signed({9'd0, fraction_carry})) >>> 1);
            upper_offset    <= 11'(($signed({1'b0, up_round}) - $signed({1'b0, step_fine})) >>> 2);
            lower_offset    <= 11'(($signed({1'b0, down_round}) - $signed({1'b0, step_fine})) >>> 2);
            inner_up_size   <= up_code - (up_code >> 3) - (up_code >> 4);
            inner_down_size <= down_code - (down_code >> 3) - (down_code >> 4);

            t0         <= 11'($signed(zero[0])) - lower_offset;
            t1         <= 11'($signed(zero[1])) + centre;
            t2         <= 11'($signed(zero[2])) + upper_offset;
            error_up   <= 11'($signed(zero[3])) + up_code;
            error_down <= 11'($signed(zero[3])) - down_code;
            inner_up   <= 11'($signed(zero[3])) + inner_up_size;
            inner_down <= 11'($signed(zero[3])) - inner_down_size;
        end
    end

    function automatic logic [7:0] clamp_code(input logic signed [10:0] value);
        if (value > 11'sd127)       clamp_code = 8'h7f;
        else if (value < -11'sd128) clamp_code = 8'h80;
        else                        clamp_code = value[7:0];
    endfunction

    function automatic logic at_rail(input logic signed [10:0] value);
        at_rail = value >= 11'sd127 || value <= -11'sd128;
    endfunction

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up <= LEVEL_START;
            down <= LEVEL_START;
            tap_sum <= '0;
            level_rail <= 1'b0;
            threshold_rail <= 1'b0;
            tap_rail <= 1'b0;
            fresh <= 4'd8;
        end else if (clear) begin
            up <= LEVEL_START;
            down <= LEVEL_START;
            tap_sum <= '0;
            level_rail <= 1'b0;
            threshold_rail <= 1'b0;
            tap_rail <= 1'b0;
            fresh <= 4'd8;
        end else begin
            if (up_below) begin
                up <= LEVEL_LOW;
                level_rail <= 1'b1;
            end else if (up_above) begin
                up <= LEVEL_HIGH;
                level_rail <= 1'b1;
            end else begin
                up <= up_next;
            end

            if (down_below) begin
                down <= LEVEL_LOW;
                level_rail <= 1'b1;
            end else if (down_above) begin
                down <= LEVEL_HIGH;
                level_rail <= 1'b1;
            end else begin
                down <= down_next;
            end

            // The tap rests on code 0 when the first post-cursor is negative, which is no fault.
            if (tap_below) begin
                tap_sum <= '0;
            end else if (tap_above) begin
                tap_sum <= TAP_HIGH;
                tap_rail <= 1'b1;
            end else begin
                tap_sum <= tap_next[11:0];
            end

            if (enable && !measure) begin
                if (fresh != 0) fresh <= fresh - 4'd1;
                if (fresh == 0) begin
                    if (at_rail(error_up) || at_rail(error_down)) level_rail <= 1'b1;
                    if (at_rail(t0) || at_rail(t1) || at_rail(t2)) threshold_rail <= 1'b1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
        end else begin
            code[0] <= clamp_code(t0);
            code[1] <= clamp_code(t1);
            code[2] <= clamp_code(t2);
            if (measure) code[3] <= clamp_code(side ? inner_down : inner_up);
            else         code[3] <= clamp_code(side ? error_down : error_up);
        end
    end

    // TAP CODE
    // The code moves only when the sum is 3/4 of a code away from it, so a post-cursor between two codes
    // does not toggle the tap every few symbols.
    logic [11:0] tap_up, tap_down;

    assign tap_up   = {tap, 7'd96};
    assign tap_down = {tap - 5'd1, 7'd32};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                tap <= '0;
        else if (clear)                            tap <= '0;
        else if (tap != 5'd31 && tap_sum >= tap_up) tap <= tap + 5'd1;
        else if (tap != 5'd0 && tap_sum <= tap_down) tap <= tap - 5'd1;
    end

    assign level_up   = up_code[7:0];
    assign level_down = down_code[7:0];

    // BOOST FIGURES
    // The counts stop within three samples of MEASURE_SAMPLES, so they need one bit more than it.
    localparam int COUNT_BITS = $clog2(MEASURE_SAMPLES) + 1;

    logic [COUNT_BITS - 1:0] intruding_sum, measured_sum;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            correlation <= '0;
            intruding_sum <= '0;
            measured_sum <= '0;
        end else if (measure_clear) begin
            correlation <= '0;
            intruding_sum <= '0;
            measured_sum <= '0;
        end else begin
            correlation <= correlation + 16'(correlation_step);
            if (measured_sum < COUNT_BITS'(MEASURE_SAMPLES)) begin
                intruding_sum <= intruding_sum + COUNT_BITS'(intruding_step);
                measured_sum <= measured_sum + COUNT_BITS'(valid_step);
            end
        end
    end

    assign intruding = 16'(intruding_sum);
    assign measured  = 16'(measured_sum);

endmodule
