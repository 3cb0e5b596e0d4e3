module loop_filter (
    input  logic               clk_2g,
    input  logic               rst_2g_n,
    input  logic               word_load,
    input  logic               up,
    input  logic               down,
    input  logic               clk_word,
    input  logic               rst_word_n,
    input  logic [1:0]         kp,
    input  logic [1:0]         ki,
    input  logic               run,
    input  logic               frequency_clear,
    input  logic               manual,
    input  logic [3:0]         manual_code,
    output logic [3:0]         sel_data,
    output logic [3:0]         sel_edge,
    output logic [3:0]         word_code,
    output logic [3:0]         word_target,
    output logic signed [11:0] frequency
);

    // phase in codes with 14 fraction bits, frequency in the same unit per c2 cycle
    localparam int FRACTION = 14;
    localparam int WIDTH = FRACTION + 4;
    localparam logic signed [11:0] FREQUENCY_MAX = 12'sd2047;

    function automatic logic [3:0] gray(input logic [3:0] code);
        return code ^ (code >> 1);
    endfunction

    // word-domain settings, registered into c2 before use
    logic              run_2g, manual_2g;
    logic [3:0]        manual_code_2g;
    logic [1:0]        kp_2g;
    logic signed [11:0] frequency_2g;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            run_2g         <= 1'b0;
            manual_2g      <= 1'b0;
            manual_code_2g <= '0;
            kp_2g          <= '0;
            frequency_2g   <= '0;
        end else begin
            run_2g         <= run;
            manual_2g      <= manual;
            manual_code_2g <= manual_code;
            kp_2g          <= kp;
            frequency_2g   <= frequency;
        end

    // proportional step, from 1/64 to 1/8 of a code
    logic [WIDTH-1:0] kp_step, frequency_step;
    assign kp_step        = WIDTH'(1) << (FRACTION - 6 + 32'(kp_2g));
    assign frequency_step = WIDTH'(frequency_2g);

    logic [WIDTH-1:0] step_up, step_down, step_hold;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            step_up   <= '0;
            step_down <= '0;
            step_hold <= '0;
        end else begin
            step_up   <= frequency_step + kp_step;
            step_down <= frequency_step - kp_step;
            step_hold <= frequency_step;
        end

    // phase accumulator; while the loop is open it follows the code in force, so the loop
    // closes without a jump
    logic [3:0]       code;
    logic [WIDTH-1:0] phase;
    logic             closed;
    assign closed = run_2g && !manual_2g;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n)    phase <= {4'd0, 1'b1, (FRACTION-1)'(0)};
        else if (!closed) phase <= {code, 1'b1, (FRACTION-1)'(0)};
        else if (up)      phase <= phase + step_up;
        else if (down)    phase <= phase + step_down;
        else              phase <= phase + step_hold;

    // slew stage, one step per c2 cycle the shorter way round
    logic [3:0] target, distance, code_next;
    assign target    = manual_2g ? manual_code_2g : phase[WIDTH-1:FRACTION];
    assign distance  = target - code;
    assign code_next = distance == 4'd0 ? code
                     : distance[3] && distance != 4'd8 ? code - 4'd1
                     : code + 4'd1;

    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            code     <= '0;
            sel_data <= gray(4'd0);
            sel_edge <= gray(4'd4);
        end else begin
            code     <= code_next;
            sel_data <= gray(code_next);
            sel_edge <= gray(code_next + 4'd4);
        end

    // decisions of one word for the integral path
    logic signed [2:0] decision_partial;
    logic signed [3:0] decision_hold;
    logic [3:0]        code_hold, target_hold;
    logic signed [2:0] decision;
    assign decision = up ? 3'sd1 : down ? -3'sd1 : 3'sd0;
    always_ff @(posedge clk_2g or negedge rst_2g_n)
        if (!rst_2g_n) begin
            decision_partial <= '0;
            decision_hold    <= '0;
            code_hold        <= '0;
            target_hold      <= '0;
        end else if (word_load) begin
            decision_hold    <= 4'(decision_partial) + 4'(decision);
            decision_partial <= '0;
            code_hold        <= code;
            target_hold      <= phase[WIDTH-1:FRACTION];
        end else begin
            decision_partial <= decision_partial + decision;
        end

    logic signed [3:0] word_decision;
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            word_decision <= '0;
            word_code     <= '0;
            word_target   <= '0;
        end else begin
            word_decision <= decision_hold;
            word_code     <= code_hold;
            word_target   <= target_hold;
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
