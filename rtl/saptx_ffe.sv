// FFE segment enables

module saptx_ffe (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        active,
    input  logic [1:0]  pre,
    input  logic [2:0]  post,
    output logic [2:0]  en_pre,
    output logic [5:0]  en_post,
    output logic [15:0] en_main
);

    logic [1:0] pre_count;
    logic [2:0] post_count;
    logic [4:0] main_count;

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
    assign main_count = 5'd16 - {3'd0, pre_count} - {2'd0, post_count};

    // Hold every segment off while inactive
    // The error state's safe trim code can forward-bias the output cascode at
    // slow_hot with the bank's current flowing.
    always_comb begin
        for (int k = 0; k < 3; k++)
            en_pre[k] = active && (k < pre_count);
        for (int k = 0; k < 6; k++)
            en_post[k] = active && (k < post_count);
        for (int k = 0; k < 16; k++)
            en_main[k] = active && (k < main_count);
    end

endmodule
