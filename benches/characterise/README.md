# Block characterisation for the link model

`run.sh OUTDIR` characterises the lane's analog blocks at one corner for the C++ link model and
writes `pulse.txt`, `slicer_offset.txt` and `clock_edges.txt` into `OUTDIR`, in the formats that
the model reads. It runs inside a sign-off command bench (the lane and model bench) with the
corner variables that `signoff` sets, and with `boost` (the CTLE code in use) and `seed` (the
lane's mismatch seed) in the environment. Working decks, logs and waveforms go to `OUTDIR/work`.
It prints the ngspice analysis time of each part and their sum, `char_cpu_s`, and exits non-zero
when a tool is missing, a run fails or stops short, or a measurement cannot be made.

`bench.sh` runs the characterisation alone as a command bench, from the project's root, with the
lane's seed (1) and boost code (`benches/lane/boost_code`) unless the environment sets them, and
`make characterise CORNER=... WSCALE=...` runs that bench through `signoff sim`.
`residual.sh [FOLDER]` is the transistor check of a set of trim codes (case S3). It is described
at the end.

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
`rx_frontend` (`xfront`) with the lane's CTLE output wires. The four slicers sit on the CTLE
output under their lane names with their clock and output wires, clocked straight from the bench
phases of data code 0 (d0 on phase 0, e0 on 4, d1 on 8, e1 on 12) behind 100 ohm. The run lasts
5.625 ns. `char_pulse` (`measure/char_pulse.cpp`) takes the idle level as the mean of ctlep -
ctlen from 250 ps to 625 ps (three clock periods) and p(t) as half the difference of the two
responses, 2500 points at 1 ps from the start of each pulse bit. The half difference cancels the
idle level and every even-order term. The tail of the +1 response at 2.5 ns (about 0.2 mV) is the
error of the first points. The log also gives the pad level at the operating point (`pad_start`),
from which the lane bench starts its whole-lane run.

## Slicer threshold against trim

The four slicers are driven directly, each from a line of its own: a source at the CTLE output
common mode of the pulse run behind `{250*rscale}` (the CTLE load) on each leg, with the lane's 8
fF CTLE wire. A shared line would let one slicer be searched at a time. The clocks are the bench
phases as above. Six codes are characterised on every slicer, levels 32, 31, 16, 47, 0 and 63, one
`tran` from the operating point each, inside one ngspice process that moves the lines with `alter`
between `stop` and `resume`. Each search ramps the input up in coarse steps a period to the first
1, drops to 4 mV below the last 0, holds there five periods and ramps up in 1 mV steps (2 mV at
levels 0 and 63) until three 1s in a row. `char_threshold` reads the input at the slicer pins 15
ps before each clock edge and the decision 110 ps after it, and takes the flip midway between the
last 0 and the first 1 of the last ramp.

The slicer's threshold leans on its recent inputs and decisions. At reltol 1e-3 a bisection, whose
inputs swing by tens of mV, put the flips 1 to 5 mV from those of a slow ramp at the same codes,
and a slow ramp through the flip gave mixed decisions over a band up to 15 mV wide at levels 0 and
63 (2 to 4 mV near the middle of the trim) at typical. The residual check below takes its flips on
a slow ramp, so the search does too, and the middle of a band is taken. The flip also moves with
the integration: by 1 to 3 mV between reltol 1e-3 and 3e-4, so these decks run at 3e-4, and by up
to 2.5 mV at levels 16 to 47 and 6.5 mV at levels 0 and 63 between step limits of 5 and 4 ps at
3e-4. Those spreads are the uncertainty of the figures below. The lane itself runs at the default
reltol of 1e-3.

## Mux output edges

Both phase muxes run with every lane line except the front end and the demuxes: the phase wires,
the mux output wires, the four slicers with their inputs held at the CTLE common mode through the
CTLE load, the retimers, clkdiv4 and its output wires. The 16 bench phases drive them. The data
code is held at 0 from the start and steps up one code every 625 ps from 1 ns, with code 15 held
as long as the others; the edge code runs four codes ahead through the wrap. The run starts
without an operating point (`uic`), because the dynamic flops of the muxes and clkdiv4 have none
that ngspice finds in reasonable time with every clock low.

A new line comes on after two edges of its synchroniser clock and the old one goes off after
three; while both are on, the output rises with the earlier phase. The select edges also move the
output edges that are on their way through the tree, by up to 2 ps for an edge 30 ps before a
change. `char_clock` therefore reads each code's edge as the first rising edge from 30 to 190 ps
after the next change, before the next code's line can come on, and writes it modulo 125 ps. It
requires that edge to lie 2 to 20 ps later than the last code's, which an edge of the old line or
of the or of both lines cannot, and requires code 0 to give the same edge before and after the
first change. It also gives each output's 20 to 80 % rise and fall time and one period of its
waveform at code 14 for the aperture run.

The mux decks integrate as the lane does (gear, 4 ps limit, reltol 1e-3). Against a 0.5 ps limit
the output edges come about 1 ps late, and the figures carry that offset.

## Aperture delay

Each slicer sits on its own line as in the threshold run, at trim code 0, and its clock is one
period of the mux output that drives it in the lane (d0 clk_dp, d1 clk_dn, e0 clk_ep, e1 clk_en),
replayed behind 100 ohm by the `pwl` function of a behavioural source. A `pwl` source would put a
breakpoint at every point, and the run then took six times as long. The line steps by 100 mV
through the slicer's threshold at code 0 with 15 ps edges, rising on odd periods and falling on
even ones, and the step time against the clock edge is bisected for each direction in 9 steps over
+-30 ps. `char_aperture` takes the time from the clock pin's half-supply crossing to the line's
crossing of the threshold at the pins, midway between the latest step still seen and the earliest
missed, and averages the two directions. The run takes steps of at most 1 ps, because at 4 ps the
instant came out 0.9 ps early.

## Residual offset (case S3)

`residual.sh` takes `trims="d0 d1 e0 e1"` (6-bit codes) with `boost` and `seed`. The far end idles
through the board channel into the front end and the four slicers (as in the pulse run), steps to
-40 mV in 100 ps at 500 ps, and ramps to +40 mV over 28 periods from 850 ps (`RESIDUAL_SPAN_MV`
sets the 40). The coupling capacitors pass every change of the far end and block its idle level,
so the CTLE output ramps around its idle level, about +-23 mV at boost 6 at typical.
`char_residual` reads the CTLE differential at each slicer's clock edge, takes the flip midway
between its last 0 and its first 1, and subtracts the idle level (mean from 225 to 475 ps). The
bench prints `residual_mv_d0` to `residual_mv_e1` (signed) and `residual_mv` (the largest
magnitude), and fails when a slicer does not start the ramp at 0 and end it at 1.

## Results

Both runs are from the schematic with seed 1 and boost code 6, made through `signoff sim` with a
configuration that lists the bench. Each figure names its corner and wire load.

| Figure | tt_0p70v_25c, wscale 1 | ss_0p665v_125c, wscale 2 |
|---|---|---|
| CTLE idle level (ctlep - ctlen) | 21.26 mV | 17.05 mV |
| CTLE output common mode | 0.559 V | 0.528 V |
| pulse peak, time from the start of the pulse bit | 210.2 mV at 257 ps | 186.9 mV at 272 ps |
| d0 threshold at levels 0, 16, 31, 32, 47, 63 (mV) | 158.6, 83.7, 11.7, 9.2, -62.2, -142.1 | 153.1, 80.3, 10.8, 9.3, -60.8, -136.5 |
| d1 threshold (mV) | 144.7, 65.7, -8.3, -10.8, -87.2, -174.2 | 133.6, 60.3, -10.2, -11.8, -84.8, -163.1 |
| e0 threshold (mV) | 179.9, 110.2, 42.8, 41.3, -27.8, -99.5 | 177.4, 107.3, 41.8, 40.3, -24.8, -96.9 |
| e1 threshold (mV) | 172.7, 89.7, 14.8, 12.3, -61.2, -142.2 | 163.7, 86.3, 14.8, 13.3, -57.8, -133.1 |
| clk_dp edge at codes 0, 4, 8, 12 (ps modulo 125) | 48.4, 79.4, 110.3, 18.0 | 98.1, 3.4, 33.3, 68.5 |
| clk_ep edge at codes 0, 4, 8, 12 (ps modulo 125) | 44.0, 76.0, 107.9, 13.5 | 88.8, 120.8, 28.1, 58.0 |
| largest step of clk_dp between codes | 8.7 ps | 10.0 ps |
| worst edge spacing error (edge code k + 4 less data code k less 31.25 ps) | -5.3 ps | -12.3 ps |
| worst odd skew (clk_dn less clk_dp less 62.5 ps) | 3.7 ps | 8.0 ps |
| 20 to 80 % rise of clk_dp, clk_dn, clk_ep, clk_en | 13.3, 15.1, 9.0, 9.0 ps | 35.5, 38.6, 18.1, 18.7 ps |
| aperture d0, d1, e0, e1 | 3.21, 3.87, 2.60, 3.36 ps | 3.51, 3.53, 3.51, 5.06 ps |
| CPU: pulse, threshold, mux edges, aperture | 33, 146, 456, 37 s | 36, 171, 766, 41 s |
| CPU in all (`char_cpu_s`) | 672 s | 1015 s |

Every run used the first step limit of its deck; none was repeated. The data clocks carry clkdiv4,
the retimers and more wire than the edge clocks, so they rise 1.5 to 2 times slower and come
later, and the edge clock at code k + 4 falls up to 12.3 ps short of a quarter period after the
data clock at code k at the slow corner with doubled wires.

The residual bench was run, as a check that the characterisation predicts the transistors, with
the trim level of each slicer whose threshold, interpolated linearly in the level between the
characterised codes as the model interpolates it, lies nearest the idle level.

| Corner | Trims d0 d1 e0 e1 | Predicted from the figures (mV) | residual_mv_* (mV) | CPU |
|---|---|---|---|---|
| tt_0p70v_25c, wscale 1 | 34 38 4 33 | 0.1, 0.1, 1.6, -1.5 | 0.34, -2.04, 0.62, -0.09 | 42.5 s |
| ss_0p665v_125c, wscale 2 | 33 38 5 32 | -1.6, 0.9, 1.5, -2.3 | -0.96, 1.22, 1.12, -1.49 | 45.5 s |

The 3 CPU minute budget for the whole characterisation at ss_0p665v_125c with doubled wires is not
met; the failure note "Characterisation over its CPU budget" records what was tried. The bench was
not run at ss_0p665v_m40c or ff_0p735v_m40c, at other boost codes or other seeds.

## Measurements

| Tool | Reads | Writes |
|---|---|---|
| `mismatch` | a deck and its includes | alter lines |
| `char_pulse` | ctlep, ctlen | `pulse.txt`, and idle_mv, peak_mv, peak_ps |
| `char_threshold` | each slicer's line, q and clock | one row a slicer at one code |
| `char_clock` | clk_dp, clk_dn, clk_ep, clk_en | 16 rows of edges, the waveforms, spacing error, odd skew, rise and fall times |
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
