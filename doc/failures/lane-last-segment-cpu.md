# Lane's last segment over the lane's CPU budget

The whole-lane run first went on for 7.6 ns after the compared window, so that the edge code could
move two steps at two c2 edges and the phase detector could count eight groups after the din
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

The segment's length was set by the steps (up to 1 ns from the window's end to the second new
phase), the din latency (about 1 ns) and nine groups (4.5 ns). Over the eight runs the detector's
groups began 11.98 to 12.38 ns into the run, so at least 0.77 ns of the run is margin. The attempts
below move the code before the window's end, with the clock figures cut where the stand-in arms,
and count one word of votes (five groups) in place of two. A stop set from each corner's measured
start of the votes was not needed once the run stops at the window's end.

## Attempts

Each attempt is a `signoff sim signoff/edesel.toml lane -j 1 --corner ... --at wscale=...` run,
schematic, seed 1, two simulations at a time on the shared machine. CPU is the sum of the
`Total analysis time` of every ngspice log in the run folder.

| Attempt | Run | Whole-lane transient (iterations, time points) | Characterisation, residual check | Bench |
|---|---|---|---|---|
| the segment in the window's last 5.5 ns, one word of votes, the run stopped at 10.05 ns | tt_0p70v_25c, single wires, benches of commit 887958d | 258 s (12069, 2038) | 166.5 s, 11.3 s | 435.8 s |
| the same | ff_0p735v_m40c, doubled wires, commit 887958d | 346 s (16706, 3367) | 272.6 s, 15.1 s | 633.9 s |
| the same | ss_0p665v_125c, doubled wires, commit 773b120 | 182 s (9096, 2044) | 141.3 s, 12.6 s | 335.7 s |

The stand-in now arms at 4.55 ns, and the detector's groups began 1.94 ns (tt_0p70v_25c), 1.93 ns
(ff_0p735v_m40c) and 2.24 ns (ss_0p665v_125c) after it, so the fifth group was sampled at least
0.76 ns before the run's end. The iterations fell by 43 % at typical against the 17.65 ns run and
stand 8 % above the 11161 of the 10.05 ns run before the segment, the cost of the steps and of the
stand-in's sources.

The figures stayed within a fraction of a picosecond of the runs of the earlier bench (datasheet,
section Last segment of the lane, and the sign-off run at commit 44d656e). At tt_0p70v_25c with
single wires the trained codes were the same (data code 12, trims 65 52 86 67 against 65 52 87 67,
common code 68), the eye 260.3 mV and 0.886 UI against 259.6 mV and 0.883 UI, the model's
agreement 0.77 % and 0.33 % against 0.48 % and 0.11 %, the spacing error -0.56 against -0.61 ps,
the skew -1.13 against -1.12 ps, the residual 3.03 against 3.04 mV and the energy 0.2954 against
0.295 pJ/bit. The code delays came out 410.57 and 402.20 ps against 410.26 and 402.53 ps, the din
latency 970.98 ps (2 c2 cycles) against 970.68 ps, and the model's figures 1 cycle and 738.05 ps
against 737.02 ps. At ff_0p735v_m40c with doubled wires the code delays were 297.05 and 289.88
ps against 297.31 and 290.25 ps, the din latency 961.68 ps in both, and at ss_0p665v_125c with
doubled wires 415.84 and 407.82 ps against 415.93 and 408.80 ps and 1073.16 against 1073.31 ps,
with an eye of 188.8 mV against 188.1 mV, a skew of 1.95 ps against 1.94 ps and a sampling-margin
agreement of 14.60 % against 14.52 %. Every run gave 0 errors in 128 bits, 0 edge errors and 0
late votes, with 17 or 18 early votes over the one word in place of 33 or 34 over two.

The same bench, with the threshold deck starting each search at its window's centre, was then run
at every corner and wire load on the benches of commit 773b120 (datasheet, sections Last segment
of the lane and CPU time, which give every figure).

| Corner, wires | Whole-lane transient (iterations) | Characterisation, residual check | Bench | Bench with the segment after the window (iterations) |
|---|---|---|---|---|
| tt_0p70v_25c, single | 256 s (12064) | 182.7 s, 13.7 s | 452.5 s | 1032 s (21324) |
| tt_0p70v_25c, doubled | 203 s (10742) | 160.7 s, 22.7 s | 386.3 s | 933 s (18625) |
| ss_0p665v_125c, single | 198 s (9780) | 152.1 s, 11.4 s | 361.2 s | 779 s (17255) |
| ss_0p665v_125c, doubled | 182 s (9096) | 141.3 s, 12.6 s | 335.7 s | 743 s (15893) |
| ss_0p665v_m40c, single | 232 s (10906) | 184.0 s, 12.5 s | 428.4 s | 904 s (18974) |
| ss_0p665v_m40c, doubled | 220 s (10353) | 174.1 s, 14.8 s | 408.3 s | 902 s (18149) |
| ff_0p735v_m40c, single | 388 s (18095) | 332.0 s, 12.8 s | 732.6 s | 1419 s (31415) |
| ff_0p735v_m40c, doubled | 338 s (16706) | 196.8 s, 13.9 s | 548.9 s | 1293 s (29289) |

The last column is the run of each corner in the datasheet's earlier table. Every run gave 0
errors in 128 bits, 0 edge errors and 0 late votes, on the same trained data codes as before. The
detector's groups began 1.93 to 2.33 ns after the stand-in armed, so 5.5 ns left at least 0.67 ns.
The whole-lane transient's iterations fell by 42 to 43 %, and the bench meets 480 s at typical and
both slow corners. At ff_0p735v_m40c it still misses, with 338 and 388 s of transient at the 3 ps
step limit and a characterisation whose mux-edge deck runs at 4 ps there and with single wires
stopped once at 4 ps and was repeated at 3 ps (261.1 s in all), so that corner stays on the
pending list.
