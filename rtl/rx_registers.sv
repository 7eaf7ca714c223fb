// Control and status registers on a synchronous write and read port.
module rx_registers #(
    parameter logic [1:0] BOOST_RESET = 2'd0,
    parameter logic [1:0] LFEQ_RESET  = 2'd0,
    parameter logic [2:0] TERM_RESET  = 3'd4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    // CONTROL OUT
    output logic        start,
    output logic        soft_reset,
    output logic        prbs_off,
    output logic        tx_precode,
    output logic        decode_en,
    output logic        errors_clear,
    output logic        boost_override,
    output logic [1:0]  boost_setting,
    output logic        lfeq_override,
    output logic [1:0]  lfeq_setting,
    output logic [2:0]  term,

    // STATUS IN
    input  logic [3:0]  state,
    input  logic        ready,
    input  logic        fail,
    input  logic [3:0]  fail_cause,
    input  logic [2:0]  fail_slicer,               // half in bit 2, slicer index below
    input  logic        prbs_locked,
    input  logic [23:0] errors,
    input  logic [1:0]  boost_in_use,
    input  logic [1:0]  lfeq_in_use,
    input  logic [4:0]  tap_e,
    input  logic [4:0]  tap_o,
    input  logic [3:0][7:0] levels,                // up e, down e, up o, down o
    input  logic [3:0][7:0] thresholds_e,
    input  logic [3:0][7:0] thresholds_o,
    input  logic [3:0][7:0] zero_e,
    input  logic [3:0][7:0] zero_o,
    input  logic [3:0][15:0] boost_figures,        // bit 15 rejected
    input  logic [3:0][15:0] lfeq_figures          // bit 15 met a rail
);

    localparam logic [3:0] CTRL        = 4'h0;
    localparam logic [3:0] STATUS      = 4'h1;
    localparam logic [3:0] PRECODE     = 4'h2;
    localparam logic [3:0] ERRORS      = 4'h3;
    localparam logic [3:0] BOOST       = 4'h4;
    localparam logic [3:0] TERM        = 4'h5;
    localparam logic [3:0] CODES_TAP   = 4'h6;
    localparam logic [3:0] CODES_LEVEL = 4'h7;
    localparam logic [3:0] CODES_THR_E = 4'h8;
    localparam logic [3:0] CODES_THR_O = 4'h9;
    localparam logic [3:0] CODES_ZERO_E = 4'ha;
    localparam logic [3:0] CODES_ZERO_O = 4'hb;
    localparam logic [3:0] FIGURES_LOW  = 4'hc;
    localparam logic [3:0] FIGURES_HIGH = 4'hd;
    localparam logic [3:0] LFEQ         = 4'he;

    logic refused;
    logic lfeq_page;                               // FIGURES reads the lfeq figures

    // WRITES
    // rx_decode_en takes the written value AND the written tx_precode, so a read-modify-write that
    // clears tx_precode can never leave decoding on.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b0;
            soft_reset <= 1'b0;
            errors_clear <= 1'b0;
            prbs_off <= 1'b0;
            tx_precode <= 1'b0;
            decode_en <= 1'b0;
            refused <= 1'b0;
            boost_override <= 1'b0;
            boost_setting <= BOOST_RESET;
            lfeq_override <= 1'b0;
            lfeq_setting <= LFEQ_RESET;
            lfeq_page <= 1'b0;
            term <= TERM_RESET;
        end else begin
            start <= write && address == CTRL && write_data[0];
            soft_reset <= write && address == CTRL && write_data[1];
            errors_clear <= write && address == ERRORS;
            if (write) begin
                case (address)
                    CTRL: prbs_off <= write_data[2];
                    STATUS: if (write_data[11]) refused <= 1'b0;
                    PRECODE: begin
                        tx_precode <= write_data[1];
                        decode_en <= write_data[2] && write_data[1];
                        if (write_data[2] && !write_data[1]) refused <= 1'b1;
                    end
                    BOOST: begin
                        boost_override <= write_data[0];
                        boost_setting <= write_data[2:1];
                    end
                    TERM: term <= write_data[2:0];
                    LFEQ: begin
                        lfeq_override <= write_data[0];
                        lfeq_setting <= write_data[2:1];
                        lfeq_page <= write_data[3];
                    end
                    default: ;
                endcase
            end
        end
    end

    // READS
    // reg_addr arrives late in the cycle, so it is decoded once into one select a register, which picks
    // among read words formed ahead of it. The lfeq figures share the FIGURES words under a page bit, because
    // two more words on that select missed setup at the slow corner.
    logic [15:0]       selected;
    logic [15:0][31:0] words;

    assign selected            = 16'd1 << address;
    assign words[CTRL]         = {29'd0, prbs_off, 2'b00};
    assign words[STATUS]       = {17'd0, fail_slicer, refused, prbs_locked, fail, ready, fail_cause, state};
    assign words[PRECODE]      = {29'd0, decode_en, tx_precode, 1'b1};
    assign words[ERRORS]       = {8'd0, errors};
    assign words[BOOST]        = {26'd0, boost_in_use, 1'b0, boost_setting, boost_override};
    assign words[TERM]         = {29'd0, term};
    assign words[CODES_TAP]    = {11'd0, tap_o, 3'd0, tap_e, 6'd0, boost_in_use};
    assign words[CODES_LEVEL]  = levels;
    assign words[CODES_THR_E]  = thresholds_e;
    assign words[CODES_THR_O]  = thresholds_o;
    assign words[CODES_ZERO_E] = zero_e;
    assign words[CODES_ZERO_O] = zero_o;
    assign words[FIGURES_LOW]  = lfeq_page ? {lfeq_figures[1], lfeq_figures[0]} : {boost_figures[1], boost_figures[0]};
    assign words[FIGURES_HIGH] = lfeq_page ? {lfeq_figures[3], lfeq_figures[2]} : {boost_figures[3], boost_figures[2]};
    assign words[LFEQ]         = {26'd0, lfeq_in_use, lfeq_page, lfeq_setting, lfeq_override};
    assign words[15]           = '0;

    function automatic logic [31:0] pick(input logic [15:0] select, input logic [15:0][31:0] word);
        pick = '0;
        for (int i = 0; i < 16; i++) pick |= {32{select[i]}} & word[i];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) read_data <= '0;
        else        read_data <= pick(selected, words);
    end

endmodule
