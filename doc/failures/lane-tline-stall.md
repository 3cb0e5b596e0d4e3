# Lane stopped at the channel's T line at the fast corner

The first sign-off run of the lane at ff_0p735v_m40c stopped 171 ps into the transient with
"timestep too small" at the node between the channel's lossless T line and its connector, and
ngspice exited with an error. The same deck with doubled wires and every other corner ran
through. A run of the front end alone with the same start did not stop, so the kink that the
T line could not follow comes from the start of the whole lane.

The same deck ran through with a 2 ps step limit in place of 5 ps, and with the trapezoidal rule
in place of gear. Neither cures the cause, so the lane bench now repeats a run that stops with
"timestep too small" at a limit of 3 ps and then 2 ps, keeps the log of each failed attempt, and
prints how many runs were repeated (`spice_reruns`). Any other failure still stops the bench.
