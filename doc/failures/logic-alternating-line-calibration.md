# logic: calibration on a line that alternates every bit

Offset calibration counts ones at each slicer and relies on an idle line, rejecting a live line by
the straddle and one-sided checks. A far end that alternates every bit is sampled by each half-rate
slicer at the same phase of the pattern every time, so every slicer sees a constant level (the even
data bits one sign, the odd ones the other). The counts then look exactly like an idle line with an
offset, and calibration passes with the data trims off by the line's swing.

This is not fixed. The unit bench keeps the case
``calibration_reports_a_line_alternating_every_bit`` as a listed miss, and a line that alternates
every second bit is reported as not idle.
