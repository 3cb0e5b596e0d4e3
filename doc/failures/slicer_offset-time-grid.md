# Slicer offset levels that follow the time grid

Two changes to the slicer_offset bench that leave every input of the searches as it was still moved
the levels it found. Both were runs of all 20 seeds at tt_0p70v_25c with single wires, compared
seed by seed with the bench at 5b665b8 (failure note "Slicer offset bench over its CPU budget").

| Change | Levels moved | Residuals |
|---|---|---|
| the phases start at 30 ps in place of 100 ps, with the ramp changes below | 19 of 80, up to 3 levels, and the common code of 3 seeds | up to 3.27 mV apart |
| the far end drops 150 ps before the last read of the searches in place of 60 ps, and the dip rises in two periods | 15 of 80, each by one level | up to 3.79 mV apart |

## Cause

Before the first clock edge the circuit is static, and the far end's drop reaches the CTLE output
only about 215 ps later, so neither change alters what a slicer sees before its last decision. Both
change the time grid. The later start shifts every time point, and the drop is a corner of a PWL
source, which forces a time point 85 ps before the last level decision. A trial whose flip lies
within a small part of a trim step of the idle level is decided by a small input, so the truncation
error of a different grid can turn it.

## Fix

The bench keeps the phases' start and the drop where they were. With the drop back in its place,
the shorter dip alone moved no code or level, but it moved residuals on the ramp, so it was dropped
as well (failure note "Slicer offset bench over its CPU budget"). A change that moves a time point
before the searches end must be compared seed by seed, because a level may move by one with no
change in the circuit.
