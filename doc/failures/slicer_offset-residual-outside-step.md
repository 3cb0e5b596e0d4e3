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

Not established. A residual outside the window means that the majority of three decisions at the
idle level and the flip read on the rising ramp disagree about the side of the idle level on which
the flip lies. The band in which a slicer's decisions are mixed near its flip, which leans on its
recent decisions and the kickback on the trim gates (failure note "Offset search judged a trial by
one decision"), is the likely source. Three decisions were enough for the band of a few mV seen at
typical during design, and these runs show it reaching about 6 mV, most often at ff_0p735v_m40c.
This was not checked on the waveforms.

The logic's calibration counts 256 decisions a trial, so the bench does not show whether the
logic's own trims on these seeds would meet the row.

## Fix, proposed and not tried

- Judge each trial by five or seven decisions, which holds each trial two or four periods longer.
- Read the residual on a falling ramp as well as the rising one, and take the midpoint, so the
  slicer's history shifts both readings alike.
- A trim step of at most 4 mV, the slicer's pending block budget, narrows the window by up to 1.4 mV.
