# Slicer offset bench over its CPU budget

The slicer_offset bench is meant to take at most 4 CPU minutes of ngspice analysis a run of 20
seeds, 12 s a seed, counted as ngspice's analysis time (`offset_cpu_s`). With the two-step
calibration on trims that settle within a period it took 684 to 1250 s a run of 20 seeds over the eight runs at the sign-off corners (22 to 83 s a seed on 8 cores shared with about ten other ngspice processes, bench README), so it misses
the budget by a factor of 3 to 5. The earlier bench, on the slicer whose trim ladders settled
in 270 ps, took 2568 to 3263 s a run.

## Cause

A seed simulates about 320 BSIM-CMG devices: the front end with the common offset trim (94), the
four slicers (172) and the clock buffers and retiming rank behind them (58). Each Newton iteration
costs about 3.5 ms on the first seven-bit slicer (29 devices), nearly all of it in the device
evaluation, and ngspice needs about five iterations a time point. The four slicers decide a quarter
period apart, so a clock period holds about 30 time points whatever the step limit, and a period
costs 0.6 to 1 CPU second. The calibration needs 12.3 periods for the seven trials of the common code
(each trial waits for all four slicers), 7.75 for the slicer levels and 16 for the ramp, 36 in all
(4.6 ns), and seed 1 adds 7.75 for the trim gain. The budget allows about 15 periods.

## Attempts

All at tt_0p70v_25c with single wires and boost code 6, seed 1 unless the row says otherwise, on
the schematic of the front end with its common trim and the first form of the seven-bit slicer
(a ladder on the p trim gate and a fixed divider on the n gate, 29 devices), with the shallower ramp
of the bench's README. A plain transient is the seed's deck run for 6 ns without any stop or alter.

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
project's 5 mV aim, and so does reltol 3e-4 on the present slicer, so the bench now runs at reltol
1e-4 with a 2 ps limit. Not tried: leaving out the clock buffers and the retiming rank (the slicers'
real next stages), and a lighter common trim (its 60 devices are a fifth of the deck).
