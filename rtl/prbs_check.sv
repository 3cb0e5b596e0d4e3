module prbs_check (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        prbs15,
    input  logic        resync,
    input  logic        clear_errors,
    input  logic [31:0] word,
    output logic        locked,
    output logic        word_clean,
    output logic [31:0] errors
);

    localparam logic [4:0] LOCK_WORDS = 5'd16;
    localparam logic [5:0] BAD_WORD_ERRORS = 6'd8;
    localparam logic [1:0] BAD_WORDS = 2'd3;

    logic [14:0] state, next_state;
    logic [31:0] expected;
    prbs_gen generator (
        .prbs15    (prbs15),
        .state     (state),
        .word      (expected),
        .next_state(next_state)
    );

    // an all-zero seed would match a dead line
    logic seed_valid, match;
    assign seed_valid = prbs15 ? state != '0 : state[14:8] != '0;
    assign match      = seed_valid && word == expected;

    // error count of a locked word, two words later
    logic        counted, counted_late;
    logic [31:0] mismatch;
    logic [5:0]  mismatch_count, word_errors;
    ones_count #(.WIDTH(32)) count_errors (.bits(mismatch), .count(mismatch_count));

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            mismatch     <= '0;
            counted      <= 1'b0;
            word_errors  <= '0;
            counted_late <= 1'b0;
        end else begin
            mismatch     <= word ^ expected;
            counted      <= locked && !resync;
            word_errors  <= mismatch_count;
            counted_late <= counted;
        end

    logic [4:0] good_words;
    logic [1:0] bad_words;
    logic       bad_word, lost;
    assign bad_word = counted_late && word_errors > BAD_WORD_ERRORS;
    assign lost     = bad_word && bad_words == BAD_WORDS;

    // hunting: seed from the received bits; locked: run on its own, so a flipped bit counts once
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            state      <= '0;
            locked     <= 1'b0;
            good_words <= '0;
            bad_words  <= '0;
            word_clean <= 1'b0;
        end else begin
            word_clean <= counted_late && word_errors == '0 && locked && !resync;
            bad_words  <= bad_word ? bad_words + 2'd1 : '0;

            if (resync || lost || !locked) begin
                state <= word[31:17];
                if (!resync && !lost && match) begin
                    good_words <= good_words + 5'd1;
                    locked     <= good_words + 5'd1 == LOCK_WORDS;
                end else begin
                    good_words <= '0;
                    locked     <= 1'b0;
                end
            end else begin
                state <= next_state;
            end
        end

    // bit errors while locked, saturating
    logic [32:0] error_sum;
    assign error_sum = {1'b0, errors} + 33'(word_errors);
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n)       errors <= '0;
        else if (clear_errors) errors <= '0;
        else if (counted_late) errors <= error_sum[32] ? '1 : error_sum[31:0];

endmodule
