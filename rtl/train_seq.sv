module train_seq (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        train,
    input  logic        retrain,
    input  logic        auto_train,
    input  logic        manual_trim,
    input  logic [23:0] timeout_cal,
    input  logic [23:0] timeout_acq,
    input  logic [23:0] timeout_prbs,
    input  logic        cal_done,
    input  logic        cal_pass,
    input  logic        cal_not_idle,
    input  logic        cal_out_of_range,
    input  logic        prbs_locked,
    input  logic        prbs_clean,
    input  logic        lock_lost,
    output logic [2:0]  state,
    output logic        rx_valid,
    output logic        cal_enable,
    output logic        loop_active,
    output logic        loop_restart,
    output logic        prbs_resync,
    output logic        boost_load,
    output logic        error,
    output logic [2:0]  timeout_stage,
    output logic        not_idle,
    output logic        out_of_range,
    output logic [31:0] lock_losses,
    output logic [31:0] timeouts
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] CAL   = 3'd1;
    localparam logic [2:0] ACQ   = 3'd2;
    localparam logic [2:0] CHECK = 3'd3;
    localparam logic [2:0] READY = 3'd4;
    localparam logic [2:0] ERROR = 3'd7;

    // error-free words that end the PRBS check
    localparam logic [7:0] CHECK_WORDS = 8'd128;

    logic        started, start_reset, start_acquisition, timed_out;
    logic [23:0] timer, timeout;
    logic [7:0]  clean_words;

    // a training starts by itself on the first word after reset
    assign start_reset       = train || (!started && auto_train);
    assign start_acquisition = retrain && state != RESET && state != CAL;

    always_comb
        case (state)
            CAL:     timeout = timeout_cal;
            ACQ:     timeout = timeout_acq;
            default: timeout = timeout_prbs;
        endcase
    assign timed_out = timer >= timeout;

    logic [2:0] next;
    logic       restart, stage_timeout;
    always_comb begin
        next          = state;
        restart       = 1'b0;
        stage_timeout = 1'b0;
        if (start_reset) begin
            next    = manual_trim ? ACQ : CAL;
            restart = manual_trim;
        end else if (start_acquisition) begin
            next    = ACQ;
            restart = 1'b1;
        end else
            case (state)
                CAL:
                    if (cal_done && cal_pass) begin
                        next    = ACQ;
                        restart = 1'b1;
                    end else if (timed_out) begin
                        next          = ERROR;
                        stage_timeout = 1'b1;
                    end
                // the checker resyncs on the first word, so its lock from before does not count
                ACQ:
                    if (prbs_locked && !prbs_resync) begin
                        next = CHECK;
                    end else if (timed_out) begin
                        restart       = 1'b1;
                        stage_timeout = 1'b1;
                    end
                CHECK:
                    if (prbs_clean && clean_words == CHECK_WORDS - 8'd1) begin
                        next = READY;
                    end else if (timed_out) begin
                        next          = ACQ;
                        restart       = 1'b1;
                        stage_timeout = 1'b1;
                    end
                READY:
                    if (lock_lost) begin
                        next    = ACQ;
                        restart = 1'b1;
                    end
                default: ;
            endcase
    end

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            state         <= RESET;
            started       <= 1'b0;
            rx_valid      <= 1'b0;
            cal_enable    <= 1'b0;
            loop_active   <= 1'b0;
            timer         <= '0;
            clean_words   <= '0;
            loop_restart  <= 1'b0;
            prbs_resync   <= 1'b0;
            boost_load    <= 1'b0;
            error         <= 1'b0;
            timeout_stage <= RESET;
            not_idle      <= 1'b0;
            out_of_range  <= 1'b0;
            lock_losses   <= '0;
            timeouts      <= '0;
        end else begin
            started      <= 1'b1;
            state        <= next;
            rx_valid     <= next == READY;
            loop_active  <= next == ACQ || next == CHECK || next == READY;
            loop_restart <= restart;
            prbs_resync  <= restart;
            boost_load   <= start_reset;
            timer        <= next != state || restart || start_reset ? '0 : timer + 24'd1;

            // a new training during calibration drops the enable for a word to restart it
            cal_enable   <= next == CAL && !(start_reset && state == CAL);

            if (state == CHECK && next == CHECK)
                clean_words <= prbs_clean ? clean_words + 8'd1 : '0;
            else
                clean_words <= '0;

            // error and reasons stay until a commanded start
            if (start_reset) begin
                error         <= 1'b0;
                timeout_stage <= RESET;
                not_idle      <= 1'b0;
                out_of_range  <= 1'b0;
            end else if (start_acquisition) begin
                error         <= 1'b0;
                timeout_stage <= RESET;
            end else begin
                if (stage_timeout) begin
                    error         <= 1'b1;
                    timeout_stage <= state;
                    timeouts      <= timeouts + 32'd1;
                end
                if (state == CAL && cal_done && !cal_pass) begin
                    not_idle     <= cal_not_idle;
                    out_of_range <= cal_out_of_range;
                end
            end

            if (state == READY && lock_lost && !start_reset && !start_acquisition)
                lock_losses <= lock_losses + 32'd1;
        end

endmodule
