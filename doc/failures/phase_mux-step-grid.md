# Phase-mux bench: step figure set by the time grid

The stepping bench ran with PWL select sources and a 5 ps step limit. At ss_0p665v_125c with single
wires it gave `max_step_ps` 8.295 and `min_step_ps` 7.412, while the same deck with a 1 ps step
limit gave 7.871 and 7.757. The 5 ps bench therefore overstated the largest step by 0.42 ps. The
waveform of the 1 ps run, thinned to every fifth time point, gave 8.003 and 7.570, so about 0.13 ps
of the error came from the linear interpolation of each crossing between time points and the rest
from the integration itself.

The error differs from one settled edge to the next because every select edge was a breakpoint of
its PWL source. ngspice lands on a breakpoint and restarts its step sequence from there, so the
time points fell at a different place in the clock period in every segment, and each code's edge
carried its own error. At 5 ps the truncation test cut no step, so the limit set every time point.
With a 10 ps limit the test rejected 89 steps, the average step was 6.5 ps, and the figures spread
to 9.965 and 5.534 ps.

## Fix

The select sources are now sums of tanh edges, which set no breakpoint, and the step limit is
3.90625 ps, half the phase spacing. After the first few steps every time point falls on one grid
that repeats with every phase, so the integration error of a settled edge is the same for every
code and drops out of the step between codes. On this grid the step figures were within 0.013 ps
of the careful runs at ss_0p665v_125c, and the run at ff_0p735v_m40c with single wires went through
without the repeat that the 5 ps deck needed there. Every corner went through on this grid at the
first try, with single and doubled wires. A run that stops with "timestep too small" is
repeated at a third and a quarter of the phase spacing, which keep the grid.

A grid of the whole phase spacing, 7.8125 ps, was tried first, because it takes about a third fewer
Newton iterations. At the default `trtol` of 7 the truncation test rejected 1037 of 4183 steps at
ss_0p665v_m40c with doubled wires, the grid was lost, and the step figure rose to 8.314 ps against
8.013 ps on the 3.906 ps grid. With `trtol=25` no step was rejected, but the trapezoidal rule rang
at a step this long: at ss_0p665v_125c with single wires the settled edges of one code spread by
0.39 ps and the step figure was 8.006 ps against 7.871 ps in the careful run. With `xmu=0.4`, which
mixes some backward Euler into the rule, the spread fell to 0.004 ps, but the run at ss_0p665v_m40c
with single wires stopped with "timestep too small" at 1.38 ns. Without `xmu` the runs at
tt_0p70v_25c and ff_0p735v_m40c with single wires stopped the same way, at 12.60 ns after 182 s and
at 0.40 ns. The slicer's integration nodes, which fall within about a picosecond, are the likely
cause (failure note "Lane transient stopped at the fast corner in the slicers' evaluation"). With
their repeats the coarse grid cost about as much as the fine one and was less exact, so it was
dropped.

## Runs

Every run is the stepping bench on the schematic with the data-mux load, without mismatch, through
`signoff sim`. CPU seconds are ngspice's analysis time with every attempt added, on the shared
machine, so they move with its load. The Newton iterations do not. The first row is the bench as it
was.

| Corner | Wires | Deck | max_step_ps | min_step_ps | duty_pct_worst | period_min_ps | Iterations | CPU seconds |
|---|---|---|---|---|---|---|---|---|
| ss_0p665v_125c | 1.0 | PWL select, 5 ps | 8.295 | 7.412 | 51.08 | 111.83 | 14140 | 253 |
| ss_0p665v_125c | 1.0 | PWL select, 5 ps, KLU | 8.295 | 7.412 | 51.08 | 111.83 | 14140 | 250 |
| ss_0p665v_125c | 1.0 | PWL select, 10 ps, KLU | 9.965 | 5.534 | 51.29 | 111.26 | 11505 | 189 |
| ss_0p665v_125c | 1.0 | PWL select, 1 ps (careful run) | 7.871 | 7.757 | 51.00 | 111.87 | 47007 | 827 |
| ss_0p665v_125c | 1.0 | tanh select, 3.906 ps grid, KLU | 7.866 | 7.761 | 50.86 | 111.91 | 16184 | 194 |
| ss_0p665v_125c | 1.0 | tanh select, 3.906 ps grid, KLU, vntol=1e-5, abstol=1e-10 | 7.866 | 7.761 | 50.92 | 111.98 | 16133 | 211 |
| ss_0p665v_125c | 1.0 | tanh select, 3.906 ps grid, KLU, reltol=3e-3 | 7.865 | 7.761 | 50.92 | 111.98 | 16103 | 204 |
| ss_0p665v_125c | 1.0 | tanh select, 7.8125 ps grid, KLU | 7.886 | 7.740 | 50.87 | 111.21 | 10219 | 139 |
| ss_0p665v_125c | 1.0 | tanh select, 7.8125 ps grid, KLU, trtol=25 | 8.006 | 7.621 | 50.84 | 112.12 | 10315 | 117 |
| ss_0p665v_125c | 1.0 | tanh select, 7.8125 ps grid, KLU, trtol=25, xmu=0.4 | 7.849 | 7.777 | 50.64 | 112.55 | 10740 | 123 |
| ss_0p665v_125c | 2.0 | PWL select, 1 ps (careful run) | 8.415 | 7.212 | 50.57 | 108.30 | 46745 | 600 |
| ss_0p665v_125c | 2.0 | tanh select, 3.906 ps grid, KLU | 8.402 | 7.223 | 50.52 | 108.34 | 15923 | 173 |
| ss_0p665v_125c | 2.0 | tanh select, 7.8125 ps grid, KLU, trtol=25 | 8.420 | 7.206 | 50.39 | 108.51 | 9429 | 129 |
| ss_0p665v_125c | 2.0 | tanh select, 7.8125 ps grid, KLU, trtol=25, xmu=0.4 | 8.486 | 7.141 | 50.40 | 108.18 | 10075 | 114 |
| ss_0p665v_m40c | 2.0 | tanh select, 7.8125 ps grid, KLU | 8.314 | 7.454 | 51.06 | 111.21 | 19087 | 277 |
| ss_0p665v_m40c | 2.0 | tanh select, 3.906 ps grid, KLU | 8.013 | 7.613 | 50.84 | 111.43 | 16623 | 227 |
| ss_0p665v_m40c | 2.0 | tanh select, 7.8125 ps grid, KLU, trtol=25 | 7.957 | 7.669 | 51.72 | 112.45 | 11343 | 155 |
| ss_0p665v_m40c | 2.0 | tanh select, 7.8125 ps grid, KLU, trtol=25, xmu=0.4 | 7.945 | 7.681 | 49.73 | 110.25 | 12418 | 145 |
| ss_0p665v_m40c | 1.0 | tanh select, 7.8125 ps grid, KLU, trtol=25, xmu=0.4, then 3.906 ps | 7.820 | 7.805 | 50.80 | 113.77 | 22542 | 274 |
| ss_0p665v_m40c | 1.0 | tanh select, 7.8125 ps grid, KLU, trtol=25 | 7.825 | 7.801 | 51.34 | 115.31 | 13305 | 150 |
| tt_0p70v_25c | 1.0 | tanh select, 7.8125 ps grid, KLU, trtol=25 | stopped at 12.60 ns | | | | | 182 |
| ff_0p735v_m40c | 1.0 | tanh select, 7.8125 ps grid, KLU | stopped at 0.16 ns | | | | 2047 | 33 |
| ff_0p735v_m40c | 1.0 | tanh select, 7.8125 ps grid, KLU, trtol=25 | stopped at 0.40 ns | | | | | 25 |
| ff_0p735v_m40c | 1.0 | PWL select, 5 ps then 4 ps, KLU | 8.835 | 7.073 | 51.12 | 116.19 | 24293 | 377 |
| ff_0p735v_m40c | 1.0 | tanh select, 3.906 ps grid, KLU | 7.817 | 7.809 | 50.58 | 116.63 | 20380 | 239 |

KLU changed no figure and saved about half of the factor and solve time, a few percent of a run,
because the evaluation of the BSIM-CMG devices takes nearly 90 % of it. Looser Newton tolerances
(`vntol=1e-5 abstol=1e-10`, or `reltol=3e-3`) left the iterations within 0.5 % of the default, so
a time point takes about four iterations whatever the tolerance, and they were not kept. On the 3.906 ps grid the
six runs of the sign-off rows took 1293 s (173 to 239 s a run) against 1551 s in the sign-off run of
the 5 ps deck. At ss_0p665v_125c with single wires the grid took 14 % more Newton
iterations than the 5 ps deck (16184 against 14140), and at ff_0p735v_m40c with single wires 16 %
fewer (20380 against 24293), because the repeat is gone. Part of the difference in CPU time
therefore comes from the machine's load, which was not the same in the two sign-off runs. The
bench is not much cheaper than before, but its step figure no longer carries 0.4 ps of integration
error, and no cheaper grid that keeps the figure went through at every corner.
