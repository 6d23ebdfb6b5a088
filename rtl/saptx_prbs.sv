// Parallel PRBS7 and PRBS31

module saptx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        advance,
    input  logic        long_sequence,
    output logic [63:0] word
);

    localparam logic [6:0]  SEED7  = 7'h7F;
    localparam logic [30:0] SEED31 = 31'h7FFF_FFFF;

    logic [6:0]  state7;
    logic [30:0] state31;
    logic [63:0] word7;
    logic [63:0] word31;
    logic [6:0]  next7;
    logic [30:0] next31;

    // Next 64 bits of b[n] = b[n-p] ^ b[n-q], history bit 0 the most recent
    function automatic logic [63:0] extend7(input logic [6:0] history);
        logic [6:0] shift;
        shift = history;
        for (int k = 0; k < 64; k++) begin
            extend7[k] = shift[5] ^ shift[6];
            shift = {shift[5:0], extend7[k]};
        end
    endfunction

    function automatic logic [63:0] extend31(input logic [30:0] history);
        logic [30:0] shift;
        shift = history;
        for (int k = 0; k < 64; k++) begin
            extend31[k] = shift[27] ^ shift[30];
            shift = {shift[29:0], extend31[k]};
        end
    endfunction

    assign word7 = extend7(state7);
    assign word31 = extend31(state31);

    // The newest bit of a word is bit 63, so the history reverses its top bits
    always_comb begin
        for (int k = 0; k < 7; k++)
            next7[k] = word7[63 - k];
        for (int k = 0; k < 31; k++)
            next31[k] = word31[63 - k];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state7 <= SEED7;
            state31 <= SEED31;
        end else if (restart) begin
            state7 <= SEED7;
            state31 <= SEED31;
        end else if (advance) begin
            if (long_sequence)
                state31 <= next31;
            else
                state7 <= next7;
        end
    end

    assign word = long_sequence ? word31 : word7;

endmodule
