// Latrel receiver logic: word assembly, 1+D decoding, PRBS check, bring-up and adaptation of the lane codes.
module rx_logic #(
    parameter logic [1:0] BOOST_RESET = 2'd0,
    parameter logic [1:0] LFEQ_RESET  = 2'd0,
    parameter logic [2:0] TERM_RESET  = 3'd4,
    parameter int BLOCK_CYCLES  = 64,              // error slicer cycles on one side
    parameter int SETTLE_CYCLES = 8                // cycles of error slicer samples ignored after a code jump
) (
    input  logic        clk156,
    input  logic        rst_n,
    input  logic [11:0] dout_e,
    input  logic [11:0] dout_o,

    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    output logic        cal,
    output logic [1:0]  boost,
    output logic [1:0]  lfeq,
    output logic [2:0]  term,
    output logic [4:0]  tap_e,
    output logic [4:0]  tap_o,
    output logic [7:0]  thr_e0,
    output logic [7:0]  thr_e1,
    output logic [7:0]  thr_e2,
    output logic [7:0]  thr_e3,
    output logic [7:0]  thr_o0,
    output logic [7:0]  thr_o1,
    output logic [7:0]  thr_o2,
    output logic [7:0]  thr_o3
);

    // RESET
    // Asserted at once, released on the second clock edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk156 or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // INPUT WORDS
    // dout changes on the falling edge of clk156 and is taken on the rising edge.
    logic [11:0] word_e, word_o;
    wire  [3:0][1:0] level_e, level_o;
    wire  [3:0]      error_e, error_o;
    wire  [7:0][1:0] symbols;

    always_ff @(posedge clk156 or negedge reset_n) begin
        if (!reset_n) begin
            word_e <= '0;
            word_o <= '0;
        end else begin
            word_e <= dout_e;
            word_o <= dout_o;
        end
    end

    // Symbol k of a half is on bits 3k+2 and 3k+1 (level index) and 3k (error bit).
    assign level_e = {word_e[11:10], word_e[8:7], word_e[5:4], word_e[2:1]};
    assign level_o = {word_o[11:10], word_o[8:7], word_o[5:4], word_o[2:1]};
    assign error_e = {word_e[9], word_e[6], word_e[3], word_e[0]};
    assign error_o = {word_o[9], word_o[6], word_o[3], word_o[0]};
    assign symbols = {level_o[3], level_e[3], level_o[2], level_e[2],
                      level_o[1], level_e[1], level_o[0], level_e[0]};

    // REGISTERS
    logic        start, soft_reset, prbs_off, tx_precode, decode_en, errors_clear;
    logic        boost_override, lfeq_override;
    logic [1:0]  boost_setting, boost_in_use, lfeq_setting, lfeq_in_use;
    logic [2:0]  term_code;
    logic [3:0]  state, fail_cause;
    logic [2:0]  fail_slicer;
    logic        ready, fail, prbs_locked;
    logic [23:0] errors;
    logic [3:0][15:0] boost_figures;
    logic [3:0][15:0] lfeq_figures;

    logic [1:0][4:0]      tap;
    logic [1:0][3:0][7:0] adapt_code, cal_code, zero;
    logic [3:0][7:0]      levels;

    rx_registers #(.BOOST_RESET(BOOST_RESET), .LFEQ_RESET(LFEQ_RESET), .TERM_RESET(TERM_RESET)) registers (
        .clk(clk156), .rst_n(reset_n),
        .write(reg_write), .address(reg_addr), .write_data(reg_wdata), .read_data(reg_rdata),
        .start(start), .soft_reset(soft_reset), .prbs_off(prbs_off), .tx_precode(tx_precode),
        .decode_en(decode_en), .errors_clear(errors_clear), .boost_override(boost_override),
        .boost_setting(boost_setting), .lfeq_override(lfeq_override), .lfeq_setting(lfeq_setting),
        .term(term_code),
        .state(state), .ready(ready), .fail(fail), .fail_cause(fail_cause), .fail_slicer(fail_slicer),
        .prbs_locked(prbs_locked), .errors(errors), .boost_in_use(boost_in_use), .lfeq_in_use(lfeq_in_use),
        .tap_e(tap[0]), .tap_o(tap[1]), .levels(levels),
        .thresholds_e(adapt_code[0]), .thresholds_o(adapt_code[1]),
        .zero_e(zero[0]), .zero_o(zero[1]), .boost_figures(boost_figures), .lfeq_figures(lfeq_figures)
    );

    // DATA PATH
    logic [15:0][1:0] word;
    logic             word_valid;
    logic [31:0]      decoded_bits;
    logic             decoded_valid, seed_ok;

    rx_gearbox gearbox (
        .clk(clk156), .rst_n(reset_n), .clear(soft_reset),
        .symbols(symbols), .word(word), .word_valid(word_valid)
    );

    rx_decoder decoder (
        .clk(clk156), .rst_n(reset_n), .clear(soft_reset), .decode_en(decode_en),
        .word(word), .word_valid(word_valid),
        .bits(decoded_bits), .bits_valid(decoded_valid), .seed_ok(seed_ok)
    );

    // The checker runs from the PRBS lock step on, so ERRORS counts nothing of the training, and a start
    // clears it.
    logic checking;

    rx_prbs_checker prbs_checker (
        .clk(clk156), .rst_n(reset_n), .clear(soft_reset || start), .enable(!prbs_off && checking),
        .bits(decoded_bits), .bits_valid(decoded_valid), .seed_ok(seed_ok),
        .errors_clear(errors_clear), .locked(prbs_locked), .errors(errors)
    );

    // PREVIOUS DECISIONS
    // The stream runs e0 o0 e1 o1 e2 o2 e3 o3, so d[n-1] of an even sample is odd and of an odd one even.
    logic [1:0] last_o;
    wire  [3:0][1:0] previous_e, previous_o;

    always_ff @(posedge clk156 or negedge reset_n) begin
        if (!reset_n) last_o <= '0;
        else          last_o <= level_o[3];
    end

    assign previous_e = {level_o[2], level_o[1], level_o[0], last_o};
    assign previous_o = level_e;

    // ERROR SLICER SIDE
    // The error slicer stays on one side for a block, and its samples are ignored while its DAC settles
    // after a swap, a boost or lfeq change, a restart of the levels and a move into the eye for a figure.
    logic       adapt_clear, adapt_enable, coarse, measure_clear, correlate, measure, measure_last;
    logic       side, sample_ok;
    logic [6:0] block_count;
    logic [4:0] settle_count;
    logic [1:0] boost_last, lfeq_last;
    logic       setting_changed;                   // the lane codes take a new boost or lfeq this cycle

    always_ff @(posedge clk156 or negedge reset_n) begin
        if (!reset_n) begin
            side <= 1'b0;
            block_count <= '0;
            settle_count <= 5'(SETTLE_CYCLES);
            sample_ok <= 1'b0;
            boost_last <= BOOST_RESET;
            lfeq_last <= LFEQ_RESET;
            setting_changed <= 1'b0;
            measure_last <= 1'b0;
        end else begin
            boost_last <= boost_in_use;
            lfeq_last <= lfeq_in_use;
            setting_changed <= boost_in_use != boost_last || lfeq_in_use != lfeq_last;
            measure_last <= measure;
            if (adapt_clear || !adapt_enable || setting_changed || measure != measure_last) begin
                block_count <= '0;
                settle_count <= 5'(SETTLE_CYCLES);
                sample_ok <= 1'b0;
            end else if (block_count == 7'(BLOCK_CYCLES - 1)) begin
                block_count <= '0;
                side <= !side;
                settle_count <= 5'(SETTLE_CYCLES);
                sample_ok <= 1'b0;
            end else begin
                block_count <= block_count + 7'd1;
                if (settle_count != 0) settle_count <= settle_count - 5'd1;
                sample_ok <= settle_count <= 5'd1;
            end
        end
    end

    // ADAPTATION
    logic [1:0] level_rail, threshold_rail, tap_rail;
    logic [1:0][15:0] correlation, intruding, measured;

    rx_adapt_half adapt_e (
        .clk(clk156), .rst_n(reset_n), .clear(adapt_clear || soft_reset), .enable(adapt_enable),
        .coarse(coarse), .side(side), .sample_ok(sample_ok),
        .level(level_e), .error(error_e), .previous(previous_e), .zero(zero[0]),
        .measure_clear(measure_clear), .correlate(correlate), .measure(measure),
        .code(adapt_code[0]), .tap(tap[0]), .level_up(levels[0]), .level_down(levels[1]),
        .level_rail(level_rail[0]), .threshold_rail(threshold_rail[0]), .tap_rail(tap_rail[0]),
        .correlation(correlation[0]), .intruding(intruding[0]), .measured(measured[0])
    );

    rx_adapt_half adapt_o (
        .clk(clk156), .rst_n(reset_n), .clear(adapt_clear || soft_reset), .enable(adapt_enable),
        .coarse(coarse), .side(side), .sample_ok(sample_ok),
        .level(level_o), .error(error_o), .previous(previous_o), .zero(zero[1]),
        .measure_clear(measure_clear), .correlate(correlate), .measure(measure),
        .code(adapt_code[1]), .tap(tap[1]), .level_up(levels[2]), .level_down(levels[3]),
        .level_rail(level_rail[1]), .threshold_rail(threshold_rail[1]), .tap_rail(tap_rail[1]),
        .correlation(correlation[1]), .intruding(intruding[1]), .measured(measured[1])
    );

    // CALIBRATION
    logic       cal_start, cal_active;
    logic [1:0] cal_done, cal_fail;
    logic [1:0][1:0] cal_cause, cal_slicer;

    rx_calibration #(.SETTLE_CYCLES(SETTLE_CYCLES)) cal_e (
        .clk(clk156), .rst_n(reset_n), .clear(soft_reset), .start(cal_start),
        .level(level_e), .error(error_e), .code(cal_code[0]), .zero(zero[0]),
        .busy(), .done(cal_done[0]), .fail(cal_fail[0]), .cause(cal_cause[0]), .slicer(cal_slicer[0])
    );

    rx_calibration #(.SETTLE_CYCLES(SETTLE_CYCLES)) cal_o (
        .clk(clk156), .rst_n(reset_n), .clear(soft_reset), .start(cal_start),
        .level(level_o), .error(error_o), .code(cal_code[1]), .zero(zero[1]),
        .busy(), .done(cal_done[1]), .fail(cal_fail[1]), .cause(cal_cause[1]), .slicer(cal_slicer[1])
    );

    // SEQUENCER
    rx_sequencer #(.BOOST_RESET(BOOST_RESET), .LFEQ_RESET(LFEQ_RESET)) sequencer (
        .clk(clk156), .rst_n(reset_n), .clear(soft_reset), .start(start), .prbs_off(prbs_off),
        .boost_override(boost_override), .boost_setting(boost_setting),
        .lfeq_override(lfeq_override), .lfeq_setting(lfeq_setting),
        .cal_start(cal_start), .cal_active(cal_active), .cal_done(cal_done), .cal_fail(cal_fail),
        .cal_cause(cal_cause), .cal_slicer(cal_slicer),
        .adapt_clear(adapt_clear), .adapt_enable(adapt_enable), .coarse(coarse),
        .measure_clear(measure_clear), .correlate(correlate), .measure(measure),
        .level_rail(level_rail), .threshold_rail(threshold_rail), .tap_rail(tap_rail),
        .tap(tap), .levels(levels), .correlation(correlation), .intruding(intruding),
        .measured(measured), .prbs_locked(prbs_locked),
        .checking(checking), .boost(boost_in_use), .lfeq(lfeq_in_use), .state(state), .ready(ready), .fail(fail),
        .fail_cause(fail_cause), .fail_slicer(fail_slicer), .boost_figures(boost_figures),
        .lfeq_figures(lfeq_figures)
    );

    // LANE CODES
    // Held in one register, so the lane DACs never see a combinational glitch.
    logic [81:0] lane_codes;                        // lfeq, cal, boost, term, taps, thresholds

    always_ff @(posedge clk156 or negedge reset_n) begin
        if (!reset_n) begin
            lane_codes <= {LFEQ_RESET, 1'b0, BOOST_RESET, TERM_RESET, 74'd0};
        end else begin
            lane_codes <= {lfeq_in_use, cal_active, boost_in_use, term_code,
                           cal_active ? 5'd0 : tap[0], cal_active ? 5'd0 : tap[1],
                           cal_active ? cal_code[0] : adapt_code[0],
                           cal_active ? cal_code[1] : adapt_code[1]};
        end
    end

    assign {lfeq, cal, boost, term, tap_e, tap_o} = lane_codes[81:64];
    assign {thr_e3, thr_e2, thr_e1, thr_e0} = lane_codes[63:32];
    assign {thr_o3, thr_o2, thr_o1, thr_o0} = lane_codes[31:0];

endmodule
