// Register block

module saptx_registers #(
    parameter int LONG_PRE = 0,
    parameter int LONG_POST = 5,
    parameter int SHORT_PRE = 0,
    parameter int SHORT_POST = 2,
    parameter int ZCAL_LIMIT = 16,
    parameter int DCC_LIMIT = 32,
    parameter int TRIM_OVERRIDE_MAX = 9
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    input  logic [2:0]  state,
    input  logic        zcal_done,
    input  logic        dcc_done,
    input  logic        zcal_timeout,
    input  logic        dcc_timeout,
    input  logic        range_error,
    input  logic        ready,
    input  logic [3:0]  zcal_found,
    input  logic [5:0]  dcc_found,

    output logic        enable,
    output logic        start,
    output logic [1:0]  mode,
    output logic        long_profile,
    output logic        zcal_override,
    output logic        dcc_override,
    output logic [1:0]  short_pre,
    output logic [2:0]  short_post,
    output logic [1:0]  long_pre,
    output logic [2:0]  long_post,
    output logic [3:0]  zcal_code,
    output logic [5:0]  dcc_code,
    output logic        trim_clamped,
    output logic [7:0]  zcal_limit,
    output logic [7:0]  dcc_limit
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] PROFILE_SHORT = 3'd2;
    localparam logic [2:0] PROFILE_LONG = 3'd3;
    localparam logic [2:0] ZCAL = 3'd4;
    localparam logic [2:0] DCC = 3'd5;
    localparam logic [2:0] TIMEOUTS = 3'd6;

    // Clamp a post count to the six post segments
    function automatic logic [2:0] post_count(input logic [2:0] value);
        post_count = (value > 3'd6) ? 3'd6 : value;
    endfunction

    localparam logic [3:0] TRIM_CEILING = 4'(TRIM_OVERRIDE_MAX);

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            start <= 1'b0;
            mode <= 2'd0;
            long_profile <= 1'b1;
            zcal_override <= 1'b0;
            dcc_override <= 1'b0;
            short_pre <= 2'(SHORT_PRE);
            short_post <= 3'(SHORT_POST);
            long_pre <= 2'(LONG_PRE);
            long_post <= 3'(LONG_POST);
            zcal_code <= 4'd8;
            trim_clamped <= 1'b0;
            dcc_code <= 6'd0;
            zcal_limit <= 8'(ZCAL_LIMIT);
            dcc_limit <= 8'(DCC_LIMIT);
        end else begin
            start <= 1'b0;
            if (write_enable) begin
                case (address)
                    CONTROL: begin
                        enable <= write_data[0];
                        start <= write_data[1];
                        mode <= (write_data[3:2] == 2'd3) ? 2'd0 : write_data[3:2];
                        long_profile <= write_data[4];
                        zcal_override <= write_data[5];
                        dcc_override <= write_data[6];
                    end
                    PROFILE_SHORT: begin
                        short_pre <= write_data[1:0];
                        short_post <= post_count(write_data[6:4]);
                    end
                    PROFILE_LONG: begin
                        long_pre <= write_data[1:0];
                        long_post <= post_count(write_data[6:4]);
                    end
                    // Clamp the override code
                    // A higher code leaves too little base-collector margin in the output
                    // cascode at slow_hot, and the override runs the segments in every state.
                    ZCAL: begin
                        zcal_code <= (write_data[11:8] > TRIM_CEILING) ? TRIM_CEILING : write_data[11:8];
                        trim_clamped <= (write_data[11:8] > TRIM_CEILING);
                    end
                    DCC: dcc_code <= write_data[13:8];
                    TIMEOUTS: begin
                        zcal_limit <= write_data[7:0];
                        dcc_limit <= write_data[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Registered reads
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL:       read_data <= {9'd0, dcc_override, zcal_override, long_profile, mode, 1'b0, enable};
                STATUS:        read_data <= {6'd0, trim_clamped, ready, range_error, dcc_timeout, zcal_timeout,
                                             dcc_done, zcal_done, state};
                PROFILE_SHORT: read_data <= {9'd0, short_post, 2'd0, short_pre};
                PROFILE_LONG:  read_data <= {9'd0, long_post, 2'd0, long_pre};
                ZCAL:          read_data <= {4'd0, zcal_code, 4'd0, zcal_found};
                DCC:           read_data <= {2'd0, dcc_code, 2'd0, dcc_found};
                TIMEOUTS:      read_data <= {dcc_limit, zcal_limit};
                default:       read_data <= '0;
            endcase
        end
    end

endmodule
