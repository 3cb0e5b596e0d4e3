# Phase-mux bench over its CPU budget

The stepping bench is meant to take at most 2 CPU minutes a run, counted as ngspice's analysis
time of every attempt in the run folder (`ngspice_cpu_s`). In the sign-off run of `.ci/run` at
44d656e, on the cell with two flops and a clkn latch on each line (876 devices), it took 184 to
368 s a run under a load of 8 to 13 processes on 8 cores. Every attempt below is the bench on the
schematic without mismatch, through `signoff sim`, on a machine shared with other simulations, so
the Newton iterations are given where they tell more than the seconds.

| Attempt | Figure |
|---|---|
| time grid: tanh select sources and a 3.906 ps step limit in place of PWL sources at 5 ps (failure note "Phase-mux bench: step figure set by the time grid"), kept | 16184 in place of 14140 iterations at ss_0p665v_125c with single wires, but no repeat at ff_0p735v_m40c and a step figure within 0.013 ps of a 1 ps run; 194 against 250 s |
| grid of the whole phase spacing, 7.8125 ps, with trtol 25 and xmu 0.4 | about a third fewer iterations (10219 to 10740), but runs at three corners stopped with "timestep too small" and the repeats cost as much; not kept |
| Johnson-coded cell with one synchroniser for two phase boundaries, 654 devices in place of 876 (`make phase-mux` at every corner and wire load, commits e5a7700 and 2eddb27), not kept | 44.7 in place of 57.2 s on the same deck cut to 4 ns at ss_0p665v_125c with single wires (4280 and 4248 iterations); whole runs 98 s at ss_0p665v_125c with doubled wires (16087 iterations) and 112 to 155 s at the other seven corners and wire loads (16380 to 21198 iterations) with two to six other simulations on the machine; its synchronisers do not regenerate and the lane cannot read its decode, so it is not in the lane (failure note "phase_mux: Johnson-coded cell not used in the lane") |

The cell in the lane keeps its 876 devices and the 15.37 ns schedule of 33 codes held 458 ps
each, which the short-pulse row needs in both directions and across the wrap. Even the 654-device
cell met the budget at ss_0p665v_125c only, because the 196 devices of the lane's data-mux load
that the bench carries and the 384 devices of the first-level gates and trees stay in any cell of
this form. The row stays on the pending list with the sign-off figure.
