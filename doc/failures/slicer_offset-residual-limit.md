# Slicer offset over mismatch above 10 mV at two corners

The slicer_offset bench (20 seeds, `delvtrand` of 10 mV sigma on every device of the front end and
the four slicers, boost code 6, schematic) leaves a worst residual of 10.543 mV at ss_0p665v_m40c
with single wires and 11.482 mV at ff_0p735v_m40c with doubled wires, against the specification's
10 mV. Both come from seed 4, whose worst slicer was trimmed to level 62 and level 59 of the range
0 to 63. The other six corner and wire-load points lie between 5.01 and 9.05 mV. One trim sat at an
end of the range at ss_0p665v_m40c with doubled wires.

## Cause

The calibration sees about 44 mV sigma of offset, most of it the CTLE's own offset, which is
common to the four slicers and which the design review's estimate of 26 mV left out. The worst
seeds therefore trim within a few levels of an end of the range, where the trim is at its least
linear and its step is near the largest step of 5.86 mV that the slicer trim bench measured. The
residual adds a band of a few mV over which the slicer's decisions are mixed near its flip, so a
step above the plan's 4 mV leaves little room under 10 mV.

## Attempts

Each line is one form of the bench's trim search, run over the same 20 seeds.

| Search | Worst residual |
|---|---|
| trials held 9 to 3 periods, read before the trim ladders settled | 8.60 mV at tt_0p70v_25c, 10.09 mV there with doubled wires |
| trials held until the ladders settle, one decision a trial | 10.25 mV at tt_0p70v_25c, 19.32 mV at ff_0p735v_m40c (one trim at level 63), 6.56 mV at tt_0p70v_25c with doubled wires |
| trials held until the ladders settle, majority of three decisions (the bench) | 8.52, 6.72, 10.54 and 9.05 mV at tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c and ff_0p735v_m40c; 7.21, 5.01, 5.84 and 11.48 mV with doubled wires |

The notes on the offset search (trim settling and one decision a trial) give the detail of the
first two.

## Fix, not built yet

A finer trim step with a wider range (design review R4 asks for a step of at most 4 mV and a range
of at least 120 mV, and the offset found here asks for more range than that), or a CTLE with less
offset of its own. The logic judges each trial by 256 decisions against the bench's three, which
would narrow the band, and has not been tried in the bench.
