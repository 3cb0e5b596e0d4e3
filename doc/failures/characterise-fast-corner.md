# Characterisation stopped at the fast cold corner

At ff_0p735v_m40c (seed 1, boost code 6, wire load 1) the characterisation stopped in the
threshold scan. The search of d1 at level 63 stepped from a 0 at -176.3 mV to a 1 at -171.3 mV,
dropped to the hold at -180.3 mV, and the first decision of the hold was still a 1, followed by
four 0s. The slicer remembers its last decision for about a period, and more so at this corner.
`char_threshold` took the last ramp from the first test after the drop, found a 1 there and
reported that the flip lay outside the ramp. The ramp now starts at the last test of the hold,
which gives -175.3 mV for d1 at level 63 from the same waveforms.

With that fixed, the mux-edge part failed next. Its deck stopped at 4.07 ns with a time step too
small at the 4 ps limit (trouble at node ph0, 212 s lost) and went through at 3 ps in 529 s, and
the scan then found that code 0 of clk_dp gave different edges before and after the first select
change. The scan read each code's edge 30 to 190 ps after the next change, which was after the
next line had come on with the two-flop synchroniser, so it read the or of two lines. The pulse
deck also stopped at 4.42 ns at 4 ps (node clk_dp) and went through at 3 ps.

The mux-edge part now reads each code from a pulse of its line alone, found from the lines'
first-level gates, on a schedule that holds each code two periods and one phase step (section "Mux
output edges" of "Block characterisation for the link model").

The threshold deck with the four slicers clocked together then failed at this corner in a third
way. The operating point of the second code (level 31) did not converge: dynamic and true gmin
stepping and source stepping failed, every node came out as NaN, and the search wrote no waveforms.
The operating points of the other codes had needed gmin or source stepping too, with warnings of a
singular matrix at internal nodes of single devices (`n.xslicer_d1.nkeepqn#t`). Ending each search
with every slicer in reset, and starting each code's operating point from zero with a `reset`
(which also restarts ngspice's count of analysis time), failed in the same way, and so did gmin at
1e-11. With the shunt on every node at 1 Gohm in place of 10 Gohm the deck went through; the
thresholds at code 0 came out the same to 0.001 mV. The threshold deck now uses 1 Gohm, and the
bench stops with a message when a search writes no waveforms, where the scan before only found the
file missing.

The residual check (case S3) met the same failure in the lane bench at ff_0p735v_m40c with single
wires: its operating point failed after source stepping at every step limit, with the handed trims
34 38 4 33. With the shunt at 1 Gohm the same deck went through in 33 s and gave residual offsets
of -0.21, -1.25, -4.85 and -0.66 mV, so the residual deck takes 1 Gohm too.

In the sign-off run the mux-edge scan stopped at ff_0p735v_m40c with doubled wires: the last
clk_dn edge of code 0 came 0.63 ps from the one a period before, against the 0.5 ps that the
settle check of the first code allowed. That edge lies after the first select change, which moves
an edge already in the tree by up to 0.6 ps. The check now allows 1 ps; the same waveforms then
gave every code its edge, no odd code and a largest step of 9.35 ps. An unsettled start moves by
several ps, and the test of the check moves the first code's pulses by more than 1 ps.

With that check corrected, the same run stopped in the aperture deck, whose operating point failed
in the same way with a singular matrix at an internal node of slicer e1 and at its line. The
aperture deck takes 1 Gohm as well, so every slicer deck now does.
