# Slicer offset over mismatch seeds

The bench calibrates the four slicers of the lane with the line idle and measures the offset that
each trim leaves, for 20 fixed mismatch seeds (1 to 20, seed 1 being the lane's own). Every device
of the front end (termination and both CTLE stages) and of the four slicers carries a `delvtrand`
of 10 mV sigma, drawn by `build/bin/mismatch` from the seed and the device's path in the lane, as
in the block characterisation. Calibration through the CTLE therefore sees the slicer pair, both
CTLE input pairs and their tails together.

`run.sh` is the command of the bench `slicer_offset` in `signoff/edesel.toml`, which `signoff sim`
runs at one corner (`make slicer-offset CORNER=... WSCALE=...`). It writes one deck a seed into
`seed_<n>/` of the run folder and runs each in one ngspice process. `SLICER_OFFSET_SEEDS` replaces
the list of seeds for a quicker run while working, and `seeds` then reports how many ran.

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
decisions and by the integration error. The logic chooses the nearer of two levels from its ones count, which needs noise at the
slicer that a transient does not have, so the bench does not make that last choice.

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

A seed costs 44 to 51 s of ngspice analysis at typical, about 16 CPU minutes for the 20 seeds, far
above the 3 CPU minutes a run aimed at. The attempts are in the failure note on the bench's CPU
time.

## Results

