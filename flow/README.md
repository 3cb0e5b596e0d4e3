# Logic flow

## Design

`rx_core` is taken from all of `rtl/*.sv` through the stock OpenROAD flow (ORFS at `$FLOW_HOME`)
on the kit's ASAP7 library, from Yosys synthesis (with `read_slang`) to detailed routing and the
final GDS. The run is written to `build/flow/`, and `$FLOW_HOME` is never written.

| Setting | Value | Reason |
|---|---|---|
| ASAP7_USE_VT | LVT | the kit's devices are low threshold |
| CORNER | WC | synthesis maps on the slow library, not on the platform's default fast one |
| CORNERS | slow fast | repair sees both corners, `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 5 ps, 10 ps | repair aims past zero, because the flow's last slack and the final timing can differ |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | no two cells abut, so pin access takes about 50 s in place of 340 s (failure note "flow: over its CPU budget") |
| SKIP_CTS_REPAIR_TIMING | 1 | timing repair after the tree runs in `post_cts.tcl` |
| POST_FLOORPLAN_TCL | `word_clock.tcl` | adds the root gate of clk_word |
| POST_CTS_TCL | `post_cts.tcl` | clocks the code registers from the c2 root (`code_clock.tcl`), sources the SDC again with the tree built, then `repair_timing` and detailed placement |
| MAX_ROUTING_LAYER | M5 | with the stock M7 the routers put 3 µm of wire above M5 |
| SKIP_INCREMENTAL_REPAIR | 1 | no cell changes after global routing, so its pin access still holds, and the routed slacks stay positive without that repair |
| DETAILED_ROUTE_ARGS | `-single_step_dr -verbose 1 -no_pin_access` | the detailed router reads that pin access from the database in place of running it again, and only sets up |
| POST_DETAIL_ROUTE_TCL | `route_passes.tcl` | the router's passes (below) |
| SKIP_ANTENNA_REPAIR_POST_DRT | 1 | the kit has no diode cell, and the repair would run between the router's set-up and its passes |
| SKIP_REPORT_METRICS, PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | 1, empty, empty | the bench reads neither the stage metrics nor an IR drop |
| NUM_CORES | 1 | the placer and the tree builder take several times the processor time with more threads |
| ROUTE_THREADS, PRE_GLOBAL_ROUTE_TCL, PRE_DETAIL_ROUTE_TCL | 2, `route_threads.tcl` | pin access and detailed routing share their work evenly between threads, so they take two for the wall time at almost no cost in processor time |

clk_word is count[1] of the divider in `clock_reset`. The flip-flop has only a QN output, so
synthesis places an inverter behind it. The floorplan hook moves the clock's loads behind an and2
cell with both inputs on that inverter (`clk_word_root`, dont-touch), and the generated clock is
created on its output. A generated clock on the register's own output crashes the tree builder,
one on the inverter is lost when the tree builder clones clock inverters, and a net that a buffer
drives or loads gets no tree (failure note "flow: no tree for the word clock"). The clk_word
output port is therefore driven by the root gate without a port buffer.

The registers behind sel_data and sel_edge are clocked from the root net of the c2 tree, ahead of
its leaves, because the asynchronous-reset flip-flop, its inverter and the port buffer take longer
than one data period less the uncertainty (failure note "flow: phase codes late at the slow
corner").

The detailed router runs in single steps from `route_passes.tcl`. Its first pass routes every
net once in clips of 14 global routing cells (about 8 µm), with no maze retry in a clip. The
passes after it reroute only the nets of the clips that hold violations, first in clips of 21
cells at an offset of 10, then of 14 cells at offsets of 7 and 3, then with the later rows of the
stock schedule until no violation is left. The stock schedule routes every net twice in clips of
7 cells, leaving 1483 and then 60 violations, and took 2429 of the flow's 2915 s at 56c5c30.
`run.sh` runs the detailed router alone with jemalloc preloaded (Debian package libjemalloc2),
which takes about a fifth less processor time than glibc's allocator for the same routes, and
every other step under glibc, because timing repair after the tree crashed under jemalloc (failure
note "flow: timing repair crashed under jemalloc").

## Constraints

`constraint.sdc` is in ps and fF, as the ASAP7 Liberty is.

| Item | Constraint | Reason |
|---|---|---|
| clk_2g | 500 ps | c2 from clkdiv4 |
| clk_word | generated, divide by 4 (2 ns) | on `clk_word_root` |
| setup uncertainty | 17 ps on both clocks | a down step of the phase mux shortens one period by up to 16.66 ps (108.34 ps against 125 ps at ss_0p665v_125c with doubled wires) |
| derate | 0.95 early, 1.05 late | |
| port budgets | from the mean clock arrival at the registers | `at_mean_arrival` of signoff's `sdc.tcl`, a plain clock before the tree |
| din | 150 to 350 ps after c2 | the demux words arrive 250 ± 100 ps after c2 |
| sel_data, sel_edge | output delay 375 ps on c2 | the code must settle within one data period (125 ps) after c2, and the phase-mux decoders resynchronise it |
| psel penable pwrite paddr pwdata | input delay 0 to 600 ps on clk_word | register bus, 30 % of the word period outside |
| prdata pready rx_data rx_valid | output delay 0 to 600 ps on clk_word | the same, which leaves 40 % for the combinational read from paddr to prdata |
| boost, trims | output delay 0 on clk_word | static levels to the analog ladders, settled within a word |
| rst_n | false path | it reaches only the clear pins of the two reset synchronisers |
| c2 to clk_word | hold multicycle 1, from the launch clock | the handoff registers load on the c2 edge after clk_word rises, so no c2 launch at a clk_word edge reaches the word domain |
| inputs | driven by BUFx4, 20 fF on din and clk_2g | the wire-load table gives 20 fF for the demux outputs and c2 to the logic |
| outputs | 20 fF | the same estimate for the wires back to the lane |

## Bench

`run.sh` is the command bench `flow` (`make flow`, which runs it through `signoff sim` into
`build/sim/flow`). It runs the whole flow from an empty `build/flow/`, then times the routed design
(`6_final.odb`, `6_final.sdc` and the extracted `6_final.spef`) in one openroad session for each
Liberty corner with that corner's library alone (`report.tcl`), with clocks propagated and the
derate of the SDC. `flow_figures.py` reads both timing reports and the detailed router's metrics
and prints the figures. A failed flow step, a missing or truncated report, an unknown line or a
missing count exits non-zero with no figure.

| Figure | Meaning |
|---|---|
| setup_slack_slow_ps, setup_slack_fast_ps | worst setup or recovery slack over all path groups |
| hold_slack_slow_ps, hold_slack_fast_ps | worst hold or removal slack over all path groups |
| route_violations | `detailedroute__route__drc_errors` of the detailed router |
| sel_data_clock_to_output_slow_ps, sel_data_clock_to_output_fast_ps | latest arrival of sel_data after the c2 edge at the clk_2g port, tree included |
| flow_cpu_s | processor time of the flow and the timing sessions |

`make flow-plot` draws `doc/plots/flow_layout.png` from `6_final.gds` with `plot_layout.py`.

## Results

The figures come from the routed layout of one bench run (`signoff sim signoff/edesel.toml flow
-j 1 --out build/sim/flow-steps21`, commit 4f195b4, at tt_0p70v_25c, which sets no corner of its
own), timed on the slow and fast NLDM libraries of the LVT cells with the extracted parasitics and
the 5 % derate.

| Corner | Setup slack | Hold slack | sel_data clock-to-output |
|---|---|---|---|
| slow (SS) | 3.73 ps (c2, detector.late_count[2]) | 14.68 ps (clk_word, registers.timeout_acq[7]) | 232.68 ps |
| fast (FF) | 66.63 ps (c2, sel_data[2] output) | 6.34 ps (clk_word, registers.timeout_acq[7]) | 123.84 ps |

The router left 0 violations. The layout has 8951 cells of 1116.1 µm² (1243 flip-flops, 92 clock
buffers, 457 repair buffers, 1247 tie cells, 461 tap cells) besides 15345 fill cells, on a core of
2476.2 µm² at 45 % utilisation. The RTL and the settings up to global routing are those of the runs
at 56c5c30 and 7e5c553, and the slacks moved by up to 3.16 ps with the new routes. The
clock-to-output counts from the c2 edge at the clk_2g port and includes the c2 tree up to its root net.
`doc/plots/flow_layout.png` is drawn from the GDS of this run by `make flow-plot`.

With the planted late derate of 1.5 (`tests/faults/flow_late_derate_typo.patch`) applied to a copy
of commit 4f195b4, the bench gave -209.01 ps of setup slack at the slow corner, so the row
flow_setup_slow fails, and hold slacks of -61.23 ps (slow) and -21.67 ps (fast), in 1250 s of
processor time. A copy of 1662c4f gave -212.05 ps in 1145 s.

The run took 1099 s of processor time (`flow_cpu_s`) and 12 minutes of wall time on a machine that
ran about ten processes on its 8 cores, against a budget of 720 s (failure note "flow: over its CPU
budget"). The run before it, with the first pass over the violations in clips of 14 cells (commit
1662c4f, `build/sim/flow-steps14b`), took 1120 s with slacks within 1.21 ps of these. The same
settings with the stock router schedule took 2915 s at 56c5c30 and 3005 s at 7e5c553.

| Step | Processor time |
|---|---|
| synthesis | 26 s |
| floorplan, taps and power grid | 30 s |
| placement | 73 s |
| clock trees and timing repair | 73 s |
| pin access and global routing | 49 s |
| detailed routing | 754 s (passes of 421, 298 and 13 s, leaving 1795, 11 and 0 violations) |
| fill cells, GDS and final report | 43 s |
| timing at both corners, make and the reader | 50 s |
