// Two cycles of eight symbols into one 16-symbol word with a word-valid enable.
module rx_gearbox (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic [7:0][1:0]  symbols,              // stream order, index 0 oldest
    output logic [15:0][1:0] word,
    output logic             word_valid
);

    logic       phase;
    logic [7:0][1:0] held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 1'b0;
            held <= '0;
            word <= '0;
            word_valid <= 1'b0;
        end else if (clear) begin
            phase <= 1'b0;
            word_valid <= 1'b0;
        end else begin
            phase <= !phase;
            word_valid <= phase;
            if (!phase) held <= symbols;
            else        word <= {symbols, held};
        end
    end

endmodule
