# Slicer offset over mismatch seeds

The bench calibrates the four slicers of the lane with the line idle and measures the offset that
each trim leaves, for 20 fixed mismatch seeds (1 to 20, seed 1 being the lane's own). Every device
of the front end (termination and both CTLE stages) and of the four slicers carries a `delvtrand`
of 10 mV sigma, drawn by `build/bin/mismatch` from the seed and the device's path in the lane, as
in the block characterisation. Calibration through the CTLE therefore sees the slicer pair, both
CTLE input pairs and their tails together.

`run.sh` is the command of the bench `slicer_offset` in `signoff/edesel.toml`, which `signoff sim`
runs at one corner (`make slicer-offset CORNER=... WSCALE=...`). It writes one deck a seed into
`seed_<n>/` of the run folder and runs each in one ngspice process of one thread, two seeds at a
time (`SLICER_OFFSET_JOBS` sets another count). The figures do not depend on the order.
`SLICER_OFFSET_SEEDS` replaces the list of seeds for a quicker run while working, and `seeds` then
reports how many ran.

## Deck

Each deck holds the front end at the lane's boost code (`benches/lane/boost_code`) behind the board
channel, with the far end at its idle level through 50 ohm a leg. The four slicers take the CTLE
output under the lane's instance names, with the lane's wires on the CTLE output, the four clock
nets and the slicer outputs, all taken from `circuits/rx_lane.sp` by name. The clocks are the
lane's: ph0, ph4, ph8 and ph12 of one set of bench phases (`benches/phases.sp`) on `clk_dp`,
`clk_ep`, `clk_dn` and `clk_en`. The retimers are left out, as in the residual check of the lane,
because their dynamic nodes float at the operating point. Each slicer output then carries its 4 fF
lane wire without the retimer's input.

The trim pins are driven by static sources behind 100 ohm, as the logic drives them. A trim code
is handled as its level u (0 to 63), which is 32 + m for a positive code of magnitude m and 31 - m
for a negative one. A higher level lowers the flip.

## Search

The search is a successive approximation of the level, run on all four slicers at once. It starts
at level 32, and at each of six steps a slicer keeps the trial bit when most of three decisions
are 0 (its flip still at or above the line). The logic judges a trial by its ones count in the
same way, and one decision would not do, because near its flip a slicer's decisions are mixed over
a band of a few mV. Each decision is read 65 ps after the slicer's own clock edge, and the next
trial is applied after the third, so the four searches run a quarter period apart inside one
transient with `stop`, `resume` and `alter`.

The trim ladder's output settles with a time constant of about 270 ps at typical (the 5 fF hold
capacitor behind about 44 kohm), which scales with `rscale` and `cscale`, so a trial cannot be
read one period after it is applied. The first trial votes on the second to fourth decisions. Each
following trial, which moves the level by 16, 8, 4, 2 and 1, is held until the ladder is within
0.15 level of it and then for two more decisions: 13, 12, 10, 9 and 7 periods at typical, 18, 15,
13, 11 and 9 at the slow corners and 9, 9, 8, 7 and 6 at the fast one. The search ends at 7.01 ns
at typical.

The chosen level is the highest one whose flip stays at or above the CTLE's idle output, so the
residual lies between 0 and one trim step (up to 5.86 mV at typical), widened by the band of mixed
decisions and by the integration error. The logic chooses the nearer of two levels from its ones
count, which needs noise at the slicer that a transient does not have, so the bench does not make
that last choice.

## Residual

With the chosen trims in place, the far end steps down at the end of the search, rests for three
periods and ramps up: a coarse part of three periods, a fine part of 20 periods over about ±12 mV
at the CTLE output (1.2 mV a period), and another coarse part of three periods to about ±60 mV,
where it rests for three more periods. The far end moves by the CTLE output span over a DC gain of
0.7, the figure at typical. The board's coupling capacitors pass the step and the ramp with a time
constant of 10 µs, but the channel's slow tail leaves the CTLE output short of the far end at the
end of a fast ramp (about 30 mV of 48 at the end of a three-period ramp), hence the last rest.

`build/bin/char_residual` (`measure/char_residual.cpp`, as the lane's residual check) reads the
differential at the CTLE output at each clock edge of a slicer and the decision 110 ps later, and
takes the flip midway between the last 0 and the first 1. The residual is that flip less the mean
CTLE output over the search (from 225 ps to the search end), which is the idle level the trims
were searched on. A flip beyond the fine part is read on a coarse part and still lands beyond 12
mV. A flip beyond the reach of the ramp has no 0 or no 1 on it, and the seed fails.

## Figures

`build/bin/slicer_offset_summary` (`measure/slicer_offset_summary.cpp`) reads one line a seed from
`seeds.txt`, writes `seed_table.txt` (each seed's worst slicer and residual, and every slicer's
residual, level and code), and prints the figures.

| Figure | Meaning |
|---|---|
| `residual_mv` | largest absolute residual of any slicer of any seed, the row `slicer_offset` |
| `seeds` | seeds that completed, the row `slicer_offset_seeds` |
| `worst_seed` | the seed of that slicer |
| `worst_slicer_residual_signed_mv` | its residual with its sign |
| `worst_level`, `worst_code` | its trim level and 6-bit code |
| `worst_levels_from_low_end`, `worst_levels_from_high_end` | how far its level lies from 0 and from 63 |
| `worst_seed_level_margin` | the least distance from either end of any slicer of the worst seed |
| `level_margin` | the same over every seed |
| `pinned_trims` | slicers of all seeds that ended at level 0 or 63, whose offset the trim cannot reach |
| `offset_cpu_s` | ngspice analysis time of all seeds |

The bench stops with an error when a tool is missing, when ngspice fails or stops short of its
last time point, when ngspice reports an error, when a seed's waveform has no flip on the ramp, or
when a seed line is incomplete. Every seed must complete, and none is skipped.

## Integration and cost

The decks run gear at reltol 3e-4 with a 5 ps step limit and a 1 Gohm shunt on every node, as the
slicer decks of the characterisation. A deck that stops with a time step too small is repeated at
3 ps. At a 10 ps or 8 ps limit, and at reltol 1e-3, seed 1 stopped at typical with a time step too
small.

With an earlier form of the search (one decision a trial, held 9, 7, 5, 4 and 3 periods) at seed 1
and typical, single wires, the residuals at the same levels came within 0.5 mV (d0), 1.2
mV (d1) and 1.1 mV (e1) of a run at a 1 ps limit and reltol 1e-4, part of which is the 1.2 mV
resolution of the ramp. At e0 the careful run kept level 36 (residual 1.16 mV) where this one
kept 35 (4.78 mV), because the flip at 36 lay within 1 mV of the idle level. The worst figure of a
seed can therefore move by up to one trim step with the integration.

A seed simulates 11.2 ns at typical and cost 64 to 129 s of ngspice analysis in the earlier runs on
a shared machine, about 99 s a seed on average with the present search, so a run of 20 seeds takes
about 33 CPU minutes against the 3 CPU minutes it aimed at. The attempts are in the failure note on
the bench's CPU time.

## Results

Every figure is from the schematic, with seeds 1 to 20 and boost code 6. The eight runs below are
the bench as it stands, one `signoff sim` run at each corner and wire load, all eight together into
`build/sim/offset-all/` (`signoff sim signoff/edesel.toml slicer_offset -j 8` over the four
corners). They shared 8 cores with about 35 ngspice processes in all, so `offset_cpu_s` is several
times the figure of a less loaded machine (124 to 815 s a seed in place of 64 to 129 s).

| Corner, wires | `residual_mv` | Worst seed, slicer | Level (code) | From low, high end | `level_margin` | `pinned_trims` | `offset_cpu_s` |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, single | 8.520 mV | 4, e0 | 59 (27) | 59, 4 | 4 | 0 | 7909 s |
| tt_0p70v_25c, doubled | 7.208 mV | 12, e0 | 36 (4) | 36, 27 | 3 | 0 | 9325 s |
| ss_0p665v_125c, single | 6.724 mV | 9, e1 | 35 (3) | 35, 28 | 3 | 0 | 8823 s |
| ss_0p665v_125c, doubled | 5.013 mV | 19, d0 | 41 (9) | 41, 22 | 4 | 0 | 9750 s |
| ss_0p665v_m40c, single | 10.543 mV | 4, e0 | 62 (30) | 62, 1 | 1 | 0 | 9060 s |
| ss_0p665v_m40c, doubled | 5.841 mV | 17, e1 | 28 (35) | 28, 35 | 0 | 1 | 9825 s |
| ff_0p735v_m40c, single | 9.054 mV | 18, d0 | 15 (48) | 15, 48 | 2 | 0 | 8463 s |
| ff_0p735v_m40c, doubled | 11.482 mV | 4, e0 | 59 (27) | 59, 4 | 4 | 0 | 9375 s |

The sign-off run at commit 3f5ac09 repeated the eight runs, two seeds at a time with about ten
ngspice processes on 8 cores, and gave the same level and residual for every slicer of every seed.
There `offset_cpu_s` was 2568 to 3263 s a run (67 to 224 s a seed) and 23448 s for the eight, and
each run took 22 to 28 minutes of wall time.

`seeds` is 20 in every run. The row `slicer_offset` (10 mV at every corner) is missed at
ss_0p665v_m40c with single wires and `slicer_offset_wire2x` at ff_0p735v_m40c with doubled wires,
both by e0 of seed 4, which kept level 62 with 10.54 mV and level 59 with 11.48 mV. The same slicer
kept level 63 with 3.00 mV at ss_0p665v_m40c with doubled wires, the one pinned trim of the eight
runs, so its offset was still within reach. Over the eight runs the residuals spread from -6.67 to
11.48 mV, so the majority of three decisions and the flip on the ramp disagree by up to about 6.5
mV beyond the window of 0 to one step, most often at ff_0p735v_m40c (failure note "Slicer offset:
residuals outside one trim step"). At ff_0p735v_m40c every seed with single wires and 10 of 20 with
doubled wires stopped at 5 ps and ran at 3 ps.

At tt_0p70v_25c with single wires the chosen levels spread with a standard deviation of 8.8
levels, 44 mV at the slicer input at the mean step of 4.97 mV. The slicers of a seed differ from
their mean by 4.4 levels (22 mV), and the seed means spread by 8.1 levels (40 mV), which is the
CTLE's own offset, common to the four: its idle output ranged from -90.3 to +76.2 mV over the
seeds. Review finding R4 estimated 26 mV for the two together. At the other corners the spread is
38 mV (ss_0p665v_125c, both wire loads) to 53 mV (ff_0p735v_m40c) at the corner's mean step, and the
trim range is 3.0 (ss_0p665v_m40c) to 3.9 (ss_0p665v_125c) standard deviations.

### Earlier runs

The runs below came before the full runs, each into a run folder of its own under `build/sim/`.
The first two rows are from the present search, but neither run completed: both were stopped
by hand, at typical after 17 seeds and at the fast corner after 8, so their figures are of those
seeds alone (`seeds` was not 20). The levels of the fast-corner
run were also lost to a log line that ngspice's stderr had split, which the bench now avoids by
writing them to a file of their own (checked on seed 1 at the fast corner, which gave the same
4.62 mV and its levels). The other rows are from earlier forms of the search, which
are described in the failure notes on the offset search.

| Corner, wires | Search | `residual_mv` | Worst seed, slicer, level (code) | Residuals | Levels | Pinned | `offset_cpu_s` |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, single | three decisions, settled | 8.52 mV (17 seeds) | 4, e0, 59 (27) | -2.20 to 8.52 mV | 14 to 59 | 0 | 1680 s |
| ff_0p735v_m40c, single | three decisions, settled | 6.21 mV (8 seeds) | 7, level lost | | | | |
| tt_0p70v_25c, doubled | one decision, settled | 6.56 mV | 14, d1, 33 (1) | -4.93 to 6.56 mV | 9 to 59 | 0 | 1564 s |
| tt_0p70v_25c, single | one decision, settled | 10.25 mV | 4, d1, 43 (11) | -3.54 to 10.25 mV | 8 to 60 | 0 | 1480 s |
| ff_0p735v_m40c, single | one decision, settled | 19.32 mV | 15, d0, 24 (39) | -5.00 to 19.32 mV | 7 to 63 | 1 | 1691 s |

The search with one decision a trial missed the row at typical and at the fast corner, where the
decision read at level 25 of seed 15's d0 was the one 1 among 0s and sent it down to level 24 (its
flip lay between 12.6 and 26.0 mV, on a coarse part of the ramp). Every seed at the fast corner
ran at the 3 ps step limit after stopping at 5 ps, with either search.

The crossed bit-2 legs of `tests/faults/slicer_trim_bit2_legs_crossed.patch`, run with the search
of one decision held for 9, 7, 5, 4 and 3 periods at tt_0p70v_25c with single wires, gave 48.1 mV,
with every seed beyond 10 mV (20.6 to 48.1 mV), one trim pinned and 932 s of analysis. The fault is
aimed at the project's row `slicer_offset_typical`, which holds the same figure at typical alone,
so it reruns one run of the bench. In the sign-off run at commit 3f5ac09, with the present search,
the fault gave 48.78 mV (seed 16, e0 at level 23), every seed beyond 10 mV (20.6 to 48.8 mV) and
one trim pinned, in 1488 s of analysis, and the row caught it.