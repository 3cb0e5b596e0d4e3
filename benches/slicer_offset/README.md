# Slicer offset over mismatch seeds

The bench calibrates the lane's offset trims with the line idle, in the two steps of the logic, and
measures the offset that each slicer is left with, for 20 fixed mismatch seeds (1 to 20, seed 1
being the lane's own). Every device of the front end (termination, both CTLE stages and the common
offset trim `ctle_offset`), of the four slicers and of the cells behind them carries a `delvtrand`
of 10 mV sigma, drawn by `build/bin/mismatch` from the seed and the device's path in the lane, as
in the block characterisation. Calibration through the CTLE therefore sees the slicer pairs, both
CTLE input pairs and their tails together.

`run.sh` is the command of the bench `slicer_offset` in `signoff/edesel.toml`, which `signoff sim`
runs at one corner (`make slicer-offset CORNER=... WSCALE=...`). It writes one deck a seed into
`seed_<n>/` of the run folder and runs each in one ngspice process of one thread, two seeds at a
time (`SLICER_OFFSET_JOBS` sets another count). The figures do not depend on the order.
`SLICER_OFFSET_SEEDS` replaces the list of seeds for a quicker run while working, and `seeds` then
reports how many ran.

## Deck

Each deck holds the front end at the lane's boost code (`benches/lane/boost_code`) behind the board
channel, with the far end idle at 0 V through 50 ohm a leg. Everything that the lane places between
the CTLE output and the retiming rank is taken from `circuits/rx_lane.sp` by instance name: the
CTLE output wires, the four slicers with their clock and output wires, both clock buffers and the
five cells of the retiming rank with their wires. The divider and the demuxes behind the rank are
left out, and the buffered data clocks keep their 8 fF wire to the divider. The clocks are the
lane's: ph0, ph4, ph8 and ph12 of one set of bench phases (`benches/phases.sp`) on `clk_dp`,
`clk_ep`, `clk_dn` and `clk_en`. The bench stops with an error when the lane has no seventh trim
pin or no common code pins, or when one of these lines is missing.

The code pins (`cos0` to `cos6`, `t<slicer>_0` to `t<slicer>_6`) are driven by static sources
behind 100 ohm, less than the logic's standard-cell outputs, and both codes start at 64.

Every seed starts from a stored operating point. Before the seeds run, the bench solves the same
deck without mismatch once (`start/start.sp` of the run folder) and writes its node voltages as
`.nodeset` lines (`start/nodeset.inc`), which every seed's deck includes. A seed then finds its own
operating point in 8 to 14 Newton iterations, where gmin or source stepping from scratch took 206
to 2307. Its codes, levels and residuals come out the same to the last printed digit, and the
CTLE's share within 1 uV (failure note on the bench's CPU budget). A start point that fails with
KLU is solved once more without it, and the bench stops with an error when neither finds it.

## Calibration

Both searches are successive approximations from 64 inside one transient, with `stop`, `resume`
and `alter`. A trial keeps its bit while fewer than half of its decisions are 1, because a higher
code or level gives more ones. The search thus ends at the highest code or level whose decisions
stay below half, as the logic's does. A decision is read 65 ps after the slicer's own clock edge,
and a trial is applied right after the read that ends the one before.

1. The common code is searched with the four slicers at level 64. Each of its seven trials is
   judged by one decision of each slicer, the first that follows the trial by at least 60 ps, and
   the sum of the four is held against two. A trial takes 1.75 clock periods because the four
   slicers decide a quarter period apart. The first trial is judged on the first clock edges after
   the operating point.
2. The four slicer levels are then searched at once with the common code held, each slicer on its
   own clock and judged by its own decision. A trial takes one period: it is applied 65 ps after
   the slicer's clock edge and judged at the next edge, 60 ps later.

Both trims settle within a clock period and hold no state, so no trial waits beyond the next
decision. One decision a trial is enough: the majority of three gave the same levels (see
Integration and cost). `SLICER_OFFSET_HOLD` adds whole periods of waiting to every trial and
`SLICER_OFFSET_VOTES` judges it by the majority of more decisions, for checks of the bench.

The logic chooses the nearer of two levels from its ones count, which needs noise at the slicer
that a transient does not have. The bench does not make that choice, so its residuals lie between
0 and one trim step where the decisions agree with the ramp.

## Trim gain and the distance from the median

On the first seed of the list alone, seed 1 in a full run (`SLICER_OFFSET_GAIN_SEEDS` sets others),
the level search is repeated with the common code moved by 6 codes to the side that leaves the
slicers more room. The CTLE output moves by the difference of the mean idle output over the two
level searches, and each slicer's level moves the other way by that shift over the trim gain (mV a
level). The summary pools the gain over the slicers, as the sum of the shifts over the sum of the
moves, because a move of a few levels alone is known only to a level, and a level that ends at 0 or
127 in either search does not count. A slicer's own offset is then its residual plus the gain times
its level less 64, the flip that it would have at level 64 against the trimmed CTLE output. The
distance from the median is that offset less the median of the four offsets of its seed, the middle
of the second and third.

## Residual

The far end drops 60 ps before the last read of the searches (the channel delays the change by
about 215 ps) to 40 mV below the idle level at the CTLE output and ramps up: a coarse part to 8 mV
below it over three periods, a fine part to 16 mV above it over nine periods, and a coarse part to
60 mV above it over two periods. The far end moves by the CTLE output span over a DC gain of 0.7.
The channel's slow tail leaves the CTLE output well short of that and about 250 ps late (at typical
the dip reaches about 26 mV below the idle level and the fine part rises about 1.7 mV a period),
which does not matter because the decisions are read against the CTLE output itself. The run ends
520 ps after the fine part ends at the far end. Each slicer's last clock edge then falls 285 to 410
ps after that point, on the upper coarse part, where the CTLE output stands at least 16 mV above
the idle level at typical, so a flip beyond the ramp still enters as a bound above the row's 10 mV.
A run that ended 460 ps after the fine part left seed 7's d1 with its last read 10.5 mV above the
idle level, too near the row.

The drop stays after the last decision of the searches, and the dip keeps its three periods, on
purpose. The corner of the far-end waveform forces a time point, and when the drop was moved 90 ps
earlier, into the last level trial, the new time grid alone moved 15 of the 80 levels of a run at
typical by one. A dip of two periods left the levels as they were but read the flips below the fine
part on a coarser step, which moved two residuals at ss_0p665v_125c with doubled wires from -7.94
and -8.19 mV to -13.28 and -11.56 mV (failure note on the bench's CPU budget). A flip below the fine
part, more than about 4 mV below the idle level, is read on the coarse part with steps of 6 to 8
mV at the slow corners, so such a residual is known only to that step.

`build/bin/char_residual` (`measure/char_residual.cpp`, as the lane's residual check) reads the
differential at the CTLE output at each clock edge of a slicer from 280 ps after the drop, near the
bottom of the dip, and the decision 110 ps later, and takes the flip midway between the last 0 and
the first 1. The residual is that flip less the mean CTLE output over the last whole periods of the
level search, the idle level the levels were searched on. A flip beyond the fine part is read on a
coarse part. A flip beyond the reach of the ramp has no 0 or no 1 on it and enters the figure as a
bound (section Figures). The ramp replaces the slow ramp of 20 periods of the earlier bench,
because a flip needs to be resolved to about a millivolt only near the idle level. Two shorter
ramps lost a flip this way: with a dip of 20 mV the flip of a slicer pinned at level 0 of the first
seven-bit slicer lay below the ramp (seed 13), and with a top of 50 mV that ended with the run the
CTLE output reached only about 8 mV above the idle level, below the flip of seed 7's e0 at typical.

The CTLE's share is its idle output over the last period of the first common trial (code 64, every
slicer at 64), in mV. It is measured directly, where the common code's offset would have to be
turned into mV by the code's own gain.

## Figures

`build/bin/slicer_offset_summary` (`measure/slicer_offset_summary.cpp`) reads one line a seed from
`seeds.txt`, writes `seed_table.txt` (each seed's worst slicer, common code and idle levels, and
every slicer's residual, level and own offset), and prints the figures.

| Figure | Meaning |
|---|---|
| `residual_mv` | largest absolute residual of any slicer of any seed, the rows `slicer_offset` and `slicer_offset_wire2x` |
| `seeds` | seeds that completed, the row `slicer_offset_seeds` |
| `worst_seed`, `worst_slicer_residual_signed_mv` | the seed of that slicer and its residual with its sign |
| `worst_seed_cos`, `worst_seed_level_<slicer>` | the common code and the four levels of that seed, each with `_from_low` and `_from_high`, its distance from 0 and from 127 |
| `ctle_share_sigma_mv`, `ctle_share_mean_mv` | standard deviation (n - 1) and mean over the seeds of the CTLE's idle output at code 64 |
| `median_distance_mv`, `median_distance_seed` | the largest distance of a slicer from its seed's median, and its seed |
| `trim_gain_mv`, `trim_gain_slicers` | the pooled trim gain and the number of slicers it comes from |
| `code_margin`, `pinned_trims` | the least distance of any code or level from an end of its range, and the codes and levels at an end |
| `offset_cpu_s`, `largest_seed_cpu_s`, `start_cpu_s` | ngspice analysis time of the run (all seeds and the start point), of the longest seed, and of the start point alone |

The bench stops with an error when a tool is missing, when the start point has no operating
point, when ngspice fails or stops short of its last time point, when ngspice reports an error,
when a slicer has no clock edge on the ramp, or when a seed line or the start line is incomplete.
Every seed must complete, and none is skipped.

## Integration and cost

The decks run gear at reltol 1e-4 with a 2 ps step limit and a 1 Gohm shunt on every node, and a
deck that stops with a time step too small is repeated at 1 ps. The bench ran at reltol 3e-4 with
a 5 ps limit (3 ps on a time step too small), the tolerance of the characterisation's slicer decks,
until the checks below showed that it moves the figures by up to about 6 mV.
`SLICER_OFFSET_ACCURACY`, `SLICER_OFFSET_METHOD` and `SLICER_OFFSET_STEP` replace the tolerance,
the method and the step limits for the checks below.

The checks ran at tt_0p70v_25c with single wires, each as one `signoff sim` run into `build/sim/`
of a copy of the project. The first five rows used the shallower ramp of 20 mV (the searches were
the same as now) on the first form of the seven-bit slicer, whose n trim gate sat on a fixed
divider. The last two ran the bench and the cells of the Results on seeds 1 to 3
(`build/sim/check-reference`, `build/sim/check-hold`).

| Check | Compared with | Codes and levels | Residuals |
|---|---|---|---|
| gear at reltol 1e-4 with a 2 ps limit (the reference), first slicer | the bench, seeds 1 to 3 | levels up to 5 apart (seed 1 e0 at 95 against 100, seed 3 d1 at 106 against 111) | within 2.0 mV, 0.15 mV on the slicers at level 0 |
| gear at reltol 1e-3, first slicer | the reference, seeds 1 to 4 | the common code of seed 4 one apart, levels up to 5 apart | up to 4.1 mV apart, 6.8 mV on a slicer at level 0 |
| trapezoidal rule at reltol 3e-4, first slicer | the reference, seeds 1 to 3 | the common code of seed 2 one apart, levels up to 9 apart | up to 7.0 mV apart |
| one more period before every decision, first slicer | the bench, seeds 1 to 3 | levels up to 4 apart | up to 4.4 mV apart (seed 3 d1) |
| majority of three decisions a trial, first slicer | the bench, seeds 1 and 2 | the same | within 0.6 mV |
| gear at reltol 1e-4 with a 2 ps limit (the reference), present slicer | the bench, seeds 1 to 3 | the common code of seeds 2 and 3 one apart, levels up to 3 apart | up to 6.0 mV apart (seed 3 d1, +3.44 against -2.53 mV); the reference's lie within -2.53 and +1.98 mV, the bench's within -3.76 and +3.44 mV |
| one more period before every decision, present slicer | the bench, seeds 1 to 3 | the common code of seed 2 two apart, levels up to 4 apart | up to 6.6 mV apart (seed 2 e0) |

Levels that lie several apart with residuals within a few mV of each other show that a slicer's
flip moves with its recent decisions and with its neighbours as much as with its level, and the
reference shows that the bench's tolerance moves the residuals by up to about 6 mV on the present
slicer, more than the 0.5 mV that the same tolerance gave in the threshold decks. On the ramp a
slicer's decisions are mixed over a band: on the first slicer seed 1's e0 decided 1, 1, 0 and 1 at
-4.2, -4.0, -2.3 and -0.6 mV from the idle level, and the deeper ramp moved its residual from -1.31
to -3.34 mV at the same level. The reference cost 42.8 to 49.0 s a seed against 40.6 to 44.0 s for
the same seeds of the bench on the loaded machine, so the bench now runs at the reference's
tolerance. The worst seeds of the three runs at reltol 3e-4 that missed the row were rerun alone at
the reference's tolerance (+2.73 mV for seed 4 at tt_0p70v_25c with single wires, +3.35 mV for seed
2 at ss_0p665v_125c with doubled wires and +4.09 mV for seed 17 at ss_0p665v_m40c with single wires,
against +10.30, -10.82 and +11.53 mV, into `build/sim/ref-tt-4`, `build/sim/ref-ss125w2-2` and
`build/sim/ref-ssm40-17`, 46.0 to 51.4 s a seed), which puts the three misses down to the tolerance
rather than to the design, but the other 19 seeds of each of those runs were not rerun.

A seed simulates 4.57 ns, 36.5 clock periods (5.53 ns on seed 1 with the gain search), at about
2600 time points and 4.0 Newton iterations a point, and an iteration costs 2.1 to 3.2 ms with
three other benches on the machine, nearly all of it in the device evaluation of the 324
transistors. A seed therefore costs 20 to 40 s, and a run of 20 seeds 410 to 672 s (Results),
against the 240 s that the plan allows.
The stored operating point and the end of the run 520 ps after the fine part of the ramp leave every
code, level and residual as it was, and together they take 8 % of the Newton iterations off a run
at typical. The attempts, with the changes that moved the figures, are in the failure note on the
bench's CPU budget.

## Results

Every figure is from the schematic, with seeds 1 to 20 and boost code 6, one `signoff sim
signoff/edesel.toml slicer_offset -j 1 --corner <corner> --at wscale=<1.0 or 2.0>` run of commit
6782468 a corner and wire load, into `build/sim/offset-f-tt`, `offset-f-ttw2`, `offset-f-ss125`,
`offset-f-ss125w2`, `offset-f-ssm40`, `offset-f-ssm40w2`, `offset-f-ff` and `offset-f-ffw2` of its
worktree. The runs shared 8 cores with three other benches, at 2.1 to 3.2 ms a Newton iteration, so
`offset_cpu_s` is an upper bound. The Newton iterations of a run do not depend on the load.

| Corner, wires | `residual_mv` | Worst seed, slicer | Its codes (cos; d0, d1, e0, e1) | From low/high end | All residuals | CTLE share sigma | Largest distance from median (seed) | Trim gain | Pinned | `offset_cpu_s` | Newton iterations | A seed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, single | +3.45 mV | 17, e1 | 47; 67, 85, 61, 70 | 47/80, 67/60, 85/42, 61/66, 70/57 | -2.64 to +3.45 mV | 28.9 mV | 69.9 mV (4) | 1.68 mV | 0 | 672 s | 211110 | 26 to 41 s |
| tt_0p70v_25c, doubled | -3.32 mV | 4, d1 | 74; 68, 65, 108, 56 | 74/53, 68/59, 65/62, 108/19, 56/71 | -3.32 to +2.05 mV | 28.9 mV | 72.1 mV (4) | 1.74 mV | 0 | 494 s | 225117 | 21 to 30 s |
| ss_0p665v_125c, single | +4.98 mV | 2, e1 | 66; 77, 69, 56, 63 | 66/61, 77/50, 69/58, 56/71, 63/64 | -2.36 to +4.98 mV | 21.5 mV | 80.6 mV (4) | 1.92 mV | 0 | 410 s | 198629 | 19 to 27 s |
| ss_0p665v_125c, doubled | -8.19 mV | 4, e0 | 75; 67, 65, 112, 56 | 75/52, 67/60, 65/62, 112/15, 56/71 | -8.19 to +4.01 mV | 21.5 mV | 98.4 mV (4) | 2.37 mV | 0 | 501 s | 207770 | 22 to 32 s |
| ss_0p665v_m40c, single | +4.36 mV | 6, d1 | 58; 76, 82, 48, 65 | 58/69, 76/51, 82/45, 48/79, 65/62 | -2.78 to +4.36 mV | 30.9 mV | 69.5 mV (4) | 1.82 mV | 0 | 560 s | 225455 | 24 to 41 s |
| ss_0p665v_m40c, doubled | -8.77 mV | 2, e0 | 66; 71, 64, 56, 67 | 66/61, 71/56, 64/63, 56/71, 67/60 | -8.77 to +3.62 mV | 30.9 mV | 64.7 mV (4) | 1.68 mV | 0 | 514 s | 234073 | 22 to 30 s |
| ff_0p735v_m40c, single | -7.52 mV | 17, d0 | 51; 67, 85, 58, 69 | 51/76, 67/60, 85/42, 58/69, 69/58 | -7.52 to +6.81 mV | 36.2 mV | 61.6 mV (4) | 1.40 mV | 0 | 575 s | 245095 | 25 to 35 s |
| ff_0p735v_m40c, doubled | +3.26 mV | 2, e0 | 65; 70, 65, 49, 66 | 65/62, 70/57, 65/62, 49/78, 66/61 | -2.56 to +3.26 mV | 36.2 mV | 61.2 mV (4) | 1.46 mV | 0 | 614 s | 261808 | 26 to 37 s |

`seeds` is 20 and `unbracketed_slicers` 0 in every run, every seed ran at the 2 ps limit, and no trim
ended at an end of its range. Every run meets the rows `slicer_offset` and `slicer_offset_wire2x`
(10 mV), the worst being -8.77 mV at ss_0p665v_m40c with doubled wires. The stretch row of 5 mV is
met at typical and at both slow corners with single wires, and missed with doubled wires at both slow
corners and at ff_0p735v_m40c with single wires. The worst residuals with doubled wires at the slow
corners lie below the fine part of the ramp and are read on its coarse part, between reads about 8 mV
apart (section Residual).

The runs at tt_0p70v_25c with both wire loads and at ss_0p665v_125c with doubled wires were
compared seed by seed with the bench at 5b665b8 (`build/sim/offset-base-tt` and
`offset-base-ss125w2`, the same command): every common code, level and residual is the same, and
the CTLE's share within 1 uV. The other runs give the same worst residual, seed, codes, CTLE share
and distance from the median as the runs of the datasheet at 37d4e04 and 0dce814. The two runs at
5b665b8 took 505 s and 538 s at typical and 672 s at ss_0p665v_125c with doubled wires, with
229636, 244197 and 222301 Newton iterations, so the present bench takes 6.5 to 8.1 % fewer.

A run of the bench at tt_0p70v_25c with single wires on a copy of commit 6782468 with the planted
fault `tests/faults/slicer_trim_gate_wire_in_picofarads.patch` (`build/sim/offset-fault-tt`) gave
22.318 mV (seed 6, one flip beyond the ramp), which fails the rows as it should.

A flip that lies beyond the residual ramp enters the figure as the end of the ramp it lies past
(`char_residual --outside-ramp bound`), so a gross offset still gives a figure, which is then a
lower bound and fails the row. The bench prints the number of such flips as `unbracketed_slicers`.
