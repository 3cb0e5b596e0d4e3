# Common offset trim: supply current above 0.3 mA

The common offset trim must reach ±160 mV at the CTLE output at the corner of least trim gain, four times the 40 mV standard deviation of the seed means in the slicer offset run at typical (datasheet, section Offset over mismatch), with a step of at most 6 mV at the corner of most gain. The trim steers one tail current between the second stage's loads, and a pair that carries I moves the differential output by at most I R on a load R. The loads are 300 ohm at the slow corners and 200 ohm at the fast corner, and the pair's transfer compresses towards both ends so that the middle step stays small, so ±160 mV at ss_0p665v_125c takes about 0.9 mA of tail current there. The two pushes that return half of it to the outputs come from VDD, so the tail current is also the current that the trim adds to the supply, with about 0.1 mA more for the reference, the replica and the ladders' lifts.

The tail follows (VDD - Vgs) / R, so the trim gain follows the ratio of that resistor to the stage's load and changes over corners only with VDD - Vgs. The current, however, also follows 1/R, and it is about 1.9 times higher at ff_0p735v_m40c than at the slow corners. The design adds 1.04 mA to the front end's supply at both slow corners and 1.97 mA at ff_0p735v_m40c (datasheet, section Common offset trim). The design meets the range, the step, the monotonicity under mismatch and the common-mode span instead of the current.

The binary-weighted trim before it drew 0.344 to 0.648 mA, because a push-pull bit moves the output by twice its current times the load. A complementary pair, with a PMOS pair on its own tail in place of the two pushes, would have the same advantage. It was not built, because a full-scale code raises the rising output to within about 90 mV of VDD at the slow corners, which leaves no room for a PMOS tail and a PMOS pair in series above it.

## Attempts

Every row is one `offset_trim` run of the schematic at boost code 6 with single wires, on the steering pair with PMOS pushes, with a 4-fin reference diode and pushes of half the tail's fin count unless the row says otherwise. The rows marked DC ran a copy of the bench without its transient. The added supply is the most over the codes.

| Design | Corner | Range | Largest step | Added supply | Common-mode span | Settling (periods) |
|---|---|---|---|---|---|---|
| 48-fin pair and pushes, 96-fin tail, 100 ohm degeneration, 20 kohm ladder, gate swing 0.27 of the ladder's range, 10 kohm reference | ss_0p665v_m40c | ±97.2 mV | 1.72 mV | 0.571 mA | 3.4 mV | DC |
| as above, 50 ohm degeneration, swing 0.36, 7.5 kohm | ss_0p665v_m40c | ±137.6 mV | 2.71 mV | 0.687 mA | 8.4 mV | DC |
| 64-fin pair and pushes, 128-fin tail, swing 0.40, 8.2 kohm | ss_0p665v_m40c | ±171.1 mV | 3.58 mV | 0.833 mA | 14.1 mV | DC |
| as above | ss_0p665v_125c | ±146.4 mV | 2.79 mV | 0.841 mA | 8.8 mV | 1.33, 1.33 |
| as above | ff_0p735v_m40c | ±212.0 mV | 4.29 mV | 1.589 mA | 13.3 mV | 0.91, 0.91 |
| 10 kohm ladder, swing 0.46, 30 ohm degeneration, 7.5 kohm | ss_0p665v_125c | ±169.0 mV | 3.70 mV | 0.927 mA | 12.2 mV | 0.95, 0.95 |
| as above | ff_0p735v_m40c | ±235.6 mV | 5.65 mV | 1.758 mA | 17.8 mV | 0.53, 0.53 |
| 60 ohm degeneration, swing 0.48 | ss_0p665v_125c | ±160.0 mV | 3.25 mV | 0.900 mA | 11.3 mV | 0.95, 0.95 |
| as above | ff_0p735v_m40c | ±225.2 mV | 4.85 mV | 1.710 mA | 16.6 mV | 0.56, 0.57 |
| pushes 68 fins, 6 % above half the tail, 6.9 kohm | ss_0p665v_125c | ±158.0 mV | 3.16 mV | 0.930 mA | 11.8 mV | 0.94, 0.94 |
| 72-fin pair, 144-fin tail, 60-fin pushes, 7.5 kohm | ss_0p665v_125c | ±179.5 mV | 3.67 mV | 0.980 mA | 11.5 mV | 1.05, 1.05 |
| as above | ff_0p735v_m40c | ±252.3 mV | 5.46 mV | 1.861 mA | 15.3 mV | 0.66, 0.66 |
| 68-fin pushes, 7.5 kohm ladder | ss_0p665v_125c | ±173.5 mV | 3.52 mV | 1.004 mA | 12.3 mV | 0.90, 0.90 |
| as above | ss_0p665v_m40c | ±200.5 mV | 4.41 mV | 1.010 mA | 20.4 mV, above 20 mV | 0.74, 0.74 |
| as above | ff_0p735v_m40c | ±244.4 mV | 5.23 mV | 1.904 mA | 17.9 mV | 0.52, 0.53 |
| swing 0.40 | ss_0p665v_125c | ±157.2 mV | 3.02 mV | 1.041 mA | 8.0 mV | 0.87, 0.87 |
| as above | ss_0p665v_m40c | ±191.8 mV | 3.81 mV | 1.030 mA | 14.2 mV | 0.74, 0.74 |
| swing 0.44, 7.2 kohm (the design) | datasheet, section Common offset trim | | | | | |

A wider swing steers the pair further and widens the range at ss_0p665v_125c, but the common-source node then follows the higher gate further, the tail's drain voltage grows towards the ends of the range, and the common mode bends down there, most at ss_0p665v_m40c. Stronger pushes raise the common mode towards the stage's own and leave the rising output's push less headroom, which cost range at ss_0p665v_125c.

## Bound on the current of any trim at the outputs

A trim that moves the second stage's differential output by V on loads of R must move a
differential current of V / R through them, whatever its structure: a steering pair moves at most
its tail current, and a push-pull cell moves the sum of what it sources and sinks, which is again
what it draws. The CTLE's own offset at its output has a standard deviation of 21.5 mV at
ss_0p665v_125c and 36.2 mV at ff_0p735v_m40c over seeds 1 to 20 (datasheet, section Offset over
mismatch), so a range of four of them needs at least 86 mV / 300 ohm = 0.29 mA at
ss_0p665v_125c and 145 mV / 200 ohm = 0.72 mA at ff_0p735v_m40c with an ideal pair that steers its
whole tail, before any compression towards the ends of the range. The whole front end's DC gain at
boost code 0 is 4.0 dB at ss_0p665v_125c without a trim (1.3 dB with it, failure note "Front end:
the common offset trim lowers the gain and the linear output"), about 1.3 a stage, so a trim ahead
of the second stage or of the first would save at most that factor and would then depend on the
boost code. With the loads and the DC gain the front end has, 0.3 mA at every corner is out of reach
for any trim that works on the CTLE's signal path; the design draws 1.04 mA at the slow corners and
1.97 mA at ff_0p735v_m40c, for a range of 6.4 to 7.8 standard deviations of each corner's own
offset. A range cut to about 4.6 standard deviations at the corner where the ratio is least
(ss_0p665v_m40c) would lower the tail, the pushes and the current by about 0.72. This was worked
out from the bench figures above and not built or run.

## Proposed fix, not tried

A reference that holds its current against the resistor spread would bring the fast corner down to about 1.3 mA, still far above the budget. Meeting 0.3 mA at every corner needs either a range that follows the CTLE's own offset at its output over corners, or a trim that needs no PMOS device under the outputs, such as one on the second stage's source nodes, which changes the cell's pins. Both are changes of the block budget or of the shared interfaces and are left to the architecture.
