module offset_cal (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        enable,
    input  logic [31:0] word_data,
    input  logic [31:0] word_edges,
    output logic [27:0] test_levels,
    output logic [6:0]  test_common,
    output logic [27:0] result_levels,
    output logic [6:0]  result_common,
    output logic        done,
    output logic        pass,
    output logic        not_idle,
    output logic        out_of_range
);

    // A trial counts from the seventh word after the state change that sets its codes. The test
    // register and the trim register of rx_core take a word each, the outputs may take another to
    // settle, and four more pass through the retiming rank, the demuxes and deser4 before a word
    // holds only decisions made on the new codes (its edge samples are a data period older than
    // its data samples). The trims settle within a clock period and hold no state, so nothing
    // else is waited for.
    localparam int LATENCY = 6;
    // 16 words of 16 samples a slicer, so half is 128 a slicer and 512 for the four
    localparam int COUNT = 16;
    localparam logic [8:0]  HALF = 9'd128;
    localparam logic [10:0] HALF_SUM = 11'd512;
    localparam logic [8:0]  NEARLY_ALL = 9'd240;
    localparam logic [8:0]  NEARLY_NONE = 9'd16;
    localparam logic [6:0]  SIDE = 7'd4;
    localparam logic [6:0]  MIDDLE = 7'd64;
    localparam logic [6:0]  TOP = 7'd127;

    // steps 0 to 6 are the search, one code bit each, in both stages
    localparam logic [3:0] STEP_LAST_BIT = 4'd6;
    localparam logic [3:0] STEP_LOW = 4'd7;
    localparam logic [3:0] STEP_HIGH = 4'd8;
    localparam logic [3:0] STEP_ABOVE = 4'd9;
    localparam logic [3:0] STEP_BELOW = 4'd10;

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

    logic            active, settling, last_word, common_stage;
    logic [3:0]      step;
    logic [4:0]      timer;
    logic [6:0]      common_search, common_code;
    logic [3:0][6:0] search, final_level, level;
    logic [3:0][8:0] count, count_low, total;
    logic [10:0]     sum;
    logic [3:0]      idle_miss, below_miss, range_miss, idle_fail;

    assign last_word = settling ? timer == 5'd0 : timer == 5'(COUNT - 1);

    // codes under test
    assign common_code = common_stage ? common_search | (MIDDLE >> step) : common_search;

    always_comb
        for (int s = 0; s < 4; s++) begin
            if (common_stage)
                level[s] = MIDDLE;
            else if (step < STEP_LOW)
                level[s] = search[s] | (MIDDLE >> step);
            else if (step == STEP_LOW)
                level[s] = search[s];
            else if (step == STEP_HIGH)
                level[s] = search[s] == TOP ? TOP : search[s] + 7'd1;
            else if (step == STEP_ABOVE)
                level[s] = final_level[s] > TOP - SIDE ? TOP : final_level[s] + SIDE;
            else
                level[s] = final_level[s] < SIDE ? 7'd0 : final_level[s] - SIDE;
        end

    // checks at the end of an attempt; an out-of-range slicer reports only its range
    always_comb begin
        sum = '0;
        for (int s = 0; s < 4; s++) begin
            total[s]      = count[s] + 9'(ones[s]);
            sum           = sum + 11'(total[s]);
            below_miss[s] = total[s] > NEARLY_NONE;
            range_miss[s] = final_level[s] == 7'd0 || final_level[s] == TOP;
            idle_fail[s]  = (idle_miss[s] || below_miss[s]) && !range_miss[s];
        end
    end

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            active        <= 1'b0;
            settling      <= 1'b1;
            common_stage  <= 1'b1;
            step          <= '0;
            timer         <= '0;
            common_search <= '0;
            search        <= '0;
            final_level   <= '0;
            count         <= '0;
            count_low     <= '0;
            idle_miss     <= '0;
            test_levels   <= {4{MIDDLE}};
            test_common   <= MIDDLE;
            result_levels <= {4{MIDDLE}};
            result_common <= MIDDLE;
            done          <= 1'b0;
            pass          <= 1'b0;
            not_idle      <= 1'b0;
            out_of_range  <= 1'b0;
        end else begin
            done        <= 1'b0;
            test_levels <= level;
            test_common <= common_code;

            if (!enable) begin
                active <= 1'b0;

            // a new attempt, unless the last one passed
            end else if (!active) begin
                active        <= !(done && pass);
                settling      <= 1'b1;
                common_stage  <= 1'b1;
                step          <= '0;
                timer         <= 5'(LATENCY - 1);
                common_search <= '0;
                search        <= '0;
                final_level   <= '0;
                idle_miss     <= '0;

            end else if (settling) begin
                if (last_word) begin
                    settling <= 1'b0;
                    timer    <= '0;
                    count    <= '0;
                end else begin
                    timer <= timer - 5'd1;
                end

            end else if (!last_word) begin
                timer <= timer + 5'd1;
                count <= total;

            // common code: more ones than half from the four slicers ends the bit
            end else if (common_stage) begin
                if (sum < HALF_SUM) common_search <= common_code;
                common_stage <= step != STEP_LAST_BIT;
                step         <= step == STEP_LAST_BIT ? 4'd0 : step + 4'd1;
                settling     <= 1'b1;
                timer        <= 5'(LATENCY - 1);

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
                        if (count_low[s] >= HALF || total[s] < HALF || search[s] == TOP)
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
                    if (range_miss == '0 && idle_fail == '0) begin
                        result_levels <= final_level;
                        result_common <= common_search;
                    end
                end else begin
                    step     <= step + 4'd1;
                    settling <= 1'b1;
                    timer    <= 5'(LATENCY - 1);
                end
            end
        end

endmodule
