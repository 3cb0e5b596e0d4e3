# Common offset trim: settling beyond one clock period at the slow corners

The trim must settle within one clock period (125 ps) after a full-scale code change, judged in the trim bench as the last time the output lies more than half a mean step from its final level. Half a step is about 1.3 mV of a 336 mV swing at the slow corners, 0.4 %, so the output must settle through about 5.5 time constants of its slowest pole within the period. The design (27 kohm reference, push switches half the push) takes 1.21 and 1.12 periods to settle after the rise and the fall at ss_0p665v_125c with single wires and 1.27 and 1.23 with doubled wires, and 1.01 and 0.78, and 1.06 and 0.87 at ss_0p665v_m40c. It settles within 0.56 to 0.93 periods at tt_0p70v_25c and ff_0p735v_m40c. Every figure is from the `offset_trim` bench, one run a corner and wire load.

## Cause

The settling waveform (`offset_settling.txt`) at ss_0p665v_m40c with doubled wires shows the output within 9.5 mV of its final level 70 ps after the code edge, 3.3 mV at 100 ps and 1.1 mV at 140 ps, a tail that decays with a time constant of 28 to 36 ps. That is the output pole of the second stage: its load is 300 ohm at the slow corners, and the output carries the slicers, the wires, the pair's drains and the drains of the trim's steering switches. The trim adds 191 fins of switch drain to each output. Narrower switches speed the output, but a push switch that drops more voltage leaves the push less headroom under VDD, which bends the common mode over the codes.

## Attempts

Each row is one `offset_trim` run of the schematic. The figures of every design are in the failure note on the trim's current.

| Design | Corner, wires | Settling, rise and fall (periods) | Common-mode span |
|---|---|---|---|
| no bias decoupling, 1-fin push units | ss_0p665v_125c, single | 1.31, 2.49 (from the start of the code edge) | 10.8 mV |
| 1 pF on each bias line | ss_0p665v_125c, single | 1.31, 1.19 (from the start of the code edge) | 16.9 mV |
| push switches a quarter of the 2-fin push | ss_0p665v_125c, single | 0.98, 0.73 | 16.9 mV |
| as above at 25.5 kohm | ff_0p735v_m40c, single | 0.48, 0.45 | 21.6 mV, above 20 mV |
| push switches half the push (the design at 25.5 kohm) | ss_0p665v_125c, doubled | 1.27, 1.27 | 20.0 mV |

The quarter-width switches settled within the period at ss_0p665v_125c with single wires, but bent the common mode by 21.6 mV at the fast corner, so the design keeps the half-width switches, which meet the range and the common-mode budget and miss the settling.

## Proposed fix, not tried

The calibration's largest trial moves the code by 64, half the full scale, so a trial may need less than the full-scale figure; the bench does not measure it. A trim that steers its current through cascoded switches onto the outputs would show less drain capacitance, but needs headroom that the outputs do not leave under 0.665 V.
