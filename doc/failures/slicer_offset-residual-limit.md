# Slicer offset over mismatch above 10 mV

The slicer_offset bench with the two-step calibration (20 seeds, `delvtrand` of 10 mV sigma on every
device of the front end, the common offset trim, the four slicers and the cells behind them, boost
code 6, schematic) leaves a worst residual of +11.53 mV at ss_0p665v_m40c with single wires (seed
17, d1 at level 83 of 0 to 127), +10.30 mV at tt_0p70v_25c with single wires and -10.82 mV at
ss_0p665v_125c with doubled wires against the specification's 10 mV. The other five corner and wire-
load points lie between 3.76 and 7.69 mV (bench README, Results). The earlier bench, on the six-bit
trim without the common code, missed the row at 10.54 mV (ss_0p665v_m40c) and 11.48 mV
(ff_0p735v_m40c with doubled wires).

## Cause

The common code now takes the CTLE's own offset, and no slicer ends at an end of its range. Most of
each miss is the bench's integration error. The eight runs used gear at reltol 3e-4 with a 5 ps step
limit, the tolerance of the characterisation's slicer decks. Against a reference at reltol 1e-4 with
a 2 ps limit on seeds 1 to 3 at tt_0p70v_25c with single wires it moved the common code by one and
the residuals by up to 6.0 mV, and the worst seed of each missing run, rerun alone at the
reference's tolerance, reads +2.73 mV (seed 4 at tt_0p70v_25c, against +10.30 mV), +3.35 mV (seed 2
at ss_0p665v_125c with doubled wires, against -10.82 mV) and +4.09 mV (seed 17 at ss_0p665v_m40c,
against +11.53 mV). At the former tolerance seed 4's e0 at tt_0p70v_25c decided 0 at level 106 and 1
at level 107 within 0.2 mV of the idle level, yet on the ramp at level 106 decided 0 up to 9.0 mV
above it. The bench now runs at the reference's tolerance, and its eight runs were not repeated at
it, so the rows stay open.

At the reference's tolerance the residuals of seeds 1 to 3 at tt_0p70v_25c still lie up to 2.5 mV
outside the window of 0 to one trim step (about 1.5 mV), and one more period of waiting before every
decision moved them by up to 6.6 mV at the former tolerance, so a slicer's threshold still leans on
its recent decisions. The slicer_history rows (at most 1 mV) hold the slicer to this.

On the first form of the seven-bit slicer, whose n trim gate sat on a fixed divider, the p trim gate
at low levels fell below the trim device's threshold (0.29 V at level 0 against 0.50 V on the n
gate), so the trim reached little below level 64. In seeds 1 to 4 at tt_0p70v_25c one slicer each
ended at level 0, with residuals of -2.1 to -13.2 mV, and on seed 13 the flip of such a slicer lay
24.8 mV below the idle level. The present slicer drives both gates from complementary ladders, and
none of its trims ended at an end.

## Attempts

Each line is one form of the bench and the trim, run over the same 20 seeds unless it says
otherwise.

| Bench and trim | Worst residual |
|---|---|
| six-bit trim, trials held 9 to 3 periods, read before the trim ladders settled | 8.60 mV at tt_0p70v_25c, 10.09 mV there with doubled wires |
| six-bit trim, trials held until the ladders settle, one decision a trial | 10.25 mV at tt_0p70v_25c, 19.32 mV at ff_0p735v_m40c (one trim at level 63), 6.56 mV at tt_0p70v_25c with doubled wires |
| six-bit trim, trials held until the ladders settle, majority of three decisions | 8.52, 6.72, 10.54 and 9.05 mV at tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c and ff_0p735v_m40c; 7.21, 5.01, 5.84 and 11.48 mV with doubled wires |
| six-bit trim, majority of five decisions, flip taken as the mean of a rising and a falling ramp (a copy of the bench, not kept) | 10.93 mV at ss_0p665v_m40c (seed 4, e0, level 62), 9.12 mV at tt_0p70v_25c, both with single wires, and 9.40 mV at ff_0p735v_m40c with doubled wires (seed 4, e0, level 59); the other five points not run |
| common code and the first seven-bit slicer (n trim gate on a fixed divider), one decision a trial, seeds 1 to 4 at tt_0p70v_25c with single wires | 13.21 mV (seed 2, e0 at level 0); one slicer of each seed at level 0 |
| common code and the present seven-bit slicer, one decision a trial, reltol 3e-4 at 5 ps | +10.30, +6.46, +11.53 and +7.52 mV at tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c and ff_0p735v_m40c; +3.76, -10.82, +5.58 and +7.69 mV with doubled wires; no trim at an end |
| the same at reltol 1e-4 with a 2 ps limit (the bench now), the worst seed of each missing run alone | +2.73 mV (seed 4, tt_0p70v_25c), +3.35 mV (seed 2, ss_0p665v_125c, doubled wires), +4.09 mV (seed 17, ss_0p665v_m40c); the other seeds not run |

The fourth attempt ran a copy of the bench, one `signoff sim` run at each of the three points, into
`build/sim/offset4-ss-m40c/`, `build/sim/offset4-tt/` and `build/sim/offset4-ff-m40c-w2/`, with 2328
s, 2057 s and 2711 s of ngspice analysis. It reads the offset as the input at which the decisions
are half ones from both sides, and it judges a trial by five decisions, closer to the logic's count.
Against the three-decision runs it changed 3, 6 and 7 of 80 levels at ss_0p665v_m40c, tt_0p70v_25c
and ff_0p735v_m40c with doubled wires. At the last the rising and falling flips lie up to 4.5 mV
apart (more than 2 mV for 19 of 80 slicers). It met the row with doubled wires at ff_0p735v_m40c and
missed it at ss_0p665v_m40c with single wires by the same slicer at the same level, whose wrong
trial at level 63 five decisions did not change. The copy was not kept, because it took about 45 %
more analysis time a seed. The notes on the offset search (trim settling and one decision a trial)
give the detail of the first two.

## Fix, not built yet

The eight runs repeated at the bench's present tolerance, which is a run and not a change to the
design. A slicer whose threshold does not lean on its recent decisions (the slicer_history rows), so
that the decisions at the idle level and on the ramp agree. The logic's choice of the nearer of two
levels would then halve the window of one trim step, which the bench does not make for want of noise
in the transient.
