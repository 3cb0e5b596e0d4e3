# Slicer offset bench over its CPU budget

The slicer_offset bench was meant to take at most 3 CPU minutes a run for its 20 seeds, about 9 s
a seed, counted as ngspice's analysis time (`offset_cpu_s`). It takes 44 to 51 s a seed at
tt_0p70v_25c, about 16 CPU minutes a run, so the budget is not met.

## Cause

A seed simulates about 400 BSIM-CMG devices: the four slicers of 93 devices each, of which about
two thirds are static trim logic, and the front end. Each Newton iteration costs about 5 ms, most of
it in the device evaluation (64 s of 72 s in one run), and each clock period holds four latch
decisions a quarter period apart, which take the short steps. A period costs about 0.8 CPU seconds
whatever the step limit, and the search and the ramp need about 60 periods.

## Attempts

All at tt_0p70v_25c with single wires, seed 1 and boost code 6, through `signoff sim`.

| Attempt | Simulated | Analysis time | Worst residual |
|---|---|---|---|
| search three periods a bit, ramp of 40 periods, 2 ps limit, reltol 3e-4 | 8.6 ns | 93.3 s | 5.69 mV |
| the same at a 5 ps limit | 8.6 ns | 65.5 s | 5.72 mV |
| the same at a 5 ps limit and reltol 1e-3 | stopped at 0.64 ns, time step too small | | |
| a transient from the operating point for each trial, 5 ps limit | 6.1 ns | 71.8 s | 5.95 mV |
| the same at a 10 ps limit | stopped, time step too small | | |
| held search (9, 7, 5, 4, 3 periods), ramp of 26 periods and 4 rest, 8 ps limit | stopped, time step too small | | |
| the same at a 5 ps limit | 7.85 ns | 63.7 s | 5.26 mV |
| the same at a 1 ps limit and reltol 1e-4 (reference) | 7.85 ns | 107.9 s | 4.02 mV |
| held search, ramp of 26 periods and 3 rest, 5 ps limit (the bench) | 7.72 ns | 51.0 s | 5.81 mV |

The first three rows used a search that read the trim before it settled (see the failure note on
the offset search). Not tried: the trapezoidal rule, which put the flips of the threshold
characterisation up to 15 mV out at the ends of the trim, and clocking the four slicers at one
instant, which saved a fifth of the threshold run's time but would change the kickback that each
slicer sees from the others on the shared CTLE output.
