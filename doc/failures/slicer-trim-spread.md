# Slicer trim step and range over corners

The trim has 31 steps each way, so a range of 120 mV with a step of at most 4 mV leaves the step between 3.87 and 4.0 mV. The step of the trim pair follows the ladder, which is a fraction of vdd, and the transconductance ratio of the trim pair to the input pair, which falls at the slow corners because the trim gates sit at a fixed fraction of vdd while the input common mode does not. The step spreads by about 25 percent between tt_0p70v_25c and ss_0p665v_m40c, so no sizing holds both limits at every corner.

Raising the trim gate common mode from 0.55 to 0.60 V reduced the spread only from 0.81 to 0.84. The sizing keeps the range above 120 mV at the slow corners and accepts a step above 4 mV at typical. The trim bench prints both figures at each corner.

With the line at each corner's CTLE output common mode (0.516 to 0.567 V), which the trim gates follow to within 15 mV, the range still spreads from 133.5 mV at ss_0p665v_m40c to 171.1 mV at ff_0p735v_m40c, and the largest step is 5.86 mV at typical. A smaller trim pair meets the step at typical and misses the range at the cold slow corner. The attempts and their figures are listed in the slicer bench README.

The 7-bit trim has a budget of at least ±80 mV at the corner of least gain and a step of at most
2.5 mV at the corner of most, which leaves a gain spread of nearly two to one, so this cause no
longer binds. The slicer bench README gives the figures of the new trim.
