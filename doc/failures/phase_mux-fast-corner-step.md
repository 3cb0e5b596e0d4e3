# Phase-mux bench: time step too small at the fast corner

With the lane's real load, the start from zero and the trapezoidal rule, the stepping bench at
ff_0p735v_m40c with single wires stopped at 2.05 ns with "timestep too small", naming the phase
net ph0. The same corner with doubled wires and every other corner ran through. With `xmu=0.4` the
run stopped at 0.72 ns, with `itl4=40` again at 2.05 ns, with `abstol=1e-10 vntol=1e-5` at
0.98 ns, with `gmin=1e-10` at 2.05 ns and with gear at 14 ps, so neither the integration method
nor the tolerances are the cause. The whole lane at the same corner stopped the same way at
1.71 ns, naming the channel's T line. With a step limit of 4, 4.5 or 3 ps the bench went through
with no short pulse, and `max_step_ps` was 8.84, 9.00 and 8.27, so at this corner the step figure
moves by about 0.7 ps with the step limit.

The bench was then cut down at the same corner and limit. With the slicers replaced by 2.4 fF each
it ran through, and with the new mux and only capacitors on its outputs it ran through, while the
three-flop mux of before with the full load stopped at 5.16 ns and the slicers without the
retimers, latch and divider stopped at 3.58 ns. The stop comes with the slicers at this corner,
not with the mux or the clocking cells. The node that ngspice names (ph0 here, the channel's T
line in the lane) is most likely just the first of the matrix that failed to converge.

As in the lane bench, a run that stops with "timestep too small" is now repeated at a 4, 3 and
2 ps step limit until one goes through, the log of each failed attempt is kept, `spice_reruns`
counts the repeats, and `ngspice_cpu_s` adds the time of every attempt. Any other failure still
stops the bench. The lane bench, which repeated such a run at 3 ps and then 2 ps, now tries 4 ps
first, because the 3 ps run took 668 s against about 400 s at 5 ps.

The stepping bench now runs on a 3.906 ps grid with select sources that set no breakpoint
(failure note "Phase-mux bench: step figure set by the time grid"), and this corner goes through
on it at the first try with single and doubled wires. A stop is repeated at 2.604 and 1.953 ps,
which keep the grid.
