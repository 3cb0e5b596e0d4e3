# Slicer offset bench over its CPU budget

The slicer_offset bench was meant to take at most 3 CPU minutes a run for its 20 seeds, about 9 s
a seed, counted as ngspice's analysis time (`offset_cpu_s`). With its present search, which
simulates 11.2 ns a seed, it took 1680 s for 17 seeds at tt_0p70v_25c with single wires (about 99 s
a seed), so a run of 20 seeds misses the budget by a factor of about 11. The same deck took up to a
third longer on a busy machine than on a quiet one.

## Cause

A seed simulates about 400 BSIM-CMG devices: the four slicers of 93 devices each, of which about
two thirds are static trim logic, and the front end. Each Newton iteration costs about 5 ms, most of
it in the device evaluation (64 s of 72 s in one run), and each clock period holds four latch
decisions a quarter period apart, which take the short steps. A period costs about 0.8 CPU seconds
whatever the step limit. The search needs 55 periods at typical (70 at the slow corners), because
the trim ladders settle with a time constant of 270 ps and each trial is judged by three decisions
(see the failure notes on the offset search), and the ramp with its rests 35.

## Attempts

All at tt_0p70v_25c with boost code 6, through `signoff sim`, with single wires and seed 1 unless
the row says otherwise. The analysis time is that of all seeds of the run.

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
| held search, ramp of 26 periods and 3 rest, 5 ps limit | 7.72 ns | 51.0 s | 5.81 mV |
| the same over 20 seeds | 7.72 ns a seed | 1051 s | 8.60 mV |
| the same with doubled wires | 7.72 ns a seed | 1370 s | 10.09 mV |
| search held to 0.15 level, rest at the ramp's end, doubled wires | 9.72 ns a seed | 1564 s | 6.56 mV |
| the same, three decisions a trial (the bench), 17 seeds | 11.2 ns a seed | 1680 s | 8.52 mV |
| five decisions a trial, rising and falling ramps (a copy of the bench, not kept), 20 seeds | 16.4 ns a seed | 2057 s | 9.12 mV |

Every row but the operating-point ones and the last two read the trim before it had settled (see the
failure note on the offset search), so their residuals are not those of the bench. Not tried: the trapezoidal rule, which put the flips of the threshold
characterisation up to 15 mV out at the ends of the trim, and clocking the four slicers at one
instant, which saved a fifth of the threshold run's time but would change the kickback that each
slicer sees from the others on the shared CTLE output.
