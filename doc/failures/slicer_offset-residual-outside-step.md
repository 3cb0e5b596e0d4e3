# Slicer offset: residuals outside one trim step

The full runs of the slicer_offset bench (seeds 1 to 20, boost code 6, schematic, every corner and
both wire loads, `build/sim/offset-all/`) missed the 10 mV row at two points, both on e0 of seed 4:
10.54 mV at ss_0p665v_m40c with single wires (level 62) and 11.48 mV at ff_0p735v_m40c with doubled
wires (level 59). The other six runs gave 5.01 to 9.05 mV.

The search keeps the highest level whose flip stays at or above the idle level, so each residual
should lie between 0 and one trim step. Over the eight runs the residuals spread from -6.67 to
11.48 mV instead, up to about 6.5 mV beyond that window on either side.

| Corner | Mean step | Residuals, single wires | Beyond the window by more than 2 mV | Residuals, doubled wires | Beyond by more than 2 mV |
|---|---|---|---|---|---|
| tt_0p70v_25c | 4.97 mV | -4.21 to 8.52 mV | 5 of 80 | -3.58 to 7.21 mV | 2 of 80 |
| ss_0p665v_125c | 4.72 mV | -3.31 to 6.72 mV | 4 of 80 | -3.30 to 5.01 mV | 5 of 80 |
| ss_0p665v_m40c | 4.24 mV | -6.10 to 10.54 mV | 5 of 80 | -1.86 to 5.84 mV | 0 of 80 |
| ff_0p735v_m40c | 5.43 mV | -6.67 to 9.05 mV | 14 of 80 | -6.32 to 11.48 mV | 13 of 80 |

Seed 4's e0 kept level 63 with 3.00 mV at ss_0p665v_m40c with doubled wires. With single wires
its flip at level 63 must then have lain about 6 mV above the idle level, and the search still read
that trial as below it and went down to 62.

## Cause

The misses are wrong trial decisions near the top of the trim range, not a hysteresis band on the
ramp and not a shortage of votes. Seed 4 was rerun alone (`SLICER_OFFSET_SEEDS=4`, schematic, boost
code 6) on a copy of the bench that judges each trial by five decisions and reads the flip on a
rising and a falling ramp, and then with e0 held at the neighbouring level for the ramps by a
setting of that copy. Figures are e0's flip less the idle level.

| Run (`build/sim/`) | Corner, wires | e0 level on the ramps | Rising | Falling | Mean | Trial of the next level up |
|---|---|---|---|---|---|---|
| `diag-ss-m40c` | ss_0p665v_m40c, single | 62, searched | 10.54 mV | 11.31 mV | 10.93 mV | 63: 4 ones of 5 |
| `diag-ss-m40c-e0-63` | ss_0p665v_m40c, single | 63, held | 7.70 mV | 7.93 mV | 7.81 mV | |
| `diag-ss-m40c-trial5` | ss_0p665v_m40c, single | 63, others at their last trial levels | 7.52 mV | 7.81 mV | 7.67 mV | |
| `diag-ss-m40c-e0-63` | ss_0p665v_m40c, doubled | 63, searched | 2.98 mV | 2.92 mV | 2.95 mV | 63: 0 ones of 5 |
| `diag-ff-w2` | ff_0p735v_m40c, doubled | 59, searched | 7.17 mV | 11.63 mV | 9.40 mV | 60: 4 ones of 5 |
| `diag-ff-w2-e0-60` | ff_0p735v_m40c, doubled | 60, held | 4.03 mV | 5.27 mV | 4.65 mV | |
| `diag-ff-w2-trial3` | ff_0p735v_m40c, doubled | 60, others at their trial levels of that step | 9.14 mV | 7.46 mV | 8.30 mV | |

At ss_0p665v_m40c the two ramps agree within 0.8 mV at levels 62 and 63, so there is no band to
speak of, and the step from 62 to 63 is 3.1 mV. The trial of level 63 still found four ones in five
decisions at the idle level, where the ramps put its flip 7.8 mV above the line. The waveform shows
e0 at level 63 deciding 0 for six periods 0.2 mV above the idle level, then 1 for four periods from
the moment d1 also turned to 1 at its own last trial (d0 and e1 were at 1 already), and 0 again once
the three had gone back to their chosen levels. On the ramps, with the others at either set of
levels, e0 turned to 1 only 7.5 mV or more above the idle level. A correct decision would have kept
level 63, the end of the range, with 7.8 mV. With doubled wires the same slicer searched to 63 and
read 2.95 mV.

At ff_0p735v_m40c with doubled wires e0 has a band. On the ramps at level 59 it decided a lone 1
followed by runs of 0 from 4.9 to 15.7 mV above the idle level, and the rising and falling flips lie
4.5 mV apart. Level 60 reads 4.65 mV on the ramps, so the step is about 4.7 mV, yet its trial found
four ones in five decisions at the idle level. The other slicers' levels move e0's flip at level 60
by 3.6 mV, and with e0 moved from 59 to 60, d1 at its unchanged level 45 read 6.68 mV in place of
4.40 mV.

A slicer's decisions at a steady idle input thus depend on its own recent decisions and on the
other three slicers, which share the CTLE output, by up to about 8 mV near the ends of the range,
in line with the bands of 5 to 15 mV near levels 0 and 63 in the characterisation's note on the
slicer's history. The exact path (the kickback on the trim gates of the R-2R ladders, or the
neighbours' kickback within the integration window) was not isolated. Five votes in place of three
changed no decision of seed 4 at ss_0p665v_m40c and one (d0 at level 47, three ones of five) at
ff_0p735v_m40c, and the logic's 256 decisions a trial would average over the same dependence, not
remove it.

## Fix

Five decisions a trial and the mean of a rising and a falling ramp were tried on a copy of the
bench (the fourth attempt in the failure note on the slicer offset over mismatch). They measure the
offset as defined, the input at which the decisions are half ones, but they do not correct the
wrong trial decisions above, and each seed simulated 16.4 ns in place of 11.2 ns, about 45 % more
analysis time in the bench that already takes two thirds of the sign-off run. The copy was
therefore not kept. The bench still reads the flip on the rising ramp alone, which at
ff_0p735v_m40c with doubled wires lay up to 2.2 mV from the mean of the two ramps (4.5 mV between
them), so its residuals carry that much of the band. The wrong decisions need one of the
following, none of them built:

- Judge the last trials of each slicer with the other three held at their chosen levels, in the
  logic as well as in the bench, since the logic also searches the four slicers at once.
- Make the trim gates stiffer against the kickback, with a lower ladder impedance (more current)
  or a larger hold capacitor (a longer settling of every trial).
- Widen the trim range, so that no slicer trims near an end. Seed 4's e0 at ss_0p665v_m40c with
  single wires still lies 7.8 mV above the line at level 63.
- A trim step of at most 4 mV, the slicer's pending block budget, narrows the window by up to 1.4 mV.

## With the seven-bit trim and the common code

The seven-bit trim has no hold capacitor behind its gates, the searches run on a trim that settles
within a period, and the common code takes the CTLE's own offset before the slicers are searched, so
only a slicer whose own offset lies beyond the trim's reach ends at an end of its range, and none
did in the runs of the present slicer. The dependence on the slicer's recent decisions is not gone.
On the first form of the seven-bit slicer at tt_0p70v_25c with single wires, seeds 1 to 3, one more
period of waiting before every decision moved levels by up to 4 and residuals by up to 4.4 mV. On
the present slicer the residuals still lie outside one trim step (about 1.5 mV at typical) by up to
about 9 mV, the most on the slicers farthest from level 64 (bench README and failure note on the
offset limit). The slicer_history rows (at most 1 mV) hold the slicer to this.
