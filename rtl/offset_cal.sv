module offset_cal (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        enable,
    input  logic [31:0] word_data,
    input  logic [31:0] word_edges,
    output logic [23:0] test_codes,
    output logic [23:0] result_codes,
    output logic        done,
    output logic        pass,
    output logic        not_idle,
    output logic        out_of_range
);

    // 16 words of 16 samples a slicer, so half is 128
    localparam int FIRST_SETTLE = 32;
    localparam int SETTLE = 8;
    localparam int COUNT = 16;
    localparam logic [8:0] HALF = 9'd128;
    localparam logic [8:0] NEARLY_ALL = 9'd240;
    localparam logic [8:0] NEARLY_NONE = 9'd16;
    localparam logic [5:0] SIDE = 6'd4;

    // steps 0 to 5 are the search, one level bit each
    localparam logic [3:0] STEP_LOW = 4'd6;
    localparam logic [3:0] STEP_HIGH = 4'd7;
    localparam logic [3:0] STEP_ABOVE = 4'd8;
    localparam logic [3:0] STEP_BELOW = 4'd9;

    // level u = 32 + m for a positive sign, 31 - m for a negative one
    function automatic logic [5:0] level_code(input logic [5:0] level);
        return {~level[5], level[5] ? level[4:0] : ~level[4:0]};
    endfunction

    // samples of each slicer: d0, d1, e0, e1
    logic [3:0][15:0] samples;
    always_comb
        for (int i = 0; i < 16; i++) begin
            samples[0][i] = word_data[2*i];
            samples[1][i] = word_data[2*i+1];
            samples[2][i] = word_edges[2*i];
            samples[3][i] = word_edges[2*i+1];
        end

    logic [3:0][4:0] ones;
    for (genvar s = 0; s < 4; s++) begin : g_count
        ones_count #(.WIDTH(16)) count_ones (.bits(samples[s]), .count(ones[s]));
    end

    logic            active, settling, last_word;
    logic [3:0]      step;
    logic [5:0]      timer;
    logic [3:0][5:0] search, final_level, level;
    logic [3:0][8:0] count, count_low, total;
    logic [3:0]      idle_miss, below_miss, range_miss, idle_fail;

    assign last_word = settling ? timer == 6'd0 : timer == 6'(COUNT - 1);

    // level under test
    always_comb
        for (int s = 0; s < 4; s++) begin
            if (step < STEP_LOW)
                level[s] = search[s] | (6'd32 >> step);
            else if (step == STEP_LOW)
                level[s] = search[s];
            else if (step == STEP_HIGH)
                level[s] = search[s] == 6'd63 ? 6'd63 : search[s] + 6'd1;
            else if (step == STEP_ABOVE)
                level[s] = final_level[s] > 6'd63 - SIDE ? 6'd63 : final_level[s] + SIDE;
            else
                level[s] = final_level[s] < SIDE ? 6'd0 : final_level[s] - SIDE;
        end

    // checks at the end of an attempt; an out-of-range slicer reports only its range
    always_comb
        for (int s = 0; s < 4; s++) begin
            total[s]      = count[s] + 9'(ones[s]);
            below_miss[s] = total[s] > NEARLY_NONE;
            range_miss[s] = final_level[s] == 6'd0 || final_level[s] == 6'd63;
            idle_fail[s]  = (idle_miss[s] || below_miss[s]) && !range_miss[s];
        end

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            active       <= 1'b0;
            settling     <= 1'b1;
            step         <= '0;
            timer        <= '0;
            search       <= '0;
            final_level  <= '0;
            count        <= '0;
            count_low    <= '0;
            idle_miss    <= '0;
            test_codes   <= {4{level_code(6'd32)}};
            result_codes <= {4{level_code(6'd32)}};
            done         <= 1'b0;
            pass         <= 1'b0;
            not_idle     <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            done <= 1'b0;
            for (int s = 0; s < 4; s++) test_codes[6*s +: 6] <= level_code(level[s]);

            if (!enable) begin
                active <= 1'b0;

            // a new attempt, unless the last one passed
            end else if (!active) begin
                active      <= !(done && pass);
                settling    <= 1'b1;
                step        <= '0;
                timer       <= 6'(FIRST_SETTLE - 1);
                search      <= '0;
                final_level <= '0;
                idle_miss   <= '0;

            end else if (settling) begin
                if (last_word) begin
                    settling <= 1'b0;
                    timer    <= '0;
                    count    <= '0;
                end else begin
                    timer <= timer - 6'd1;
                end

            end else if (!last_word) begin
                timer <= timer + 6'd1;
                count <= total;

            end else begin
                for (int s = 0; s < 4; s++)
                    if (step < STEP_LOW) begin
                        if (total[s] < HALF) search[s] <= level[s];
                    end else if (step == STEP_LOW) begin
                        count_low[s] <= total[s];
                    end else if (step == STEP_HIGH) begin
                        // the level nearer half, or the end beyond which half lies
                        if (count_low[s] >= HALF)
                            final_level[s] <= search[s];
                        else if (total[s] < HALF || total[s] - HALF <= HALF - count_low[s])
                            final_level[s] <= level[s];
                        else
                            final_level[s] <= search[s];
                        if (count_low[s] >= HALF || total[s] < HALF || search[s] == 6'd63)
                            idle_miss[s] <= 1'b1;
                    end else if (step == STEP_ABOVE) begin
                        if (total[s] < NEARLY_ALL) idle_miss[s] <= 1'b1;
                    end

                if (step == STEP_BELOW) begin
                    active       <= 1'b0;
                    done         <= 1'b1;
                    pass         <= range_miss == '0 && idle_fail == '0;
                    not_idle     <= idle_fail != '0;
                    out_of_range <= range_miss != '0;
                    if (range_miss == '0 && idle_fail == '0)
                        for (int s = 0; s < 4; s++) result_codes[6*s +: 6] <= level_code(final_level[s]);
                end else begin
                    step     <= step + 4'd1;
                    settling <= 1'b1;
                    timer    <= 6'(SETTLE - 1);
                end
            end
        end

endmodule
