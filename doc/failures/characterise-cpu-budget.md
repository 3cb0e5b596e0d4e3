# Characterisation over its CPU budget

The characterisation is meant to take at most 3 CPU minutes a corner, counted as ngspice's analysis
time (`char_cpu_s`). With the earlier decks it took 1015 s at ss_0p665v_125c with doubled wires (36
s pulse, 171 s thresholds, 766 s mux edges, 41 s apertures) and 585 s at tt_0p70v_25c (26, 117, 408
and 34 s, model bench, wire load 1). It then took 247 s at ss_0p665v_125c with doubled wires, 274
to 348 s at tt_0p70v_25c and 398 s at ff_0p735v_m40c, and in the latest runs, with the
quarter-amplitude pulse pair and on a more heavily loaded machine, 229 s, 263 to 437 s and 509 s,
so the limit was not met. All figures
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

## Attempts on step limits, operating points and the search

These were run at tt_0p70v_25c with single wires through the lane or the characterise bench, one
change at a time against a run of the decks as they stood, and are compared by Newton iterations.
On the loaded machine the analysis time of one deck varied by up to half between runs (the mux
deck took the same 6421 iterations in 207.9 s in one run and 164.9 s in another). The threshold
deck's count also varies by about a tenth with its search path alone. A change of 0.01 mV in the
CTLE common mode from the pulse run took it from 26806 to 29388 iterations (127 and 128 periods)
and moved single flips by one fine step (1 or 2 mV).

| Attempt | Figure |
|---|---|
| pulse deck at 5 ps in place of 4 ps | 7880 in place of 8932 iterations, within 0.11 mV at the unit-interval points and 1.7 mV on the steepest edge, but 9866 in place of 9534 at ff_0p735v_m40c with doubled wires; not kept |
| mux deck at the lane's 5 ps in place of 4 ps, kept outside ff_0p735v_m40c | 5665 in place of 6421 iterations, every edge 0.79 to 1.03 ps later; at ff_0p735v_m40c with doubled wires it stopped at 1.20 ns with a time step too small after 63 s of analysis, so that corner stays at 4 ps |
| threshold deck at 8 ps, trtol 2 | 28369 in place of 26806 iterations and 1778 in place of 1149 rejected time points; flips within 0.5 mV (levels 16 to 47) and 1.5 mV (0 and 63); not kept |
| each threshold search from `uic` in place of its operating point | the six operating points took 2567 of the 26806 iterations, but without them three slicers did not finish the search at level 16 in 40 periods and the scan failed; not kept |
| hold of four periods in place of five | 122 in place of 128 periods and 24706 in place of 29388 iterations on the same pulse run, flips within 1.0 mV (levels 16 to 47) and 1.5 mV (0 and 63); not kept, because the 5 % fewer periods lie within the path's own spread and a shorter hold already failed a scan |
| levels 16 and 47 left out of the threshold deck | not run. Their two searches take 42 of the 127 periods. Interpolated linearly between levels 0 and 31 or 32 and 63, as the model does, the typical flips at those levels come out 0.5 to 2.1 mV from the characterised ones. The model would lose that much at the middle of each half of the trim, more than the 1.5 mV integration uncertainty of those levels, so both stay |

One deck for several parts was not tried. The pulse deck clocks the slicers straight from the
bench phases of code 0, the mux deck steps its codes under them, and the threshold and aperture
decks drive each slicer from a line of its own at reltol 3e-4 with limits of 4 and 1 ps, so a
shared transient would run every part at the strictest of these settings.

## Final runs

| Corner, wire load | Pulse | Thresholds | Mux edges | Apertures | `char_cpu_s` |
|---|---|---|---|---|---|
| tt_0p70v_25c, 1 | 32.9 s | 115.9 s | 173.3 s | 26.1 s | 348.2 s |
| tt_0p70v_25c, 1, repeated | 21.0 s | 71.7 s | 155.3 s | 26.3 s | 274.3 s |
| ss_0p665v_125c, 2 | 17.3 s | 82.8 s | 125.1 s | 21.5 s | 246.7 s |
| ff_0p735v_m40c, 1 | 35.0 s | 132.8 s | 212.9 s | 17.2 s | 397.9 s |

These runs predate the quarter-amplitude pulse pair of the compression fit. The lane bench runs
below came after it, on a machine loaded with up to a dozen other simulations. The first two have
the mux deck at 4 ps, the last two at 5 ps, and the iterations of each part are given after its
time.

| Corner, wire load | Pulse | Thresholds | Mux edges | Apertures | `char_cpu_s` |
|---|---|---|---|---|---|
| tt_0p70v_25c, 1 | 54.3 s, 8932 | 144.1 s, 26806 | 207.9 s, 6421 | 30.5 s, 6579 | 436.8 s |
| ff_0p735v_m40c, 1 | 56.3 s | 161.2 s | 260.2 s | 31.3 s | 509.0 s |
| tt_0p70v_25c, 1 | 32.8 s, 8932 | 84.0 s, 26806 | 126.4 s, 5665 | 19.5 s, 6604 | 262.7 s |
| ss_0p665v_125c, 2 | 23.5 s, 8193 | 86.3 s, 29289 | 100.1 s, 4623 | 18.9 s, 6484 | 228.8 s |

The two typical runs differ by 174 s, but their decks differ only by the mux deck's 756 fewer
iterations, so nearly all of the difference is the machine's load. A run of ff_0p735v_m40c with
doubled wires, with the pulse deck at 5 ps and the mux deck's stopped attempt at 5 ps, took 427.6
s (46.8, 143.2, 63.4 + 150.0 and 24.2 s).

The 180 s budget is not met at any corner. The best figure is 228.8 s, at ss_0p665v_125c with
doubled wires, and the worst 509.0 s at ff_0p735v_m40c on the loaded machine. The mux deck at 5 ps
saves about a tenth of that part outside ff_0p735v_m40c. What remains is set by the accuracy the
model needs from the threshold and aperture decks and by the 4.7 ns of the two muxes with their
loads, 2198 devices of which 1744 are in the muxes.

## With the seven-bit trim

The slicer of the seven-bit trim has 29 devices in place of 85 and keeps no memory of its last
decisions, so the threshold search became a plain bisection of 11 periods a level (see the
README), and the front end gained the common offset code, whose idle output is read in four short
runs after the pulse run. At tt_0p70v_25c with single wires (`make characterise`, schematic, seed
1, boost 6) the parts took the times below.

| Part | Earlier decks | Seven-bit trim |
|---|---|---|
| pulse, with the idle runs at four common codes | 20 to 54 s | 20.2 s |
| thresholds | 72 to 161 s (six codes) | 20.6 s (five levels), 31.1 s (nine levels, kept) |
| mux edges | 110 to 260 s | 144.3 s |
| apertures | 17 to 31 s | 10.9 s |
| `char_cpu_s` | 229 to 530 s | 196.0 s with five levels, about 206 s with nine |

That run used the first committed slicer of the seven-bit trim (29 devices) and the front end
without the common trim. The lane runs at tt_0p70v_25c on the present design, with the slicer of
complementary ladders (43 devices), the common trim and idle runs at eight codes, took
248.5 s with single wires (pulse 43.8, thresholds 48.0, mux edges 145.1, apertures 11.6 s) and
247.3 s with doubled wires (43.9, 47.1, 141.2 and 15.1 s), with other ngspice processes on
the 8 cores. The thresholds took 24509 and 27807 Newton iterations, the mux deck 5608 and 5440.

The budget of 180 s is still missed, by the mux deck alone, which is 57 to 74 % of the run. Its two
phase muxes hold 1744 of the deck's 2030 devices (1974 with the first slicer), and each code needs two clock periods before its
new line drives an output alone, so neither its length nor its load can be cut without the
lighter mux that the architecture names as the lever. The four extra trim levels (10 s) were kept
against the budget, because without them the model's interpolated flips came out up to 3.7 mV
from the transistors'.


## Narrowed threshold windows

The threshold deck searched every level over the whole +-256 mV in ten halvings, though the trim is
monotonic and levels 32, 96, 16, 48, 80 and 112 each lie between two levels found before them.
Each attempt below was a `signoff sim` run, schematic, seed 1, boost code 6, two simulations at a
time on the shared machine.

| Attempt | Run | Threshold deck | Kept |
|---|---|---|---|
| reference, every level over the whole window | lane bench at commit 5b665b8, tt_0p70v_25c, single wires | 99 periods, 27266 iterations, 31.5 s | |
| later levels over their bracket widened by 6 mV, each search starting with the line at zero | characterise bench (`CHARACTERISE_PARTS=threshold`), tt_0p70v_25c, single wires | 87 periods, 24013 iterations (-12 %); flips of the narrowed levels within 1.65 mV of the reference | no |
| the same | lane bench at commit 887958d, ss_0p665v_125c, doubled wires | stopped: e1 at level 16 bracketed to 3.19 mV (failure note "Threshold search stopped on its narrowed window's first test") | no |
| the same, each search starting from the operating point at its window's centre | model bench at commit 773b120, tt_0p70v_25c | 87 periods, 22663 iterations (-17 %), 27.3 s; flips within 1.48 mV, 0.6 mV on average; the same trained codes | yes |
| the same | characterise bench and lane bench at commit 773b120, ss_0p665v_125c, doubled wires | 24260 iterations, every narrowed flip bracketed to 0.5 mV or better | yes |

Starting each idle run of the common code from the pulse run's operating point (every node as a
`.nodeset`) was tried at ss_0p665v_125c with doubled wires. The idle levels came out the same to
0.001 mV, but the eight runs took 5239 iterations in place of 4873, fewer at five codes and more
at three, so it was not kept.

Not tried: one transient for all nine levels with the trim changed between them, which would save
the nine operating points (2924 of the 22663 iterations at typical), because each level then
starts from the last decisions of the one before.

## Runs on the present decks

The characterisation inside the runs of the lane and model benches on the benches of commit
773b120 took the times below (ngspice analysis, `signoff sim`, two simulations at a time on a
machine with a load of about 8 to 9). The non-mux share is the pulse part with its idle runs, the
thresholds and the apertures.

| Run | Pulse with idle runs | Thresholds | Mux edges | Apertures | `char_cpu_s` | Non-mux share |
|---|---|---|---|---|---|---|
| lane, tt_0p70v_25c, single wires | 39.1 s | 30.3 s | 105.2 s | 8.1 s | 182.7 s | 77.5 s |
| lane, tt_0p70v_25c, doubled wires | 25.4 s | 31.2 s | 96.5 s | 7.6 s | 160.7 s | 64.2 s |
| lane, ss_0p665v_125c, single wires | 23.3 s | 29.9 s | 91.2 s | 7.7 s | 152.1 s | 60.9 s |
| lane, ss_0p665v_125c, doubled wires | 22.0 s | 27.4 s | 83.8 s | 8.1 s | 141.3 s | 57.5 s |
| lane, ss_0p665v_m40c, single wires | 29.1 s | 30.5 s | 112.5 s | 11.9 s | 184.0 s | 71.5 s |
| lane, ss_0p665v_m40c, doubled wires | 30.1 s | 33.3 s | 101.5 s | 9.2 s | 174.1 s | 72.6 s |
| lane, ff_0p735v_m40c, single wires | 34.9 s | 28.9 s | 261.1 s | 7.1 s | 332.0 s | 70.9 s |
| lane, ff_0p735v_m40c, doubled wires | 26.4 s | 34.9 s | 125.3 s | 10.2 s | 196.8 s | 71.5 s |
| model, tt_0p70v_25c | 27.3 s | 27.3 s | 104.3 s | 9.1 s | 168.0 s | 63.7 s |
| model, ss_0p665v_125c | 30.4 s | 25.4 s | 87.1 s | 8.1 s | 151.0 s | 63.9 s |
| model, ss_0p665v_m40c | 24.5 s | 28.4 s | 93.6 s | 7.9 s | 154.4 s | 60.8 s |
| model, ff_0p735v_m40c | 31.8 s | 29.6 s | 229.1 s | 7.9 s | 298.4 s | 69.3 s |
| lane, tt_0p70v_25c, single wires, commit 5b665b8, before the change | 25.8 s | 31.5 s | 98.4 s | 7.8 s | 163.5 s | 65.1 s |

The 180 s budget was met at tt_0p70v_25c and both slow corners in every run but two, the lane's
single-wire runs at tt_0p70v_25c (182.7 s), where the pulse part took 39.1 s in place of 25.8 to
27.3 s (its pulse run 25.6 s against 17.3 s in the model bench for the same 9155 iterations), and
at ss_0p665v_m40c (184.0 s). It was missed at ff_0p735v_m40c by the mux-edge deck, which runs there
at 4 ps, and with single wires stopped at 4 ps after 82.0 s and was repeated at 3 ps (179.1 s); an
idle run at code 96 did the same (3.6 s and 3.2 s). The non-mux share was 57.5 to 77.5 s a run.
