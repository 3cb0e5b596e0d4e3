# Slicer history

The `slicer_history` bench finds a slicer's flip after periods of +50 mV and after periods of −50 mV at its input, among its lane neighbours, and prints the largest difference as `history_mv`. It runs at every corner, and at `wscale = 2` for the doubled-wire row, through `bash benches/slicer_history/run.sh` (`make slicer-history CORNER=... WSCALE=...`).

## Circuit

The bench places one lane's four slicers on one line, under the lane's own instance and net names, taken from `circuits/rx_lane.sp` by `lane_lines`: the 8 fF wires of `ctlep` and `ctlen`, the four slicers, their clock wires, the 4 fF wires of every q and qb, and the next stage of each (retime_ff on d0, e0_b and e1, retime_latch on d1_b) with the wires of their outputs. The line comes from an ideal differential source behind the CTLE's output resistance (the stage's `rload`, 250 ohm times `rscale`) at the CTLE output common mode of the corner, found from the front end's operating point with the common offset code at 64. The bench's phase source clocks d0, e0, d1 and e1 a quarter period apart as the muxes do (`clk_dp`, `clk_ep`, `clk_dn`, `clk_en`), and the retimers on phases 15.6 ps later, near the delay of the lane's clock buffer. The code pins are static sources behind 100 ohm.

d0 and d1 are the slicers measured. In set 0 d0 sits at level 4 and d1 at level 123, near the two ends of the trim range, and in set 1 both sit at level 64. e0 stays at level 4 and e1 at level 123 in both sets, so that neither neighbour decides near its flip and each makes the same decision at every sample. The kick of a neighbour on the line is then the same after both histories, and the history reaches a measured slicer through its own inputs and state only.

## Test timing

Every slicer samples the line on its own phase, d0 when its phase crosses half supply at the source at 105 ps + n × 125 ps, e0, d1 and e1 a quarter period apart. At the slicer's clock pin the crossing is 0.8 ps later. A measured slicer's test value is put on the line 16 ps after the sample two quarters before its own, 46.5 ps ahead of its own sample, and it stays there until 16 ps after that sample. Every change of the line or of a level is made at a stop of the transient, with `alter` on the ideal sources.

Both margins come from the line's settling and from the slicer's aperture, which a stepped-line deck measured on the bench circuit. The line settles behind the CTLE's resistance with the time constant below, and the decision still takes a share of a line step made after the clock has crossed half supply at the pin.

| Corner | wscale | Line time constant | Share of a step 5.4 ps after the clock | 8 ps after | 12 ps after |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 2.7 ps | 1.4 % | below 0.5 % | below 0.5 % |
| ss_0p665v_125c | 2 | 6.5 ps | 11 % | 1.8 % | below 0.2 % |

With 46.5 ps of lead the line is within 4 × 10⁻⁴ of a step at the slowest corner, which is 0.04 mV of the 100 mV between the two histories. Note that the share is larger than the aperture delay of the datasheet suggests, because the line moves on the pins while the latch is still integrating. A bench that puts the history level back on the line 6.25 ps after the source crossing, as the first version of this bench did, moves the flip by about 1.4 mV at typical and by about 12 mV at ss_0p665v_125c with doubled wires.

## Method

1. First flips. For each set, d0 and d1 are bisected over ±128 mV in 7 halvings, each test after one period of the line at 0, so each first flip is known within 2 mV.
2. Blocks. A block sets the levels of its set, holds the line at +50 mV or −50 mV for two periods and then gives d0 and d1 their test values. A round is four blocks (set 0 after +50 mV, set 0 after −50 mV, set 1 after +50 mV, set 1 after −50 mV), so each block follows a history of the other sign, and 7 rounds are run. Each of the eight flips is searched from its first flip outwards, in steps of 1, 2, 4 mV and so on, until a decision on each side brackets it, and then by halving. The decisions of a block are read 99 ps after their samples, in the next block.
3. `history_mv` is the largest magnitude of the flip after +50 mV less the flip after −50 mV over the four measured flips (`measure/slicer_history_summary.cpp`). A flip that no pair of decisions brackets within ±200 mV lies beyond the line's reach, and the bench then fails.

The whole search is one transient of 115 periods (14.4 ns) in one ngspice process, with stops, `alter` and `resume`, at a `reltol` of 3e-4 and a 4 ps step limit. Only `d0` and `d1` are saved. The bench prints, besides `history_mv`, the level of the worst flip, the largest bracket, the number of flips not bracketed, every flip, the common mode and the analysis time (`cpu_s`, ngspice's own total). `history.log` holds the first flips.

`SLICER_HISTORY_PERIODS` sets the number of history periods, `SLICER_HISTORY_ROUNDS` the number of rounds, `SLICER_HISTORY_ACCURACY` the deck's tolerance options and `SLICER_HISTORY_STEPS` its step limits, for the checks below. The sign-off rows run the defaults.
