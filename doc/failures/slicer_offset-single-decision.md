# Offset search judged a trial by one decision

With the trim ladders settled, the slicer_offset search still read one decision a trial. Over 20
seeds at tt_0p70v_25c with single wires it missed the row: seed 4 left d1 at level 43 with a
residual of 10.25 mV, and the residuals spread from -3.54 to 10.25 mV. The search with the ladder
still 0.4 level off had kept level 44 for the same slicer, whose flip lay 4.62 mV above the idle
level on the ramp. At level 44 the settled search had therefore read a 1 with the line about 4.6 mV
below the slicer's flip.

## Cause

Near its flip the slicer's decisions are mixed over a band of a few mV, because its threshold
leans on its recent decisions (the kickback on the trim gates and the latch's own history, see the
characterisation's note on the slicer's history). The flip on the ramp is the middle of that band
as it is crossed from below, and one decision at the idle level can fall anywhere in it. The logic
counts 256 decisions a trial against half and is not exposed in the same way.

## Fix

Each trial is now judged by the majority of three decisions, read on the last three clock edges of
its hold, which is two periods longer. The results are in the bench's README. The band itself stays
in the design and adds to the trim step in the residual: a trim step of at most 4 mV, which is
still a pending budget of the slicer, would leave more room under the 10 mV row.

## With the seven-bit trim

The bench again reads one decision a trial, on the first clock edge after the trial is applied. On
the first form of the seven-bit slicer, the majority of three decisions a trial gave the same levels
for all eight slicers of seeds 1 and 2 at tt_0p70v_25c with single wires, so the search no longer
needs the vote (bench README). The band of mixed decisions is not gone: on the residual ramp seed
1's e0 decided 1, 1, 0 and 1 at -4.2, -4.0, -2.3 and -0.6 mV from the idle level on that slicer, and
on the present one seed 4's e0 at tt_0p70v_25c decided 1 at level 107 at the idle level but 0 at
level 106 up to 9 mV above it on the ramp (failure note on the offset limit).
