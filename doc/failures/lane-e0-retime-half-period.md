# Lane: edge bits of e0 lost at the slow corner with doubled wires

The lane bench at ss_0p665v_125c with doubled wires, on the codes the logic found on the model
(data code 14, edge code 2, seed 1), recovered all 128 data bits but printed `edge_errors = 4` of
64 edge bits checked, with 58 early and 6 late votes. All four were e0 bits that read 1 between
two 0s, and in each case the e0 decision one period earlier was a 1. The e0 path dropped the new
bit and passed the old one, and only when its output fell.

e0 is decided on clk_ep, a quarter period after the data clock, too late for the flop on clk_rn
that takes d0, so it was taken on the buffered clk_dp first (e0_a) and then by a second
`retime_ff` on clk_rn. That second flop had half a period, 62.5 ps, for the first flop's clock to
q and its own setup. At that corner these are 39.3 ps and 23.2 ps (retime_ff bench), which leaves
no margin, and a falling e0_a came too late.

The second flop is now a `retime_latch` on clk_rn, as on d1: it is transparent while the buffered
clk_dn is high, so a late bit still passes, and it holds while clk_dn is low, when the first flop
changes. The latch inverts, so the first flop takes e0_b. The phase-mux and CTLE-load benches that
copy the lane's loads were changed with it.
