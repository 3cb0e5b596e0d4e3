# Offset search read the trim before it settled

The first search of the slicer_offset bench tried one level bit every three clock periods (375 ps)
inside one transient. At tt_0p70v_25c with single wires, seed 1 and boost code 6, it left residuals
of -4.32 mV (d0), 4.26 mV (d1), 5.69 mV (e0) and -0.35 mV (e1). A search that keeps a bit only while
the flip stays at or above the line cannot leave a negative residual, so two of its decisions had
been made on the wrong level.

## Cause

Each trim gate is fed by its ladder through about 44 kohm (the 80 kohm lift in parallel with the
ladder's 100 kohm) and carries the 5 fF hold capacitor. In a deck of one slicer at typical, with the
clock held low and the magnitude MSB switched, the ladder difference reached 63 % of its step in 269
ps and 97 % in 845 ps. A trial read three periods after it was applied still carried about a third
of the previous level, which is 5 levels after a move of 16.

## Fix

Every trial is now held until it is within about 0.4 level of its value: the first decision is
read at the second clock edge, and the moves of 16, 8, 4, 2 and 1 levels are held 9, 7, 5, 4 and 3
periods. With that search every residual of seed 1 came out between 0 and one trim step (0.56,
3.93, 5.81 and 0.45 mV). A transient from the operating point for each trial settles the ladder
at once and gave the same signs (5.02, 4.48, 1.08 and 5.95 mV), but its seven operating points
cost about 19 s of the seed's 72 s, and it was dropped.

The logic waits 8 words after each trial, far longer than the ladder needs, so the design itself
is not affected.
