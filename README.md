# edesel

edesel is the receive end of a 16 GBd NRZ host link on the predictive ASAP7 kit, with low-threshold
FinFETs at 0.70 V ±5 % from -40 to 125 °C. It takes the line at two pads behind a board trace and
connector and delivers four 4-bit groups at 2 GHz to the logic. Clock and data recovery is
half-rate and dual-loop: a multiphase clock loop supplies 16 phases of 8 GHz, and a digital data
loop selects among them with a sampling phase detector and a data delay window held between the
data and edge codes. The logic (`rtl/`) trains the lane: with the line idle it calibrates the
CTLE's common offset code and then each slicer's trim level, acquires the phase and checks PRBS
before it asserts ready. A bit-by-bit C++ link model (`model/`) closes that logic around
characterised blocks, and the transistor lane runs on the codes the logic found there. Until the
multiphase loop is designed, the 16 phases come from the testbench.

The design is a schematic. Every analog block is hand-written SPICE on `nmos_lvt` and `pmos_lvt`
with junction areas and estimated wire loads, and no analog block is drawn or extracted. The logic
is synthesisable SystemVerilog, taken through the stock OpenROAD flow on the ASAP7 cells and timed
on its routed layout (`flow/`).

```
 far end --- board ---- pads -> rx_term -> ctle_stage -> ctle_stage --+--> slicer d0 -> retime -------> demux14 --+
 0.8 Vppd    14 dB at   100 ohm            boost[2:0]    boost[2:0]    +--> slicer e0 -> retime x2 ----> demux14 --+ din[15:0]
 15 ps       8 GHz      150 fF                  ctle_offset cos[6:0] +--> slicer d1 ---------------> demux14 --+ 2 GHz
             100 nF                                                    +--> slicer e1 -> retime -------> demux14 --+
                                                 trim levels [6:0] on each slicer
 ph[15:0] 8 GHz --+--> phase_mux16 (data, sel_data) -> clk_dp, clk_dn -> d0, d1, retime, clkdiv4 -> c4, c2 -> demux14
                  +--> phase_mux16 (edge, sel_data + 4) -> clk_ep, clk_en -> e0, e1
```

## Results

The transistor figures come from the schematic (transistors with junction estimates and wire
loads, the lane's mismatch seed, no noise, which ngspice's transient devices do not have). The
model figures come from the bit-by-bit link model on block characterisations made at each corner,
with 1 ps rms random jitter at each slicer and no other noise, so its rates are estimates. Each
figure names its run and the bits behind it. The sign-off run is `make check`, which runs
`signoff run signoff/edesel.toml`. The figures below come from the sign-off run of `.ci/run` in a
clean clone of commit 31cc8a8, on the seven-bit slicer trims and the steering-pair common offset
trim. It ended in `SIGNOFF OPEN`: every failing row stands on the pending list, and all four
planted faults were caught. The design is not signed off.

| Row of the specification | Limit | Worst figure | Corners | Source, run, bits |
|---|---|---|---|---|
| PRBS-7 errors through pads and channel | 0 | 0 at every corner, single and doubled wires | all four | schematic, `lane` bench, 128 bits a run |
| Bits compared after settling | at least 127 | 128 | all four | schematic, `lane` bench, as above |
| Eye height at the CTLE output | at least 60 mVppd | 188.8 mVppd (ss_0p665v_125c, doubled wires) | both slow | schematic, `lane` bench, 128 bits |
| Eye width at the CTLE output | at least 0.35 UI | 0.811 UI (ss_0p665v_m40c, doubled wires) | both slow | schematic, `lane` bench, 128 bits |
| Differential return loss to 8 GHz | -10 dB or better | -11.05 dB (ss_0p665v_m40c, doubled wires; -11.31 dB with single wires) | all four | schematic, `return_loss` bench |
| Largest phase-select step over the wrap | at most 11 ps | 9.37 ps (ss_0p665v_125c, doubled wires) | both slow, both wire loads | schematic, `phase_mux` bench |
| Receiver energy | at most 0.8 pJ/bit | 0.295 pJ/bit (0.327 with doubled wires) | typical | schematic, `lane` bench, 128 bits, the code pins' current included |
| Lock from every initial phase | no failed start of at least 16 | 0 failed of 48 | all four | model, `model` bench |
| Cycle slips at +300 and -300 ppm | 0 over at least 10^6 bits each | 0 over 10^6 bits each | all four | model, `model` bench |
| Jitter tolerance at 20 MHz (stretch) | at least 0.3 UIpp | 0.47 UIpp (ss_0p665v_m40c) | all four | model, `model` bench, 10^6 bits a point |
| Model eye height against transistors | within 20 % | 8.07 % (ss_0p665v_m40c) | all four, both wire loads | model and schematic, `lane` bench, 128 bits |
| Model sampling margin against transistors | within 20 % | 14.60 % (ss_0p665v_125c, doubled wires) | all four, both wire loads | model and schematic, `lane` bench, 128 bits |
| Logic bench | no failed case | 0 of 8 | once | model, `logic` bench on the committed typical characterisation |
| Reset test | no unknown output | 0 | once | Icarus, `reset` bench |
| Slicer offset after trim, 20 seeds | at most 10 mV | 7.52 mV (ff_0p735v_m40c, seed 17 d0); 3.45 to 4.98 mV at the other corners | all four | schematic, `slicer_offset` bench, seeds 1 to 20 |
| Slicer offset after trim, 20 seeds, doubled wires | at most 10 mV | 8.77 mV (ss_0p665v_m40c, seed 2 e0); 3.26 to 8.19 mV at the other corners | all four | schematic, `slicer_offset` bench, as above |
| Mismatch seeds of the slicer offset run | at least 20 | 20 | all four | schematic, `slicer_offset` bench |
| Slicer flip after +50 and -50 mV histories | at most 1 mV | 3.86 mV (ff_0p735v_m40c, level 4), missed; 1.20 to 3.05 mV at the other corners, all missed | all four | schematic, `slicer_history` bench, 16 periods of history |
| The same, doubled wires | at most 1 mV | 1.89 mV (tt_0p70v_25c, level 4), missed; 0.75 to 1.00 mV at the other corners | all four | schematic, `slicer_history` bench |
| Routed setup and hold slack of the logic, slow and fast Liberty, 5 % derate | at least 0 | 3.73 ps (setup, slow), 6.34 ps (hold, fast) | once | extracted routed layout of the logic, `flow` bench |
| Detailed-route violations of the logic | 0 | 0 | once | `flow` bench |

| Row of the project | Limit | Worst figure | Corners | Source, run |
|---|---|---|---|---|
| Short or missing clock pulses while stepping | 0 | 0 | all four | schematic, `phase_mux` bench |
| Edge bits between equal data bits that differ | 0 | 0 in every run | all four, both wire loads | schematic, `lane` bench, 128 bits a run |
| Data-to-edge clock spacing error | within 3 ps | 1.46 ps (ss_0p665v_m40c) | all four, both wire loads | schematic, `lane` bench |
| Even/odd data clock skew | within 3 ps | 1.95 ps (ss_0p665v_125c, doubled wires) | all four, both wire loads | schematic, `lane` bench |
| Residual slicer offset with the logic's trims, seed 1 | at most 10 mV | 3.38 mV (ss_0p665v_m40c) | all four, both wire loads | schematic, `lane` bench |
| Lock from every initial phase at typical | no failed start | 0 of 48 | typical | model, `model` bench |
| Slicer offset after trim at typical, 20 seeds | at most 10 mV | 3.45 mV (seed 17 e1) | typical | schematic, `slicer_offset` bench, seeds 1 to 20 |
| Late phase-detector votes on the lane's `din`, edge code two steps early | 0 | 0 late votes | all four | schematic, the lane's last segment, `lane` bench |

The datasheet (`doc/datasheet.rst`) gives every run's figures, the codes the logic found, and the
CPU time of each bench. The full list of rows and block budgets not met yet is `signoff/pending`,
which `make check` prints before the sign-off run.

## Blocks

| Cell | File | Function |
|---|---|---|
| rx_term | `circuits/rx_term.sp` | 150 fF pad and ESD per leg, 2 x 50 ohm to a centre tap held at 0.70 VDD by a 6 and 14 kohm divider and decoupled by 2 pF |
| ctle_stage | `circuits/ctle_stage.sp` | source-degenerated CML stage with split mirrored tails, boost code b2..b0 opening degeneration shunts and switching in 32, 64 and 128 fF |
| ctle_offset | `circuits/ctle_offset.sp` | common offset trim on the CTLE output, code c6..c0 in offset binary, an NMOS pair that steers its tail between the outputs with its gates on complementary 7-bit R-2R ladders, and PMOS pushes that hold the common mode |
| slicer | `circuits/slicer.sp` | StrongARM latch with driven q and qb and weak keepers that hold the decision for the period, trim level t6..t0 in offset binary by a second input pair on two complementary 7-bit R-2R ladders of 12.5 kohm at the gates, with no hold capacitor |
| phase_mux16 | `circuits/phase_mux16.sp` | Gray predecode to 16 one-hot lines, two dynamic flops per line on the complement of its phase, matched and-or tree and three-inverter buffer per output, ph(k) to clkp and ph(k+8) to clkn |
| clock_buffer | `circuits/clock_buffer.sp` | two inverters per rail for clkp and clkn, driving the retimers, the d1 latch and clkdiv4 from the data mux, and an identical load on the edge mux |
| retime_ff | `circuits/retime_ff.sp` | master-slave clocked-inverter flip-flop on the rising edge with a local clock inverter, q follows d |
| retime_latch | `circuits/retime_latch.sp` | the slave stage of retime_ff alone, inverting and transparent while clk is high, which holds d1 back to the buffered clk_dn |
| clkdiv4 | `circuits/clkdiv4.sp` | two differential toggle stages with keepers, c4 on clkp rising and c2 on c4p rising, from any start state |
| demux14 | `circuits/demux14.sp` | 1:4 by two 1:2 stages on c4 and c2 from clkdiv4, the four bits launched together on the falling edge of c2p, q0 the oldest |

`circuits/rx_frontend.sp` and `circuits/rx_lane.sp` are the levels above and carry the long-net
wire estimates. `circuits/README.md` gives the ports of each cell and the device and wire
conventions. Each bench folder under `benches/` has a README with its method and results.

## Building and testing

The project needs the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with the BSIM-CMG OSDI model, g++,
GNU make, GoogleTest (the unit tests), Python 3 with numpy and matplotlib (`/usr/bin/python3`),
Verilator (the link model and the unit benches of the logic), Icarus Verilog (the reset test), Yosys
with `read_slang` (the synthesis check of the logic), OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (the routed logic), the jemalloc library (`libjemalloc2`, preloaded in detailed
routing), KLayout with its Python module under `$PYTHON_EXE` (the layout plot), and the `signoff`
command. `signoff` is the
project's sign-off tool: only a run whose last line is `SIGNOFF PASS` is signed off. A run that
ends in `SIGNOFF OPEN` has every failure on the pending list (`signoff/pending`, which the run
prints) and is not signed off.

| Command | What it does |
|---|---|
| `make` | builds the measurements, the link model, the logic bench and the unit tests |
| `make test` | runs the unit tests of the measurements and the model, the lint, synthesis and unit benches of the logic, and every plot generator into `build/plots` |
| `make lane` | runs the lane bench through `signoff sim` at `CORNER` (default tt_0p70v_25c), with both wire loads or the one `WSCALE` names |
| `make characterise` | runs the block characterisations of the model alone at `CORNER` and `WSCALE` |
| `make phase-mux` | runs the phase-mux stepping bench at `CORNER` |
| `make slicer-offset` | runs the slicer offset bench over its 20 mismatch seeds at `CORNER`, with both wire loads or the one `WSCALE` names |
| `make slicer-history` | runs the slicer history bench (the flip after 16 periods of +50 and of -50 mV) at `CORNER`, with both wire loads or the one `WSCALE` names |
| `make ctle-offset` | runs the common offset trim's bench in the front end at `CORNER`, with both wire loads or the one `WSCALE` names |
| `make lane-seed SEED=n` | runs the lane bench on mismatch seed n at `CORNER`, outside the sign-off run |
| `make model-agree-prbs15` | runs the lane bench on a PRBS-15 far end (`LANE_PATTERN=prbs15`) at `CORNER` and `WSCALE` and compares the model's eye with the lane's on the same bits, outside the sign-off run |
| `make model-wire2x` | runs the model bench at every corner with doubled wire loads |
| `make logic-char` | remakes the typical characterisation under `tests/cases/logic_char` that the logic bench runs on |
| `make model-speed` | prints the link model's bits per second on one core |
| `make model-gains` | runs the link model at every kp and ki setting and writes the tracking-gain table |
| `make model-plots` | runs the margin scan and the training trace on the link model and draws their plots |
| `make frontend-eye-table`, `make frontend-eye-plot` | write the table of the eye against boost code from the datasheet and the eye bench's run folders, and draw it |
| `make flow` | runs the `flow` bench: the logic through the OpenROAD flow, timed at the slow and fast Liberty corners |
| `make flow-plot` | draws the routed logic from the flow's GDS |
| `make check` | the test command: builds everything, runs the unit tests, then `signoff run signoff/edesel.toml` |

`.ci/run` installs the Debian packages the build uses, checks that the tools above are on the
path, and runs `make check`.

## Documents

`doc/datasheet.rst` holds the lane, model and block figures, the ports, the start-up sequence,
the logic chapter (`doc/logic.rst`, with the register map), the crossed corners
(`doc/crossed_corners.rst`) and the margins with doubled wire loads. `doc/design_review.rst`
gives the review findings and what covers each, and `doc/failures/` a short note for each design
failure met on the way. `model/README.md` describes the link model.
