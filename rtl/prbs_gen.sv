module prbs_gen (
    input  logic        prbs15,
    input  logic [14:0] state,
    output logic [31:0] word,
    output logic [14:0] next_state
);

    // state holds the last 15 bits, newest in bit 14; PRBS-7 uses the top 7
    function automatic logic [31:0] next_word(input logic long, input logic [14:0] last);
        logic [46:0] bits;
        bits[14:0] = last;
        for (int n = 15; n < 47; n++)
            bits[n] = long ? bits[n-15] ^ bits[n-14] : bits[n-7] ^ bits[n-6];
        return bits[46:15];
    endfunction

    assign word       = next_word(prbs15, state);
    assign next_state = word[31:17];

endmodule
