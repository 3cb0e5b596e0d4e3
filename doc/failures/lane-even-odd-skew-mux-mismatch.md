# Lane: even/odd skew set by the data mux's mismatch at the slow hot corner

The lane at ss_0p665v_125c with doubled wires (seed 1, schematic) gave an even/odd skew of
-3.31 ps against the 3 ps row, at data code 15. On the earlier slicer the training ended at code
14 at that corner (-0.40 ps), and with the rebuilt slicer it ends at code 15.
The characterisation's mux run of the same lane, which steps both muxes through every code with
the same mismatch, gave -3.21 ps at code 15, and over the 16 codes the data mux's skew ranged from
-3.21 to 5.93 ps (code 6) and the edge mux's from -0.89 to 2.29 ps. The skew is a property of
the data mux's mismatch at every code, and the row saw it only at the trained one.

The same mux deck was rerun with the mismatch kept on some devices only. Without mismatch the
skew is -0.05 ps at every code. With mismatch on the two trees of the data mux alone it came
within 0.8 ps of the full run at every code, so the line cells, the slicers' clock inputs and
the clock buffer add little. At code 15 the first two levels of the trees (nand2 pairs, nor2)
gave -2.07 ps, the last two (nand2 of quads, final nor2) -1.96 ps in groups of four codes, and the
three output inverters +0.82 ps at every code. A run without mismatch showed why: at that corner
the trees' nodes switch in 12 to 18 ps (20 to 80 %) and each stage takes 12 to 17 ps, 107 ps
from the phase to clkp, where the 0.36 fF of local wire on each node is a large part of the load.
A 10 mV shift of one device then moves an edge by up to 1 ps.

## Fix

Every device of the trees and of the first-level gates is three times as wide, the output
inverters 1.5 times, and a cross-coupled pair of inverters on clkp and clkn ties each rising edge
to the other output's falling edge. The mux is about 27 ps faster at that corner. The attempts,
each in the mux deck of the characterisation of the failing lane run (ss_0p665v_125c, doubled
wires, seed 1), gave these skews.

| Change | Data mux, code 15 (ps) | Data mux, worst code (ps) | Edge mux, range (ps) |
|---|---|---|---|
| none | -3.21 | 5.93 | -0.89 to 2.29 |
| single devices of the rising path twice as wide | no figure, the outputs lost pulses | | |
| pair of 6 and 4 fins alone | -2.73 | 5.33 | -0.47 to 2.49 |
| pair of 12 and 8 fins alone | -2.42 | 5.03 | -0.31 to 2.71 |
| trees twice as wide | -2.14 | 4.75 | -0.50 to 1.89 |
| trees three times as wide | -1.76 | 4.03 | -0.06 to 2.01 |
| the same, output inverters 1.5 times | -1.76 | 4.24 | -0.56 to 1.62 |
| trees three times, pair of 12 and 8 fins | -1.24 | 3.56 | 0.20 to 2.16 |
| trees three times, pair of 24 and 16 fins | -0.91 | 3.12 | 0.35 to 2.27 |
| trees four times, pair of 12 and 8 fins | -0.81 | 3.60 | 0.19 to 1.91 |
| trees three times, outputs 1.5 times, pair of 16 and 12 fins | -1.38 | 3.55 | -0.04 to 1.85 |
| trees three times, outputs 1.5 times, pair of 24 and 16 fins (kept) | -1.20 | 3.40 | -0.01 to 1.90 |

The kept design has 15 ps output edges, against 18.5 ps before and 22 ps with the pair on the
slower outputs. The pair's own mismatch adds to the skew, so a stronger pair gains little.

With the kept design the lane at ss_0p665v_125c with doubled wires trained to data code 2 and
edge code 6, because the faster mux moves the data clock earlier, and gave an even/odd skew of
1.945 ps and a spacing error of -0.937 ps, with no error in 128 bits and no edge error in 64. The
phase-mux bench without mismatch gave a largest step of 9.37 ps there (8.41 ps before), 7.85 ps
with single wires, 9.19 and 7.83 ps at ss_0p665v_m40c with doubled and single wires, 7.84 ps at
tt_0p70v_25c and 7.82 ps at ff_0p735v_m40c with either, no short pulse, a worst duty cycle of
51.57 % and 0.63 to 0.89 mA a mux. With doubled wires at ss_0p665v_125c, three of the down steps
left the first settled clkp edge 1.6 ps later than the same code on the way up, with clkn 1.6 ps
nearer to it than in the other windows. The pair couples the two outputs, so a transient of one
now reaches the other, and that is the likely cause of the larger step. The step was not
separated further.

The mux deck reads each code at the first pulse of its line alone, right after a select change.
With the pair, a transient of the other output moves that edge, so the deck's skew at the trained
code came 0.3 to 1.5 ps from the lane's, whose codes are held, in the lane runs at every corner
with the kept design (tt_0p70v_25c single wires: -1.12 ps in the lane, 0.40 ps in the deck). The
attempts with the pair in the table carry that error. In the failing run, before the change, the
two agreed within 0.1 ps.

## What remains

In the mux deck the skew still reaches 3.40 ps at code 6 at that corner, so the lane row may hold
only while the training ends away from it. The lane's held codes were not swept. Each instance
carries 10 mV whatever its width, so wider devices help only as far as they shorten the edges. A skew trim on one output, set during training, or a
multiphase loop that drives the muxes with sharper phases would cover every code.
