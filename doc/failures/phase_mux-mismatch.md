# phase_mux: mismatch run of the lane's cell beyond 3 ps

The lane holds its data-to-edge spacing error and its even/odd skew within 3 ps at the code it
trains to, with seed 1. The mismatch run of both muxes as the lane places them (phase mux bench
README, section Mismatch run) reads both figures at every code over seeds 1 to 20, so that the
rows hold at whatever code another part trains to.

`make phase-mux-seeds CORNER=ss_0p665v_125c WSCALE=2.0` at commit b89352c, on the schematic of
the 876-device `phase_mux16`, gave a worst spacing error of 3.024 ps (seed 19) and a worst
even/odd skew of 4.227 ps (seed 11). Four seeds went beyond 3 ps in one figure: seed 1 (skew
3.404 ps), 11 (skew 4.227 ps), 19 (spacing 3.024 ps) and 20 (skew 3.068 ps). The other sixteen
seeds stayed within 2.985 ps. The run took 1625 s of analysis for the 20 seeds.

## Cause

The misses come from the mismatch of the two trees of one mux. Without mismatch the same cell
gives a quarter-period error of 0.73 ps at this corner in the stepping bench, and seed 1 left
3.40 ps of odd skew over the codes in the lane's own characterisation, where the lane trained to
data code 2 with a skew of 1.95 ps. Three of the four misses are in the skew, which compares the
two outputs of the data mux.

Part of each figure is also the reading. On this cell a new line is alone for one pulse before
the next line comes on, so the output that takes a step first is read at its first new pulse at
14 codes of each mux, while the other output still runs the old phase. At the last code of each
mux, where a later pulse exists, the later pulse came 0.50 to 0.75 ps after the first in every
seed, so the first pulses at the other codes can carry a move of that size. The worst figures
over the seeds did not change with the reading.

## Status

No change to the cell was made for this run. The trees are already three times the width that the
step needs (failure note "Lane: even/odd skew set by the data mux's mismatch at the slow hot
corner"). A hold of three periods and a phase step a code in the characterisation's mux deck
should give every code a pulse after both outputs have stepped, at the cost of a longer deck, and
was not tried. ss_0p665v_m40c, tt_0p70v_25c and ff_0p735v_m40c were not run. The miss stays on the pending list as
`phase_mux_mismatch`.
