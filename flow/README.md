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
| SKIP_CTS_REPAIR_TIMING | 1 | timing repair after the tree runs in `post_cts.tcl` |
| POST_FLOORPLAN_TCL | `word_clock.tcl` | adds the root gate of clk_word |
| POST_CTS_TCL | `post_cts.tcl` | clocks the code registers from the c2 root (`code_clock.tcl`), sources the SDC again with the tree built, then `repair_timing` and detailed placement |
| NUM_CORES | 8 | detailed routing is most of the flow's time and scales with its threads |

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

The figures come from the routed layout of one bench run (`make flow`, bench `flow` through
`signoff sim` at tt_0p70v_25c, which sets no corner of its own, commit 520ad32), timed on the slow
and fast NLDM libraries of the LVT cells with the extracted parasitics and the 5 % derate. The run
took about 35 minutes of wall time and 3708 s of processor time on two threads, 22 minutes of it in
detailed routing.

| Corner | Setup slack | Hold slack | sel_data clock-to-output |
|---|---|---|---|
| slow (SS) | 21.92 ps (c2, filter.manual_2g) | 22.27 ps (clk_word, registers.lock_min_votes) | 221.62 ps |
| fast (FF) | 70.85 ps (c2, sel_edge[3] output) | 10.12 ps (clk_word, registers.trim_manual) | 118.86 ps |

The router left 0 violations. The layout has 8546 cells of 1061.7 um² (1184 flip-flops, 87 clock
buffers, 453 repair buffers, 1188 tie cells) besides 11159 fill cells, on a core of 2343.6 um² at
45 % utilisation. The clock-to-output counts from the c2 edge at the clk_2g port and includes the
c2 tree up to its root net. `doc/plots/flow_layout.png` shows this layout.
