# Slicer flip that follows its recent inputs

The specification allows a slicer's flip to move by at most 1 mV between 16 periods of +50 mV and
16 periods of -50 mV at its input. With the 7-bit trim the `slicer_history` bench gives more than
that at every corner it was run at. At ss_0p665v_125c with single wires the flip of d1 at level 64
is +3.38 mV after +50 mV and -5.62 mV after -50 mV, 9.0 mV apart, and d0 at level 64 moves by 2.6
mV. Near the ends of the trim range the flips left their search window of ±6 mV, so they moved by
more than the window allows. The bench README gives every run.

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
restored between decisions, and its next decision leans on the last one. Among the lane
neighbours the change is larger, and largest on d1, whose neighbour e0 decides a quarter period
before it on the same line.

## Not done

Stronger precharge devices were tried on a single slicer only. They load the clock more and were
not taken through the benches of the lane. The neighbour's share was not separated from the
slicer's own.
