// SAPTX lane logic

module saptx_logic (
    input  logic        ph0,
    input  logic        rst_n,

    input  logic        word_en,
    input  logic [63:0] data_word,
    output logic [31:0] d,

    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    input  logic        zcal_out,
    input  logic        zcal_valid,
    output logic        zcal_strobe,
    output logic [1:0]  zcal_extend,
    output logic [3:0]  trim_code,

    input  logic        dcd_out,
    input  logic        dcd_valid,
    output logic        dcd_chop,
    output logic        dcd_strobe,
    output logic [5:0]  dcc_code,

    output logic [2:0]  en_pre,
    output logic [5:0]  en_post,
    output logic [15:0] en_main,
    output logic        bias_en,
    output logic [15:0] status
);

    localparam logic [2:0] SEQ_RESET = 3'd0;

    logic        reset_meta;
    logic        reset_n;

    logic        enable;
    logic        start;
    logic [1:0]  mode;
    logic [1:0]  mode_last;
    logic        long_profile;
    logic        zcal_override;
    logic        dcc_override;
    logic [1:0]  short_pre;
    logic [2:0]  short_post;
    logic [1:0]  long_pre;
    logic [2:0]  long_post;
    logic [3:0]  zcal_register;
    logic [5:0]  dcc_register;
    logic        trim_clamped;
    logic [7:0]  zcal_limit;
    logic [7:0]  dcc_limit;

    logic [2:0]  state;
    logic        ready;
    logic        drive;
    logic        ramp_done;
    logic        zcal_go;
    logic        dcc_go;
    logic        load_profile;
    logic        abort;

    logic        zcal_valid_sync;
    logic        zcal_out_sync;
    logic        dcd_valid_sync;
    logic        dcd_out_sync;

    logic [3:0]        zcal_code;
    logic              zcal_busy;
    logic              zcal_done;
    logic              zcal_timeout;
    logic              range_error;
    logic signed [5:0] dcc_found;
    logic              dcc_busy;
    logic              dcc_done;
    logic              dcc_timeout;

    logic [63:0] prbs_word;
    logic [63:0] word;

    // Release reset synchronously to ph0
    always_ff @(posedge ph0 or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    saptx_registers registers (
        .clk(ph0), .rst_n(reset_n),
        .address(address), .write_data(write_data), .write_enable(write_enable),
        .read_data(read_data),
        .state(state), .zcal_done(zcal_done), .dcc_done(dcc_done),
        .zcal_timeout(zcal_timeout), .dcc_timeout(dcc_timeout),
        .range_error(range_error), .ready(ready),
        .zcal_found(zcal_code), .dcc_found(dcc_found),
        .enable(enable), .start(start), .mode(mode), .long_profile(long_profile),
        .zcal_override(zcal_override), .dcc_override(dcc_override),
        .short_pre(short_pre), .short_post(short_post),
        .long_pre(long_pre), .long_post(long_post),
        .zcal_code(zcal_register), .dcc_code(dcc_register), .trim_clamped(trim_clamped),
        .zcal_limit(zcal_limit), .dcc_limit(dcc_limit)
    );

    saptx_sequencer sequencer (
        .clk(ph0), .rst_n(reset_n),
        .enable(enable), .start(start),
        .zcal_busy(zcal_busy), .zcal_timeout(zcal_timeout), .range_error(range_error),
        .dcc_busy(dcc_busy), .dcc_timeout(dcc_timeout), .ramp_done(ramp_done),
        .zcal_go(zcal_go), .dcc_go(dcc_go), .load_profile(load_profile),
        .bias_en(bias_en), .drive(drive), .ready(ready), .state(state)
    );

    assign abort = (state == SEQ_RESET);

    // Synchronise the comparators
    saptx_sync zcal_valid_flops (.clk(ph0), .rst_n(reset_n), .async_in(zcal_valid), .sync_out(zcal_valid_sync));
    saptx_sync zcal_out_flops (.clk(ph0), .rst_n(reset_n), .async_in(zcal_out), .sync_out(zcal_out_sync));
    saptx_sync dcd_valid_flops (.clk(ph0), .rst_n(reset_n), .async_in(dcd_valid), .sync_out(dcd_valid_sync));
    saptx_sync dcd_out_flops (.clk(ph0), .rst_n(reset_n), .async_in(dcd_out), .sync_out(dcd_out_sync));

    saptx_zcal zcal (
        .clk(ph0), .rst_n(reset_n), .go(zcal_go), .abort(abort), .limit(zcal_limit),
        .cmp_valid(zcal_valid_sync), .cmp_out(zcal_out_sync),
        .code(zcal_code), .extend(zcal_extend), .strobe(zcal_strobe),
        .busy(zcal_busy), .done(zcal_done), .range_error(range_error), .timeout(zcal_timeout)
    );

    saptx_dcc dcc (
        .clk(ph0), .rst_n(reset_n), .go(dcc_go), .abort(abort), .limit(dcc_limit),
        .cmp_valid(dcd_valid_sync), .cmp_out(dcd_out_sync),
        .code(dcc_found), .chop(dcd_chop), .strobe(dcd_strobe),
        .busy(dcc_busy), .done(dcc_done), .timeout(dcc_timeout)
    );

    // Codes to the termination and the corrector
    assign trim_code = zcal_override ? zcal_register : zcal_code;
    assign dcc_code = dcc_override ? dcc_register : dcc_found;

    // The trim override runs the segments in every state while enabled
    saptx_ffe ffe (
        .clk(ph0), .rst_n(reset_n), .load(load_profile), .active(drive || (zcal_override && enable)),
        .pre(long_profile ? long_pre : short_pre),
        .post(long_profile ? long_post : short_post),
        .en_pre(en_pre), .en_post(en_post), .en_main(en_main),
        .full(ramp_done)
    );

    // Restart the PRBS when the mode changes
    always_ff @(posedge ph0 or negedge reset_n) begin
        if (!reset_n)
            mode_last <= 2'd0;
        else
            mode_last <= mode;
    end

    saptx_prbs prbs (
        .clk(ph0), .rst_n(reset_n),
        .restart(mode != mode_last),
        .advance(word_en && mode != 2'd0),
        .long_sequence(mode == 2'd2),
        .word(prbs_word)
    );

    assign word = (mode == 2'd0) ? data_word : prbs_word;

    saptx_serialiser serialiser (
        .clk(ph0), .rst_n(reset_n), .word_en(word_en), .word(word), .d(d)
    );

    assign status = {6'd0, trim_clamped, ready, range_error, dcc_timeout, zcal_timeout, dcc_done, zcal_done, state};

endmodule
