# Lane's last segment over the lane's CPU budget

The whole-lane run now goes on for 7.6 ns after the compared window, so that the edge code can
move two steps at two c2 edges and the phase detector can count eight groups after the din
latency. At tt_0p70v_25c with single wires (schematic, seed 1, `signoff sim` run alone beside one
other simulation) the 17.65 ns run took 21324 Newton iterations in 3559 time points and 684.5 s
of ngspice analysis, against 11161 iterations and 295 s for the 10.05 ns window alone in the
last run before it. With doubled wires it took 18625 iterations and 626.3 s. With the
characterisation (326.3 and 279.7 s) and the residual check (20.4 and 26.6 s) the bench took
1032 and 933 s, against 8 CPU minutes (480 s) a run. The separate edge_votes bench that the
segment replaces cost a characterisation and a 6.55 ns transient at one corner (763 s in the
sign-off run at commit 3f5ac09), while the segment runs in each of the eight lane runs.

At the other corners the bench took 779 and 743 s at ss_0p665v_125c, 904 and 902 s at
ss_0p665v_m40c and 1419 and 1293 s at ff_0p735v_m40c (single and doubled wires, 15893 to 31415
iterations), two runs at a time on the shared machine.

The segment's length is set by the steps (up to 1 ns from the window's end to the second new
phase), the din latency (about 1 ns) and nine groups (4.5 ns). Over the eight runs the detector's
groups began 11.98 to 12.38 ns into the run, so at least 0.77 ns of the run is margin. Not tried
yet: one word of votes (five groups) in place of two, which saves 2 ns, a stop set from the
corner's measured start of the votes, and moving the code before the window's end with the clock
figures cut where the edge clock first moves.
