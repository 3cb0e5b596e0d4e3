module tb_reset;

    logic        clk_2g, rst_n;
    logic [15:0] din;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata;

    logic        clk_word, rx_valid, pready;
    logic [31:0] rx_data, prdata;
    logic [2:0]  boost;
    logic [6:0]  cos, trim_d0, trim_d1, trim_e0, trim_e1;
    logic [3:0]  sel_data, sel_edge;

    rx_core core (.*);

    function automatic int unknown_outputs(input bit list);
        int count = 0;
        if ($isunknown(clk_word)) begin count++; if (list) $display("unknown: clk_word"); end
        if ($isunknown(rx_data))  begin count++; if (list) $display("unknown: rx_data"); end
        if ($isunknown(rx_valid)) begin count++; if (list) $display("unknown: rx_valid"); end
        if ($isunknown(prdata))   begin count++; if (list) $display("unknown: prdata"); end
        if ($isunknown(pready))   begin count++; if (list) $display("unknown: pready"); end
        if ($isunknown(boost))    begin count++; if (list) $display("unknown: boost"); end
        if ($isunknown(cos))      begin count++; if (list) $display("unknown: cos"); end
        if ($isunknown(trim_d0))  begin count++; if (list) $display("unknown: trim_d0"); end
        if ($isunknown(trim_d1))  begin count++; if (list) $display("unknown: trim_d1"); end
        if ($isunknown(trim_e0))  begin count++; if (list) $display("unknown: trim_e0"); end
        if ($isunknown(trim_e1))  begin count++; if (list) $display("unknown: trim_e1"); end
        if ($isunknown(sel_data)) begin count++; if (list) $display("unknown: sel_data"); end
        if ($isunknown(sel_edge)) begin count++; if (list) $display("unknown: sel_edge"); end
        return count;
    endfunction

    // c2 at 2 GHz in units of 1 ps
    initial begin
        clk_2g = 1'b0;
        forever #250 clk_2g = ~clk_2g;
    end

    initial begin
        rst_n   = 1'b1;
        din     = '0;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;

        // clocks run before the reset, so every flop is still unknown here
        repeat (8) @(posedge clk_2g);
        #1;
        $display("outputs unknown before reset: %0d", unknown_outputs(1'b0));

        rst_n = 1'b0;
        repeat (16) @(posedge clk_2g);
        #100 rst_n = 1'b1;
        repeat (400) @(posedge clk_2g);
        #1;

        $display("unknown_outputs = %0d", unknown_outputs(1'b1));
        $display("reset test finished");
        $finish;
    end

endmodule
