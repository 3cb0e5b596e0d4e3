module loop_filter (
    input  logic               clk_2g,
    input  logic               rst_2g_n,
    input  logic               word_load,
    input  logic [4:0]         vote_sum,
    input  logic               clk_word,
    input  logic               rst_word_n,
    input  logic [1:0]         kp,
    input  logic [1:0]         ki,
    input  logic [3:0]         dead_band,
    input  logic               run,
    input  logic               frequency_clear,
    input  logic               manual,
    input  logic [3:0]         manual_code,
    output logic [3:0]         sel_data,
    output logic [3:0]         sel_edge,
    output logic [3:0]         word_code,
    output logic [3:0]         word_fraction,
    output logic signed [11:0] frequency
);

    // the c2 accumulator holds the phase in codes with 6 fraction bits; the frequency word is in
    // units of 2^-14 code per c2 cycle and is applied once a word, its remainder kept on the word
    localparam int FRACTION = 6;
    localparam int WIDTH = FRACTION + 1;
    localparam int FINE = 8;
    localparam logic signed [11:0] FREQUENCY_MAX = 12'sd2047;

    function automatic logic [3:0] gray(input logic [3:0] code);
        return code ^ (code >> 1);
    endfunction

    // frequency drift of one word in 1/64 code, and the fine remainder left over
    logic [FINE-1:0]   remainder;
    logic signed [6:0]  drift;
    logic signed [14:0] drift_sum;
    assign drift_sum = 15'({1'b0, remainder}) + (15'(frequency) <<< 2);

    // the remainder rests at half a unit, so the drift is rounded rather than floored
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            remainder <= {1'b1, (FINE-1)'(0)};
            drift     <= '0;
        end else if (!run || manual) begin
            remainder <= {1'b1, (FINE-1)'(0)};
            drift     <= '0;
        end else begin
            remainder <= drift_sum[FINE-1:0];
            drift     <= drift_sum[FINE+6:FINE];
        end

    // the steps of the accumulator, formed on the word so that c2 only selects them
    logic [WIDTH-1:0] kp_step, word_up, word_down, word_tick_up, word_tick_down, word_tick_hold;
    assign kp_step = WIDTH'(1) << kp;
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            word_up        <= '0;
            word_down      <= '0;
            word_tick_up   <= '0;
            word_tick_down <= '0;
            word_tick_hold <= '0;
        end else begin
            word_up        <= kp_step;
            word_down      <= -kp_step;
            word_tick_up   <= WIDTH'(drift) + kp_step;
            word_tick_down <= WIDTH'(drift) - kp_step;
            word_tick_hold <= WIDTH'(drift);
        end

    // dead band as limits on the vote sum plus 8
    logic [4:0] word_above, word_below;
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            word_above <= 5'd8;
            word_below <= 5'd8;
        end else begin
            word_above <= 5'd8 + 5'(dead_band);
            word_below <= dead_band[3] ? 5'd0 : 5'd8 - 5'(dead_band);
        end

    // word-domain settings, registered into c2 before use
    logic             run_2g, manual_2g;
    logic [3:0]       manual_code_2g;
    logic [4:0]       above, below;
    logic [WIDTH-1:0] step_up, step_down, tick_up, tick_down, tick_hold;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            run_2g         <= 1'b0;
            manual_2g      <= 1'b0;
            manual_code_2g <= '0;
            above          <= 5'd8;
            below          <= 5'd8;
            step_up        <= '0;
            step_down      <= '0;
            tick_up        <= '0;
            tick_down      <= '0;
            tick_hold      <= '0;
        end else begin
            run_2g         <= run;
            manual_2g      <= manual;
            manual_code_2g <= manual_code;
            above          <= word_above;
            below          <= word_below;
            step_up        <= word_up;
            step_down      <= word_down;
            tick_up        <= word_tick_up;
            tick_down      <= word_tick_down;
            tick_hold      <= word_tick_hold;
        end

    // the drift steps cross into c2 on the edge after clk_word rises and are taken once a word,
    // two edges later
    logic load_late, drift_tick;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            load_late  <= 1'b0;
            drift_tick <= 1'b0;
        end else begin
            load_late  <= word_load;
            drift_tick <= load_late;
        end

    // decision on the group and the step it takes, registered together
    logic             up, down;
    logic [WIDTH-1:0] step;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            up   <= 1'b0;
            down <= 1'b0;
            step <= '0;
        end else begin
            up   <= vote_sum > above;
            down <= vote_sum < below;
            if (drift_tick)
                step <= vote_sum > above ? tick_up : vote_sum < below ? tick_down : tick_hold;
            else
                step <= vote_sum > above ? step_up : vote_sum < below ? step_down : '0;
        end

    // phase accumulator: the code in force holds the whole codes and takes the carry of the
    // fraction one cycle later, which keeps the adders short; a negative step borrows a whole
    // code that the carry repays. While the loop is open the fraction rests at half a code, so
    // the loop closes without a jump.
    logic [3:0]          code;
    logic [FRACTION-1:0] fraction;
    logic                carry, borrow;
    logic [FRACTION:0]   fraction_sum;
    logic                closed;
    assign closed       = run_2g && !manual_2g;
    assign fraction_sum = {1'b0, fraction} + {1'b0, step[FRACTION-1:0]};
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            fraction <= {1'b1, (FRACTION-1)'(0)};
            carry    <= 1'b0;
            borrow   <= 1'b0;
        end else if (!closed) begin
            fraction <= {1'b1, (FRACTION-1)'(0)};
            carry    <= 1'b0;
            borrow   <= 1'b0;
        end else begin
            fraction <= fraction_sum[FRACTION-1:0];
            carry    <= fraction_sum[FRACTION];
            borrow   <= step[WIDTH-1];
        end

    // slew stage: the code moves one step at most per c2 cycle. The distance to the manual code
    // is kept for the code after each move, so the manual direction the shorter way comes
    // straight from a register and stops exactly on arrival.
    logic [3:0] distance, code_up, code_down;
    logic       manual_up, manual_down, step_code_up, step_code_down;
    assign code_up        = code + 4'd1;
    assign code_down      = code - 4'd1;
    assign manual_down    = distance[3] && distance != 4'd8;
    assign manual_up      = distance != 4'd0 && !manual_down;
    assign step_code_up   = closed ? carry && !borrow : manual_2g && manual_up;
    assign step_code_down = closed ? !carry && borrow : manual_2g && manual_down;

    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n)           distance <= '0;
        else if (step_code_up)   distance <= manual_code_2g - code_up;
        else if (step_code_down) distance <= manual_code_2g - code_down;
        else                     distance <= manual_code_2g - code;

    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            code     <= '0;
            sel_data <= gray(4'd0);
            sel_edge <= gray(4'd4);
        end else if (step_code_up) begin
            code     <= code_up;
            sel_data <= gray(code_up);
            sel_edge <= gray(code + 4'd5);
        end else if (step_code_down) begin
            code     <= code_down;
            sel_data <= gray(code_down);
            sel_edge <= gray(code + 4'd3);
        end

    // decisions of one word for the integral path
    logic signed [2:0] decision_partial;
    logic signed [3:0] decision_hold;
    logic [3:0]        code_hold, fraction_hold;
    logic signed [2:0] decision;
    assign decision = up ? 3'sd1 : down ? -3'sd1 : 3'sd0;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            decision_partial <= '0;
            decision_hold    <= '0;
            code_hold        <= '0;
            fraction_hold    <= '0;
        end else if (word_load) begin
            decision_hold    <= 4'(decision_partial) + 4'(decision);
            decision_partial <= '0;
            code_hold        <= code;
            fraction_hold    <= fraction[FRACTION-1:FRACTION-4];
        end else begin
            decision_partial <= decision_partial + decision;
        end

    logic signed [3:0] word_decision;
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            word_decision <= '0;
            word_code     <= '0;
            word_fraction <= '0;
        end else begin
            word_decision <= decision_hold;
            word_code     <= code_hold;
            word_fraction <= fraction_hold;
        end

    // integral path on the word, saturating
    logic signed [12:0] frequency_sum;
    assign frequency_sum = 13'(frequency) + (13'(word_decision) <<< ki);
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n)                frequency <= '0;
        else if (frequency_clear)       frequency <= '0;
        else if (run && !manual) begin
            if (frequency_sum > 13'(FREQUENCY_MAX))       frequency <= FREQUENCY_MAX;
            else if (frequency_sum < -13'(FREQUENCY_MAX)) frequency <= -FREQUENCY_MAX;
            else                                          frequency <= frequency_sum[11:0];
        end

endmodule
