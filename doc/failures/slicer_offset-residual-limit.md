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

Near the ends of the range a slicer's decisions at the idle level also depend on its recent
decisions and on the other three slicers by up to about 8 mV, so a trial can be judged on the
wrong side of the line (failure note "Slicer offset: residuals outside one trim step"). Seed 4's e0
at ss_0p665v_m40c with single wires rejected level 63 on four ones in five, although its flip at 63
lies 7.8 mV above the idle level on the ramps, and kept 62 with 10.9 mV. Level 63 is the end of the
range, so the right decision would still have left 7.8 mV.

## Attempts

Each line is one form of the bench's trim search, run over the same 20 seeds.

| Search | Worst residual |
|---|---|
| trials held 9 to 3 periods, read before the trim ladders settled | 8.60 mV at tt_0p70v_25c, 10.09 mV there with doubled wires |
| trials held until the ladders settle, one decision a trial | 10.25 mV at tt_0p70v_25c, 19.32 mV at ff_0p735v_m40c (one trim at level 63), 6.56 mV at tt_0p70v_25c with doubled wires |
| trials held until the ladders settle, majority of three decisions (the bench) | 8.52, 6.72, 10.54 and 9.05 mV at tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c and ff_0p735v_m40c; 7.21, 5.01, 5.84 and 11.48 mV with doubled wires |
| majority of five decisions, flip taken as the mean of a rising and a falling ramp (a copy of the bench, not kept) | 10.93 mV at ss_0p665v_m40c (seed 4, e0, level 62), 9.12 mV at tt_0p70v_25c, both with single wires, and 9.40 mV at ff_0p735v_m40c with doubled wires (seed 4, e0, level 59); the other five points not run |

The fourth attempt ran a copy of the bench, one `signoff sim` run at each of the three points, into
`build/sim/offset4-ss-m40c/`, `build/sim/offset4-tt/` and `build/sim/offset4-ff-m40c-w2/`, with
2328 s, 2057 s and 2711 s of ngspice analysis. It reads the offset as the input at which the
decisions are half ones from both sides, and it judges a trial by five decisions, closer to the
logic's count. Against the three-decision runs it changed 3, 6 and 7 of 80 levels at
ss_0p665v_m40c, tt_0p70v_25c and ff_0p735v_m40c with doubled wires. At the last the rising and
falling flips lie up to 4.5 mV apart (more than 2 mV for 19 of 80 slicers). It meets the row with doubled wires at
ff_0p735v_m40c, where seed 4's e0 kept the same level 59 and its band is now read from both sides,
and misses it at ss_0p665v_m40c with single wires by the same slicer at the same level, whose
wrong trial at level 63 five decisions did not change. At tt_0p70v_25c the worst is again seed 4's
e0 at level 59, now 9.12 mV (8.52 mV rising, 9.72 mV falling) against 8.52 mV on the rising ramp
alone. The copy was not kept, because it missed the row at ss_0p665v_m40c as well and took about
45 % more analysis time a seed (failure note on residuals outside one trim step).

The notes on the offset search (trim settling and one decision a trial) give the detail of the
first two.

## Fix, not built yet

A finer trim step with a wider range (design review R4 asks for a step of at most 4 mV and a range
of at least 120 mV, and the offset found here asks for more range than that), or a CTLE with less
offset of its own. Trim gates that the kickback moves less, and last trials judged with the other
slicers at their chosen levels (in the logic as well), address the wrong trial decisions. None of
these is a change to the bench.
