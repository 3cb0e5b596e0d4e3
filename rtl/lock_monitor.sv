module lock_monitor (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        enable,
    input  logic [5:0]  word_early,
    input  logic [5:0]  word_late,
    input  logic [11:0] window,
    input  logic [3:0]  one_sided,
    input  logic [7:0]  min_votes,
    output logic        lost
);

    logic [11:0]        words;
    logic [17:0]        total, total_next;
    logic signed [18:0] net, net_next;
    logic               window_end;

    assign total_next = total + 18'(word_early) + 18'(word_late);
    assign net_next   = net + 19'(word_early) - 19'(word_late);
    assign window_end = words + 12'd1 >= window;

    // votes of the window just closed
    logic               judge;
    logic [17:0]        window_total;
    logic [18:0]        window_net;
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            words        <= '0;
            total        <= '0;
            net          <= '0;
            judge        <= 1'b0;
            window_total <= '0;
            window_net   <= '0;
        end else if (!enable) begin
            words <= '0;
            total <= '0;
            net   <= '0;
            judge <= 1'b0;
        end else if (window_end) begin
            words        <= '0;
            total        <= '0;
            net          <= '0;
            judge        <= 1'b1;
            window_total <= total_next;
            window_net   <= net_next < 0 ? 19'(-net_next) : 19'(net_next);
        end else begin
            words <= words + 12'd1;
            total <= total_next;
            net   <= net_next;
            judge <= 1'b0;
        end

    // too few votes, or more than one_sided/16 of them on one side
    logic [22:0] net_scaled, total_scaled;
    assign net_scaled   = {window_net, 4'd0};
    assign total_scaled = 23'(window_total) * 23'(one_sided);
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) lost <= 1'b0;
        else             lost <= enable && judge &&
                                 (window_total < 18'(min_votes) || net_scaled > total_scaled);

endmodule
