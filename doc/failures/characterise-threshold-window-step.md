# Threshold search stopped on its narrowed window's first test

The threshold deck was changed so that levels 32, 96, 16, 48, 80 and 112 search only the bracket of
the two levels found around them, widened by 6 mV, in 7 to 9 halvings in place of ten. Every search
still began with the line at zero for the period that is not counted. At ss_0p665v_125c with doubled
wires (lane bench, commit 887958d) the scan then stopped at level 16, where e1's last decisions
bracketed its flip to 3.19 mV against the 2 mV the scan accepts, and d1 came out with decisions 1.05
mV apart in the wrong order. At ff_0p735v_m40c with doubled wires the same deck passed, with gaps of
up to 0.88 mV where ten halvings leave 0.51 mV.

A window centred away from zero made the line step by up to 120 mV just before the first counted
test. At the slow corners the slicer's flip leans on its recent inputs (failure note "Slicer flip
that follows its recent inputs"), so the decision after that step did not agree with the later ones
and bounded the bracket. With the full window the first test lies at the centre, zero, and follows
no step. Each search now starts from the operating point with the line at its window's centre, as
the full search always did. The characterise bench at ss_0p665v_125c with doubled wires
(`CHARACTERISE_PARTS=threshold`, commit 773b120) then bracketed every flip of the narrowed levels to
0.5 mV or better.
