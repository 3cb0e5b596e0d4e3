# Characterisation over its CPU budget

The characterisation is meant to take at most 3 CPU minutes a corner, counted as ngspice's analysis
time (`char_cpu_s`). With the earlier decks it took 1015 s at ss_0p665v_125c with doubled wires (36
s pulse, 171 s thresholds, 766 s mux edges, 41 s apertures) and 585 s at tt_0p70v_25c (26, 117, 408
and 34 s, model bench, wire load 1). It now takes 247 s at ss_0p665v_125c with doubled wires, 274
to 348 s at tt_0p70v_25c and 398 s at ff_0p735v_m40c, so the limit is still not met. All figures
are from the schematic with seed 1 and boost code 6. The analysis time of one deck varied by up to
a third between runs on the shared machine (the same pulse deck took 21 to 34 s, the same threshold
deck 72 to 116 s), so differences smaller than that are not significant.

## Earlier attempts

The mux run was most of it. Two phase muxes of 1016 devices each (the cell then had a third flop
a line) ran with their loads for 10.6 ns, 16 codes of 625 ps each, and ngspice evaluates each
BSIM-CMG device in about 10 us an iteration, so the run cost about 70 s a ns at the slow corner.

| Attempt | Figure |
|---|---|
| operating point with both muxes, their loads and the demuxes | 236 s for the operating point alone (source stepping), then 85 s a ns |
| start without an operating point (`uic`) | 80 s a ns |
| KLU in place of the default solver | 64 s a ns, same waveforms |
| trapezoidal rule | 37 s a ns, edges 0.3 ps from gear |
| gear with trtol 20 | 25 s a ns, edges 1.5 to 1.9 ps late, not used |
| codes held 500 ps (8.25 ns) | 344 s at typical, but some codes gave no clean edge |
| codes held 625 ps (10.6 ns), kept then | 456 s at typical, 766 s at the slow corner |

The threshold run finds six codes on four slicers at once. A bisection took 100 s at typical, 53 s
once the retimers were left out, and the ramp search that replaced it (see the note on the
slicer's history) 117 s at reltol 1e-3 and 131 to 169 s at 3e-4, which the flips need. About two
thirds of the slicer's 85 devices are static trim logic, which costs as much to evaluate as the
latch. The aperture run fell from 122 s to 21 s with a replayed clock that sets no breakpoints,
and rose to 42 s with the 1 ps step limit that the aperture needs.

## Attempts with the two-flop mux

Each of these was run at tt_0p70v_25c with wire load 1, through `signoff sim` with
`CHARACTERISE_PARTS` naming the part.

| Attempt | Figure |
|---|---|
| mux codes held four periods and a phase step, edges read where the new line drives alone, trapezoidal rule at 4 ps (8.1 ns) | 273 s; later pulses of a code within 0.2 ps, except where a select change came while the edge crossed the tree (up to 0.64 ps) |
| the same, codes held two periods and a phase step (4.7 ns), kept | 164 s, and 110 to 173 s in the final runs; every edge within 0.22 ps of the four-period run |
| that schedule with gear at 4 ps | 174 s, edges 0.6 to 1.1 ps later than the trapezoidal rule |
| that schedule with the trapezoidal rule at 2 ps | 250 s, edges 1.0 to 1.3 ps earlier than at 4 ps |
| the four slicers of the threshold deck clocked together, gear at 4 ps | 93 s against 117 s, flips within 3 mV (levels 16 to 47) and 9 mV (0 and 63) of the reference below, where the staggered deck came within 2 mV and 7.5 mV |
| that deck with the trapezoidal rule | 67 s, but levels 0 and 63 up to 15 mV too far out |
| reference: trapezoidal rule and gear at 1 ps and reltol 1e-4 | 264 s and 259 s, within 1 mV of each other |
| 1 ps steps from 10 ps before to 30 ps after each decision, forced by pwl corners | 238 s, within 1.75 mV of the reference |
| gear, trtol 1, 4 ps | 185 s, within 1 mV (levels 16 to 47) and 2.3 mV (0 and 63) |
| gear, trtol 1, 8 ps | 146 s, within 1 mV and 2.2 mV |
| trapezoidal rule, trtol 1, 4 ps | 155 s, within 1.5 mV and 4 mV |
| gear, trtol 2, 4 ps, kept | 117 s, and 72 to 116 s in the final runs, within 1.5 mV and 3.5 mV |
| hold of three periods and two 1s to end a search | e1 at level 31 still gave a 1 at the end of the hold and the scan failed, not used |
| pulse deck with the trapezoidal rule, kept | 25 s against 34 s, within 0.3 mV at the unit-interval points |
| aperture bisection in 7 steps (0.47 ps) in place of 9, slicers clocked together, kept | 17 to 26 s against 34 s |

The mux part cannot be held much shorter. A new line is on from the first edge of its
synchroniser clock after the change and the old one is off after the second, so a code needs two
periods before its line drives an output alone, and the next code must wait until that pulse has
been read. The threshold part is set by the accuracy of the flips. At 4 ps with the default trtol
the flips at levels 0 and 63 were off by up to 9 mV with gear, more than the 1 mV that the model
wants, and every setting that came within 1 mV at levels 16 to 47 and 2.5 mV at levels 0 and 63
took 146 s or more for that part alone.

## Final runs

| Corner, wire load | Pulse | Thresholds | Mux edges | Apertures | `char_cpu_s` |
|---|---|---|---|---|---|
| tt_0p70v_25c, 1 | 32.9 s | 115.9 s | 173.3 s | 26.1 s | 348.2 s |
| tt_0p70v_25c, 1, repeated | 21.0 s | 71.7 s | 155.3 s | 26.3 s | 274.3 s |
| ss_0p665v_125c, 2 | 17.3 s | 82.8 s | 125.1 s | 21.5 s | 246.7 s |
| ff_0p735v_m40c, 1 | 35.0 s | 132.8 s | 212.9 s | 17.2 s | 397.9 s |

The 180 s budget is not met at any corner. The best figure is 246.7 s, at ss_0p665v_125c with
doubled wires, and the worst 397.9 s at ff_0p735v_m40c.
