# Boost codes 0 to 3 gave almost no peaking

The first stage had 64-fin input pairs and shunts of 2.9 kohm, 1.2 kohm and 355 ohm across a 545 ohm base resistor. Its two stages gave -3.4 dB of DC gain at code 0 and at most 9.1 dB of boost at 8 GHz, because the pair ran at about 9 uA a fin, where its gm over current is low, and the small shunt switches left about 170 ohm of degeneration at code 0.

With 128-fin pairs and stronger shunts (1 kohm, 300 ohm and 100 ohm) the DC gain rose to 7.6 dB, but codes 0 to 3 then gave less than 0.6 dB of boost and codes 4 to 7 gave 2.4, 3.7, 7.5 and 10.9 dB. Parallel shunts make the degeneration a hyperbolic function of the code, so the most significant shunt held it low for every code below 4, and the small capacitor branches put the zero far above 8 GHz at the low codes.

The shunt and capacitor values were then set by a bounded coordinate search on the AC bench at typical (six passes with fixed step factors). The boost now rises monotonically from -0.3 to 14.4 dB at typical. The step from code 3 to code 4 is still 3.6 dB, because binary shunts cannot give equal steps.
