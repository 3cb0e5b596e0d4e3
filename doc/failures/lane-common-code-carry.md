# Lane residual offsets of one sign from the common code's carry

A trial lane run at tt_0p70v_25c with single wires (seed 1, boost 6, an intermediate slicer with
complementary ladders) trained to common code 62 and levels 65, 49, 85 and 66, and every slicer's
residual offset came out of one sign: -8.6, -9.6, -6.5 and -7.4 mV (d0, d1, e0, e1), within the
10 mV row by 0.4 mV. A spread of one sign points at the common part, the CTLE's idle level, and
not at the slicers.

The characterisation then listed the idle level at codes 0, 32, 64, 96 and 127 only, and the model
put code 62 at 13.2 mV, interpolated between codes 32 and 64. The residual run measured 19.8 mV.
Operating points of the same deck at more codes showed why.

| Code | 48 | 56 | 60 | 62 | 63 | 64 | 65 | 66 |
|---|---|---|---|---|---|---|---|---|
| idle level (mV) | -8.1 | 7.4 | 15.8 | 19.8 | 21.9 | 16.7 | 18.8 | 20.7 |

The trim is binary weighted, and with the mismatch of seed 1 its most significant bit is 5.2 mV
short of the other six together, so the level falls from code 63 to 64. The model takes only
levels that rise with the code and interpolates linearly, so it cannot follow such a carry.

Fix: the characterisation lists codes 0, 32, 48, 56, 64, 72, 80, 96 and 127, closer about 64 where
calibration ends, and none just below 64. With them the training ended at code 58, and the lane's
residual offsets at tt_0p70v_25c with doubled wires were -3.6, -0.6, -3.0 and -2.2 mV. The common
trim that followed, with about 3 mV a code, ended at code 61, where the residual run found the
idle output at 12.0 mV and the model, interpolating between codes 56 and 64, at 8.3 mV. The
residual offsets were then -6.4, -2.2, -4.1 and -5.1 mV with doubled wires, within the 10 mV row
but above the 5 mV that the project aims at. A calibration that ends at 57 to 63 still meets the
bend below the carry. The cure belongs to the common trim, whose carry must stay monotonic under
the mismatch that the lane carries, or to a model that takes the level of each bit.

## The lane on the worst seed of the offset run

The lane was run once outside the sign-off run on mismatch seed 17 at ss_0p665v_m40c with single
wires (`make lane-seed SEED=17 CORNER=ss_0p665v_m40c WSCALE=1`), the worst seed of the offset
runs made while the bench was designed. The logic trained on the model to common code 47 and levels
65, 84, 61 and 70 (d0, d1, e0, e1), and the transistor lane on those codes carried 128 PRBS-7 bits
without an error or an edge error, with an eye of 400.2 mV and 0.853 UI at the CTLE output and the
model within 5.9 % on eye height and 15.0 % on sampling margin. The residual check failed: d1's
decisions never reached 1 on the ramp, so its flip lay beyond the ramp's reach at the CTLE output.

Seed 17's characterisation shows the cause. The idle output rose by 67.4 mV from code 32 to 48,
15.7 mV from 48 to 56, 4.9 mV from 56 to 64 and 52.6 mV from 72 to 80, so the binary-weighted legs
err by several steps under the lane's mismatch, and code 47 lies just below the carry of bit 4,
which the model interpolates between codes 32 and 48. The common code the logic found on the model
is therefore off on transistors by an amount that the slicer trims, found on the same model, do
not cancel. The offset bench, which calibrates on the transistors themselves, does not meet this.

The common trim is now a steering pair whose gates hang on complementary R-2R ladders, so its steps
are set by resistors and mismatch only shifts its offset (failure note "Common offset trim that
jumps at a carry under mismatch"). The model's interpolation between characterised codes then holds
for every code. The lane has not been run again on seed 17.
