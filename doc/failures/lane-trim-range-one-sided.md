# Lane training stopped with a slicer trim out of range

The first lane run on the seven-bit trims (tt_0p70v_25c, doubled wires, seed 1, boost 6) stopped
at `link train`: the logic never reached ready, and STATUS read 0x297, a time-out in offset
calibration with the offset-out-of-range reason set. The characterisation of that run gave these
flips (mV at the slicer input) for the first committed slicer of the seven-bit trim.

| Slicer | Level 0 | Level 64 | Level 127 |
|---|---|---|---|
| d0 | 22.7 | 10.8 | -68.6 |
| d1 | 9.2 | -5.3 | -87.6 |
| e0 | 37.7 | 30.7 | -40.1 |
| e1 | 26.7 | 13.3 | -66.6 |

The common step leaves the CTLE's idle output between the second and third flip at level 64,
about 12 mV, so d1 must move its flip up by about 17 mV. Its trim reaches only 14.5 mV above
level 64, against about 80 mV below it, and the flips at levels 0 to 32 lay within 1 mV of each
other at typical with single wires (`make characterise`), so the lower half of the range is
nearly idle. The trim is one-sided, while the architecture asks for at least 80 mV either way
about the point that the common search leaves (edesel receiver architecture, section Analog
blocks). The lane cannot run until the slicer meets that range, because it runs only on codes
the logic found on the model.

The slicer that replaced it drives both trim gates from complementary seven-bit ladders. In the
lane run at tt_0p70v_25c with doubled wires d1's flip lay at 85.7, -13.3 and -114.7 mV at levels 0,
64 and 127, about 100 mV either way, and the training reached ready with levels 65, 50, 87 and 67
(d0, d1, e0, e1) and common code 58, and with the later common trim with levels 66, 50, 88 and 69
and common code 61.
