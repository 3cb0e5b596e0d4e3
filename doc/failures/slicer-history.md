# Slicer flip that follows its recent inputs

The specification allows a slicer's flip to move by at most 1 mV between 16 periods of +50 mV and
16 periods of -50 mV at its input. With the 7-bit trim the `slicer_history` bench gives more than
that in every run but one, and the slow corners miss it most. At typical the largest change is
2.44 mV with single wires and 3.56 mV with doubled wires, and at ss_0p665v_m40c with doubled wires
8.25 mV (d0 at level 4). At ss_0p665v_125c with single wires the flip of d1 at level 64 is +3.38 mV
after +50 mV and -5.62 mV after -50 mV, 9.0 mV apart, and the flips near the ends of the trim range
left their search window of ±6 mV. Only ff_0p735v_m40c with doubled wires meets the limit (0.75
mV). The bench README gives every run.

## Cause, as far as it was traced

The trim gates are not the cause. On a single slicer with the bench stimulus of the slicer benches
(single-slicer test deck, tt_0p70v_25c, single wires, first flip found in 11 halvings and the
flips after the two histories in a window of ±4 mV, 7 halvings), the flips after the two
histories differed by:

| Variant | Level 0 | Level 64 | Level 127 |
|---|---|---|---|
| one ladder on the p gate, 24 kohm, no hold capacitor | 0.63 mV | 0.63 mV | 1.00 mV |
| the same with a tenfold stiffer gate (2.4 kohm) | 0.75 mV | 0.87 mV | 1.19 mV |
| the same without the retime_ff on q | | 0.87 mV | 1.19 mV |
| complementary ladders, 8-fin pair | 1.06 mV | 0.69 mV | 1.06 mV |
| complementary ladders with 6-fin precharge devices on the integration nodes | 0.63 mV | | |

A tenfold stiffer gate and the next stage change nothing, while stronger precharge devices on the
integration nodes cut the change at level 0 from 1.06 to 0.63 mV. The latch is therefore not fully
restored between decisions, and its next decision leans on the last ones.

Among the lane neighbours the change is larger. The neighbour that samples a quarter period
before a measured slicer decides on the history's sign and kicks the line just before the
measured sample. With the line held at +50 mV for the last sample of each neighbour before the
test, after either history, the largest change at typical with single wires was still 1.69 mV
(d1 at levels 123 and 64, against 2.44 mV in the bench), on a copy of the bench that was not kept.
Most of the change is therefore the slicers' own.

## Not done

On a copy of the project, not kept, the integration nodes' precharge devices were raised from 3
to 6 fins and the history bench rerun with single wires. At typical the largest change grew from
2.44 to 4.88 mV (d1 at level 123), while d0 at levels 4 and 64 improved to 0.38 and 0.19 mV and d1
at level 64 stayed at 2.06 mV. At ss_0p665v_125c three flips still left their window. Stronger
precharge alone is therefore not the fix, and no other change to the latch was tried.
