# phase_mux: operating point of the dynamic flops

The first static run of `phase_mux16` stopped before the transient. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point reported a time step too small.

The cause is the true single-phase clock flops of the select lines. With a clock input low, their output stage has no conducting path to either rail, so the operating point has floating nodes that only gmin ties down.

The bench adds `.option rshunt=1e10`, a 10 GOhm resistor from every node to ground. It draws under 0.1 nA a node and lets the operating point converge. Any deck that contains the cell, the lane included, needs the same option.
