# Slicer trim gain lost to the tail's step on the trim gates

Without a hold capacitor the trim gates sit on about 12 to 24 kohm. When the clock rises, the tail
falls from about 0.4 V to ground within a few ps and pulls both trim gates down through the trim
pair's gate capacitance. With a single 7-bit ladder on the p gate (0.6 of the ladder swing, 24
kohm) the p gate fell from 0.28 V to 0.14 V at the start of every evaluation and came back only
after the decision. The trim pair was nearly off while it integrated, and level 0 moved the flip
by 6.7 mV instead of about 100 mV (single-slicer test deck on the slicer bench stimulus,
tt_0p70v_25c, single wires). A tenfold lower ladder resistance gave 53 mV at level 0, but would
have cost about ten times the ladder current.

A hold capacitor would keep the gates up, but its time constant with the ladder is the memory that
the trim must not have. The fix couples each trim gate to the clock through 0.25 fF, which lifts
the gate by about the step that the tail takes off it at the same edge. The lift is common to both
gates and repeats every period, so it carries no history. With it the step between levels 63 and
64 rose from 1.27 to 4.6 mV at ss_0p665v_m40c on a 12-fin trim pair, and the ladder swing on the
gates was cut to a quarter of the ladder's, which kept the 8-fin pair of the first slicer.
