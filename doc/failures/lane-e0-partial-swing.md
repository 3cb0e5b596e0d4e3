# Lane: an e0 bit lost to a partial swing of its retimer at the slow hot corner

The lane at ss_0p665v_125c with doubled wires (seed 1, schematic, data code 15, edge code 3)
recovered all 128 data bits and gave one edge error in 63 checked. The bit was the e0 sample
between data bits 70 and 71, both 1. Its clock rose at 5362.6 ps, the CTLE output 5 ps later was
+213 mV, and the e0 slicer decided 1 within 33 ps. The flip's dependence on the slicer's recent
inputs, at most about 11 mV at that corner, cannot turn +213 mV into a 0, and the residual offsets
of that run were all within 5.8 mV. The bit was lost behind the slicer.

The lane deck of that run was rerun to 6.1 ns with the nodes of the e0 path written. e0 is taken
by a `retime_ff` on the buffered clk_dp and passed by a `retime_latch` on the buffered clk_dn. The
flop's slave drives e0_ab only while its clock is high and leaves it floating when the clock
falls. At code 15 the data mux's mismatch left clk_dp high for 59.5 ps and the buffered clk_dp
for 58.6 ps, against 68.3 ps for the buffered clk_dn. In that time the flop pulled e0_ab from
0.67 V down to 0.25 V only, and up to 0.45 to 0.57 V, at every change of the window. The latch,
transparent on such an input, raised e0_r slowly: the bit reached the demux's c4p edge at
5706.6 ps at 0.46 V and was read as 0. Other ones of the window met c4p edges at 0.47 to 0.49 V
and were read as 1. The d0 and e1 flops on the buffered clk_dn swing to 0.17 and 0.15 V in
the same time.

## Fix

The phase-mux change of the failure note "Lane: even/odd skew set by the data mux's mismatch at
the slow hot corner" brings both data clocks' high times to about 63.5 ps at code 14 in the
characterisation's mux run, which gives the flop about 5 ps more. With it the lane at
ss_0p665v_125c with doubled wires trained to data code 2 and edge code 6 and gave no edge error in
64 checked and no data error in 128 bits. Its deck, rerun to 6.1 ns in the same way, had the
buffered clk_dp high for 65.3 ps, and e0_ab fell to 0.02 to 0.21 V and rose to 0.50 to 0.58 V.

The retiming rank itself stays marginal at this corner: a dynamic slave that must finish within
one high phase, driving 9.6 fF of wire and a latch input, with no margin for a clock shorter than
half a period. A static slave, or a buffer between e0_ab and the latch, would remove the
dependence on the clock's duty.
