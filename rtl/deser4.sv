module deser4 (
    input  logic        clk_2g,
    input  logic        rst_2g_n,
    input  logic        word_load,
    input  logic [15:0] din,
    input  logic        clk_word,
    input  logic        rst_word_n,
    output logic [15:0] group,
    output logic [31:0] word_data,
    output logic [31:0] word_edges
);

    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) group <= '0;
        else           group <= din;

    // time order: d0[0] d1[0] d0[1] d1[1] ..., edges e0[0] e1[0] e0[1] e1[1] ...
    logic [7:0] group_data, group_edges;
    always_comb
        for (int p = 0; p < 4; p++) begin
            group_data[2*p]      = group[p];
            group_data[2*p+1]    = group[4+p];
            group_edges[2*p]     = group[8+p];
            group_edges[2*p+1]   = group[12+p];
        end

    logic [23:0] data_shift, edge_shift;
    logic [31:0] data_hold, edge_hold;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            data_shift <= '0;
            edge_shift <= '0;
            data_hold  <= '0;
            edge_hold  <= '0;
        end else begin
            data_shift <= {group_data, data_shift[23:8]};
            edge_shift <= {group_edges, edge_shift[23:8]};
            if (word_load) begin
                data_hold <= {group_data, data_shift};
                edge_hold <= {group_edges, edge_shift};
            end
        end

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            word_data  <= '0;
            word_edges <= '0;
        end else begin
            word_data  <= data_hold;
            word_edges <= edge_hold;
        end

endmodule
