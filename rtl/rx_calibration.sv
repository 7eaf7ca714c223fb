// Offset calibration of one half's four slicers by a majority-vote binary search.
module rx_calibration #(
    parameter int SETTLE_CYCLES = 8,
    parameter int VOTE_CYCLES   = 16               // 64 samples at four a cycle
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            clear,
    input  logic            start,
    input  logic [3:0][1:0] level,                 // level index of the half's samples
    input  logic [3:0]      error,                 // error slicer bits
    output logic [3:0][7:0] code,                  // t0, t1, t2, error slicer
    output logic [3:0][7:0] zero,
    output logic            busy,
    output logic            done,
    output logic            fail,
    output logic [1:0]      cause,                 // 1 rail, 2 unconfirmed, 3 unknown count
    output logic [1:0]      slicer
);

    localparam logic [1:0] CAUSE_RAIL        = 2'd1;
    localparam logic [1:0] CAUSE_UNCONFIRMED = 2'd2;
    localparam logic [1:0] CAUSE_UNKNOWN     = 2'd3;

    localparam int LAST_SEARCH = 7;
    localparam int CONFIRM_LOW = 8;                // zero - 3 codes, then step 9 at zero + 3 codes

    logic [1:0] pass;                              // data slicer under search
    logic [3:0] step;
    logic [4:0] wait_count;
    logic [4:0] vote_count;
    logic [7:0] data_found, error_found;           // offset binary, code + 128
    logic       error_searched;

    // TRIAL CODES
    logic [7:0] data_trial, error_trial;

    always_comb begin
        if (step <= LAST_SEARCH) begin
            data_trial  = data_found  | (8'd1 << (LAST_SEARCH - step));
            error_trial = error_found | (8'd1 << (LAST_SEARCH - step));
        end else if (step == CONFIRM_LOW) begin
            data_trial  = data_found  - 8'd3;
            error_trial = error_found - 8'd3;
        end else begin
            data_trial  = data_found  + 8'd3;
            error_trial = error_found + 8'd3;
        end
    end

    // The other data slicers of the half sit at the rail codes, so therm2bin shows the searched one alone.
    always_comb begin
        for (int i = 0; i < 3; i++) begin
            if (i < pass)       code[i] = 8'h80;
            else if (i > pass)  code[i] = 8'h7f;
            else                code[i] = data_trial ^ 8'h80;
        end
        code[3] = error_searched ? zero[3] : error_trial ^ 8'h80;
    end

    // SAMPLE COUNTS
    // The ones of each cycle are added as they are registered, so a vote's totals are registers when the
    // vote ends. A cycle's samples belong to the vote when the next cycle counts, and a vote's first count
    // starts from zero. A change of pass is followed by a settling wait, so no count uses the pass before it.
    logic [6:0] data_total, error_total;
    logic       counted, counts_next;

    assign counted     = busy && wait_count == 0 && vote_count != 5'(VOTE_CYCLES - 1);
    assign counts_next = busy && !clear && !start && (wait_count == 5'd1 || counted);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_total <= '0;
            error_total <= '0;
        end else if (counts_next) begin
            data_total  <= (counted ? data_total : 7'd0) + 7'(level[0] > pass) + 7'(level[1] > pass)
                           + 7'(level[2] > pass) + 7'(level[3] > pass);
            error_total <= (counted ? error_total : 7'd0) + 7'(error[0]) + 7'(error[1]) + 7'(error[2])
                           + 7'(error[3]);
        end
    end

    // VOTES
    // A slicer decides 1 while its threshold is below the input, so its count of ones falls as the code
    // rises. The zero code is the highest code with a majority of ones, and the transition is confirmed by
    // at least 56 ones at zero - 3 and at most 8 at zero + 3. A count that is neither above nor at or
    // below a limit is unknown (X in simulation) and fails.
    logic       data_raise, error_raise, data_unknown, error_unknown;
    logic       data_unconfirmed, error_unconfirmed;

    always_comb begin
        data_raise = 1'b0;
        error_raise = 1'b0;
        data_unknown = 1'b0;
        error_unknown = 1'b0;
        data_unconfirmed = 1'b0;
        error_unconfirmed = 1'b0;
        if (step <= LAST_SEARCH) begin
            if (data_total > 7'd32)        data_raise = 1'b1;
            else if (data_total <= 7'd32)  data_raise = 1'b0;
            else                           data_unknown = 1'b1;
            if (error_total > 7'd32)       error_raise = 1'b1;
            else if (error_total <= 7'd32) error_raise = 1'b0;
            else                           error_unknown = 1'b1;
        end else if (step == CONFIRM_LOW) begin
            if (data_total >= 7'd56)       data_unconfirmed = 1'b0;
            else if (data_total < 7'd56)   data_unconfirmed = 1'b1;
            else                           data_unknown = 1'b1;
            if (error_total >= 7'd56)      error_unconfirmed = 1'b0;
            else if (error_total < 7'd56)  error_unconfirmed = 1'b1;
            else                           error_unknown = 1'b1;
        end else begin
            if (data_total <= 7'd8)        data_unconfirmed = 1'b0;
            else if (data_total > 7'd8)    data_unconfirmed = 1'b1;
            else                           data_unknown = 1'b1;
            if (error_total <= 7'd8)       error_unconfirmed = 1'b0;
            else if (error_total > 7'd8)   error_unconfirmed = 1'b1;
            else                           error_unknown = 1'b1;
        end
        if (error_searched) begin
            error_raise = 1'b0;
            error_unknown = 1'b0;
            error_unconfirmed = 1'b0;
        end
    end

    // A search must end three codes or more inside the rails, so that the confirmation codes exist. The
    // rail test is read after the last search step only, which sets bit 0, so it is taken from the found
    // code and not through the trial code.
    logic [7:0] data_next, error_next;
    logic       data_rail, error_rail;

    function automatic logic outside(input logic [7:0] value);
        outside = value < 8'd3 || value > 8'd252;
    endfunction

    always_comb begin
        data_next  = data_raise  ? data_trial  : data_found;
        error_next = error_raise ? error_trial : error_found;
        data_rail  = data_raise ? outside(data_found | 8'd1) : outside(data_found);
        error_rail = !error_searched && (error_raise ? outside(error_found | 8'd1) : outside(error_found));
    end

    // SEARCH SEQUENCE
    logic counting, vote_done;

    assign counting  = busy && wait_count == 0;
    assign vote_done = counting && vote_count == VOTE_CYCLES - 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            cause <= '0;
            slicer <= '0;
            pass <= '0;
            step <= '0;
            wait_count <= '0;
            vote_count <= '0;
            data_found <= '0;
            error_found <= '0;
            error_searched <= 1'b0;
            zero <= '0;
        end else if (clear) begin
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            cause <= '0;
            slicer <= '0;
        end else if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            cause <= '0;
            slicer <= '0;
            pass <= '0;
            step <= '0;
            wait_count <= 5'(SETTLE_CYCLES);
            vote_count <= '0;
            data_found <= '0;
            error_found <= '0;
            error_searched <= 1'b0;
            zero <= '0;
        end else if (busy) begin
            if (wait_count != 0) begin
                wait_count <= wait_count - 5'd1;
            end else if (!vote_done) begin
                vote_count <= vote_count + 5'd1;
            end else begin
                vote_count <= '0;
                wait_count <= 5'(SETTLE_CYCLES);

                // A search step keeps its codes ahead of the checks below, which end the search if they fail.
                if (step <= LAST_SEARCH && !data_unknown && !error_unknown) begin
                    data_found <= data_next;
                    error_found <= error_next;
                end

                if (data_unknown || error_unknown) begin
                    busy <= 1'b0;
                    fail <= 1'b1;
                    cause <= CAUSE_UNKNOWN;
                    slicer <= data_unknown ? pass : 2'd3;
                end else if (step == LAST_SEARCH && (data_rail || error_rail)) begin
                    busy <= 1'b0;
                    fail <= 1'b1;
                    cause <= CAUSE_RAIL;
                    slicer <= data_rail ? pass : 2'd3;
                end else if (data_unconfirmed || error_unconfirmed) begin
                    busy <= 1'b0;
                    fail <= 1'b1;
                    cause <= CAUSE_UNCONFIRMED;
                    slicer <= data_unconfirmed ? pass : 2'd3;
                end else if (step <= LAST_SEARCH) begin
                    step <= step + 4'd1;
                end else if (step == CONFIRM_LOW) begin
                    step <= step + 4'd1;
                end else begin
                    zero[pass] <= data_found ^ 8'h80;
                    if (!error_searched) begin
                        zero[3] <= error_found ^ 8'h80;
                        error_searched <= 1'b1;
                    end
                    data_found <= '0;
                    step <= '0;
                    if (pass == 2'd2) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        pass <= pass + 2'd1;
                    end
                end
            end
        end
    end

endmodule
