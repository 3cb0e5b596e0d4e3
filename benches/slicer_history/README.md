# Slicer history

The `slicer_history` bench finds a slicer's flip after 16 periods of +50 mV and after 16 periods of −50 mV at its input, and prints the largest difference as `history_mv`. It runs at every corner, and at `wscale = 2` for the doubled-wire row, through `bash benches/slicer_history/run.sh` (`make slicer-history CORNER=... WSCALE=...`).

## Circuit

The bench places one lane's four slicers on one line, under the lane's own instance and net names, taken from `circuits/rx_lane.sp` by `lane_lines`: the 8 fF wires of `ctlep` and `ctlen`, the four slicers, their clock wires, the 4 fF wires of every q and qb, and the next stage of each (retime_ff on d0, e0_b and e1, retime_latch on d1_b) with the wires of their outputs. Where the lane still has six trim pins a slicer, the slicer lines are widened to the seven of the cell. The line comes from an ideal differential source behind the CTLE's output resistance (the stage's `rload`, 250 ohm times `rscale`) at the CTLE output common mode of the corner, found from the front end's operating point with the common offset code at 64. The bench's phase source clocks d0, e0, d1 and e1 a quarter period apart as the muxes do (`clk_dp`, `clk_ep`, `clk_dn`, `clk_en`), and the retimers on phases 15.6 ps later, near the delay of the lane's clock buffer. The code pins are static sources behind 100 ohm.

## Method

d0 and d1, half a period apart, are the slicers measured, and e0 and e1 between them stay at level 64. In set 0 d0 sits at level 4 and d1 at level 123, near the two ends of the trim range, and in set 1 both sit at level 64. Every change of the line or of a level falls between two samples, from a stop of the transient, and the line reaches a new value within about 5 ps behind the CTLE's resistance. Each measured slicer has its own test window, from just after the sample before its own to just after its own, so e0 and e1 always sample the line at the value of the moment and never decide near their flip just before a measured sample.

1. First flips. For each set in turn, each measured slicer is bisected over ±200 mV in 10 halvings with one test a period, the line at 0 outside the test windows, and each decision is read 99 ps after its sample.
2. Blocks. Each block holds the line at +50 mV or −50 mV for 16 periods and then gives each measured slicer its test value in its own window. The block sets the levels of its set at its start, so the trim too has 16 periods to settle. The signs alternate, then the sets, and each flip of a sign and a set has its own bisection in a window of ±3 mV about the first flip, 5 halvings (brackets of 0.19 mV). The decisions of a block are read 99 ps after their samples, early in the next block.
3. `history_mv` is the largest magnitude of the flip after +50 mV less the flip after −50 mV over the four measured flips (`measure/slicer_history_summary.cpp`). A flip at the edge of its window lies beyond it, so the bench then fails rather than print a figure that is only a bound.

The whole search is one transient of 364 periods (45.6 ns) in one ngspice process, with stops, `alter` and `resume`. The bench prints, besides `history_mv`, the level of the worst flip, the bracket, the number of flips at a window's edge, every flip, the common mode and the analysis time (`cpu_s`, ngspice's own total). `history.log` holds the first flips.

## Results

Each row is one `signoff sim` run of the bench at one corner and wire load, into `build/sim/final-slicer_history-<corner>-w<wscale>/`, on the schematic without mismatch. A cell gives the flip after +50 mV and after −50 mV in mV and their difference. A flip at the edge of its window lies further out, so a run with one has no `history_mv`, and its figure is at least the largest difference measured inside the window.

| Corner | wscale | d0 at level 4 | d1 at level 123 | d0 at level 64 | d1 at level 64 | history_mv | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 90.16 / 92.60 (2.44) | -92.41 / -92.60 (0.19) | -0.51 / -1.07 (0.56) | 0.24 / -1.82 (2.06) | 2.44 | 207.7 |
| ss_0p665v_125c | 1 | 110.69 / 116.51 (5.81), at the window edge | -110.69 / -116.69 (6.00), at the window edge | -2.30 / 0.32 (2.63) | 3.38 / -5.62 (9.00) | not measured, at least 9.00 | 193.1 |
| ss_0p665v_m40c | 1 | 98.20 / 100.82 (2.62), at the window edge | -101.57 / -105.69 (4.12) | -1.77 / 0.29 (2.06) | 0.62 / -2.57 (3.19) | not measured, at least 4.12 | 231.9 |
| ff_0p735v_m40c | 1 | 83.65 / 87.21 (3.56) | -83.84 / -83.46 (0.38) | -0.68 / -0.68 (0.00) | -1.05 / -0.49 (0.56) | 3.56 | 272.6 |
| tt_0p70v_25c | 2 | 97.57 / 99.26 (1.69) | -97.76 / -98.51 (0.75) | -0.65 / -1.02 (0.38) | 0.95 / -2.62 (3.56) | 3.56 | 307.2 |
| ss_0p665v_125c | 2 | 115.77 / 127.59 (11.81), at the window edge | -118.01 / -124.94 (6.94) | -5.71 / 3.85 (9.56), at the window edge | 2.65 / -4.85 (7.50) | not measured, at least 7.50 | 235.9 |
| ss_0p665v_m40c | 2 | 105.01 / 113.26 (8.25) | -106.51 / -112.69 (6.19) | -3.84 / 2.16 (6.00) | 1.74 / -3.70 (5.44) | 8.25 | 291.3 |
| ff_0p735v_m40c | 2 | 92.88 / 92.70 (0.19) | -92.27 / -92.46 (0.19) | -0.30 / -1.05 (0.75) | -0.49 / -1.05 (0.56) | 0.75 | 248.2 |

The specification allows 1 mV. Every run misses it except the one at ff_0p735v_m40c with doubled wires (0.75 mV), and the slow corners miss it most. The largest change is on d0 at level 4 or on d1 at level 64, depending on the run. In every run but the fast one the flip of d1 at level 64 lies higher after +50 mV than after −50 mV, so a run of ones makes the next one harder to get. The failure note "Slicer flip that follows its recent inputs" gives what was traced of the cause.

The neighbour that samples a quarter period before a measured slicer decides on the history's sign and kicks the line just before the measured sample. On a copy of the bench, not kept, that held the line at +50 mV for each neighbour's last sample before the test after either history, the largest change at typical with single wires was still 1.69 mV (d1 at levels 123 and 64), so most of the change is the slicers' own.

The budget of 0.5 CPU minute of analysis a run is missed by six to ten times. The search takes 432 periods of one transient of the four slicers and their loads, about 0.35 s a period on a quiet core (a test transient of 17 periods) and 0.45 to 0.7 s in these runs on the shared machine. Bisection needs 17 periods a test and a sign, so each halving of the four flips costs 68 periods. The earlier searches were cheaper and gave no figure. Three measured slicers in one test period with one window of ±2 mV (182 periods, 108 s) let a measured slicer's test decision kick the next one's sample, and windows of ±1.2 mV (296 periods, 156 and 166 s) and ±3 mV (364 periods, 178 and 181 s) were left by flips at every corner run. A search inside the budget would need a cheaper test than a decision after 16 periods, for example the flip read from the latch's differential early in regeneration, and none was built. At ff_0p735v_m40c the transient stalled at the 4 ps step limit and was repeated at 3 ps, and the CPU figure is the sum of both.

With the circuit fault `tests/faults/slicer_trim_gate_wire_in_picofarads.patch` applied to a copy of the project, the bench at tt_0p70v_25c with single wires failed because all four flips left their windows (205 s). The first flips had moved to 85.7 mV for d0 at level 4, −31.1 mV for d1 at level 123, and 40.8 and 12.3 mV for d0 and d1 at level 64, against 95.5, −95.5, −1.0 and −1.0 mV without it. The row fails with the fault as it fails without it, so the sign-off configuration aims the fault at the project's row `slicer_offset_typical` instead, which the sign-off run at 42d4d8f met at 3.22 mV and which the fault raised to 18.72 mV (seed 14) in one run of the `slicer_offset` bench at tt_0p70v_25c on a patched copy of commit 7108ddb (956 s of ngspice analysis).
