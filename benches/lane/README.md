# Lane bench

`run.sh` is the command bench `lane`, and with its argument `model` the command bench `model`, of
the sign-off configuration. It includes the corner header and the cells that the sign-off tool
hands it, and the levels above (`circuits/rx_frontend.sp`, `circuits/rx_lane.sp`), the board
channel and the bench phase source by path. `make lane` runs it through `signoff sim` at one
corner. `make lane-seed SEED=n CORNER=... WSCALE=...` runs the lane bench on another mismatch seed
(through `LANE_SEED`, which every part of the bench then uses in place of seed 1), outside the
sign-off run, and prints the errors, the eye, the residual offsets, the codes and the energy from
its run folders.

## Sequence

`run.sh lane` and `run.sh model` are one script. Both begin the same way.

1. `benches/characterise/run.sh` characterises the blocks at the corner and wire load of the run,
   with the lane's mismatch seed (1) on every device and the boost code in `boost_code` (its
   README gives the method). It prints `char_cpu_s`, and writes the row of `loop_latency.txt` for
   the corner and wire load into the characterisation (see the last segment below).
2. The model bench (`run.sh model`) then runs `link bench` on that characterisation and stops
   there. The model's figures are described in the model's README.
3. The lane bench (`run.sh lane`) runs `link train`: the logic trains from reset on the model and
   hands over the four trim levels (0 to 127) and the common offset code it holds at the end, the
   boost code, and the data code nearest the mean of `sel_data` over the last 256 words. The edge
   code is four steps later. The bench prints these codes and the lock time.
4. `prbs_pwl` writes the far end: PRBS-7 from seed 0x7f, 32 UI of idle that are the end of the
   previous PRBS period, then 256 bits, 0.8 Vppd into a matched 100 ohm load from 50 ohm legs
   with 15 ps edges.
5. `deck.sh` runs the whole lane for 10.05 ns on those codes, with the same mismatch on every
   device and the far end's points in behavioural sources (see the lane deck below). It starts
   with `uic` from the pad level and every node of the front end at the operating point of the
   characterisation's pulse run, because the divider and the dynamic flops give the lane no
   operating point of its own, the board's 100 nF coupling capacitors would otherwise take
   microseconds to charge, and the common trim's bias lines about 20 ns (failure note "Lane
   started with the common trim unbiased"). The compared window ends at 10.05 ns, where the run
   stops, and its last 5.5 ns hold the last segment, which moves the edge code two steps down from
   4.55 ns (below). The clock record is cut at 4.55 ns (`window_cut` in `lib.sh`, with a last row
   interpolated there), so the clock figures of step 7 see the trained codes alone.
6. `lane_compare` samples `din` at every rising c2p edge from 2 ns (32 UI) to 10.05 ns, forms the data
   stream in the stated order of `din`, takes one PRBS-7 alignment for the whole window and
   counts errors. It also checks each edge bit whose two neighbouring data bits agree, and counts
   the early and late votes of the others. c2p rises every 500 ps, so the window of 8.05 ns holds
   at least 16 words (128 bits) whatever the divider's phase.
7. `lane_clocks` measures the four mux outputs from 2 ns to the start of the last segment, and
   `eye_scan` the CTLE eye of the lane over the whole window and its sampling margin at each data
   slicer's instant (its clock edge in this run plus the aperture from the characterisation).
8. `link agree` runs the model over the same bits, window and codes and measures its eye with the
   same code, and the bench prints the differences of eye height and sampling margin in percent
   of the lane's.
9. The last segment gives the loop's delays and the detector's votes with the edge code two
   steps early (below).
10. `benches/characterise/residual.sh` runs the front end and the four slicers with the handed
    trims and common code and an idle line, and prints each slicer's residual offset (case S3).

| Figure | Meaning |
|---|---|
| mismatch_seed | the seed of the run, 1 unless `LANE_SEED` sets another |
| char_cpu_s | ngspice analysis time of the characterisation |
| boost_code, data_code, edge_code, trim_d0 to trim_e1, cos_code, lock_time_ns | the codes of the training on the model (trims as levels) and its lock time |
| errors, bits_compared, alignment | bit errors and data bits compared after 2 ns, and the PRBS-7 offset of the window |
| edge_errors, edge_bits_checked | edge bits between two equal data bits that differ from them, and how many were checked |
| early_votes, late_votes | edge bits between two different data bits that equal the later or the earlier bit |
| spacing_error_p_ps, spacing_error_n_ps | clk_ep rising less clk_dp rising, and clk_en less clk_dn, less half a UI, mean over the window |
| spacing_error_ps | the one of the two with the larger magnitude |
| even_odd_skew_ps | clk_dn rising less clk_dp rising less half a period, mean over the window |
| spacing_spread_ps, even_odd_skew_spread_ps | largest less smallest single value over the window |
| clock_period_ps, clock_edges | mean clk_dp period and the number of edge pairs measured |
| clk_dp_edge_ps, clk_dn_edge_ps | mean rising edge of each data clock within the period |
| ctle_eye_height_mv, ctle_eye_width_ui | CTLE output eye of the lane run, width at the level midway between the inner rails |
| sampling_margin_ps | the smaller distance of the two data instants from the eye's edges |
| model_eye_height_mv, model_eye_width_ui, model_sampling_margin_ps | the same figures of the model |
| eye_height_error_pct, sampling_margin_error_pct | model less lane, magnitude, in percent of the lane's figure |
| residual_mv_d0 to residual_mv_e1, residual_mv | residual offset of each slicer with the handed trims, and the largest magnitude |
| energy_pj_per_bit | the lane's VDD current and the current of its code pins over the compared window, times VDD and one UI |
| code_energy_pj_per_bit | the share of the code pins |
| phase_energy_pj_per_bit | VDD times the charging current that the 16 bench phase sources push into the lane's phase inputs, times one UI; outside the receiver's energy |
| pad_cm_v | the pad common mode over the compared window, set by the termination |
| spice_reruns | whole-lane runs repeated at a smaller step limit |
| lane_cpu_s | ngspice analysis time of the whole-lane run |
| residual_cpu_s | ngspice analysis time of the residual check |

## The last segment

The last segment lies inside the compared window, in its last 5.5 ns (`LANE_SEGMENT`), so the
whole-lane run stops at the window's end. From 4.55 ns the bench's stand-in for the logic moves
the edge code as the logic's slew stage does, one step down at the first c2p rise after a c2p low
phase and one more at the next, each the logic's clock-to-output after its c2p rise. That delay is
the latest arrival of `sel_data` after c2 on the routed logic (datasheet, chapter Logic): 229.07
ps at the slow Liberty corner, which the bench takes at tt_0p70v_25c and both slow corners, and
121.49 ps at the fast one, which it takes at ff_0p735v_m40c. The stand-in reads c2p without
loading it. Three behavioural integrators on 1 pF arm in a c2p low phase after 4.55 ns, latch at
the next c2p rise and ramp by 1 V a c2 cycle from there, and each code bit that changes is a tanh
step of about 11 ps on that ramp. The steps sit behind the static sources of the trained code and
their 100 ohm, so the energy counts the code pins' current as before, steps included.

The segment needs up to 1.3 ns for the two steps, up to 1.1 ns of din latency and five c2 groups
(2.5 ns). In the eight runs that first ran the segment after the window, and again in the eight
with it inside, the detector's groups began 1.93 to 2.33 ns after the stand-in armed, so 5.5 ns
leave at least 0.67 ns. The data bits,
the edge bits, the eye, the model's agreement and the energy are taken over the whole window,
so its last 5.5 ns run with the edge clocks moving to 15.6 ps before their crossings. Every edge
bit between two equal data bits must still equal them there, and the early and late votes of
`lane_compare` count both edge codes. The clock figures (spacing, skew and the data clocks' edges
that the sampling margin takes) come from 2 to 4.55 ns, about 20 data clock periods.

The edge code ends two steps below the trained one, two steps after the data code in place of
four. A step down moves a mux output 7.8 ps earlier, so each edge clock then rises 15.6 ps before
its crossing, and a retiming rank that keeps the bits in their stated order and a detector of
the right sense give early votes only (an early vote moves the code up, in the model as in the
logic).

`loop_latency` (`measure/loop_latency.cpp`) reads `lane_loop.txt` and measures both delays.

- For each step it takes the last c2p rise before the code pins cross VDD/2, the rise of the
  edge mux's predecode line that selects the new code, and the first rise of `clk_ep` or
  `clk_en` at the new phase, which is the first rise whose offset from that clock's last rise
  before the pins moved lies nearer the step than zero.
- The d0 slicer's decision in each period is its output just before the next `clk_dp` rise, and
  where it changes, the instant the output crosses VDD/2. These decisions are matched to
  `din0` to `din3` at every c2p rise from 2 ns on, at one lag in clock periods for the whole
  record, and every bit must agree at exactly one lag. A group's latency runs from the decision of
  its oldest d0 bit to the c2p rise that samples it, and its span from that bit's `clk_dp` rise.

The tool fails on a missing column or garbled line, on other than two code-pin changes after the
segment's start (`--after`), on a step of more than one code, on a predecode line or a new phase that does not come
within a c2 cycle, on fewer than 8 groups, and on a lag that is missing or not unique. Its tests
(`tests/test_loop_latency.cpp`) run a synthetic record with known delays, steps down and up, a
longer lag, the slower step first and second, and missing or wrong inputs.

`edge_votes` then samples `din` at every c2p rise from `votes_start_s`, the first new-phase edge
of the second step plus the din latency, as `lane_compare` does, and runs `rtl/phase_detector.sv`,
Verilated, on the 16-bit groups, one a c2 cycle, with `word_load` and `clk_word` in the timing
that `clock_reset` gives them. The first group only sets the detector's last data bits. The votes
of every whole word of four groups after it, up to the end of the run, are read from `word_early`
and `word_late`, and a partial last word is left out. The tool fails on a missing column or
garbled line, on an interval between c2p rises more than a quarter off 500 ps, on fewer groups to
count than `--min-groups` (4 in the bench, one word), and when the detector gives no vote. The harness and the tool have their own tests in `make test`
(`rtl-votes`). A segment that cannot be read leaves its figures out, so its rows fail while the
other figures of the run stand.

| Figure | Meaning |
|---|---|
| segment_start_ns | the time from which the stand-in arms, where the clock record is cut |
| code_delay_ps | c2p rise to the first `clk_ep` or `clk_en` rise at the new phase, the later of the two steps |
| decode_delay_ps | c2p rise to the rise of the predecode line of the new code, the later step |
| logic_delay_ps | c2p rise to the code pins' crossing, the stand-in's clock-to-output |
| din_latency_ps | the d0 decision of a group's oldest bit to the c2p rise that samples the group, largest over the groups |
| din_latency_c2 | c2p rises after that decision up to and including the sampling one, largest over the groups |
| model_din_cycles, model_code_delay_ps | the model's figures from this run (below) |
| model_din_cycles_used, model_code_delay_ps_used | the row of `loop_latency.txt` that the training of this run used |
| detector_early_votes, detector_late_votes | the detector's word totals over the counted groups |
| wrong_votes | the late votes |
| groups_counted | groups whose votes were read |

The link model opens each c2 cycle at a data clock edge, decides the four periods after it,
hands that group to the logic `din_cycles` edges later and puts the logic's new code at the mux
decoders `code_delay_ps` after the opening edge of the cycle in which the logic changed it. The
lane's group span is split into whole c2 cycles (`model_din_cycles`) and the rest, which is added
to the decode delay (`model_code_delay_ps`), so that the model's time from a sample's clock edge
to the new code at the decoders equals the lane's. The model's mux then synchronises the code on
the complement of each phase as the transistor mux does, with no setup time of its own.

`loop_latency.txt` holds those two figures for each corner and wire load from the lane's runs
with mismatch seed 1, and both the lane and the model bench write its row into the
characterisation as `loop_latency.txt` for the link model, under the seed of the run. A corner
or wire load without a row stops the bench, so a row is added from the lane's own figures when a
corner is first run, and replaced when they change.

The script exits non-zero when a tool is missing, when ngspice fails or stops short of its stop
time, or when a figure cannot be read.

## The lane deck

`deck.sh` writes and runs the whole-lane deck in the current folder on the codes in its
environment (`boost`, `data_code`, `edge_code`, `trims` as four levels d0 d1 e0 e1, `cos_code`,
`pad_start`, `start_ic`, `settle`, `window_stop`, `stop`, `logic_delay`) and leaves these files
for the scripts that follow it. `start_ic` is a file of `.ic` lines, which `run.sh` writes from the
front end's nodes in the pulse run's `frontend_op.txt`. Every code pin is driven by a static
source of 0 or VDD behind 100 ohm a bit, and the edge code's pins carry the steps of the last
segment behind their sources.

| File | Contents |
|---|---|
| `lane_din.txt` | `wrdata` of c2p and din0 to din15 |
| `lane_ctle.txt` | `wrdata` of the CTLE outputs `xlane.ctlep` and `xlane.ctlen` |
| `lane_clocks.txt` | `wrdata` of the four mux outputs, named clk_dp, clk_dn, clk_ep and clk_en |
| `lane_loop.txt` | `wrdata` of c2p, clk_dp, the d0 slicer's output (d0), din0 to din3, the edge code pins se0 to se3, clk_ep, clk_en and the edge mux's predecode lines lo0 to lo3 and hi0 to hi3 |
| `lane_supply.txt` | `name = value` lines: supply_current_a, code_current_a, code_energy_pj_per_bit, energy_pj_per_bit, phase_current_a, phase_energy_pj_per_bit and pad_cm_v, over the window from `settle` to `window_stop` |
| `lane.log` | the ngspice log, with `supply_current`, `code_current`, `pad_p`, `pad_n` and `phase_current` |
| `far_end_smooth.inc` | the far end of `prbs_pwl` with each pwl leg as a behavioural source |

`build/bin/lane_clocks lane_clocks.txt --threshold VDD/2 --start SETTLE` prints the clock figures
of the table above as `name = value` lines. It fails on a missing column, on fewer than 8 rising
edges of a clock after the start, and on any interval between rising edges more than a quarter
period away from 125 ps.

The slicers' trim ladders hang on their code pins, so part of the trim's current comes from the
logic's output drivers and not from the lane's VDD pin. The deck sums the current that every code
source at 1 delivers (`-i(V...)` of the sources of the select, boost, common code and trim bits
that are set) over the window and adds it to the supply current for `energy_pj_per_bit`. A source
at 0 only returns current to ground and delivers no energy. The share is printed apart as
`code_energy_pj_per_bit`.

The phase sources are smooth sines behind 100 ohm, and such a source takes most of the charge of
its net back on the falling edge, so the energy it delivers is far below what a clock driver
would take. The figure is therefore VDD times the charge that flows into the phase inputs, the
energy a phase driver on the lane's supply would draw for the 16 nets of 12 fF of wire and the
mux inputs.

## Simulator settings

Every deck sets `.option rshunt=1e10 method=trap klu` and a 5 ps step limit. The shunt lets the
dynamic flops of the phase muxes reach an operating point. The bench phases are smooth (see
`benches/phases.sp`), so they put no breakpoint and no corner in the run.

At ff_0p735v_m40c the whole-lane run starts at a 3 ps limit. At 5 and 4 ps the first Newton
iterate of a slicer's evaluation overshoots the rail at that corner and the run stops part way
(failure note "Lane transient stopped at the fast corner in the slicers' evaluation"), so each
stopped attempt cost its whole analysis time. A run that stops with "timestep too small" is still
repeated at the next smaller limit (4, 3 and 2 ps from 5 ps, 2 ps from 3 ps), and `spice_reruns`
counts those repeats.

| ff_0p735v_m40c, seed 1 | Attempts | Time points | Analysis time |
|---|---|---|---|
| wire load 1, starting at 5 ps | 5 ps stopped at 1.21 ns, 4 ps at 1.03 ns, 3 ps through | 384 + 349 + 3867 | 164 + 106 + 474 s |
| wire load 1, starting at 3 ps | 3 ps through | 3867 | 636 s |
| wire load 2, starting at 5 ps | 5 ps stopped at 2.23 ns, 4 ps at 6.22 ns, 3 ps through | 629 + 1896 + 3867 | 81 + 271 + 484 s |

The run at 3 ps is the same deck as the last attempt before, with the same 18966 Newton iterations
and the same figures (errors 0 of 128 bits, CTLE eye 359.4 mV, sampling margin 24.2 ps, residual
4.85 mV with single wires). Its analysis time is higher only because the machine was more heavily
loaded. The stopped attempts had taken 36 % of the whole-lane analysis time at that corner with
single wires and 42 % with doubled wires.

## CPU time

The lane costs 11 to 15 us of ngspice time for each device and Newton iteration, and nearly all
of it is the evaluation of the BSIM-CMG devices, so the cost is devices times iterations. At the
5 ps step limit the time points are set by the limit, about 200 a nanosecond, and the iterations
by the method, the far end's breakpoints and rejected steps. The first sign-off run took 19 to 24
CPU minutes a lane run, and 638 s of analysis at tt_0p70v_25c with single wires on an idle
machine (11.5 ns, 4630 time points of which 938 rejected, 20106 iterations, 2838 devices).

Each lever was first tried on 4 ns of the whole lane at tt_0p70v_25c with single wires (data code
2, trims +0, boost 6), and the Newton iterations and the devices are compared, because the CPU
seconds of those runs vary by 30 % with the load of the shared machine.

| Attempt | Devices | Time points (rejected) | Iterations | Devices x iterations | Kept |
|---|---|---|---|---|---|
| first lane: gear, clipped-sine phases, PWL far end | 2838 | 1608 (318) | 6957 | 19.7 M | |
| trapezoidal rule | 2838 | 1061 (36) | 4992 | 14.2 M, -28 % | yes |
| gear, far end with tanh edges and no breakpoints | 2838 | 1483 (391) | 6603 | 18.7 M, -5 % | |
| trapezoidal rule, tanh far end | 2838 | 839 (15) | 4476 | 12.7 M, -36 % | no, see below |
| first two-flop phase muxes and clock buffers, trapezoidal rule | 2566 | 1061 (36) | 5223 | 13.4 M, -32 % | yes |
| the same with the tanh far end | 2566 | 840 (16) | 4624 | 11.9 M, -40 % | no, see below |
| final design, trapezoidal rule, KLU, tanh phases | 2572 | 1061 (36) | 5254 | 13.5 M, -31 % | yes |
| the same with the far end as a B-source PWL, same corners and no breakpoints | 2572 | 834 (12) | 4427 | 11.4 M, -42 % | no, see below |

The further levers were measured on a 2 ns static run of one phase mux or on the whole lane.

| Lever | Run | Result | Kept |
|---|---|---|---|
| KLU in place of the default sparse solver | whole lane, 10.05 ns, tt_0p70v_25c | factor and solve time 21 s in place of 65 s at the same iteration count, about 9 % of the run | yes |
| tanh-shaped phases in place of clipped sines | one mux, doubled wires | 1663 in place of 2387 iterations at tt_0p70v_25c and 1595 in place of 2435 at ss_0p665v_125c, no rejected step in place of 156 and 190; no change with single wires | yes |
| step limit 6.25, 7.5 and 10 ps in place of 5 ps | one mux, trapezoidal rule | 14 %, 22 % and 28 % fewer iterations, but the clkp edge 3.3, 3.7 and 4.5 ps later than with a 0.25 ps limit, against 1.6 ps at 5 ps and 2.5 ps with gear at 5 ps | no |
| abstol 1e-10 and vntol 1e-5, or reltol 3e-3 | one mux, trapezoidal rule | 4 % and 6 % fewer iterations | no, too little to prove |
| three flops a select line to two (1016 to 872 devices a mux), clock buffers and the d1 latch added | whole lane | 2572 in place of 2838 devices, iterations within 5 % | yes |
| compare window from 2.5 to 11.5 ns shortened to 2 to 10.05 ns | whole lane | 12.6 % less simulated time, 128 bits still compared | yes |
| far end's pwl legs as B-sources of the same points | whole lane, logic's codes, tt_0p70v_25c single wires, ss_0p665v_125c and ff_0p735v_m40c | 9.4 %, 17.9 % and 7.9 % fewer iterations, figures below | yes |
| reltol 2e-3, abstol 1e-10 and vntol 1e-5, B-source far end | whole lane, logic's codes, tt_0p70v_25c and ff_0p735v_m40c, single wires | 11228 in place of 11856 iterations (-5.3 %) and 16675 in place of 17463 (-4.5 %); eye -0.84 and +0.16 mV, eye width +0.006 and +0.0005 UI, sampling margin +0.24 and +0.05 ps, spacing error +0.11 and 0.00 ps, skew +0.05 and 0.00 ps | no, not run at the other corners, and it loosens the run that the model is judged against |

Taking the breakpoints out of the far end gives another 10 to 16 %, with tanh edges or with the
same PWL written as a B-source (`v = pwl(time, ...)`), which has the same corners and sets no
breakpoints. `deck.sh` therefore rewrites each pwl leg of the far end that `prbs_pwl` writes as a
B-source of the same points (`smooth_far_end` in `lib.sh`, tested by
`tests/test_far_end_smooth.sh`). On the logic's codes at tt_0p70v_25c with single wires (data
code 3, trims 33 38 5 33, boost 6, seed 1) it gave these figures against the PWL source, with
the same characterisation and codes.

| Far end | Time points (rejected) | Iterations | Errors / bits | Eye height | Eye width | Sampling margin | clk_dp, clk_dn edge | Spacing error p, n | Even/odd skew | Spacing spread, skew spread | Energy |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PWL voltage source | 2653 (77) | 13085 | 0 / 128 | 389.84 mV | 0.8844 UI | 26.62 ps | 67.70, 6.21 ps | 1.679, 0.077 ps | 1.008 ps | 1.254, 1.837 ps | 0.2064 pJ/bit |
| B-source, same points | 2043 (11) | 11856, -9.4 % | 0 / 128 | 387.83 mV | 0.8792 UI | 25.98 ps | 67.93, 6.79 ps | 1.674, -0.355 ps | 1.353 ps | 0.015, 0.020 ps | 0.2065 pJ/bit |

The eye moved by 2.0 mV (0.5 %) and 0.005 UI, the sampling margin by 0.65 ps and the clock edges
by up to 0.58 ps. The spreads of the spacing and the skew over the window fell from more than a
picosecond to 0.02 ps, so most of the earlier spread was the far end's breakpoints, which placed
the time steps around each clock edge differently from one edge to the next. The model's
agreement figures went from 1.32 % to 0.81 % (eye height) and 4.63 % to 2.25 % (sampling margin).
The analysis time was 476 s and 314 s, on a machine whose load changed between the runs.

The trapezoidal rule and the phase shape were proved on the whole lane against the earlier
settings (gear, clipped-sine phases, default solver) on one deck at tt_0p70v_25c with single
wires, data code 2, 10.05 ns. That deck held an intermediate design (the first two-flop mux, a
smaller clock buffer and no d1 latch), and the comparison was not repeated on the final one.

| Settings | Errors / bits | Eye height | Eye width | clk_dp edge in the period | Spacing error | Even/odd skew | Energy | Iterations | CPU |
|---|---|---|---|---|---|---|---|---|---|
| gear, clipped sine, sparse | 0 / 128 | 329.06 mV | 0.8686 UI | 59.85 ps | 0.260 ps | 0.039 ps | 0.1933 pJ/bit | 17565 | 634 s |
| trapezoidal rule, tanh, KLU | 0 / 128 | 329.74 mV | 0.8715 UI | 60.22 ps | 0.195 ps | 0.038 ps | 0.1932 pJ/bit | 13284 | 438 s |

All four clocks moved by 0.30 to 0.37 ps, the eye by 0.7 mV and 0.003 UI, and the alignment and
the compared bits are the same.

## Results

`doc/plots/lane_ctle_eye.png` is the CTLE output of a schematic lane run folded over two UI after
2.5 ns, drawn by `plot_eye.py` from the run's `lane_ctle.txt`. That run is the lane bench at
ss_0p665v_125c with single wires in the release run at commit 7231c41 (`signoff run
signoff/edesel.toml --release` in a clean clone): mismatch seed 1, boost code 6, the logic's trims
and data code 0, PRBS-7, 10.05 ns of which 7.55 ns are folded. `make test` runs the generator on
a synthetic waveform under `tests/cases/plots` into `build/plots`, and leaves the committed plot as
it is.

Before the common offset trim and the phase mux were rebuilt, on the seven-bit slicer trim and
the first common offset code, the bench was run at tt_0p70v_25c with both wire loads, and every
row it holds was met: 0 errors in 128 bits and 0 edge errors in 64 at single wires, 0 in 128 and 0 in 64 with doubled wires, eyes of 310.8 and 305.9 mV and
0.879 and 0.874 UI, model agreement of 0.57 and 1.94 % (eye height) and 1.07 and 6.91 %
(sampling margin), residual offsets of at most 8.39 and 6.38 mV on levels 66 51 87 69 and
66 50 88 69 with common code 61 in both, and 0.232 and 0.264 pJ/bit, single wires first.
The runs took 565 and 607 s of ngspice time (248.5 and 247.3 s of characterisation, 295 and
333 s of whole-lane transient in 11161 and 10555 iterations, 21.8 and 27.1 s of residual
check), against the 8 CPU minutes that the architecture gives the run with doubled wires.

With the last segment inside the compared window the bench was run at every corner and wire load,
one `signoff sim` run each on the benches of commit 773b120 (datasheet, sections Last segment of the
lane and CPU time). Every row it holds was met in each, with 0 errors in 128 bits, 0 edge errors and
0 late votes of 17 to 19 early, on the same trained data codes as the runs with the segment after
the window described next. At tt_0p70v_25c, with trims 65 52 87 67 and common code 68 at both wire
loads, the figures moved little from those runs: eyes of 260.3 and 256.2 mV and 0.886 and 0.877 UI,
model agreement of 0.77 and 1.16 % (eye height) and 0.33 and 6.56 % (sampling margin), spacing errors
of -0.56 and 0.84 ps, even/odd skews of -1.13 and 0.79 ps, residual offsets of at most 3.04 and 1.33
mV and 0.295 and 0.327 pJ/bit, single wires first. The code delays, din latencies and model figures
moved by 2 ps at most at every corner, but for the second step at ss_0p665v_m40c with single wires,
which met its synchroniser's phase a clock period later (498.12 against 373.17 ps) while the model's
figures stayed within 0.6 ps. At ss_0p665v_125c with doubled wires the eye (188.8 mV), the skew (1.95
ps) and the sampling-margin agreement (14.60 %) came within 0.7 mV, 0.01 ps and 0.08 % of the worst
figures of the sign-off run at commit 44d656e.

The runs took 335.7 to 452.5 s of ngspice time at typical and the slow corners and 548.9 and 732.6 s
at ff_0p735v_m40c (doubled and single wires), against 743 to 1419 s with the segment after the
window. At tt_0p70v_25c they took 452.5 and 386.3 s (182.7 and 160.7 s of characterisation, 256 and
203 s of whole-lane transient in 12064 and 10742 iterations, 13.7 and 22.7 s of residual check), and
the whole-lane transient now costs 8 % more iterations than the 10.05 ns run without a segment. The
bench still misses its 480 s at ff_0p735v_m40c, where the whole-lane run needs its 3 ps step limit
(338 and 388 s) and the characterisation's mux-edge deck runs at 4 ps or less.

With the last segment after the window the bench was run at every corner and wire load, one
`signoff sim` run each (datasheet, section Last segment of the lane, which has the delays, votes
and CPU of all eight).
Every row it holds was met in each, with 0 errors in 128 bits, 0 edge errors and 0 late votes.
The typical runs trained on the model's earlier delays (2 c2 cycles, 50 ps). The window's rows were all met: 0 errors in
128 bits and 0 edge errors in 63 and 64, eyes of 259.6 and 256.9 mV and 0.883 and 0.879 UI,
model agreement of 0.48 and 1.41 % (eye height) and 0.11 and 6.44 % (sampling margin), spacing
errors of -0.61 and 0.92 ps, even/odd skews of -1.12 and 0.81 ps, residual offsets of at most
3.04 and 2.15 mV and 0.295 and 0.328 pJ/bit, single wires first, on data codes 12 and 4. The
segment gave code delays of 410.26 and 372.42 ps, din latencies of 970.68 ps (2 c2 cycles) and
1004.86 ps (3 c2 cycles), model figures of 1 cycle and 737.02 ps and of 2 cycles and 271.41 ps,
and 33 and 34 early votes with no late vote over 8 groups. The runs took 1032 and 933 s of
ngspice time (326.3 and 279.7 s of characterisation, 684.5 and 626.3 s of whole-lane transient in
21324 and 18625 iterations, 20.4 and 26.6 s of residual check), so the segment nearly doubles the
transient (failure note "Lane's last segment over the lane's CPU budget"). The window's figures
moved from the run above because the design and the training changed between the two (data code
3 and 12), and no run of the earlier bench on the same design was completed.

The lane's figures at every corner and wire load on the present design (seven-bit slicer trim,
common offset code, rebuilt phase mux, last segment inside the window), on the codes the logic
found on the model with the mismatch of seed 1, are in the datasheet's lane chapter, from the
sign-off run of `.ci/run` in a clean clone of commit 31cc8a8 (schematic). Every row the bench holds
was met in all eight runs. In that run the whole-lane transient took 257.6 to 486.0 s of ngspice
time a run, the characterisation 143.0 to 534.2 s and the residual check 10.8 to 25.4 s, 425.9 to
934.7 s a run in all (433 to 943 s of wall time), against the 8 CPU minutes of the architecture,
which only ss_0p665v_125c with doubled wires met. Each ngspice log of a run folder is counted once,
at its last running total, because the pulse run's log prints its total twice. The most was at
ff_0p735v_m40c, 934.7 s with single wires and 753.0 s with doubled wires, where the whole-lane run
needs its 3 ps step limit. No whole-lane run was repeated (`spice_reruns` = 0 in all eight). Other
benches' ngspice runs shared the 8 cores, so these times are upper bounds. On the earlier slicer
the sign-off run at commit 3f5ac09 took 818 to 1447 s a lane run, with 427 to 882 s of whole-lane
transient, 337 to 530 s of characterisation and 36 to 66 s of residual check. The attempts above on the whole-lane deck's cost were made before the lane ran on the
logic's codes. In the first sign-off run, with the PWL far end, the whole-lane transient took 345
to 659 s a run and a whole run of the bench 13 to 24 CPU minutes. At ff_0p735v_m40c its
whole-lane deck stopped once with "timestep too small" and was repeated at a smaller step limit
(`spice_reruns = 1`), with single wires in that run and with doubled wires in the bench's run
alone (484 s of whole-lane transient, 19 minutes for the bench).

The runs below came after the first sign-off run, through `signoff sim` on the logic's codes with seed
1, on a machine loaded with up to a dozen other simulations, so their analysis times compare only
roughly and the Newton iterations of the whole-lane run are given as well. CPU is the bench's
whole user time.

| Corner, wires | Decks | Characterisation | Whole-lane run (iterations) | Residual check | Bench CPU |
|---|---|---|---|---|---|
| tt_0p70v_25c, single | as in the first sign-off run | 436.8 s | 476 s (13085) | 33 s | 13.4 min |
| tt_0p70v_25c, single | far end as B-source | 350.6 s | 314 s (11856) | 29 s | 11.2 min |
| tt_0p70v_25c, single | and the mux deck at 5 ps | 262.7 s | 328 s (11856) | 23 s | 10.3 min |
| ss_0p665v_125c, doubled | far end as B-source, mux deck at 5 ps | 228.8 s | 247 s (8981; 10937 with the PWL far end) | 35 s | 8.6 min |
| ff_0p735v_m40c, single | 3 ps first, PWL far end | 509.0 s | 636 s (18966) | 25 s | 16.8 min |
| ff_0p735v_m40c, single | 3 ps first, B-source | 408.1 s | 505 s (17463) | 28 s | 15.8 min |
| ff_0p735v_m40c, doubled | 3 ps first, B-source, pulse deck at 5 ps | 427.6 s | 438 s (15933; 17554 with the PWL far end at data code 4) | 32 s | 14.9 min |

Every row of the specification that the bench measures was met in each of these runs. At
ff_0p735v_m40c with single wires the B-source far end moved the eye by -0.25 mV and the clock
edges by up to 0.15 ps, and left the codes as they were. Against the
first sign-off run the ss_0p665v_125c run with doubled wires moved the eye by -2.7 mV (285.6 to 282.9
mV, the figure of the sign-off run at 3f5ac09 too) and 0.003 UI, the sampling margin by 0.3 ps, and the model's agreement to 5.55 % (eye height)
and 0.47 % (sampling margin). At ff_0p735v_m40c with doubled wires the pulse deck at 5 ps moved
the training to data code 3 in place of 4, with an eye of 356.6 mV in place of 359.4 mV and
agreement figures of 1.73 % and 9.04 %; the pulse deck stays at 4 ps (characterisation README).
