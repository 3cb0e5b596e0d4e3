# Common offset trim: supply current above 0.3 mA

The common offset trim must reach ±160 mV at the CTLE output at the corner of least trim gain, four times the 40 mV standard deviation of the seed means in the slicer offset run at typical (datasheet, section Offset over mismatch). It steers current into the second stage's loads, and a push-pull bit moves the output by twice its current times the load. At ff_0p735v_m40c the loads are 200 ohm, and the trim gain measured there gives about 175 ohm a side with the pair's output resistance, so ±160 mV needs at least 0.46 mA of steered current at that corner, plus the reference branches, whatever the bias. The 0.3 mA of the block budget would give about ±105 mV there.

The reference current follows (VDD - Vgs) / R, so the trim gain follows the ratio of that resistor to the stage's load and changes over corners only with VDD - Vgs. The current, however, also follows 1/R, and it is 1.9 times higher at ff_0p735v_m40c than at ss_0p665v_m40c, the corner of least trim gain. With the range met there, the design adds 0.34 mA to the front end's supply at ss_0p665v_m40c and 0.65 mA at ff_0p735v_m40c. The design meets the range and the common-mode row instead of the current.

## Attempts

Every row is one `offset_trim` run of the schematic at boost code 6 with single wires unless the row says otherwise. The range is that of code 0 and 127 (symmetric within 0.01 mV), and the current is the supply that the trim adds to the front end. The runs of the first row and of the 29 kohm row at ff_0p735v_m40c had the six-pin slicer in the load and stepped the code by separate operating points. The 29 and 26.5 kohm rows timed the settling from the start of the code edge, 10 ps earlier than the later rows.

| Design | Corner | Range | Added supply | Common-mode span | Settling, rise and fall (periods) |
|---|---|---|---|---|---|
| 1-fin push units, 8-fin diodes, 24 kohm | tt_0p70v_25c | ±120.9 mV | 0.316 mA | 3.9 mV | not measured |
| 4-fin diodes, 29 kohm | ss_0p665v_125c | ±156.6 mV | 0.361 mA | 10.8 mV | 1.31, 2.49 |
| as above | ff_0p735v_m40c | ±186.7 mV | 0.605 mA | not run to the end | |
| 3-fin push diode, 1 pF on both bias lines, 26.5 kohm | ss_0p665v_125c | ±171.8 mV | 0.388 mA | 16.9 mV | 1.31, 1.19 |
| as above | ff_0p735v_m40c | ±207.7 mV | 0.658 mA | 19.5 mV | 0.77, 0.63 |
| 2-fin push units, push switches a quarter of the push | ss_0p665v_125c | ±169.7 mV | 0.388 mA | 16.9 mV | 0.98, 0.73 |
| as above | ss_0p665v_m40c | ±162.7 mV | 0.349 mA | 16.3 mV | 0.77, 0.70 |
| as above, 25.5 kohm | ff_0p735v_m40c | ±211.3 mV | 0.679 mA | 21.6 mV | 0.48, 0.45 |
| as above | ss_0p665v_m40c | ±166.4 mV | 0.360 mA | 17.2 mV | 0.77, 0.69 |
| push switches half the push, 25.5 kohm | ff_0p735v_m40c | ±220.3 mV | 0.680 mA | 20.9 mV | 0.68, 0.57 |
| as above, doubled wires | ss_0p665v_125c | ±182.8 mV | 0.401 mA | 20.0 mV | 1.27, 1.27 |
| 2-fin sink units and 8-fin diodes, to lower Vgs and its spread | ff_0p735v_m40c | ±223.4 mV | 0.737 mA | 25.0 mV | 0.48, 0.52 |
| as above | ss_0p665v_m40c | ±176.6 mV | 0.392 mA | 19.8 mV | 0.77, 0.79 |
| push switches half the push, 27 kohm (the design) | datasheet, section Common offset trim | | | | |

The lower Vgs of the wider sinks did not narrow the spread of the trim gain over corners (1.27 between ff_0p735v_m40c and ss_0p665v_m40c before and after), and the larger range it gave at the fast corner bent the common mode further, so it was not kept.

## Proposed fix, not tried

A reference that holds its current against the resistor spread would bring the fast corner down to about 0.5 mA, still above the budget. Meeting 0.3 mA at every corner needs a range that follows the CTLE's own offset at its output over corners, which is smaller where the stage's loads are smaller, in place of a fixed ±160 mV. That is a change of the block budget and is left to the architecture.
