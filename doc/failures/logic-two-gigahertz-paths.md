# logic: 2 GHz paths too deep

The first loop filter added the proportional step and the frequency word to an 18-bit phase
accumulator on every c2 cycle, decoded the slew direction from the accumulator's code bits and
formed the Gray outputs behind it, and the phase detector summed its 16 votes in one popcount. A
trial synthesis with the kit's slow RVT library, placed and repaired in OpenROAD outside the
project flow with ideal clocks, put the accumulator path near 890 ps against the 500 ps of c2.

The loop now keeps a 6-bit fraction and the 4-bit code on c2, and the code takes the fraction's
carry or borrow one cycle later. The frequency word is applied once a word in units of 1/64 code,
with its remainder kept on the word, and every step value is formed on the word so that c2 only
selects one. The slew direction comes from a registered distance to the manual code, and the
detector sums pairs of edges before the group sum. The latency from the registered group to the
moved code stayed at five c2 cycles. The same trial gave +18 ps of setup slack on c2 with the slow
LVT library and -11 ps with the slow RVT library. That trial is no sign-off; the flow bench holds
the timing rows.
