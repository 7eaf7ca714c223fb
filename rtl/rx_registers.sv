// Control and status registers on a synchronous write and read port.
module rx_registers #(
    parameter logic [1:0] BOOST_RESET = 2'd0,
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
    input  logic [4:0]  tap_e,
    input  logic [4:0]  tap_o,
    input  logic [3:0][7:0] levels,                // up e, down e, up o, down o
    input  logic [3:0][7:0] thresholds_e,
    input  logic [3:0][7:0] thresholds_o,
    input  logic [3:0][7:0] zero_e,
    input  logic [3:0][7:0] zero_o,
    input  logic [3:0][15:0] boost_figures         // bit 15 rejected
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

    logic refused;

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
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CTRL:         read_data <= {29'd0, prbs_off, 2'b00};
                STATUS:       read_data <= {17'd0, fail_slicer, refused, prbs_locked, fail, ready,
                                            fail_cause, state};
                PRECODE:      read_data <= {29'd0, decode_en, tx_precode, 1'b1};
                ERRORS:       read_data <= {8'd0, errors};
                BOOST:        read_data <= {26'd0, boost_in_use, 1'b0, boost_setting, boost_override};
                TERM:         read_data <= {29'd0, term};
                CODES_TAP:    read_data <= {11'd0, tap_o, 3'd0, tap_e, 6'd0, boost_in_use};
                CODES_LEVEL:  read_data <= levels;
                CODES_THR_E:  read_data <= thresholds_e;
                CODES_THR_O:  read_data <= thresholds_o;
                CODES_ZERO_E: read_data <= zero_e;
                CODES_ZERO_O: read_data <= zero_o;
                FIGURES_LOW:  read_data <= {boost_figures[1], boost_figures[0]};
                FIGURES_HIGH: read_data <= {boost_figures[3], boost_figures[2]};
                default:      read_data <= '0;
            endcase
        end
    end

endmodule
