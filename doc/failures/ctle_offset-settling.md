# Common offset trim: settling beyond one clock period at the slow corners

The trim must settle within one clock period (125 ps) after a full-scale code change, judged in the trim bench as the last time the output lies more than half a mean step from its final level. Half a step is about 1.3 mV of a 340 mV swing at the slow corners, 0.4 %, so the output must settle through about 5.5 time constants of its slowest pole within the period. The binary-weighted trim took 1.21 and 1.12 periods to settle after the rise and the fall at ss_0p665v_125c with single wires and 1.27 and 1.23 with doubled wires, and 1.01 and 0.78, and 1.06 and 0.87 at ss_0p665v_m40c.

## Cause

The settling waveform (`offset_settling.txt`) of the binary-weighted trim at ss_0p665v_m40c with doubled wires showed the output within 9.5 mV of its final level 70 ps after the code edge, 3.3 mV at 100 ps and 1.1 mV at 140 ps, a tail that decays with a time constant of 28 to 36 ps. That is the output pole of the second stage: its load is 300 ohm at the slow corners, and the output carried the slicers, the wires, the pair's drains and the drains of the trim's steering switches, 191 fins of them on each output. Narrower switches speed the output, but a push switch that drops more voltage leaves the push less headroom under VDD, which bends the common mode over the codes.

## Fix

The steering pair puts 72 fins of NMOS drain and 68 fins of PMOS drain on each output, and its gates are driven from R-2R ladders of 7.5 and 15 kohm, so no switch adds to the output. With a 20 kohm ladder the pair's gate formed a second pole, and the output took 1.33 periods at ss_0p665v_125c, where 150 ps after the edge its error still decayed with a time constant of about 40 ps. The 7.5 kohm ladder, with its lift of 5.9 kohm, drives each gate from about 3.3 kohm.

| Design | Corner, wires | Settling, rise and fall (periods) |
|---|---|---|
| binary weighted, push switches half the push | ss_0p665v_125c, doubled | 1.27, 1.23 |
| steering pair, 64 fins, 20 kohm ladder | ss_0p665v_125c, single | 1.33, 1.33 |
| steering pair, 64 fins, 10 kohm ladder | ss_0p665v_125c, single | 0.95, 0.95 |
| steering pair, 72 fins, 10 kohm ladder | ss_0p665v_125c, single | 1.05, 1.05 |
| steering pair, 72 fins, 7.5 kohm ladder (the design) | datasheet, section Common offset trim | |

Each row is one `offset_trim` run of the schematic. The design settles within 0.96 periods at every corner and wire load, the slowest at ss_0p665v_125c with doubled wires, and 0.88 periods there with single wires.
