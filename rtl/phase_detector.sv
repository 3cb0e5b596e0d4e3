module phase_detector (
    input  logic        clk_2g,
    input  logic        rst_2g_n,
    input  logic        word_load,
    input  logic [15:0] group,
    input  logic        clk_word,
    input  logic        rst_word_n,
    output logic [4:0]  vote_sum,
    output logic [5:0]  word_early,
    output logic [5:0]  word_late
);

    // data bits d0[3] and d1[3] of the previous group, the oldest neighbours of this group's edges
    logic [1:0] last_data;

    // data in time order from two bits before the group, and the edge before each data bit
    logic [9:0] data_sequence;
    logic [7:0] edge_sequence;
    always_comb begin
        data_sequence[1:0] = last_data;
        for (int p = 0; p < 4; p++) begin
            data_sequence[2+2*p]   = group[p];
            data_sequence[2+2*p+1] = group[4+p];
            edge_sequence[2*p]     = group[8+p];
            edge_sequence[2*p+1]   = group[12+p];
        end
    end

    // an edge equal to the earlier bit votes early (code up), equal to the later bit late
    logic [7:0] early_vote, late_vote;
    always_comb
        for (int k = 0; k < 8; k++) begin
            early_vote[k] = (data_sequence[k] ^ data_sequence[k+1]) & ~(edge_sequence[k] ^ data_sequence[k]);
            late_vote[k]  = (data_sequence[k] ^ data_sequence[k+1]) & ~(edge_sequence[k] ^ data_sequence[k+1]);
        end

    // each pair of edges as early minus late plus 2, so the group sum needs only two adder levels
    logic [3:0][2:0] pair_sum;
    for (genvar i = 0; i < 4; i++) begin : g_pair
        ones_count #(.WIDTH(4)) count_pair (
            .bits ({early_vote[2*i+1:2*i], ~late_vote[2*i+1:2*i]}),
            .count(pair_sum[i])
        );
    end

    logic [7:0]      early, late;
    logic [3:0][2:0] pairs;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            last_data <= '0;
            early     <= '0;
            late      <= '0;
            pairs     <= {4{3'd2}};
        end else begin
            last_data <= {group[7], group[3]};
            early     <= early_vote;
            late      <= late_vote;
            pairs     <= pair_sum;
        end

    // early minus late votes of the group, plus 8
    logic [3:0] early_sum, late_sum;
    ones_count #(.WIDTH(8)) count_early (.bits(early), .count(early_sum));
    ones_count #(.WIDTH(8)) count_late  (.bits(late),  .count(late_sum));

    logic [3:0] early_count, late_count;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            early_count <= '0;
            late_count  <= '0;
            vote_sum    <= 5'd8;
        end else begin
            early_count <= early_sum;
            late_count  <= late_sum;
            vote_sum    <= (5'(pairs[0]) + 5'(pairs[1])) + (5'(pairs[2]) + 5'(pairs[3]));
        end

    // word totals for the lock monitor and the counters
    logic [4:0] early_partial, late_partial;
    logic [5:0] early_hold, late_hold;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            early_partial <= '0;
            late_partial  <= '0;
            early_hold    <= '0;
            late_hold     <= '0;
        end else if (word_load) begin
            early_hold    <= {1'b0, early_partial} + {2'b0, early_count};
            late_hold     <= {1'b0, late_partial} + {2'b0, late_count};
            early_partial <= '0;
            late_partial  <= '0;
        end else begin
            early_partial <= early_partial + {1'b0, early_count};
            late_partial  <= late_partial + {1'b0, late_count};
        end

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            word_early <= '0;
            word_late  <= '0;
        end else begin
            word_early <= early_hold;
            word_late  <= late_hold;
        end

endmodule
