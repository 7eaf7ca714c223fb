// 1+D mod 4 decoder on 16 symbols with the last symbol carried into the next word.
module rx_decoder (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             decode_en,
    input  logic [15:0][1:0] word,                 // precoded level indices, index 0 oldest
    input  logic             word_valid,
    output logic [31:0]      bits,                 // Gray-decoded, bit 0 oldest
    output logic             bits_valid,
    output logic             seed_ok               // the word did not use an invalid carried symbol
);

    logic [1:0] carried;
    logic       carried_valid;
    logic       decode_en_last;

    // DECODE
    wire [15:0][1:0] decoded;
    wire [31:0]      gray_bits;

    assign decoded[0] = decode_en ? word[0] + carried : word[0];

    for (genvar i = 1; i < 16; i++) begin : symbol
        assign decoded[i] = decode_en ? word[i] + word[i - 1] : word[i];
    end

    // GRAY TO BITS
    for (genvar i = 0; i < 16; i++) begin : gray
        assign gray_bits[2 * i]     = decoded[i][1];
        assign gray_bits[2 * i + 1] = decoded[i][1] ^ decoded[i][0];
    end

    // CARRIED SYMBOL
    // A change of decode_en invalidates the carried symbol, because the far end changes its precoder at
    // about the same time and the symbol before the change belongs to the other mode.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            carried <= '0;
            carried_valid <= 1'b0;
            decode_en_last <= 1'b0;
            bits <= '0;
            bits_valid <= 1'b0;
            seed_ok <= 1'b0;
        end else if (clear) begin
            carried_valid <= 1'b0;
            decode_en_last <= decode_en;
            bits_valid <= 1'b0;
            seed_ok <= 1'b0;
        end else begin
            decode_en_last <= decode_en;
            bits_valid <= word_valid;
            if (decode_en != decode_en_last) begin
                carried_valid <= 1'b0;
            end else if (word_valid) begin
                bits <= gray_bits;
                seed_ok <= carried_valid || !decode_en;
                carried <= word[15];
                carried_valid <= 1'b1;
            end
            if (decode_en != decode_en_last) bits_valid <= 1'b0;
        end
    end

endmodule
