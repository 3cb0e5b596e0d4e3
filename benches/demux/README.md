# Retiming rank, clock divider and demux

The cells of the lane's clocking are built from one flip-flop style, a master and a slave clocked inverter. The master is transparent while its clock is low and the slave while it is high, so the pair captures on the rising edge. The slave output is dynamic while the clock is low, which the continuous 8 GHz, 4 GHz and 2 GHz clocks make safe. Every cell is static CMOS apart from those held nodes and needs no bias.

`retime_ff` makes its clock complement with one local inverter. Its slave is wide enough to drive the 4 fF of wire and the next input on its own, so clk-to-q is one stacked stage. Its master sets the setup time.

`retime_latch` is the slave stage of `retime_ff` alone, with its own clock inverter: a clocked inverter transparent while its clock is high, so it inverts and holds its output on the load while the clock is low. The lane uses it on d1 only (see below).

`clkdiv4` has two toggle stages of the same style. Each stage is differential: the two rails feed each other's master, so both slaves switch on the same edge, and a cross-coupled keeper of single-fin inverters forces the rails apart from any power-up state. The first stage toggles on clkp rising and gives c4, the second toggles on c4p rising and gives c2. Each rail leaves through two inverters, so c4p and c4n (and c2p and c2n) are edge-aligned complements.

`demux14` uses the clock and its complement from clkdiv4 directly, with no local inverter. Even bits are captured on c4p rising and odd bits on c4n rising, and the even bit is moved to c4n rising so that both change together. On c2p rising the older pair is kept, and on c2p falling all four bits are launched at once through static output stages. Flip-flops that invert and flip-flops that do not are mixed so that every path from d to an output inverts an even number of times.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| retime_ff | d | in | data, full CMOS swing |
| | clk | in | capture on the rising edge, from the lane's `clock_buffer` |
| | q | out | drives one retime_ff or one demux14 input and 4 fF |
| retime_latch | d | in | the slicer's complementary output, full CMOS swing |
| | clk | in | transparent while high, from the lane's `clock_buffer` |
| | q | out | not d, drives one demux14 input and 4 fF |
| clkdiv4 | clkp, clkn | in | data clock through the lane's `clock_buffer`, 8 GHz, complementary |
| | c4p, c4n | out | 4 GHz, toggling on clkp rising |
| | c2p, c2n | out | 2 GHz, toggling on c4p rising |
| demux14 | d | in | one bit a data-clock period, changing just after clk_dn rises |
| | c4p, c4n, c2p, c2n | in | from clkdiv4 |
| | q0 to q3 | out | four consecutive bits with q0 the oldest, launched on c2p falling |

The demux input (two masters of 2 + 2 fins) is smaller than a retime_ff input (8 + 6 fins). The divider was sized for four demux14 cells on c4 and c2, 8 fF of wire on each divided clock and 20 fF more on c2p to the logic.

## Timing in the lane

The retimers, the d1 latch and clkdiv4 take the data clocks through the lane's `clock_buffer`, so
the rank and the divider work on the buffered clk_rp and clk_rn, one buffer delay after the
slicers' clocks. d1 needs no retiming, but its slicer changes after clk_dn and not after clk_rn,
so `retime_latch`, transparent while clk_rn is high, holds it back until the buffered edge.
Its output then changes a latch delay after clk_rn rises, or a latch delay after the slicer's
decision where that is later. The latch inverts and takes d1_b.

A bit reaches a demux input a launch time after clk_rn rises: the retime_ff clk-to-q for d0, e0
and e1 and the latch delay for d1. The demux captures it on the next c4 edge, which follows
clk_rp rising by the c4 delay below. The testbench moves the launch time of the whole stream,
keeps the bits expected at the nominal 25 ps launch, and finds the latest and the earliest launch
that still give no error, by bisection to 6.25 ps. The setup margin is the latest passing launch
less the latest lane launch (40 ps, or the slower retime_ff edge if that is later), and the hold
margin is the earliest lane launch (the faster of the retime_ff clk-to-q edges) less the earliest
passing launch. Both are lower bounds within the 6.25 ps step. The bench drives the divider from
ideal clocks, so these margins hold relative to clk_rn whatever the buffer delay.

The buffer delay moves every retimer's capture later than its slicer's clock. d0's retimer
samples 62.5 ps plus the buffer delay after clk_dp, so a d0 decision that takes 40 ps has that
delay plus 22.5 ps less the retime_ff setup time before the edge. The edge retimers lose the
same delay from their hold side: e1 and e0 are sampled 93.75 ps plus the buffer delay after
their own clocks (clk_en and clk_ep), while the next decision of each slicer comes 125 ps after
its clock plus its decision time.

The buffer delays below come from a static run of `phase_mux16` at code 2 with the lane's data
load (two slicers, the buffer, four retime_ff, the latch, clkdiv4 and their wire), trapezoidal
rule, 2 ns. The setup margin of d0's retimer takes the slicer's worst clock to q at 5 mV from the
slicer bench and the retime_ff setup from the table below, which was measured with 10 ps clock
edges. The hold margin of the edge retimers takes a 20 ps decision, the fastest the plan allows
for, the clk_rn delay for both, and the retime_ff hold.

| Corner | wscale | clkp to clk_rp (ps) | clkn to clk_rn (ps) | d0 retimer setup margin (ps) | e0, e1 retimer hold margin (ps) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 17.5 | 18.2 | 38.2 | 36.6 |
| tt_0p70v_25c | 2 | 22.7 | 23.6 | 41.7 | 30.7 |
| ss_0p665v_125c | 1 | 25.1 | 26.2 | 31.1 | 29.3 |
| ss_0p665v_125c | 2 | 33.8 | 34.6 | 36.2 | 20.4 |
| ss_0p665v_m40c | 1 | 21.8 | 22.5 | 32.0 | 32.2 |
| ss_0p665v_m40c | 2 | 29.5 | 30.2 | 37.0 | 24.0 |
| ff_0p735v_m40c | 1 | 12.6 | 13.2 | 43.2 | 41.3 |
| ff_0p735v_m40c | 2 | 15.6 | 16.2 | 45.2 | 37.8 |

Before the buffer the same d0 retimer had 62.5 ps less a 37.7 ps decision less a 23.2 ps setup,
1.6 ps, at ss_0p665v_125c with doubled wires. These margins are estimates from block figures; the
lane runs at tt_0p70v_25c and ss_0p665v_125c with both wire loads recovered every bit.

## Testbenches

`retime_ff.sp` clocks one retime_ff at 8 GHz and loads it with a second retime_ff and 4 fF. It puts a high pulse of d around one edge and a low pulse around another. Setup and hold are found by bisection as the shortest time before and after the edge for which both captures come within 10 % of the nominal clk-to-q.

`demux.sp` drives clkdiv4 from ideal 8 GHz clocks through 100 ohm with 10 ps edges and 8 fF of wire, and four demux14 cells from a PRBS-7 stream through 100 ohm and 4 fF each. Every output carries 20 fF, and c2p 20 fF more. At each c2p rising edge after 1.2 ns the bench reads q0 to q3 of the first demux and compares them with the bits that were on d at that demux's own c4 edges, found from the waveform, so the order within the group and the capture edge are both checked without any search. The long run is 16 ns. Three more runs of 2.5 ns start the divider with each rail pair swapped, and with both rails of the first stage low and both of the second high, a state outside normal operation. Eight further runs of 2.5 ns make the launch bisection. The simulation skips the operating point (`uic`) so that the `.ic` start state holds.

Both decks run through `signoff sim` on `benches.toml`, a configuration of this folder that takes the corners from the locked limits and lists the two decks as benches with their cells. Each deck prints `failures`, which counts runs that stopped short and checks that failed, and a row of that configuration holds it at 0. `make retime-bench` and `make demux-bench` run one deck at `CORNER` (both wire loads unless `WSCALE` picks one), and `make clocking-benches` runs both at every corner and both wire loads. The sign-off configuration does not list these benches, so CI does not run them.

## Results

All figures are from the schematic with junction areas and wire estimates. CPU times were taken on a shared machine with other simulations running. The tables were made with the earlier runner, which put the corner header into each deck. Through `signoff sim` the retime_ff deck at ss_0p665v_125c with doubled wires and the demux deck at tt_0p70v_25c with single wires gave the same figures again (39.3 / 32.8 ps, 23.2 ps, -3.7 ps, and 116 bits with no error, 40.9 ps, -37.5 to 81.2 ps), and the other corners were not rerun.

The retime_ff testbench was run at every corner with both wire loads. The supply current is that of the cell under test at 8 GHz with the test pattern.

| Corner | wscale | clk-to-q rise (ps) | clk-to-q fall (ps) | setup (ps) | hold (ps) | supply (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 17.9 | 13.8 | 14.6 | -3.6 | 33 | 35 |
| ss_0p665v_125c | 1 | 26.3 | 20.2 | 19.9 | -4.2 | 33 | 34 |
| ss_0p665v_m40c | 1 | 22.8 | 18.4 | 17.2 | -3.5 | 32 | 36 |
| ff_0p735v_m40c | 1 | 12.7 | 9.6 | 11.4 | -3.3 | 34 | 34 |
| tt_0p70v_25c | 2 | 25.2 | 21.4 | 16.5 | -3.1 | 46 | 37 |
| ss_0p665v_125c | 2 | 39.3 | 32.8 | 23.2 | -3.7 | 44 | 38 |
| ss_0p665v_m40c | 2 | 33.6 | 29.6 | 19.9 | -2.9 | 45 | 37 |
| ff_0p735v_m40c | 2 | 16.8 | 14.1 | 12.4 | -2.8 | 45 | 35 |

The demux testbench was run in full at every corner with single wires. The c4 delay is from clkp rising to c4p crossing, the skews are the n output less the p output, and the output clk-to-q runs from c2n rising to the outputs that change. Currents are averaged from 2 to 16 ns, and the demux14 figure is one cell.

| Corner | wscale | bits, errors | start states | c4 delay (ps) | c4, c2 skew (ps) | q clk-to-q (ps) | clkdiv4, demux14 (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 116, 0 | 4 of 4 | 40.9 | -2.8, -7.8 | 35 to 49 | 181, 49 | 790 |
| ss_0p665v_125c | 1 | 120, 0 | 4 of 4 | 58.1 | -4.8, -14.1 | 56 to 75 | 189, 54 | 788 |
| ss_0p665v_m40c | 1 | 120, 0 | 4 of 4 | 49.6 | -3.0, -10.4 | 48 to 69 | 183, 52 | 824 |
| ff_0p735v_m40c | 1 | 116, 0 | 4 of 4 | 30.3 | -1.8, -4.3 | 23 to 32 | 177, 46 | 843 |

The launch bisection (runs 4 to 11 of the same deck, with the long run and the start states left out) was run at the two slow corners with doubled wires and at typical and fast with single wires. The full deck was not run with doubled wires.

| Corner | wscale | passing launch (ps) | lane launch (ps) | setup margin (ps) | hold margin (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | -37.5 to 81.2 | 13.8 to 40.0 | 41.2 | 51.3 | 351 |
| ff_0p735v_m40c | 1 | -43.8 to 75.0 | 9.6 to 40.0 | 35.0 | 53.4 | 370 |
| ss_0p665v_125c | 2 | -12.5 to 100.0 | 20.0 to 40.0 | 60.0 | 32.5 | 368 |
| ss_0p665v_m40c | 2 | -25.0 to 93.8 | 20.0 to 40.0 | 53.8 | 45.0 | 364 |

The retimed bits reach the demuxes with at least 32 ps of hold and 35 ps of setup margin in every case that was run. The hold side is the tighter one at the slow corners, because c4 arrives later there. The retime_ff setup time reaches 23 ps at ss_0p665v_125c with doubled wires, which leaves a d0 or e1 slicer with a 40 ps decision time no margin before clk_dn.

## Not covered

Mismatch was not applied. The demux bench checks the bits of one of the four demux cells, and the other three serve as load on the same stream. A down step of the phase code, which shortens one clock period by up to 16.65 ps (phase-mux bench), was not simulated here. `retime_latch` has no bench of its own and is covered only by the lane runs. The launch window was bisected with 2.5 ns runs of about 12 compared bits each, so a passing launch is shown on few bits.
