module regs (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    output logic        train,
    output logic        retrain,
    output logic        auto_train,
    output logic        manual_phase,
    output logic        manual_trim,
    output logic        prbs15,
    output logic        lol_enable,
    output logic [2:0]  boost_request,
    output logic [1:0]  kp,
    output logic [1:0]  ki,
    output logic [3:0]  dead_band,
    output logic [23:0] timeout_cal,
    output logic [23:0] timeout_acq,
    output logic [23:0] timeout_prbs,
    output logic [3:0]  phase_manual,
    output logic [31:0] trim_manual,
    output logic [6:0]  cos_manual,
    output logic [11:0] lock_window,
    output logic [3:0]  lock_one_sided,
    output logic [7:0]  lock_min_votes,
    output logic        clear_errors,

    input  logic [31:0] status,
    input  logic [31:0] phase,
    input  logic [31:0] trims,
    input  logic [6:0]  common,
    input  logic [31:0] prbs_errors,
    input  logic [31:0] early_votes,
    input  logic [31:0] late_votes,
    input  logic [31:0] lock_losses,
    input  logic [31:0] timeouts
);

    localparam logic [5:0] CTRL         = 6'h00;
    localparam logic [5:0] BOOST        = 6'h01;
    localparam logic [5:0] LOOP         = 6'h02;
    localparam logic [5:0] TIMEOUT_CAL  = 6'h03;
    localparam logic [5:0] TIMEOUT_ACQ  = 6'h04;
    localparam logic [5:0] TIMEOUT_PRBS = 6'h05;
    localparam logic [5:0] PHASE_MANUAL = 6'h06;
    localparam logic [5:0] TRIM_MANUAL  = 6'h07;
    localparam logic [5:0] LOCK         = 6'h08;
    localparam logic [5:0] COS_MANUAL   = 6'h09;
    localparam logic [5:0] STATUS       = 6'h10;
    localparam logic [5:0] PHASE        = 6'h11;
    localparam logic [5:0] TRIMS        = 6'h12;
    localparam logic [5:0] PRBS_ERRORS  = 6'h13;
    localparam logic [5:0] EARLY_VOTES  = 6'h14;
    localparam logic [5:0] LATE_VOTES   = 6'h15;
    localparam logic [5:0] LOCK_LOSSES  = 6'h16;
    localparam logic [5:0] TIMEOUTS     = 6'h17;
    localparam logic [5:0] COS          = 6'h18;

    logic write;
    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            train          <= 1'b0;
            retrain        <= 1'b0;
            auto_train     <= 1'b1;
            manual_phase   <= 1'b0;
            manual_trim    <= 1'b0;
            prbs15         <= 1'b0;
            lol_enable     <= 1'b1;
            boost_request  <= 3'd6;
            kp             <= 2'd1;
            ki             <= 2'd1;
            dead_band      <= 4'd0;
            timeout_cal    <= 24'd2048;
            timeout_acq    <= 24'd2048;
            timeout_prbs   <= 24'd1024;
            phase_manual   <= '0;
            trim_manual    <= {4{8'd64}};
            cos_manual     <= 7'd64;
            lock_window    <= 12'd64;
            lock_one_sided <= 4'd12;
            lock_min_votes <= 8'd32;
            clear_errors   <= 1'b0;
        end else begin
            train        <= write && paddr == CTRL && pwdata[0];
            retrain      <= write && paddr == CTRL && pwdata[1];
            clear_errors <= write && paddr == PRBS_ERRORS;
            if (write)
                case (paddr)
                    CTRL: begin
                        auto_train   <= pwdata[2];
                        manual_phase <= pwdata[3];
                        manual_trim  <= pwdata[4];
                        prbs15       <= pwdata[5];
                        lol_enable   <= pwdata[6];
                    end
                    BOOST:        boost_request <= pwdata[2:0];
                    LOOP: begin
                        kp        <= pwdata[1:0];
                        ki        <= pwdata[5:4];
                        dead_band <= pwdata[11:8];
                    end
                    TIMEOUT_CAL:  timeout_cal  <= pwdata[23:0];
                    TIMEOUT_ACQ:  timeout_acq  <= pwdata[23:0];
                    TIMEOUT_PRBS: timeout_prbs <= pwdata[23:0];
                    PHASE_MANUAL: phase_manual <= pwdata[3:0];
                    TRIM_MANUAL:  trim_manual  <= pwdata & 32'h7f7f_7f7f;
                    COS_MANUAL:   cos_manual   <= pwdata[6:0];
                    LOCK: begin
                        lock_window    <= pwdata[11:0];
                        lock_one_sided <= pwdata[19:16];
                        lock_min_votes <= pwdata[31:24];
                    end
                    default: ;
                endcase
        end

    // read data is valid through the access phase
    always_comb
        case (paddr)
            CTRL:         prdata = {25'd0, lol_enable, prbs15, manual_trim, manual_phase, auto_train, 2'b00};
            BOOST:        prdata = {29'd0, boost_request};
            LOOP:         prdata = {20'd0, dead_band, 2'b00, ki, 2'b00, kp};
            TIMEOUT_CAL:  prdata = {8'd0, timeout_cal};
            TIMEOUT_ACQ:  prdata = {8'd0, timeout_acq};
            TIMEOUT_PRBS: prdata = {8'd0, timeout_prbs};
            PHASE_MANUAL: prdata = {28'd0, phase_manual};
            TRIM_MANUAL:  prdata = trim_manual;
            LOCK:         prdata = {lock_min_votes, 4'd0, lock_one_sided, 4'd0, lock_window};
            COS_MANUAL:   prdata = {25'd0, cos_manual};
            STATUS:       prdata = status;
            PHASE:        prdata = phase;
            TRIMS:        prdata = trims;
            PRBS_ERRORS:  prdata = prbs_errors;
            EARLY_VOTES:  prdata = early_votes;
            LATE_VOTES:   prdata = late_votes;
            LOCK_LOSSES:  prdata = lock_losses;
            TIMEOUTS:     prdata = timeouts;
            COS:          prdata = {25'd0, common};
            default:      prdata = '0;
        endcase

endmodule
