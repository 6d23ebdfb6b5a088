// FFE segment enables

module saptx_ffe #(
    parameter int STAGGER_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        active,
    input  logic [1:0]  pre,
    input  logic [2:0]  post,
    output logic [2:0]  en_pre,
    output logic [5:0]  en_post,
    output logic [15:0] en_main,
    output logic        full
);

    localparam logic [4:0] SEGMENTS = 5'd16;
    localparam logic [3:0] LAST_TICK = 4'(STAGGER_CYCLES - 1);

    logic [1:0] pre_count;
    logic [2:0] post_count;
    logic [4:0] main_count;
    logic [4:0] lit;
    logic [3:0] tick;
    logic [4:0] lit_main;
    logic [4:0] lit_post;
    logic [4:0] lit_pre;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_count <= '0;
            post_count <= '0;
        end else if (load) begin
            pre_count <= pre;
            post_count <= (post > 3'd6) ? 3'd6 : post;
        end
    end

    // Keep sixteen segments on, the main tap taking what pre and post leave
    assign main_count = SEGMENTS - {3'd0, pre_count} - {2'd0, post_count};

    // Add one segment every STAGGER_CYCLES while active
    // Sixteen segments at once would step the vcc current by 16 mA and ring the
    // rail's decoupling near 240 MHz, so each 1 mA step is left to decay first.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lit <= '0;
            tick <= '0;
        end else if (!active) begin
            lit <= '0;
            tick <= '0;
        end else if (lit != SEGMENTS) begin
            if (tick == 4'd0)
                lit <= lit + 1'b1;
            tick <= (tick == LAST_TICK) ? 4'd0 : tick + 1'b1;
        end
    end

    assign full = (lit == SEGMENTS);

    // Share the lit count out, main bank first, then post, then pre
    assign lit_main = (lit < main_count) ? lit : main_count;
    assign lit_post = (lit - lit_main < {2'd0, post_count}) ? lit - lit_main : {2'd0, post_count};
    assign lit_pre = lit - lit_main - lit_post;

    // Drop every segment at once when inactive
    always_comb begin
        for (int k = 0; k < 3; k++)
            en_pre[k] = active && (k < lit_pre);
        for (int k = 0; k < 6; k++)
            en_post[k] = active && (k < lit_post);
        for (int k = 0; k < 16; k++)
            en_main[k] = active && (k < lit_main);
    end

endmodule
