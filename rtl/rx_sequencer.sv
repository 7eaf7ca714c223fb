// Bring-up sequencer: calibration, boost and lfeq choice, adaptation, PRBS lock, with a time-out on each step.
module rx_sequencer #(
    parameter logic [1:0] BOOST_RESET   = 2'd0,
    parameter logic [1:0] LFEQ_RESET    = 2'd0,
    parameter int COARSE_CYCLES   = 768,
    parameter int FINE_CYCLES     = 768,
    parameter int WINDOW_CYCLES   = 512,           // settling check in adaptation
    parameter int MEASURE_SAMPLES = 1024,
    parameter int CAL_TIMEOUT     = 1024,
    parameter int BOOST_TIMEOUT   = 24576,
    parameter int LFEQ_TIMEOUT    = 24576,
    parameter int ADAPT_TIMEOUT   = 16384,
    parameter int LOCK_TIMEOUT    = 4096
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        prbs_off,
    input  logic        boost_override,
    input  logic [1:0]  boost_setting,
    input  logic        lfeq_override,
    input  logic [1:0]  lfeq_setting,

    // CALIBRATION
    output logic        cal_start,
    output logic        cal_active,
    input  logic [1:0]  cal_done,                  // odd half in bit 1
    input  logic [1:0]  cal_fail,
    input  logic [1:0][1:0] cal_cause,
    input  logic [1:0][1:0] cal_slicer,

    // ADAPTATION
    output logic        adapt_clear,
    output logic        adapt_enable,
    output logic        coarse,
    output logic        measure_clear,
    output logic        correlate,
    output logic        measure,
    input  logic [1:0]  level_rail,
    input  logic [1:0]  threshold_rail,
    input  logic [1:0]  tap_rail,
    input  logic [1:0][4:0] tap,
    input  logic [3:0][7:0] levels,                // up e, down e, up o, down o
    input  logic [1:0][15:0] correlation,
    input  logic [1:0][15:0] intruding,
    input  logic [1:0][15:0] measured,
    input  logic        prbs_locked,

    // STATUS
    output logic        checking,                  // PRBS lock and ready, when the checker runs
    output logic [1:0]  boost,
    output logic [1:0]  lfeq,
    output logic [3:0]  state,
    output logic        ready,
    output logic        fail,
    output logic [3:0]  fail_cause,
    output logic [2:0]  fail_slicer,
    output logic [3:0][15:0] boost_figures,
    output logic [3:0][15:0] lfeq_figures
);

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] CAL    = 4'd1;
    localparam logic [3:0] CHOOSE = 4'd2;
    localparam logic [3:0] ADAPT  = 4'd3;
    localparam logic [3:0] LOCK   = 4'd4;
    localparam logic [3:0] READY  = 4'd5;
    localparam logic [3:0] FAIL   = 4'd6;
    localparam logic [3:0] LFEQ   = 4'd7;           // after FAIL, so the other states keep their codes

    localparam logic [3:0] NO_CAUSE          = 4'd0;
    localparam logic [3:0] CAL_RAIL          = 4'd1;
    localparam logic [3:0] CAL_UNCONFIRMED   = 4'd2;
    localparam logic [3:0] CAL_UNKNOWN       = 4'd3;
    localparam logic [3:0] CAL_TIME_OUT      = 4'd4;
    localparam logic [3:0] BOOST_NONE        = 4'd5;
    localparam logic [3:0] BOOST_TIME_OUT    = 4'd6;
    localparam logic [3:0] LEVEL_RAIL        = 4'd7;
    localparam logic [3:0] THRESHOLD_RAIL    = 4'd8;
    localparam logic [3:0] TAP_RAIL          = 4'd9;
    localparam logic [3:0] ADAPT_TIME_OUT    = 4'd10;
    localparam logic [3:0] LOCK_TIME_OUT     = 4'd11;
    localparam logic [3:0] LFEQ_TIME_OUT     = 4'd12;

    localparam logic [1:0] PHASE_COARSE  = 2'd0;
    localparam logic [1:0] PHASE_FINE    = 2'd1;
    localparam logic [1:0] PHASE_MEASURE = 2'd2;

    logic [15:0] step_cycles, phase_cycles;
    logic [1:0]  phase;
    logic [1:0]  trial;                            // boost or lfeq setting under trial
    logic [1:0]  chosen, lfeq_chosen;
    logic [14:0] best_figure;
    logic        have_best;
    logic [3:0]  rail_cause;                       // first rail met during a choice
    logic [5:0][7:0] window_start;

    // RAILS
    logic [3:0] rail;

    always_comb begin
        if (|level_rail)          rail = LEVEL_RAIL;
        else if (|threshold_rail) rail = THRESHOLD_RAIL;
        else if (|tap_rail)       rail = TAP_RAIL;
        else                      rail = NO_CAUSE;
    end

    // BOOST FIGURE
    // Outer samples of both halves that fall within 13/16 of their level, counted over the same number of
    // samples at every setting, so the setting with the fewest has the most open eye. A setting is refused
    // while a tap sits at code 0 with a negative first post-cursor correlation. Setting 0 is never refused,
    // because no setting equalizes less, so a channel that every setting over-equalizes still gets one.
    logic [16:0] figure_sum;
    logic [14:0] figure;
    logic        refuse, better, lower, measured_done, figure_done;

    assign figure_sum = 17'(intruding[0]) + 17'(intruding[1]);
    assign refuse     = trial != 2'd0 &&
                        ((tap[0] == 5'd0 && correlation[0][15]) || (tap[1] == 5'd0 && correlation[1][15]));

    // The figure is summed in the cycle after the counts stop and compared in the next, and the choice
    // follows it. The counts, the taps, the correlations and the best figure stay put meanwhile.
    // The lfeq choice takes the plain comparison (lower), without the refusal. At the slow corners the
    // low-frequency shelf pulls a small first post-cursor below zero, and that must not veto the setting.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            figure <= '0;
            better <= 1'b0;
            lower <= 1'b0;
            measured_done <= 1'b0;
            figure_done <= 1'b0;
        end else begin
            figure <= figure_sum > 17'h7fff ? 15'h7fff : figure_sum[14:0];
            better <= !refuse && (!have_best || figure < best_figure);
            lower <= !have_best || figure < best_figure;
            measured_done <= measured[0] >= 16'(MEASURE_SAMPLES) && measured[1] >= 16'(MEASURE_SAMPLES);
            figure_done <= measured_done;
        end
    end

    // SETTLING CHECK
    // Each code is compared with the window's start in one cycle and the results are combined in the next,
    // so the check at the end of a window sees the codes of two cycles before.
    logic [5:0][7:0] watched;
    logic [5:0]      near;
    logic            settled;

    assign watched = {3'd0, tap[1], 3'd0, tap[0], levels};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            near <= '0;
            settled <= 1'b0;
        end else begin
            for (int i = 0; i < 6; i++) begin
                near[i] <= (watched[i] <= window_start[i] + 8'd1) && (window_start[i] <= watched[i] + 8'd1);
            end
            settled <= &near;
        end
    end

    // STEP TIME-OUT
    logic timed_out;

    always_comb begin
        case (state)
            CAL:     timed_out = step_cycles >= 16'(CAL_TIMEOUT);
            CHOOSE:  timed_out = step_cycles >= 16'(BOOST_TIMEOUT);
            LFEQ:    timed_out = step_cycles >= 16'(LFEQ_TIMEOUT);
            ADAPT:   timed_out = step_cycles >= 16'(ADAPT_TIMEOUT);
            LOCK:    timed_out = step_cycles >= 16'(LOCK_TIMEOUT);
            default: timed_out = 1'b0;
        endcase
    end

    assign ready        = state == READY;
    assign checking     = state == LOCK || state == READY;
    assign fail         = state == FAIL;
    assign cal_active   = state == CAL;
    assign adapt_enable = state == CHOOSE || state == LFEQ || state == ADAPT || state == LOCK || state == READY;
    assign coarse       = (state == CHOOSE || state == LFEQ || state == ADAPT) && phase == PHASE_COARSE;
    assign correlate    = state == CHOOSE && phase == PHASE_FINE;
    assign measure      = (state == CHOOSE || state == LFEQ) && phase == PHASE_MEASURE;

    always_comb begin
        if (boost_override)       boost = boost_setting;
        else if (state == CHOOSE) boost = trial;
        else                      boost = chosen;
    end

    always_comb begin
        if (lfeq_override)      lfeq = lfeq_setting;
        else if (state == LFEQ) lfeq = trial;
        else                    lfeq = lfeq_chosen;
    end

    // The step after the boost choice, or after calibration when the boost is overridden
    logic [3:0] after_boost;

    assign after_boost = lfeq_override ? ADAPT : LFEQ;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= PHASE_COARSE;
            step_cycles <= '0;
            phase_cycles <= '0;
            trial <= '0;
            chosen <= BOOST_RESET;
            lfeq_chosen <= LFEQ_RESET;
            best_figure <= '0;
            have_best <= 1'b0;
            rail_cause <= NO_CAUSE;
            window_start <= '0;
            fail_cause <= NO_CAUSE;
            fail_slicer <= '0;
            boost_figures <= '0;
            lfeq_figures <= '0;
            cal_start <= 1'b0;
            adapt_clear <= 1'b0;
            measure_clear <= 1'b0;
        end else if (clear) begin
            state <= IDLE;
            phase <= PHASE_COARSE;
            step_cycles <= '0;
            phase_cycles <= '0;
            chosen <= BOOST_RESET;
            lfeq_chosen <= LFEQ_RESET;
            fail_cause <= NO_CAUSE;
            fail_slicer <= '0;
            cal_start <= 1'b0;
            adapt_clear <= 1'b1;
            measure_clear <= 1'b1;
        end else begin
            cal_start <= 1'b0;
            adapt_clear <= 1'b0;
            measure_clear <= 1'b0;
            step_cycles <= step_cycles + 16'd1;
            phase_cycles <= phase_cycles + 16'd1;

            if (start) begin
                state <= CAL;
                step_cycles <= '0;
                fail_cause <= NO_CAUSE;
                fail_slicer <= '0;
                boost_figures <= '0;
                lfeq_figures <= '0;
                lfeq_chosen <= LFEQ_RESET;
                cal_start <= 1'b1;
                adapt_clear <= 1'b1;
            end else begin
                case (state)
                    CAL: begin
                        if (|cal_fail) begin
                            state <= FAIL;
                            fail_slicer <= cal_fail[0] ? {1'b0, cal_slicer[0]} : {1'b1, cal_slicer[1]};
                            case (cal_fail[0] ? cal_cause[0] : cal_cause[1])
                                2'd1:    fail_cause <= CAL_RAIL;
                                2'd2:    fail_cause <= CAL_UNCONFIRMED;
                                default: fail_cause <= CAL_UNKNOWN;
                            endcase
                        end else if (&cal_done) begin
                            state <= boost_override ? after_boost : CHOOSE;
                            step_cycles <= '0;
                            phase <= PHASE_COARSE;
                            phase_cycles <= '0;
                            trial <= '0;
                            have_best <= 1'b0;
                            rail_cause <= NO_CAUSE;
                            adapt_clear <= 1'b1;
                            measure_clear <= 1'b1;
                        end else if (timed_out) begin
                            state <= FAIL;
                            fail_cause <= CAL_TIME_OUT;
                        end
                    end

                    CHOOSE: begin
                        if (timed_out) begin
                            state <= FAIL;
                            fail_cause <= BOOST_TIME_OUT;
                        end else if (rail != NO_CAUSE || (phase == PHASE_MEASURE && figure_done)) begin
                            // A setting that meets a rail is refused, and its cause is kept in case none is left.
                            if (rail != NO_CAUSE) begin
                                boost_figures[trial] <= 16'h8000;
                                if (rail_cause == NO_CAUSE) rail_cause <= rail;
                            end else begin
                                boost_figures[trial] <= {refuse, figure};
                                if (better) begin
                                    have_best <= 1'b1;
                                    best_figure <= figure;
                                    chosen <= trial;
                                end
                            end

                            phase <= PHASE_COARSE;
                            phase_cycles <= '0;
                            adapt_clear <= 1'b1;
                            measure_clear <= 1'b1;
                            if (trial == 2'd3) begin
                                if (have_best || (rail == NO_CAUSE && !refuse)) begin
                                    // The lfeq choice starts afresh, after the updates above
                                    state <= after_boost;
                                    step_cycles <= '0;
                                    trial <= '0;
                                    have_best <= 1'b0;
                                    rail_cause <= NO_CAUSE;
                                end else begin
                                    state <= FAIL;
                                    if (rail_cause != NO_CAUSE) fail_cause <= rail_cause;
                                    else if (rail != NO_CAUSE)  fail_cause <= rail;
                                    else                        fail_cause <= BOOST_NONE;
                                end
                            end else begin
                                trial <= trial + 2'd1;
                            end
                        end else if (phase == PHASE_COARSE && phase_cycles >= 16'(COARSE_CYCLES - 1)) begin
                            phase <= PHASE_FINE;
                            phase_cycles <= '0;
                            measure_clear <= 1'b1;
                        end else if (phase == PHASE_FINE && phase_cycles >= 16'(FINE_CYCLES - 1)) begin
                            phase <= PHASE_MEASURE;
                            phase_cycles <= '0;
                        end
                    end

                    LFEQ: begin
                        if (timed_out) begin
                            state <= FAIL;
                            fail_cause <= LFEQ_TIME_OUT;
                        end else if (rail != NO_CAUSE || (phase == PHASE_MEASURE && figure_done)) begin
                            if (rail != NO_CAUSE) begin
                                lfeq_figures[trial] <= 16'h8000;
                                if (rail_cause == NO_CAUSE) rail_cause <= rail;
                            end else begin
                                lfeq_figures[trial] <= {1'b0, figure};
                                if (lower) begin
                                    have_best <= 1'b1;
                                    best_figure <= figure;
                                    lfeq_chosen <= trial;
                                end
                            end

                            phase <= PHASE_COARSE;
                            phase_cycles <= '0;
                            adapt_clear <= 1'b1;
                            measure_clear <= 1'b1;
                            if (trial == 2'd3) begin
                                if (have_best || rail == NO_CAUSE) begin
                                    state <= ADAPT;
                                    step_cycles <= '0;
                                end else begin
                                    state <= FAIL;
                                    fail_cause <= rail_cause != NO_CAUSE ? rail_cause : rail;
                                end
                            end else begin
                                trial <= trial + 2'd1;
                            end
                        end else if (phase == PHASE_COARSE && phase_cycles >= 16'(COARSE_CYCLES - 1)) begin
                            phase <= PHASE_FINE;
                            phase_cycles <= '0;
                            measure_clear <= 1'b1;
                        end else if (phase == PHASE_FINE && phase_cycles >= 16'(FINE_CYCLES - 1)) begin
                            phase <= PHASE_MEASURE;
                            phase_cycles <= '0;
                        end
                    end

                    ADAPT: begin
                        if (rail != NO_CAUSE) begin
                            state <= FAIL;
                            fail_cause <= rail;
                        end else if (timed_out) begin
                            state <= FAIL;
                            fail_cause <= ADAPT_TIME_OUT;
                        end else if (phase == PHASE_COARSE) begin
                            if (phase_cycles >= 16'(COARSE_CYCLES - 1)) begin
                                phase <= PHASE_FINE;
                                phase_cycles <= '0;
                                window_start <= watched;
                            end
                        end else if (phase_cycles >= 16'(WINDOW_CYCLES - 1)) begin
                            phase_cycles <= '0;
                            window_start <= watched;
                            if (settled) begin
                                state <= prbs_off ? READY : LOCK;
                                step_cycles <= '0;
                            end
                        end
                    end

                    LOCK: begin
                        if (rail != NO_CAUSE) begin
                            state <= FAIL;
                            fail_cause <= rail;
                        end else if (prbs_locked) begin
                            state <= READY;
                        end else if (timed_out) begin
                            state <= FAIL;
                            fail_cause <= LOCK_TIME_OUT;
                        end
                    end

                    READY: begin
                        if (rail != NO_CAUSE) begin
                            state <= FAIL;
                            fail_cause <= rail;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
