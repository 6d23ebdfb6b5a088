// Impedance calibration search

module saptx_zcal #(
    parameter int STEP_CYCLES = 64,
    parameter int STROBE_AT = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic       abort,
    input  logic [7:0] limit,
    input  logic       cmp_valid,
    input  logic       cmp_out,
    output logic [3:0] code,
    output logic [1:0] extend,
    output logic       strobe,
    output logic       busy,
    output logic       done,
    output logic       range_error,
    output logic       timeout
);

    localparam logic [3:0] MID_SCALE = 4'd8;

    typedef enum logic [2:0] {
        IDLE,
        SEARCH,
        CHECK_LOW,
        CHECK_HIGH,
        CHECK_END,
        FINISH
    } phase_t;

    phase_t      phase;
    logic [3:0]  result;
    logic [3:0]  trial;
    logic [1:0]  bit_index;
    logic [7:0]  steps;
    logic        decided;
    logic        decision;
    logic        at_strobe;
    logic        at_end;
    logic        low_decision;
    logic        high_decision;
    logic [3:0]  check_low;
    logic [3:0]  check_high;

    // Fine check one code below and two above the result, clipped to the range
    assign check_low = (result == 4'd0) ? 4'd0 : result - 4'd1;
    assign check_high = (result >= 4'd14) ? 4'd15 : result + 4'd2;

    // Code seen by the comparator in each phase
    always_comb begin
        trial = result;
        extend = 2'b00;
        case (phase)
            SEARCH:     trial = result | (4'd1 << bit_index);
            CHECK_LOW:  trial = check_low;
            CHECK_HIGH: trial = check_high;
            CHECK_END: begin
                trial = result;
                extend = (result == 4'd0) ? 2'b01 : 2'b10;
            end
            default:    trial = result;
        endcase
    end

    // Step timer and strobe
    saptx_strobe #(
        .STEP_CYCLES(STEP_CYCLES),
        .STROBE_AT(STROBE_AT),
        .WIDTH(7)
    ) timer (
        .clk, .rst_n, .run(phase != IDLE && phase != FINISH), .invert(1'b0), .cmp_valid, .cmp_out,
        .strobe, .decided, .decision, .at_strobe, .at_end
    );

    // Search, range check and time-out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            result <= MID_SCALE;
            bit_index <= 2'd3;
            steps <= '0;
            low_decision <= 1'b0;
            high_decision <= 1'b0;
            done <= 1'b0;
            range_error <= 1'b0;
            timeout <= 1'b0;
        end else if (abort) begin
            phase <= IDLE;
            done <= 1'b0;
            range_error <= 1'b0;
            timeout <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (go) begin
                        phase <= SEARCH;
                        result <= 4'd0;
                        bit_index <= 2'd3;
                        steps <= '0;
                        done <= 1'b0;
                        range_error <= 1'b0;
                        timeout <= 1'b0;
                    end
                end

                FINISH: phase <= IDLE;

                default: begin
                    if (at_strobe)
                        steps <= steps + 1'b1;

                    if (decided) begin
                        case (phase)
                            SEARCH: begin
                                if (!decision)
                                    result <= trial;
                                if (bit_index == 2'd0)
                                    phase <= CHECK_LOW;
                                else
                                    bit_index <= bit_index - 1'b1;
                            end

                            CHECK_LOW: begin
                                low_decision <= decision;
                                phase <= CHECK_HIGH;
                            end

                            CHECK_HIGH: begin
                                high_decision <= decision;
                                if (decision != low_decision) begin
                                    done <= 1'b1;
                                    phase <= FINISH;
                                end else if ((result == 4'd0 && decision) ||
                                             (result == 4'd15 && !decision)) begin
                                    phase <= CHECK_END;
                                end else begin
                                    range_error <= 1'b1;
                                    result <= MID_SCALE;
                                    phase <= FINISH;
                                end
                            end

                            CHECK_END: begin
                                // The end code is kept only if one LSB beyond it reads the other way
                                if (decision != high_decision) begin
                                    done <= 1'b1;
                                end else begin
                                    range_error <= 1'b1;
                                    result <= MID_SCALE;
                                end
                                phase <= FINISH;
                            end

                            default: phase <= FINISH;
                        endcase
                    end else if (steps >= limit && at_end) begin
                        timeout <= 1'b1;
                        result <= MID_SCALE;
                        phase <= FINISH;
                    end
                end
            endcase
        end
    end

    assign code = (phase == IDLE || phase == FINISH) ? result : trial;
    assign busy = (phase != IDLE);

endmodule
