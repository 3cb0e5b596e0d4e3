# Bench phases: rejected steps with doubled phase wires

With the trapezoidal rule the clipped-sine bench phases gave no rejected time steps with single
wires, but with doubled wires (24 fF on each phase net behind 100 ohm) a 2 ns static run of
`phase_mux16` had 156 of 622 time points rejected at tt_0p70v_25c and 190 of 668 at
ss_0p665v_125c. The whole lane at tt_0p70v_25c rejected 765 of 3643 points. Each rail clip of the
sine is a corner in the source, and the phase net, slowed by the doubled wire, turns it into a
step that the truncation error check refuses.

The phases are now vdd/2 (1 + tanh(4.371 sin(wt))), which rises from 10 to 90 % in 10 ps and has
no corner. The same static runs took no rejected step and 1663 and 1595 Newton iterations in place
of 2387 and 2435. A steeper tanh (10 to 90 % in 8 ps) still rejected 136 points with doubled wires.
