# Offset search read the trim before it settled

The first search of the slicer_offset bench tried one level bit every three clock periods (375 ps)
inside one transient. At tt_0p70v_25c with single wires, seed 1 and boost code 6, it left residuals
of -4.32 mV (d0), 4.26 mV (d1), 5.69 mV (e0) and -0.35 mV (e1). A search that keeps a bit only while
the flip stays at or above the line leaves a residual between 0 and one trim step, so two of its
decisions had been made on the wrong level.

## Cause

Each trim gate is fed by its ladder through about 44 kohm (the 80 kohm lift in parallel with the
ladder's 100 kohm) and carries the 5 fF hold capacitor. In a deck of one slicer at typical, with the
clock held low and the magnitude MSB switched, the ladder difference reached 63 % of its step in 269
ps and 97 % in 845 ps. A trial read three periods after it was applied still carried about a third
of the previous level, which is 5 levels after a move of 16.

## First fix

The trials were held for 9, 7, 5, 4 and 3 periods after moves of 16, 8, 4, 2 and 1 levels, which
leaves about 0.4 level of the previous trial at each read. The residuals of seed 1 then came out
between 0 and one step (0.56, 3.93, 5.81 and 0.45 mV), but over 20 seeds at typical they spread
from -3.39 to 8.60 mV with single wires and from -4.69 to 10.09 mV with doubled wires, where seed 9
missed the row (e1 at level 33, 10.09 mV). Its search had read level 34 two levels on from 36, with
the trim still about 0.4 level high, where a 1 sent it down to 33.

A transient from the operating point for each trial settles the ladder at once and gave residuals
of 5.02, 4.48, 1.08 and 5.95 mV at seed 1, but its seven operating points cost about 19 s of the
seed's 72 s, and it was dropped.

## Fix

Each trial is now held until the ladder is within 0.15 level of it, with the time constant taken
as 270 ps times `rscale` and `cscale`: 11, 10, 8, 7 and 5 periods at typical. The results are in
the bench's README.

The logic waits 8 words (16 ns) after each trial, far longer than the ladder needs, so the design
itself is not affected.

## Closed by the seven-bit trim

The seven-bit trim has no hold capacitor, and each of its gates hangs on about 12.5 kohm (a ladder
of 50 and 100 kohm with its lift), so the cause is gone and the bench no longer holds any trial.
Each trial is now judged on the next decision, 60 ps after it is applied (bench README). On the
first form of the seven-bit slicer, whose p gate hung on about 24 kohm, d1's gate in the bench's
deck at tt_0p70v_25c (seed 1, common code 58) stood at 0.6026 V at the next clock edge after a step
from level 0 to 127, 120 ps later, and at 0.6028 V one period after that, while it swung by about
0.3 V with the clock edges within each period. The present slicer lifts its gates from the clock
against that swing, and the measurement was not repeated on it.
