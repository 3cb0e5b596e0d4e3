module clock_reset (
    input  logic clk_2g,
    input  logic rst_n,
    output logic clk_word,
    output logic word_load,
    output logic rst_2g_n,
    output logic rst_word_n
);

    logic [1:0] sync_2g;
    always_ff @(posedge clk_2g or negedge rst_n)
        if (!rst_n) sync_2g <= '0;
        else        sync_2g <= {sync_2g[0], 1'b1};
    assign rst_2g_n = sync_2g[1];

    // divide by four
    logic [1:0] count;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) count <= '0;
        else           count <= count + 2'd1;
    assign clk_word = count[1];

    // word handoff registers load on the c2 edge after clk_word rises, never on the rising edge
    // itself, so the word domain samples them a whole c2 cycle after they settle. The enable is
    // a flop of its own because it fans out to every handoff register.
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) word_load <= 1'b0;
        else           word_load <= count == 2'd1;

    logic [1:0] sync_word;
    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) sync_word <= '0;
        else        sync_word <= {sync_word[0], 1'b1};
    assign rst_word_n = sync_word[1];

endmodule
