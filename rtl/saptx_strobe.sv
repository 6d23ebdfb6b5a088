// Comparator step timer and strobe

module saptx_strobe #(
    parameter int STEP_CYCLES = 64,
    parameter int STROBE_AT = 32,
    parameter int WIDTH = 7
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic invert,
    input  logic cmp_valid,
    input  logic cmp_out,
    output logic strobe,
    output logic decided,
    output logic decision,
    output logic at_strobe,
    output logic at_end
);

    localparam logic [WIDTH-1:0] STEP_END = WIDTH'(STEP_CYCLES - 1);
    localparam logic [WIDTH-1:0] STROBE_CYCLE = WIDTH'(STROBE_AT);

    logic [WIDTH-1:0] cycle;
    logic             answered;

    assign at_strobe = run && (cycle == STROBE_CYCLE);
    assign at_end = run && (cycle == STEP_END);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            strobe <= 1'b0;
            answered <= 1'b0;
            decided <= 1'b0;
            decision <= 1'b0;
        end else begin
            decided <= 1'b0;
            if (!run) begin
                cycle <= '0;
                strobe <= 1'b0;
                answered <= 1'b0;
            end else begin
                cycle <= (cycle == STEP_END) ? '0 : cycle + 1'b1;
                if (cycle == STROBE_CYCLE)
                    strobe <= 1'b1;

                // Take the decision one cycle after valid to let the data flop settle
                if (strobe && cmp_valid && !answered)
                    answered <= 1'b1;
                if (answered) begin
                    decision <= cmp_out ^ invert;
                    decided <= 1'b1;
                    answered <= 1'b0;
                    strobe <= 1'b0;
                end

                // A step that got no answer is dropped and repeated
                if (cycle == STEP_END) begin
                    strobe <= 1'b0;
                    answered <= 1'b0;
                end
            end
        end
    end

endmodule
