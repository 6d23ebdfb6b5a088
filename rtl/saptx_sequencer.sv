// Bring-up sequencer

module saptx_sequencer #(
    parameter int BIAS_CYCLES = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic       zcal_busy,
    input  logic       zcal_timeout,
    input  logic       range_error,
    input  logic       dcc_busy,
    input  logic       dcc_timeout,
    input  logic       ramp_done,
    output logic       zcal_go,
    output logic       dcc_go,
    output logic       load_profile,
    output logic       bias_en,
    output logic       drive,
    output logic       ready,
    output logic [2:0] state
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] ZCAL = 3'd2;
    localparam logic [2:0] DCC = 3'd3;
    localparam logic [2:0] PROFILE = 3'd4;
    localparam logic [2:0] READY = 3'd5;
    localparam logic [2:0] ERROR = 3'd6;

    localparam logic [9:0] SETTLED = 10'(BIAS_CYCLES - 1);

    logic [9:0] settle;
    logic       failed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            settle <= '0;
            failed <= 1'b0;
            zcal_go <= 1'b0;
            dcc_go <= 1'b0;
            load_profile <= 1'b0;
        end else begin
            zcal_go <= 1'b0;
            dcc_go <= 1'b0;
            load_profile <= 1'b0;

            if (!enable || start) begin
                state <= RESET;
                failed <= 1'b0;
            end else begin
                case (state)
                    RESET: begin
                        settle <= '0;
                        state <= BIAS;
                    end

                    BIAS: begin
                        settle <= settle + 1'b1;
                        if (settle == SETTLED) begin
                            zcal_go <= 1'b1;
                            state <= ZCAL;
                        end
                    end

                    // The loop's busy flag rises one cycle after its go pulse
                    ZCAL: begin
                        if (!zcal_go && !zcal_busy) begin
                            if (zcal_timeout) begin
                                failed <= 1'b1;
                                load_profile <= 1'b1;
                                state <= PROFILE;
                            end else begin
                                failed <= range_error;
                                dcc_go <= 1'b1;
                                state <= DCC;
                            end
                        end
                    end

                    DCC: begin
                        if (!dcc_go && !dcc_busy) begin
                            if (dcc_timeout)
                                failed <= 1'b1;
                            load_profile <= 1'b1;
                            state <= PROFILE;
                        end
                    end

                    // Hold here while the segments turn on one at a time
                    PROFILE: begin
                        if (failed)
                            state <= ERROR;
                        else if (ramp_done)
                            state <= READY;
                    end

                    READY, ERROR: ;

                    default: state <= ERROR;
                endcase
            end
        end
    end

    // The driver and its bias stay on in the error state
    assign bias_en = (state != RESET);
    assign ready = (state == READY);

    // Segments turn on after a good profile load, never in the error state
    assign drive = (state == PROFILE && !failed) || (state == READY);

endmodule
