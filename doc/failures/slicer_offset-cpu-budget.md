# Slicer offset bench over its CPU budget

The slicer_offset bench is meant to take at most 4 CPU minutes of ngspice analysis a run of 20
seeds, 12 s a seed, counted as ngspice's analysis time (`offset_cpu_s`). In the sign-off run of
`.ci/run` at 44d656e it took 1094 to 1607 s a run, the largest share of that run (176 of 561 CPU
minutes). Beside three other benches on 8 cores it took 505 s at tt_0p70v_25c with single wires
before the changes below. After them it takes 8 % fewer Newton iterations there, about 464 s at the
same load (table below), so it still misses the budget by about a factor of two.

## Cause

A seed holds 324 BSIM-CMG devices: the front end with the common offset trim (94), the four slicers
(172) and the clock buffers and retiming rank behind them (58). A run at tt_0p70v_25c with single
wires (commit 5b665b8, `build/sim/offset-base-tt`) shows where the time goes:

| Part | Figure |
|---|---|
| Newton iterations, 20 seeds | 229636, of which 15351 in the operating points |
| time points, 20 seeds | 53421, 757 of them rejected |
| time points a seed | about 2640 over 4.69 ns (3275 over 5.65 ns on seed 1 with the gain search) |
| iterations a time point | 4.0 on every seed |
| cost of an iteration | 2.2 ms, 88 % of it in the device evaluation (matrix load) |
| operating point a seed | 206 to 2307 iterations, 0.4 to 4.1 s; seed 1 needed source stepping after both gmin steppings failed, and seed 3 lost 7.1 s on a KLU attempt that failed |

The 2 ps step limit sets nearly every step: 4.69 ns at 2 ps is 2345 points, and the clock edges add
the rest. Letting the step grow between decisions does not pay, because the four slicers and their
clocks switch every 31 ps, and earlier decks at reltol 3e-4 took more time with a 10 ps limit than
with 5 ps (first table below). A seed's 37.5 periods split into the common search (12.6 periods,
seven trials of 1.75 periods each), the level search (7.75 periods) and the residual ramp (17.6
periods before the changes below). A trial cannot be shorter: a decision is read 65 ps after its
edge (the slowest at typical take 54 ps to resolve), and the common trial waits 60 ps for the trim
before four edges a quarter period apart. The budget allows about 18 periods a seed at this cost.

## Attempts on the earlier forms

All at tt_0p70v_25c with single wires and boost code 6, seed 1 unless the row says otherwise, on the
schematic of the front end with its common trim and the first form of the seven-bit slicer (a ladder
on the p trim gate and a fixed divider on the n gate, 29 devices), with the shallower ramp of the
bench's README. A plain transient is the seed's deck run for 6 ns without any stop or alter.

| Attempt | Simulated | Analysis time | Result |
|---|---|---|---|
| first schedule: a settling period before the first trial, the gain search on every seed, a ramp of 14 fine periods, gear at reltol 3e-4, 5 ps limit | 5.97 ns | 42.9 s | figures as the bench |
| plain transient, gear at reltol 3e-4, 5 ps limit | 6 ns | 41.9 s | 1604 time points and 611 rejected, so the stops and alters cost nothing |
| the same at a 10 ps limit | 6 ns | 48.6 s | the step limit is not what sets the time points |
| plain transient at reltol 1e-3 | 6 ns | 26.3 s | 1223 time points, one rejected |
| plain transient, trapezoidal rule at reltol 3e-4 | 6 ns | 26.0 s | 1234 time points, one rejected |
| plain transient at reltol 1e-3 with a 7, 8 or 10 ps limit | stopped at 0.22 to 0.60 ns | | time step too small at node `clk_dp` |
| plain transient at reltol 1e-3, abstol 1e-9 and vntol 1e-5 | 6 ns | 25.0 to 25.2 s | four iterations or more a time point remain |
| present schedule, reltol 1e-3, seeds 1 to 4 | 4.4 ns, 5.35 ns on seed 1 | 20.4 to 23.1 s, 27.5 s on seed 1 | levels up to 5 and residuals up to 4.1 mV from the reference |
| present schedule, trapezoidal rule at reltol 3e-4, seeds 1 to 3 | as above | 17.0 to 21.3 s, 24.9 s on seed 1 | the common code of seed 2 one off, residuals up to 7 mV from the reference |
| present schedule, gear at reltol 3e-4 (the bench), seeds 1 to 3 | as above | 27.3 to 30.4 s, 39.1 s on seed 1 | residuals within 2.0 mV of the reference |
| present schedule, gear at reltol 1e-4 with a 2 ps limit (the reference), seeds 1 to 4 | as above | 37.3 to 38.9 s, 47.0 s on seed 1 | |
| the bench on the present slicer (43 devices), with a ramp two periods longer, 160 seeds at every corner and wire load | 4.69 ns, 5.65 ns on seed 1 | 22 to 83 s, 684 to 1250 s a run | the Results of the bench README; at ff_0p735v_m40c 32 of 40 seeds ran at 3 ps |
| the same at reltol 1e-4 with a 2 ps limit (the bench now), seeds 1 to 3 at tt_0p70v_25c | as above | 42.8 to 49.0 s against 40.6 to 44.0 s at reltol 3e-4 | residuals up to 6.0 mV from those at reltol 3e-4 |

The looser tolerances come nearer the budget but move the levels and residuals by more than the
project's 5 mV aim, and so does reltol 3e-4 on the present slicer, so the bench runs at reltol 1e-4
with a 2 ps limit.

## Attempts on the present bench

Each row is one `signoff sim signoff/edesel.toml slicer_offset -j 1 --corner tt_0p70v_25c --at
wscale=1.0` run of all 20 seeds on the schematic, two seeds at a time, into `build/sim/<folder>/`
(the first without `--at`, which ran both wire loads), and is compared seed by seed with the first.
The machine was shared with three other benches, so an iteration cost 2.2 to 3.2 ms from run to run.
Newton iterations follow the design and the analysis time follows the load as well.

| Attempt (folder) | Newton iterations (operating points) | Time points | Analysis time | Figures against the first row |
|---|---|---|---|---|
| the bench at 5b665b8 (`offset-base-tt`) | 229636 (15351) | 53421 | 505.2 s | worst 3.452 mV, seed 17 e1 |
| A: the run ends 460 ps after the fine part of the ramp, not 640 ps (`offset-a-tt`) | 222129 (15351) | 51616 | 594.0 s | every code, level and residual the same |
| B: A, the phases start at 30 ps rather than 100 ps, the dip rises in two periods rather than three, and the far end drops 150 ps before the last read rather than 60 ps (`offset-b-tt`) | 213334 (15351) | 49154 | 584.0 s | the common code of 3 seeds 1 apart, 19 levels up to 3 apart, residuals up to 3.27 mV apart; worst 2.947 mV |
| B without the later start of the phases (`offset-bp-tt`) | 213403 (15351) | 49533 | 544.2 s | common codes the same, 15 levels 1 apart, residuals up to 3.79 mV apart; worst 3.982 mV |
| C: B without the later start, and every seed starts from the operating point of the deck without mismatch (`offset-c-tt`) | 199872 (468) | 49533 | 461.3 s | every code, level and residual the same as in the row above |
| D: A, the dip in two periods and the start point, the drop kept 60 ps before the last read (`offset-d-tt`) | 203368 (468) | 50375 | 495.6 s | every code and level the same; 68 of 80 residuals within 0.25 mV, the others 1.1 to 2.1 mV apart (one read on the ramp); worst 3.121 mV, seed 16 d0 |
| E: A and the start point (`offset-e-tt`) | 208601 (468) | 51616 | 551.4 s | every code, level and residual the same, the CTLE's share within 1 uV; seed 7's d1 reads last at 10.5 mV above the idle level |
| F: E with the run ending 520 ps after the fine part (the bench at 6782468, `offset-f-tt`) | 211110 (468) | 52219 | 672.3 s | every code, level and residual the same, the CTLE's share within 1 uV; every slicer reads last at 16.9 mV or more |

D was then run at ss_0p665v_125c with doubled wires (`--at wscale=2.0`, `offset-d-ss125w2`) against
the bench at 5b665b8 there (`offset-base-ss125w2`): 199605 Newton iterations against 222301 and
453.8 s against 671.9 s, with every code and level the same. Its shorter dip, though, left the
coarse part below the fine part with two reads of each slicer in place of three, and the flips that
lie there moved by a whole coarse step: seed 10 d0 from -7.94 to -13.28 mV and seed 4 e0 from -8.19
to -11.56 mV, which fails the row at 13.28 mV. Both flips lie between reads 8 to 15 mV apart in
either form, so neither figure is known better than that. The bench keeps the dip of three periods
(E and F).

Ending the run earlier and the start point leave every figure as it was. A's run cuts only the part
of the ramp after each slicer's last decision on the upper coarse part. At 460 ps after the fine
part that last decision lay only 10.5 mV above the idle level for seed 7's d1, so a flip beyond the
ramp would have entered as a bound barely above the row. F ends the run 520 ps after the fine part,
where every slicer's last read lies 16.9 mV or more above the idle level at typical, at the cost of
60 ps a seed. The start point gives a seed's operating point in 8 to 14 iterations (0.06 to 0.11 s)
in place of 206 to 2307, and its node voltages agree with the old operating point closely enough
that every code, level and residual is the same, and the CTLE's share at code 64 within 1 uV. The
start point itself costs 0.4 to 1.7 s a run, and it also ended the KLU failure of seed 3.

Moving any time point before the searches end moves the levels. Starting the phases earlier shifts
the whole time grid, and the far end's drop, when put 90 ps earlier, forces a time point during the
last level trial, 85 ps before its decision. Neither changes the circuit's inputs before the last
decision (the channel delays the far end by about 215 ps), yet 15 levels moved by one (failure note
"Slicer offset levels that follow the time grid"). The bench keeps the drop where it was.

F, the bench now, saves 8.1 % of the Newton iterations of a run at typical with single wires (211110
against 229636), which at the 2.2 ms an iteration of the first row is 464 s against 505 s. Its own
run took 672.3 s because the machine was busier (3.2 ms an iteration). E at ss_0p665v_125c with
doubled wires (`offset-e-ss125w2`) took 205036 iterations against 222301 and F 207770, with every
figure the same. The bench at 6782468 then took 410 to 672 s a run at every corner and wire load,
198629 to 261808 Newton iterations, with every worst figure as before (bench README, Results).

## What is left

The bench still takes about twice its budget. The cost is 36.5 periods of 324 devices at a 2 ps
step, and the figures need all three. A coarser ramp, fewer periods of ramp or a search trial
shorter than its decision moves the figures beyond their resolution. What remains is in the
circuits, which the bench must simulate as the lane places them. The n ladder of every slicer trim
hangs on seven inverters of the code pins (14 devices a slicer, 56 in all, a sixth of the deck), and
the common trim has seven more. A trim that took both polarities of its code from the logic would
drop them, at the cost of seven more wires a trim. That was not tried.
