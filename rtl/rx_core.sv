module rx_core (
    input  logic        clk_2g,
    input  logic        rst_n,
    input  logic [15:0] din,
    output logic        clk_word,
    output logic [31:0] rx_data,
    output logic        rx_valid,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic [2:0]  boost,
    output logic [6:0]  cos,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_e1,
    output logic [3:0]  sel_data,
    output logic [3:0]  sel_edge
);

    logic word_load, rst_2g_n, rst_word_n;
    clock_reset clocks (
        .clk_2g    (clk_2g),
        .rst_n     (rst_n),
        .clk_word  (clk_word),
        .word_load (word_load),
        .rst_2g_n  (rst_2g_n),
        .rst_word_n(rst_word_n)
    );

    // registers
    logic        train, retrain, auto_train, manual_phase, manual_trim, prbs15, lol_enable;
    logic        clear_errors;
    logic [2:0]  boost_request;
    logic [1:0]  kp, ki;
    logic [3:0]  dead_band, phase_manual, lock_one_sided;
    logic [23:0] timeout_cal, timeout_acq, timeout_prbs;
    logic [31:0] trim_manual;
    logic [6:0]  cos_manual, common;
    logic [11:0] lock_window;
    logic [7:0]  lock_min_votes;
    logic [31:0] status, phase, trims, prbs_errors, early_votes, late_votes, lock_losses, timeouts;

    regs registers (
        .clk_word      (clk_word),
        .rst_word_n    (rst_word_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .train         (train),
        .retrain       (retrain),
        .auto_train    (auto_train),
        .manual_phase  (manual_phase),
        .manual_trim   (manual_trim),
        .prbs15        (prbs15),
        .lol_enable    (lol_enable),
        .boost_request (boost_request),
        .kp            (kp),
        .ki            (ki),
        .dead_band     (dead_band),
        .timeout_cal   (timeout_cal),
        .timeout_acq   (timeout_acq),
        .timeout_prbs  (timeout_prbs),
        .phase_manual  (phase_manual),
        .trim_manual   (trim_manual),
        .cos_manual    (cos_manual),
        .lock_window   (lock_window),
        .lock_one_sided(lock_one_sided),
        .lock_min_votes(lock_min_votes),
        .clear_errors  (clear_errors),
        .status        (status),
        .phase         (phase),
        .trims         (trims),
        .common        (common),
        .prbs_errors   (prbs_errors),
        .early_votes   (early_votes),
        .late_votes    (late_votes),
        .lock_losses   (lock_losses),
        .timeouts      (timeouts)
    );

    // data path
    logic [15:0] group;
    logic [31:0] word_data, word_edges;
    deser4 deserializer (
        .clk_2g    (clk_2g),
        .rst_2g_n  (rst_2g_n),
        .word_load (word_load),
        .din       (din),
        .clk_word  (clk_word),
        .rst_word_n(rst_word_n),
        .group     (group),
        .word_data (word_data),
        .word_edges(word_edges)
    );

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) rx_data <= '0;
        else             rx_data <= word_data;

    // phase loop
    logic [4:0] vote_sum;
    logic [5:0] word_early, word_late;
    phase_detector detector (
        .clk_2g    (clk_2g),
        .rst_2g_n  (rst_2g_n),
        .word_load (word_load),
        .group     (group),
        .clk_word  (clk_word),
        .rst_word_n(rst_word_n),
        .vote_sum  (vote_sum),
        .word_early(word_early),
        .word_late (word_late)
    );

    logic               loop_active, loop_restart;
    logic [3:0]         word_code, word_fraction;
    logic signed [11:0] frequency;
    loop_filter filter (
        .clk_2g         (clk_2g),
        .rst_2g_n       (rst_2g_n),
        .word_load      (word_load),
        .vote_sum       (vote_sum),
        .clk_word       (clk_word),
        .rst_word_n     (rst_word_n),
        .kp             (kp),
        .ki             (ki),
        .dead_band      (dead_band),
        .run            (loop_active),
        .frequency_clear(!loop_active || loop_restart),
        .manual         (manual_phase),
        .manual_code    (phase_manual),
        .sel_data       (sel_data),
        .sel_edge       (sel_edge),
        .word_code      (word_code),
        .word_fraction  (word_fraction),
        .frequency      (frequency)
    );

    // offset calibration
    logic        cal_enable, cal_done, cal_pass, cal_not_idle, cal_out_of_range;
    logic [3:0][6:0] test_levels, result_levels;
    logic [6:0]      test_common, result_common;
    offset_cal calibration (
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .enable       (cal_enable),
        .word_data    (word_data),
        .word_edges   (word_edges),
        .test_levels  (test_levels),
        .test_common  (test_common),
        .result_levels(result_levels),
        .result_common(result_common),
        .done         (cal_done),
        .pass         (cal_pass),
        .not_idle     (cal_not_idle),
        .out_of_range (cal_out_of_range)
    );

    // PRBS checker on the recovered word
    logic prbs_resync, prbs_locked, prbs_clean;
    prbs_check prbs_checker (
        .clk_word    (clk_word),
        .rst_word_n  (rst_word_n),
        .prbs15      (prbs15),
        .resync      (prbs_resync),
        .clear_errors(clear_errors),
        .word        (word_data),
        .locked      (prbs_locked),
        .word_clean  (prbs_clean),
        .errors      (prbs_errors)
    );

    // training
    logic [2:0] state, timeout_stage;
    logic       lock_lost, boost_load, error, not_idle, out_of_range;
    lock_monitor monitor (
        .clk_word  (clk_word),
        .rst_word_n(rst_word_n),
        .enable    (state == 3'd4 && lol_enable && !manual_phase),
        .word_early(word_early),
        .word_late (word_late),
        .window    (lock_window),
        .one_sided (lock_one_sided),
        .min_votes (lock_min_votes),
        .lost      (lock_lost)
    );

    train_seq sequencer (
        .clk_word        (clk_word),
        .rst_word_n      (rst_word_n),
        .train           (train),
        .retrain         (retrain),
        .auto_train      (auto_train),
        .manual_trim     (manual_trim),
        .timeout_cal     (timeout_cal),
        .timeout_acq     (timeout_acq),
        .timeout_prbs    (timeout_prbs),
        .cal_done        (cal_done),
        .cal_pass        (cal_pass),
        .cal_not_idle    (cal_not_idle),
        .cal_out_of_range(cal_out_of_range),
        .prbs_locked     (prbs_locked),
        .prbs_clean      (prbs_clean),
        .lock_lost       (lock_lost),
        .state           (state),
        .rx_valid        (rx_valid),
        .cal_enable      (cal_enable),
        .loop_active     (loop_active),
        .loop_restart    (loop_restart),
        .prbs_resync     (prbs_resync),
        .boost_load      (boost_load),
        .error           (error),
        .timeout_stage   (timeout_stage),
        .not_idle        (not_idle),
        .out_of_range    (out_of_range),
        .lock_losses     (lock_losses),
        .timeouts        (timeouts)
    );

    // boost, trims and common code in force
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            boost  <= 3'd6;
            trims  <= {4{8'd64}};
            common <= 7'd64;
        end else begin
            if (boost_load) boost <= boost_request;
            if (cal_enable) begin
                trims  <= {1'b0, test_levels[3], 1'b0, test_levels[2], 1'b0, test_levels[1], 1'b0, test_levels[0]};
                common <= test_common;
            end else if (manual_trim) begin
                trims  <= trim_manual;
                common <= cos_manual;
            end else begin
                trims  <= {1'b0, result_levels[3], 1'b0, result_levels[2], 1'b0, result_levels[1], 1'b0, result_levels[0]};
                common <= result_common;
            end
        end
    assign trim_d0 = trims[6:0];
    assign trim_d1 = trims[14:8];
    assign trim_e0 = trims[22:16];
    assign trim_e1 = trims[30:24];
    assign cos     = common;

    // read-only words
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            early_votes <= '0;
            late_votes  <= '0;
        end else begin
            early_votes <= early_votes + 32'(word_early);
            late_votes  <= late_votes + 32'(word_late);
        end

    assign status = {21'd0, prbs_locked, out_of_range, not_idle, error, timeout_stage, rx_valid, state};
    assign phase  = {16'(frequency), 4'd0, word_fraction, word_code + 4'd4, word_code};

endmodule
