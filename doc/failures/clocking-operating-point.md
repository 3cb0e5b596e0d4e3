# Clocking: no operating point with chained dynamic flip-flops

The first retime_ff was a true single-phase clock flip-flop. One cell alone reached an operating point, but a cell driving the input of a second one did not. Every gmin and source stepping stage failed, and the sparse solver returned NaN on every node. The cause is the dynamic nodes of those cells, which have no defined DC level while the clock is still, in a chain of high-gain stages. KLU reached a solution for two cells but not for three, and `rshunt=1e12` did not help.

The cell was replaced for speed (see the note on the retime_ff speed), and the clocked-inverter cell that replaced it reaches an operating point with two loads and no option. The clocking benches still start the transient with `uic`, because the divider's start state is set by `.ic` and the start from any state is part of what they check.
