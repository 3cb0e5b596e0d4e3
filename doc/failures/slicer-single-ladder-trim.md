# Slicer trim on one ladder: lopsided transfer

The first 7-bit trim drove only the p trim gate from an R-2R ladder whose legs hang on the code
pins, and held the n gate at the p gate's level-64 voltage with a divider of equal resistance. It
needs no device besides the trim pair. The p gate then swings alone about the n gate, and at the
low levels it falls toward the trim device's threshold while at the high levels it rises well above
it, so the trim gains less below level 64 than above it.

With a 12-fin trim pair and the gates at 0.45 to 0.65 V, the flip moved by +23 mV at level 0 and
-52 mV at level 127 at tt_0p70v_25c, and by +53 and -88 mV with the gates made ten times stiffer
(single-slicer test deck, single wires). A gain that gives 80 mV at the low end at the weakest
corner gives a step near 3 mV at the high end at the fastest, against at most 2.5 mV.

The trim now drives both gates in opposite directions from two ladders, the n ladder from
inverters on the code pins, so the gates move apart about one common mode and the transfer is
symmetric (±68.5 mV at tt_0p70v_25c and ±64 mV at ss_0p665v_m40c with an 8-fin pair, before the clock
lift was added).
