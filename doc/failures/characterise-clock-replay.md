# Aperture run slowed by a replayed clock

The aperture deck first replayed one period of each mux output from the clock run as a `pwl`
source, 32 points a period. ngspice puts a breakpoint at every point and takes a short step after
each, so the run took 10000 time points and 122 s at typical.

A smooth clock of logistic pulses with the same 20 to 80 % times, and the same replay through the
`pwl` function of a behavioural source (which sets no breakpoint), each ran in about 21 s with a 4
ps step limit, and both gave apertures about 0.9 ps shorter. The difference came from the step
limit, not the clock: the behavioural replay at a 1 ps limit gave the breakpoint run's apertures
within 0.2 ps, in 42 s. The deck now uses that replay and that limit.
