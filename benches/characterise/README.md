# Block characterisation for the link model

`run.sh OUTDIR` characterises the lane's analog blocks at one corner for the C++ link model and
writes `pulse.txt`, `ctle_offset.txt`, `slicer_offset.txt` and `clock_edges.txt` into `OUTDIR`, in
the formats that the model reads. It runs inside a sign-off command bench (the lane and model bench) with the corner
variables that `signoff` sets, and with `boost` (the CTLE code in use) and `seed` (the lane's
mismatch seed) in the environment. Working decks, logs and waveforms go to `OUTDIR/work`. It prints
the pulse peak (`char_pulse_peak_mv`), the largest step between adjacent codes of any mux output
(`char_largest_step_ps`), the number of mux readings that were not a new line alone
(`char_odd_codes`), and the ngspice analysis time of each part and their sum (`char_cpu_s`). It
exits non-zero when a tool is missing, a run fails or stops short, or a waveform cannot be read. A
circuit that works oddly, such as a mux line wired to the wrong phase or an inverting front end, is
characterised as it is, so that the model bench shows the fault.

`bench.sh` runs the characterisation alone as a command bench, from the project's root, with the
lane's seed (1) and boost code (`benches/lane/boost_code`) unless the environment sets them, and
`make characterise CORNER=... WSCALE=...` runs that bench through `signoff sim`.
`CHARACTERISE_PARTS` reruns some parts alone while working (for example `clock`, or `threshold
clock`). The pulse part always runs, because the others take the CTLE output common mode from it,
and such a run writes no `clock_edges.txt` and no `char_cpu_s`. `residual.sh [FOLDER]` is the
transistor check of a set of trim levels and a common code (case S3). It is described at the end.

Code pins are driven by a static source of 0 or VDD behind 100 ohm on every bit. The slicers sit
at trim level 64 and the front end at common code 64 wherever a deck does not set another.

Every deck instantiates the lane's blocks under the lane's own instance names, with lines taken
from `circuits/rx_lane.sp` itself by instance name, and carries the mismatch of the seed on every
device. `build/bin/mismatch` (`measure/mismatch.cpp`) reads a deck with its includes, expands
every instance and writes one `alter @n.<path>[delvtrand]=<value>` line for each device. The value
is 10 mV times a standard normal drawn from a hash of the seed and the device's path below the
lane level, so `xslicer_d0.ninp` of a bench and `xlane.xslicer_d0.ninp` of the lane, read with
`--strip xlane.`, get the same offset. The alter lines go into the control section before the
first analysis. A `reset` would drop them, so no deck uses one.

## Time base

The bench phases come from `benches/phases.sp` with `start=100p`, so phase k crosses half the
supply at 105 + 7.8125 k ps and every 125 ps after. The far end's bit k begins at k x 62.5 ps
(`launch_ps` 0), as in the far end that `prbs_pwl` writes for the lane.

## Pulse response

The far end idles, sends a +1 one-UI pulse at bit 10 (625 ps) and a -1 pulse at bit 50 (3125 ps),
0.4 V open circuit per leg with 15 ps edges behind 50 ohm, through the board channel into
`rx_frontend` (`xfront`) with the lane's CTLE output wires. The same pair follows at a quarter of
the amplitude (0.1 V), +1 at bit 90 (5625 ps) and -1 at bit 106 (6625 ps). The four slicers sit
on the CTLE output under their lane names with their clock and output wires, clocked straight
from the bench phases of data code 0 (d0 on phase 0, e0 on 4, d1 on 8, e1 on 12) behind 100 ohm.
The run lasts 7.625 ns. `char_pulse` (`measure/char_pulse.cpp`) takes the idle level as the mean
of ctlep - ctlen from 250 ps to 625 ps (three clock periods) and p(t) as half the difference of
the two full responses, 2500 points at 1 ps from the start of each pulse bit. The half difference
cancels the idle level and every even-order term. The tail of the +1 response at 2.5 ns (about
0.2 mV) is the error of the first points. The log also gives the pad level at the operating point
(`pad_start`), and `frontend_op.txt` every node at the operating point, from which the lane bench
starts its whole-lane run. The peak is the point of
largest magnitude with its sign, so a front end that inverts gives a negative peak rather than a
stopped run.

The quarter-amplitude pair gives the front end's compression. Its half difference over 1000 ps,
scaled by 4, is taken as the linear pulse, and `saturation_mv` is the S for which S tanh(linear /
S) fits the full pulse best in least squares, over the points where the small response exceeds a
fifth of its peak. The link model applies this tanh after its linear sum. The summary gives the
scaled small peak (`small_peak_mv`), the ratio of the full peak to it (`compression_ratio`) and
the rms error of the fit (`saturation_fit_rms_mv`). A ratio within a thousandth of 1, or above
it, is written as `saturation_mv none`. Long runs cannot serve here: at ss_0p665v_125c a run of
24 bits settles below the isolated pulse's peak, which no static function after a linear sum can
give (failure note "Model eye height against the lane").

| Corner (schematic, seed 1) | Full peak | Scaled small peak | `compression_ratio` | `saturation_mv` | Fit rms |
|---|---|---|---|---|---|
| tt_0p70v_25c, wires x1 | 234.2 mV | 272.1 mV | 0.861 | 393.6 mV | 4.4 mV |
| ss_0p665v_125c, wires x2 | 210.5 mV | 248.3 mV | 0.848 | 336.9 mV | 2.4 mV |

The typical row comes from the lane bench's own characterisation, the slow row from the
characterise bench. The quarter pair adds 2 ns to the run (7.625 against 5.625 ns). The pulse part
then took 49.0 s at typical and 43.8 s at the slow corner, against 32.9 s and 17.3 s in the table
below, on a loaded machine where the threshold deck also took 133.1 s and 151.2 s against 115.9 s
and 82.8 s. It was not run at ff_0p735v_m40c.

The pulse deck integrates as the lane does, with the trapezoidal rule at a 4 ps limit. Against
gear at the same limit the response differed by at most 0.3 mV at the unit-interval points
around the peak and by 4 mV (0.7 ps) on its steepest edge, and took three quarters of the time.
A 5 ps limit took 7880 Newton iterations in place of 8932 at tt_0p70v_25c with single wires, and
moved the response by at most 0.11 mV at the unit-interval points, but took 9866 in place of
9534 at ff_0p735v_m40c with doubled wires, so the deck stays at 4 ps.

## Common offset code

The same deck then takes the CTLE's idle output at common codes 0, 32, 48, 56, 72, 80, 96 and 127.
For each code the sources of `cos0` to `cos6` are altered and a `tran` runs from the operating
point to 375 ps, and the mean of ctlep and of ctlen from 250 to 375 ps (one clock period, in
which every slicer kicks the line once) are measured. Code 64 is measured over the same period of
the pulse run itself. `ctle_offset.txt` lists the differential idle level at each code, and the
model adds the change from code 64 to v(t), interpolated linearly between the listed codes.

The trim is binary weighted, and with the mismatch of seed 1 at tt_0p70v_25c (single wires, the
slicer of the lane's trial run) its output bent at the major carries: 7.4, 15.8, 19.8, 21.9 and 16.7
mV at codes 56, 60, 62, 63 and 64, so code 63 lies 5.2 mV above code 64. With codes 0, 32, 64, 96
and 127 alone the model put code 62 at 13.2 mV, 6.6 mV below the transistors, and all four
residual offsets of that lane run came out between -6.5 and -9.6 mV. The codes lie closer about
64, where calibration ends, but none just below 64, because the model takes only levels that
rise with the code. Each code costs an operating point and 375 ps. Stepping the code inside one
transient, one period to settle and one to measure, took 40 % fewer Newton iterations a code, but
its levels differed from those from an operating point by up to 2.3 mV, and at one code by 70 mV,
which was not traced, so it was not used.

## Slicer threshold against trim

The four slicers are driven directly, each from a line of its own: a source at the CTLE output
common mode of the pulse run behind `{250*rscale}` (the CTLE load) on each leg, with the lane's 8
fF CTLE wire. A shared line would let one slicer be searched at a time. Each slicer is clocked
by ph0 of a set of bench phases of its own, so all four decide at 105 ps and every 125 ps after.
ngspice then takes the short steps of the four latches together, and one `stop` a period serves
all four searches. Nine levels are characterised on every slicer, every 16 from 0 to 112 and 127,
one `tran` from the operating point each, inside one ngspice process that moves the lines with
`alter` between `stop` and `resume`.

The model interpolates linearly between the characterised levels, and the trim bends. In the lane
run at tt_0p70v_25c with doubled wires, levels 0, 32, 64, 96 and 127 alone put the interpolated
flips at levels 16, 48, 80 and 112 up to 2.5 mV from the characterised ones (d0 at level 16), and
with the first committed slicer of the seven-bit trim, whose flip moved by 1.0 mV from level 0 to
32 and by 36 mV from 96 to 127, up to 3.7 mV. The calibration on the model carries such an error
straight into the lane's residual offset, so the four levels between are kept for about 10 s.

The trim settles within a clock period and the slicer holds no memory of its earlier decisions,
so each level is a plain bisection, one test a period. Levels 64, 0 and 127 come first and halve
the whole window of +-256 mV ten times, to 0.5 mV. The trim is monotonic, so each later level lies
between two levels found before it (32 between 0 and 64, 16 between 0 and 32, and so on), and its
window runs from the lower of their lower bounds to the higher of their upper bounds, widened by 6
mV on both sides. It is halved as often as the widest window of the four slicers needs to reach
0.5 mV, 7 to 9 times at the corners run. Each search starts from the operating point with the line
at its window's centre, and the decision of that first period is not counted (failure note
"Threshold search stopped on its narrowed window's first test"). A trim that is not monotonic puts
a flip outside its window, and the scan then fails. The deck reads each decision 80 ps after the clock edge and moves the line 5 ps later with a 10 ps
ramp, which leaves it 30 ps to settle before the next edge. `char_threshold` reads the input at
the slicer pins 15 ps before each clock edge from 225 ps on, and the decision 110 ps after the
edge. It takes the flip midway between the highest input that gave a 0 and the lowest that gave
a 1, and fails when every decision is the same (a flip outside the window), when the two are more
than 2 mV apart, or when a 0 lies more than 3 mV above a 1.

The flip moves with the integration. The deck runs gear at reltol 3e-4 and trtol 2 with a 4 ps
limit, and with a shunt of 1 Gohm on every node, because at 10 Gohm an operating point failed at
ff_0p735v_m40c (failure note "Characterisation stopped at the fast cold corner"). With the earlier
slicer, against a reference at a 1 ps limit and reltol 1e-4, the flips at tt_0p70v_25c came
within 1.5 mV in the middle of the trim and within 3.5 mV at its ends. The lane itself runs at the
default reltol of 1e-3.

The earlier slicer remembered its last decisions through its trim ladder by 2 to 15 mV, and its
search needed a slow ramp with a hold of five periods before it, 36 to 48 periods a code (failure
note "Slicer threshold leans on its history"). The bisection takes 11 periods at levels 64, 0 and
127 and 8 to 10 at the others.

With the narrowed windows the deck at tt_0p70v_25c with single wires took 87 periods in place of
99 and 22663 Newton iterations in place of 27266 (model bench, `signoff sim`, commit 773b120,
against the lane bench at commit 5b665b8, the same pulse run to the last digit). The flips at
levels 64, 0 and 127 were the same, and those of the narrowed levels moved by 1.48 mV at most (e0
at level 16) and 0.6 mV on average, which is the size of the search path's own effect on a flip
(failure note "Characterisation over its CPU budget"). The training on the model ended on the same
codes (trims 65 52 87 67, common code 68, data code 12).

## Mux output edges

Both phase muxes run with every lane line except the front end and the demuxes: the phase wires,
the mux output wires, the four slicers with their inputs held at the CTLE common mode through the
CTLE load, the retimers, clkdiv4 and its output wires. The 16 bench phases drive them. The run
starts without an operating point (`uic`), because the dynamic flops of the muxes and clkdiv4 have
none that ngspice finds in reasonable time with every clock low.

Line j of a mux takes a new select on the rising edge of ph(j+8). Its enable comes on after one
such edge and goes off after two, so a new line is on a period before the old one goes off, and
the output is the or of both lines for that period. The data mux steps from code k - 1 to k 105
ps before an edge of ph(k+7), the clock of the old line, and holds each code for two periods and
one phase step (257.8125 ps). Every output then carries one pulse of the new line alone, on clkp
from 195 ps and on clkn from 258 ps after that edge, before the next line comes on. Code 0 is
held from the start to 812.5 ps, and the edge mux runs two codes ahead of the data mux, stepping
15.625 ps after it. The run lasts 4.955 ns.

A select change moves an output edge that is crossing the tree by up to 0.6 ps, while a change 20
ps or more before the fall of the line's first-level gate moved it by 0.2 ps at most
(tt_0p70v_25c, codes held four periods). The setup of 105 ps and the edge mux's place keep every
change of either mux out of the time from 20 ps before that fall to the output edge for mux
delays up to 135 ps. In the runs below the nearest change came 35 ps (tt_0p70v_25c) and 41 ps
(ss_0p665v_125c, doubled wires) before the fall. The first pulse of a line alone comes 70 ps after
the last pulse of the old line, and its edge lay within 0.22 ps of the later pulses of the same
code.

The deck also writes the first-level gates of both trees of both muxes (`np0` to `np15` and `nn0`
to `nn15`). `char_clock` takes each rising output edge with the gate that fell last at least 10
ps before it, and counts the edge as that line alone when no other gate of the same tree was low
within 50 ps of the fall. A code's edge is the first one of a new line alone from a period after
the change to it up to two periods after the next change. Code 0 is read as late as it can be
before the first change and must repeat an earlier edge of its line within 1 ps, which shows
that the synchronisers have settled from the start. With the cross-coupled outputs of the present
mux, code 0 held to 562.5 ps gave clk_dn edges at 103.72, 102.81 and 104.44 ps (tt_0p70v_25c,
doubled wires), none within 1 ps of the last, and that run stopped here. Held two periods more,
it gave 103.72, 104.03, 104.03, 102.81 and 104.44 ps and passed. The select change moves an edge already in
the tree by up to 0.63 ps (ff_0p735v_m40c with doubled wires), so 0.5 ps stopped that run. A miswired line can keep a code's pulses
from ever being alone, or stay alone after its code. The edge farthest from every other line's
pulse, or else an edge of the old line, is then taken and counted in `odd_codes`, and only a code
with no edge at all stops the run. The tool writes each edge modulo 125 ps, the worst edge
spacing error and odd skew, the largest step between adjacent codes of any output, each
output's 20 to 80 % rise and fall time and one period of its waveform at code 14 for the
aperture run. `clock_trace.txt` lists every output edge with its line, gate fall and margin.

The first new pulse of the output that takes a step first can be moved by the cross-coupled pair
while the other output still runs the old phase. Each code is therefore read at the first pulse of
its line alone after the other output of the same mux has taken the code, and before that output
takes the next one. Where there is none, the first pulse is read and counted in
`first_pulse_codes`. On the present mux a new line is alone for one pulse only before the next
line comes on, so clk_dp and clk_ep are read at their first pulse at codes 1 to 14 of their
select order (28 codes a run), and only the last code of each mux at a later pulse. In the phase
mux's mismatch run (phase mux bench README, section Mismatch run) that later pulse came 0.50 to
0.75 ps after the first, and against the earlier reading of every code at its first pulse it
changed the largest step of four seeds of 20 by up to 0.39 ps and the worst spacing error or skew
of seven, while the worst figures over the seeds stayed the same. The lane and model benches were
not run on this reading, so the characterisation figures in the Results section are from the
earlier one.

The mux deck integrates as the lane does, with the trapezoidal rule at the lane's 5 ps limit and
reltol 1e-3. At ff_0p735v_m40c it stopped at 5 ps with a time step too small, as the lane does,
so that corner runs at 4 ps. At 4 ps the edges came 1.0 to 1.3 ps later than at a 2 ps limit, and
gear at 4 ps put them 1.8 to 2.1 ps later, in each case alike for every code and output within
0.3 ps. At 5 ps they came 0.79 to 1.03 ps later than at 4 ps (tt_0p70v_25c, single wires), with
5665 Newton iterations in place of 6421. The lane's own clocks carry the same lateness, because
the lane runs at 5 ps too.

## Aperture delay

Each slicer sits on its own line as in the threshold run, at trim level 64, and its clock is one
period of the mux output that drives it in the lane (d0 clk_dp, d1 clk_dn, e0 clk_ep, e1 clk_en),
replayed behind 100 ohm by the `pwl` function of a behavioural source. A `pwl` source would put a
breakpoint at every point, and the run then took six times as long. The line steps by 100 mV
through the slicer's threshold at level 64 with 15 ps edges, rising on odd periods and falling on
even ones, and the step time against the clock edge is bisected for each direction in 7 steps over
+-30 ps, to 0.47 ps. The four clocks cross half the supply together, as in the threshold run.
`char_aperture` takes the time from the clock pin's half-supply crossing to the line's crossing of
the threshold at the pins, midway between the latest step still seen and the earliest missed, and
averages the two directions. The run takes steps of at most 1 ps, because at 4 ps the instant came
out 0.9 ps early.

## Residual offset (case S3)

`residual.sh` takes `trims="d0 d1 e0 e1"` (levels 0 to 127) and `cos_code` (0 to 127) with `boost`
and `seed`, and sets them on the slicers and the front end. The far end idles
through the board channel into the front end and the four slicers (as in the pulse run), steps to
-40 mV in 100 ps at 500 ps, and ramps to +40 mV over 28 periods from 850 ps (`RESIDUAL_SPAN_MV`
sets the 40). The coupling capacitors pass every change of the far end and block its idle level,
so the CTLE output ramps around its idle level, about +-23 mV at boost 6 at typical.
`char_residual` reads the CTLE differential at each slicer's clock edge, takes the flip midway
between its last 0 and its first 1, and subtracts the idle level (mean from 225 to 475 ps). The
bench prints `residual_mv_d0` to `residual_mv_e1` (signed) and `residual_mv` (the largest
magnitude), and fails when a slicer does not start the ramp at 0 and end it at 1.

## Results

The present design (the slicer of the seven-bit trim with complementary ladders, the common offset
trim on the CTLE output) has been characterised at tt_0p70v_25c only, with both wire loads, inside
the two lane runs of `signoff sim signoff/edesel.toml lane --corner tt_0p70v_25c` (schematic, seed
1, boost code 6). Every deck went through at its first step limit.

| Figure | wscale 1 | wscale 2 |
|---|---|---|
| CTLE idle level at common code 64 | 15.93 mV | 15.93 mV |
| CTLE output common mode | 0.565 V | 0.565 V |
| pulse peak, time from the start of the pulse bit | 189.3 mV at 260 ps | 187.0 mV at 261 ps |
| `saturation_mv` | 309.5 mV | 308.1 mV |
| d0 flip at levels 0, 64, 127 | 106.7, 10.2, -86.7 mV | 105.2, 10.8, -85.2 mV |
| largest step between adjacent codes | 9.52 ps, clk_dn 15 to 0 | 9.78 ps, clk_dn 5 to 6 |
| worst edge spacing error, worst odd skew | 2.58 ps, 2.91 ps | 2.92 ps, 3.75 ps |
| aperture d0, d1, e0, e1 | 3.27, 3.58, 2.77, 3.33 ps | 3.78, 4.00, 3.04, 3.79 ps |
| `char_odd_codes` | 0 | 0 |
| CPU: pulse, thresholds, mux edges, apertures | 43.8, 48.0, 145.1, 11.6 s | 43.9, 47.1, 141.2, 15.1 s |
| `char_cpu_s` | 248.5 s | 247.3 s |

The datasheet's lane chapter lists every slicer's flips and the idle level at every common code of
the run with doubled wires. The machine ran 6 to 14 other ngspice processes during both runs. The
other corners were not run on the present design.

The rest of this section comes from the earlier slicer with its six-bit sign-magnitude trim and
the front end without the common trim, and is kept for the method's history. Each figure names its
corner and wire load. Every deck went through at its first step limit.

| Figure | tt_0p70v_25c, wscale 1 | ss_0p665v_125c, wscale 2 | ff_0p735v_m40c, wscale 1 |
|---|---|---|---|
| CTLE idle level (ctlep - ctlen) | 20.84 mV | 17.21 mV | 23.79 mV |
| CTLE output common mode | 0.563 V | 0.531 V | 0.593 V |
| pulse peak, time from the start of the pulse bit | 234.2 mV at 257 ps | 210.5 mV at 265 ps | 211.0 mV at 249 ps |
| d0 threshold at levels 0, 16, 31, 32, 47, 63 (mV) | 157.1, 83.7, 11.7, 10.2, -62.2, -137.6 | 150.6, 78.3, 10.8, 9.3, -59.8, -131.0 | 165.7, 87.7, 12.8, 10.2, -67.2, -148.2 |
| d1 threshold (mV) | 137.2, 64.2, -8.3, -10.8, -86.8, -165.7 | 130.1, 59.3, -10.2, -11.7, -83.8, -158.6 | 145.3, 69.7, -8.2, -10.8, -92.2, -176.8 |
| e0 threshold (mV) | 178.9, 109.2, 42.8, 40.2, -27.8, -102.5 | 173.4, 105.8, 40.8, 39.3, -25.3, -95.9 | 187.1, 113.7, 43.8, 41.2, -32.2, -108.6 |
| e1 threshold (mV) | 167.2, 89.7, 15.7, 13.2, -60.2, -134.7 | 161.1, 85.8, 14.8, 13.3, -56.2, -128.5 | 179.3, 94.2, 16.8, 13.2, -62.7, -144.8 |
| clk_dp edge at codes 0, 4, 8, 12 (ps modulo 125) | 44.6, 75.3, 106.1, 13.7 | 90.1, 120.3, 25.6, 60.0 | 28.2, 59.1, 90.1, 122.3 |
| clk_ep edge at codes 0, 4, 8, 12 (ps modulo 125) | 44.3, 75.8, 107.6, 13.2 | 89.4, 121.3, 28.7, 58.5 | 28.2, 59.6, 91.1, 122.0 |
| largest step between adjacent codes (`char_largest_step_ps`) | 9.31 ps, clk_dn 15 to 0 | 11.13 ps, clk_dn 5 to 6 | 9.11 ps, clk_dn 15 to 0 |
| worst edge spacing error (edge code k + 4 less data code k less 31.25 ps) | 2.21 ps | 4.59 ps | 1.44 ps |
| worst odd skew (clk_dn less clk_dp less 62.5 ps) | 2.91 ps | 5.93 ps | 1.88 ps |
| 20 to 80 % rise of clk_dp, clk_dn, clk_ep, clk_en | 7.5, 8.4, 8.1, 8.5 ps | 17.9, 18.4, 18.4, 19.1 ps | 6.2, 6.3, 6.2, 6.2 ps |
| aperture d0, d1, e0, e1 | 3.33, 3.38, 2.88, 3.38 ps | 4.44, 4.92, 3.44, 4.69 ps | 2.24, 2.52, 1.77, 2.29 ps |
| `char_odd_codes` | 0 | 0 | 0 |
| CPU: pulse, threshold, mux edges, aperture | 32.9, 115.9, 173.3, 26.1 s | 17.3, 82.8, 125.1, 21.5 s | 35.0, 132.8, 212.9, 17.2 s |
| CPU in all (`char_cpu_s`) | 348.2 s | 246.7 s | 397.9 s |

A repeat of the typical run gave the same files and 274.3 s (21.0, 71.7, 155.3 and 26.3 s), and
an earlier run of the same decks with a 10 Gohm shunt in the threshold deck took 263.2 s at
typical and 244.8 s at the slow corner. The analysis time of one deck varies by a third between
runs on the shared machine, so the parts are compared only roughly.

All four mux outputs carry the same load, a slicer, a clock buffer and 6 fF, and rise alike. The
edge clock at code k + 4 lies within 2.2 ps of a quarter period after the data clock at code k at
typical and within 4.6 ps at the slow corner with doubled wires. The table comes from mux decks at 4 ps, whose
edges carry a common lateness of about 1.2 ps against a 2 ps limit (see above), and about 2 ps at
the 5 ps limit that the deck now takes outside ff_0p735v_m40c, and the thresholds at levels 0 and 63 carry up to 3.5 mV of integration error.

The 3 CPU minute budget for the whole characterisation is not met at any corner; the failure note
"Characterisation over its CPU budget" records what was tried. The table above predates the second
pulse pair of the compression fit, which made the pulse part 2 ns longer. In the sign-off run at
commit 3f5ac09, with that pair and with about ten ngspice processes on 8 cores, `char_cpu_s` was
337 to 530 s in the eight lane runs, 330 to 481 s in the four model runs and 466 s in the
edge_votes run. The first sign-off run gave 381 to 483 s and 408 to 503 s. The bench was not run at
ss_0p665v_m40c, at other boost codes or other seeds.

The residual bench was run, as a check that the characterisation predicts the transistors, with
the trim level of each slicer whose threshold, interpolated linearly in the level between the
characterised codes as the model interpolates it, lies nearest the idle level. That check was made
with the earlier threshold deck (slicers clocked a quarter period apart, trtol 7, 10 Gohm shunt)
and was not repeated with the deck above.

| Corner | Trims d0 d1 e0 e1 | Predicted from the figures (mV) | residual_mv_* (mV) | CPU |
|---|---|---|---|---|
| tt_0p70v_25c, wscale 1 | 34 38 4 33 | 0.1, 0.1, 1.6, -1.5 | 0.34, -2.04, 0.62, -0.09 | 42.5 s |
| ss_0p665v_125c, wscale 2 | 33 38 5 32 | -1.6, 0.9, 1.5, -2.3 | -0.96, 1.22, 1.12, -1.49 | 45.5 s |

## Measurements

| Tool | Reads | Writes |
|---|---|---|
| `mismatch` | a deck and its includes | alter lines |
| `char_pulse` | ctlep, ctlen | `pulse.txt`, and idle_mv, peak_mv (signed), peak_ps |
| `char_threshold` | each slicer's line, q and clock | one row a slicer at one level |
| `char_clock` | clk_dp, clk_dn, clk_ep, clk_en and the first-level gates of both muxes | 16 rows of edges, the waveforms, the trace of every edge, spacing error, odd skew, largest step, odd codes, rise and fall times |
| `char_aperture` | each slicer's line, q and clock | the `aperture_ps` line |
| `char_residual` | ctlep, ctlen, each slicer's q and clock | the residual figures |

Each has short tests under `tests/` with known waveforms, unequal worst cases in both orders and
bad input that must fail.

## Left out

The slicer decks (pulse, threshold, aperture, residual) load each slicer output with its lane wire
but leave out the retimers, clkdiv4 and the demuxes. With every clock low at the operating point
the retimers' slave outputs float and clkdiv4 has no consistent state, and ngspice then failed to
find an operating point in one of six searches and needed 1000 iterations in the others. The
retimer input (8 + 6 fins) and the demux input on d1 (2 + 2 fins) load only the slicer's output
stage, which none of these figures depends on.
