// 64:32 serialiser

module saptx_serialiser (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic [63:0] word,
    output logic [31:0] d
);

    logic [31:0] upper;

    // Send the low half first, because bit 0 leaves the pads first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d <= '0;
            upper <= '0;
        end else if (word_en) begin
            d <= word[31:0];
            upper <= word[63:32];
        end else begin
            d <= upper;
        end
    end

endmodule
