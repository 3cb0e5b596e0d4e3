module phase_detector (
    input  logic        clk_2g,
    input  logic        rst_2g_n,
    input  logic        word_load,
    input  logic [15:0] group,
    input  logic [3:0]  dead_band,
    input  logic        clk_word,
    input  logic        rst_word_n,
    output logic        up,
    output logic        down,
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
    logic [7:0] early, late;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            last_data <= '0;
            early     <= '0;
            late      <= '0;
        end else begin
            last_data <= {group[7], group[3]};
            for (int k = 0; k < 8; k++) begin
                early[k] <= (data_sequence[k] ^ data_sequence[k+1]) & ~(edge_sequence[k] ^ data_sequence[k]);
                late[k]  <= (data_sequence[k] ^ data_sequence[k+1]) & ~(edge_sequence[k] ^ data_sequence[k+1]);
            end
        end

    logic [3:0] early_sum, late_sum;
    ones_count #(.WIDTH(8)) count_early (.bits(early), .count(early_sum));
    ones_count #(.WIDTH(8)) count_late  (.bits(late),  .count(late_sum));

    logic [3:0] early_count, late_count, dead_band_2g;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            early_count  <= '0;
            late_count   <= '0;
            dead_band_2g <= '0;
        end else begin
            early_count  <= early_sum;
            late_count   <= late_sum;
            dead_band_2g <= dead_band;
        end

    // dead band on the group sum
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            up   <= 1'b0;
            down <= 1'b0;
        end else begin
            up   <= {1'b0, early_count} > {1'b0, late_count} + {1'b0, dead_band_2g};
            down <= {1'b0, late_count} > {1'b0, early_count} + {1'b0, dead_band_2g};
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
