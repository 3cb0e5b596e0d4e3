# Lane: d1 errors once the divider took the buffered clock

With the retimers and clkdiv4 on the clock buffer, the lane at ss_0p665v_125c with doubled wires
gave 12 errors in 136 bits, all on d1, the odd data bit that reached its demux straight from the
slicer. A per-path alignment left the same 12 errors, so they were not a shifted path. The buffer
delays c4 and c2 by 34 to 38 ps at that corner, and d1, launched by its slicer 20 to 40 ps after
clk_dn, now changed inside the demux's hold window.

d1 now passes `retime_latch`, transparent while the buffered clk_dn is high, so it changes after
the buffered edge like the three retimed bits and keeps its place in `din`. The same corner then
gave 0 errors in 128 bits.
