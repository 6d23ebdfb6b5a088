// Duty-cycle correction loop

module saptx_dcc #(
    parameter int STEP_CYCLES = 512,
    parameter int STROBE_AT = 480
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              go,
    input  logic              abort,
    input  logic [7:0]        limit,
    input  logic              cmp_valid,
    input  logic              cmp_out,
    output logic signed [5:0] code,
    output logic              chop,
    output logic              strobe,
    output logic              busy,
    output logic              done,
    output logic              timeout
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        FINISH
    } phase_t;

    phase_t            phase;
    logic [5:0]        result;
    logic [5:0]        trial;
    logic [2:0]        bit_index;
    logic signed [5:0] first_trip;
    logic signed [5:0] loaded;
    logic signed [6:0] trip_sum;
    logic [7:0]        steps;
    logic              decided;
    logic              decision;
    logic              at_strobe;
    logic              at_end;

    // Offset binary search word, code = result - 32
    assign trial = result | (6'd1 << bit_index);
    // Each search ends half an LSB low on average, so the mean rounds up
    assign trip_sum = $signed({first_trip[5], first_trip}) + $signed({~result[5], ~result[5], result[4:0]}) + 7'sd1;

    // Step timer and strobe
    // Undo the chopper's inversion so that 1 always means duty too high
    saptx_strobe #(
        .STEP_CYCLES(STEP_CYCLES),
        .STROBE_AT(STROBE_AT),
        .WIDTH(10)
    ) timer (
        .clk, .rst_n, .run(phase == SEARCH), .invert(chop), .cmp_valid, .cmp_out,
        .strobe, .decided, .decision, .at_strobe, .at_end
    );

    // Trip search in each chopper phase, then the mean of the two
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            result <= 6'd0;
            bit_index <= 3'd5;
            chop <= 1'b0;
            first_trip <= '0;
            loaded <= '0;
            steps <= '0;
            done <= 1'b0;
            timeout <= 1'b0;
        end else if (abort) begin
            phase <= IDLE;
            chop <= 1'b0;
            done <= 1'b0;
            timeout <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (go) begin
                        phase <= SEARCH;
                        result <= 6'd0;
                        bit_index <= 3'd5;
                        chop <= 1'b0;
                        steps <= '0;
                        loaded <= '0;
                        done <= 1'b0;
                        timeout <= 1'b0;
                    end
                end

                SEARCH: begin
                    if (at_strobe)
                        steps <= steps + 1'b1;

                    if (decided) begin
                        if (bit_index == 3'd0) begin
                            if (!chop) begin
                                first_trip <= $signed({~(decision ? result[5] : trial[5]),
                                                       decision ? result[4:0] : trial[4:0]});
                                result <= 6'd0;
                                bit_index <= 3'd5;
                                chop <= 1'b1;
                            end else begin
                                if (!decision)
                                    result <= trial;
                                phase <= FINISH;
                            end
                        end else begin
                            if (!decision)
                                result <= trial;
                            bit_index <= bit_index - 1'b1;
                        end
                    end else if (steps >= limit && at_end) begin
                        timeout <= 1'b1;
                        loaded <= '0;
                        chop <= 1'b0;
                        phase <= IDLE;
                    end
                end

                FINISH: begin
                    loaded <= trip_sum[6:1];
                    done <= 1'b1;
                    chop <= 1'b0;
                    phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign code = (phase == SEARCH) ? $signed({~trial[5], trial[4:0]}) : loaded;
    assign busy = (phase != IDLE);

endmodule
