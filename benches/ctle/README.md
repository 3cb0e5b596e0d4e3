# Front end

The front end is the termination, two CTLE stages and the common offset trim between the pads and the slicers. `rx_frontend` is a level above the cells and contains only `rx_term`, two `ctle_stage` instances, one `ctle_offset` on the second stage's outputs and the long-net wire loads of 6 fF per leg from pad to the first stage and 2 fF per leg between the stages, both times `wscale` and `cscale`.

## Termination

Each pad carries 150 fF of pad and ESD and a 50 ohm leg to a centre tap. A 6 kohm and 14 kohm divider from VDD holds the tap at 0.70 VDD with 35 uA at typical, and 2 pF decouples it. The tap sits at 0.490 V at typical, 0.466 V at both slow corners and 0.515 V at the fast corner. The board coupling capacitors leave the pad common mode to this tap, so the tap is also the input common mode of the first stage.

## CTLE stage

Each stage is an NMOS source-coupled pair of 128 fins with resistive loads and split tails of 192 fins. The tails mirror a 16-fin diode fed from VDD through a bias resistor, so the load drop follows a resistor ratio and the output common mode stays inside the slicer window at every corner. The degeneration network between the two sources holds a base resistor, three shunt branches and three capacitor branches. A set boost bit opens its shunt through a local inverter and closes its capacitor switch, so code 7 has the most degeneration and capacitance and code 0 has the least of both and no capacitance. The capacitor branches are 32, 64 and 128 fF, each built as two capacitors of twice the value around its switch, with 20 kohm resistors holding the open switch at the source level.

The load, bias resistor and base degeneration are instance parameters of the cell. The second stage uses the defaults, and the first stage overrides all three:

| Parameter | First stage | Second stage |
|---|---|---|
| rload | 280 ohm | 250 ohm |
| rbias | 5.6 kohm | 6.7 kohm |
| rdegen | 750 ohm | 550 ohm |

The first stage runs about 20 % more current into a larger load, so the interstage common mode (0.48 V at ss_0p665v_125c, 0.50 V at typical) sits below the output common mode and the second pair keeps its drain headroom at full swing. Its larger base degeneration lowers its DC gain at the high codes, which restores the boost that the slower interstage pole would otherwise take away.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode 0.46 to 0.52 V |
| outp, outn | out | differential output to the next stage or the slicers |
| b0, b1, b2 | in | boost code, b2 the most significant, static CMOS levels |
| vdd, vss | supply | 0.70 V supply and ground |

`rx_term` has the ports `padp padn vdd vss`, and `rx_frontend` has `padp padn outp outn b0 b1 b2 c0 c1 c2 c3 c4 c5 c6 vdd vss` in the same sense as the stage, with c6..c0 the common offset code. Every deck drives the code pins as the logic does, each from a static source of 0 or `{vdd}` behind 100 ohm, and holds the code at 64 unless it sweeps it.

## Common offset trim

`ctle_offset` cancels the CTLE's own offset, which is common to the four slicers, at the second stage's outputs. Each of the seven bits owns a binary-weighted NMOS sink and a PMOS push of equal weight. A set bit steers its push into outp and its sink out of outn, and a clear bit the reverse, so the differential output moves by twice the bit current times the load while the common mode stays where the stage puts it. The code c6..c0 is offset binary: code 0 gives the most negative output, 127 the most positive, and 64 lies half a step above zero. One resistor from VDD feeds a 4-fin NMOS diode, which biases the 1-fin sink units directly and the 2-fin push units through a replica leg and a 6-fin PMOS diode, so push and sink track and both follow the ratio of the reference resistor to the stage's load over corners. The bias lines carry 1 pF each to hold the mirror gates while every bit switches. Each bit has its own inverter for the complement, and the cell has 59 devices.

The trim adds no wire estimate, because it is placed at the second stage's loads.

## Offset trim bench

`offset_trim.sh` is a command bench for the front end with the trim. It runs the front end at boost code 6 with the line idle behind the board's coupling capacitors and the lane's load with its clocks held low (`ctle_slicer_load_held`). A first ngspice run finds the operating point of the front end without the trim, which the script strips from `rx_frontend.sp` (`rx_frontend_bare.sp`), for the common-mode shift and the supply current that the cell adds. The main run sweeps the code from 0 to 127 in one DC sweep, each point starting from the last, with every bit driven through 100 ohm from a source that decodes the swept value. The deck checks that every point ran with the bits of its code and writes the idle output, common mode and added supply current of every code to `offset_codes.txt`, which the script prints.

A transient then starts at code 0, sets every bit at 200 ps (20 ps edges) and clears them all at 950 ps, and writes the differential output to `offset_settling.txt`. The settling time runs from the middle of the code edge to the last time the output lies more than half a mean step from its final level (the mean over the last 100 ps before the next edge), and is given in periods of 125 ps.

| Figure | Meaning |
|---|---|
| range_low_mv, range_high_mv | idle output (p minus n) at code 0 and 127 |
| idle_code64_mv | idle output at code 64 |
| largest_step_mv, smallest_step_mv | largest and smallest change between adjacent codes, with the upper code of each in `largest_step_code` and `smallest_step_code`; a smallest step above 0 shows the code monotonic |
| mean_step_mv | range over 127 |
| cm_code64_v, cm_bare_v | output common mode at code 64 and without the trim |
| cm_shift_range_mv | highest less lowest common mode over the codes |
| cm_shift_bare_high_mv, cm_shift_bare_low_mv | highest and lowest common mode over the codes less the one without the trim |
| added_supply_ma | most supply current that the trim adds to the front end over the codes |
| settle_rise_periods, settle_fall_periods | settling after the step from code 0 to 127 and back |
| settled_rise_error_mv, settled_fall_error_mv | settled transient level less the DC sweep's level at the same code |

With `CTLE_OFFSET_SEED` set, the script builds `measure/mismatch.cpp` into the run folder and puts 10 mV of threshold mismatch from that seed on every device of both decks, as the slicer offset bench does. The draw follows each device's path, so the front end without the trim carries the same mismatch as the one with it, and the script prints `seed`.

The script fails when either ngspice run fails or does not finish, when a point ran with the wrong bits, when the sweep misses a code, when the code table is not 128 rows of its four columns, when a seed puts mismatch on no device, and when the transient stops before 1700 ps. The figures are in the datasheet, chapter Front end, section Common offset trim. A run takes about 3 CPU minutes.

## Load

Every front-end bench loads the CTLE output as the lane does, with 8 fF of wire per leg and the four slicers at trim level 64 (`slicer_load.sp`). Each slicer output carries 4 fF of wire per rail and its next stage: a retime_ff for d0 (on clk_dn), e0 (on clk_dp) and e1 (on clk_dn), and for d1 a demux14 whose c4 and c2 come from a clkdiv4 on clk_dp and clk_dn. Each slicer clock carries the 6 fF wire of a mux output, and clk_dp and clk_dn the 8 fF more of the divider wire.

In the eye bench the slicers are clocked by the bench phases 0, 8, 4 and 12 of `benches/phases.sp` (10 ps edges through 100 ohm) in place of the muxes, so their kickback reaches the CTLE output. The AC and DC benches cannot toggle a clock, so they hold all four clocks through 100 ohm, once low and once high, and report the worse of the two. With the clocks held, the demux and divider flops have no operating point, so these benches use `ctle_slicer_load_held`, in which d1 drives a retime_ff on clk_dp in place of its demux (the retime_ff input is the larger). A slicer output at a rail carries no AC signal back to the CTLE, so the substitution does not reach the figures.

## Results

Every figure below comes from the schematic with junction estimates and wire loads and the lane's load described above, with no mismatch and no noise. Each run was one `signoff sim` of the bench at one corner and wire load. The eye runs were made before the common offset trim, into `build/sim/frontend-<bench>-<corner>-w<wscale>/`, and the other runs with the trim at code 64, into the folders each section names. Gain is from the differential pad voltage to the differential output of the second stage.

### Boost

Boost is the gain at 8 GHz over the gain at 100 MHz (`frontend_ac`), with the common offset trim at code 64, from runs into `build/sim/ctle-ac-<corner>/`. Each figure is the worse of the two held clock levels, and that was the clocks held high for every code at every corner and wire load, by 0.07 to 0.11 dB.

| Corner | wscale | DC gain, code 0 | Boost at 8 GHz, codes 0 to 7 (dB) | Peak over DC, code 7 | Output common mode | Stage 1, stage 2 current |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 5.4 dB | -0.8 -0.1 1.1 2.2 6.1 8.0 12.0 14.6 | 14.7 dB | 0.548 V | 1.50, 1.27 mA |
| tt_0p70v_25c | 2 | 5.4 dB | -1.2 -0.4 0.8 1.9 5.7 7.6 11.6 14.3 | 14.3 dB | 0.548 V | 1.50, 1.27 mA |
| ss_0p665v_125c | 1 | 2.6 dB | -1.0 -0.1 1.1 2.1 5.4 6.9 10.1 12.2 | 12.3 dB | 0.519 V | 1.15, 1.02 mA |
| ss_0p665v_125c | 2 | 2.6 dB | -1.5 -0.6 0.6 1.6 4.9 6.4 9.6 11.7 | 12.0 dB | 0.519 V | 1.15, 1.02 mA |
| ss_0p665v_m40c | 1 | 6.2 dB | -1.2 -0.1 1.4 2.7 6.8 8.6 12.6 15.2 | 15.3 dB | 0.534 V | 1.05, 0.91 mA |
| ss_0p665v_m40c | 2 | 6.2 dB | -1.7 -0.6 0.8 2.1 6.2 8.1 12.1 14.7 | 14.9 dB | 0.534 V | 1.05, 0.91 mA |
| ff_0p735v_m40c | 1 | 7.2 dB | -0.6 -0.2 0.6 1.5 5.2 7.3 11.9 15.1 | 16.0 dB | 0.574 V | 2.02, 1.69 mA |
| ff_0p735v_m40c | 2 | 7.2 dB | -0.8 -0.4 0.4 1.3 5.0 7.1 11.7 14.9 | 15.6 dB | 0.574 V | 2.02, 1.69 mA |

The plan asks for 0 to at least 12 dB of peaking over the codes. Code 7 at ss_0p665v_125c with doubled wires gives 11.7 dB and misses it, and every other corner and wire load holds it. Before the trim the bench gave 12.3 dB there, and 0.9 to 1.4 dB more DC gain at code 0 (failure note "Front end: the common offset trim lowers the gain and the linear output"). The step from code 3 to code 4 is the largest, because the most significant shunt sets the degeneration of the lower four codes. The second stage's current is that of its loads and bias resistor, which the trim's pushes share. The first stage draws 2.02 mA at ff_0p735v_m40c, just above the plan's 2 mA a stage, and 1.50 mA at typical. An AC run takes 25 to 43 s of CPU time.

### Eye against boost code

The eye bench sends 192 UI of PRBS-7 at 0.8 Vppd through the board channel model into the front end and measures the eye at the CTLE output over the last 144 UI (from 3 ns) with `eye_scan`, at the level midway between the inner rails. The slicers are clocked, so their kickback is in the eye. The code with the tallest eye is reported as `best_code`.

Each cell gives the eye height in mVppd and the eye width in UI. The best code is the tallest of all eight, and the CPU time is that of ngspice in each run that makes up the row.

| Corner | wscale | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Best code | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 49 / 0.19 | 47 / 0.26 | 41 / 0.10 | 94 / 0.38 | 265 / 0.71 | 361 / 0.84 | 381 / 0.86 | 335 / 0.77 | 6 | 1242 s |
| tt_0p70v_25c | 2 | 43 / 0.15 | 47 / 0.24 | 42 / 0.11 | 80 / 0.36 | 251 / 0.71 | 347 / 0.83 | 377 / 0.86 | 333 / 0.76 | 6 | 1177 s |
| ss_0p665v_125c | 1 | 45 / 0.18 | 39 / 0.26 | 53 / 0.33 | 74 / 0.40 | 219 / 0.73 | 291 / 0.85 | 299 / 0.82 | 269 / 0.70 | 6 | 1469 s |
| ss_0p665v_125c | 2 | 31 / 0.15 | 43 / 0.10 | 58 / 0.28 | 54 / 0.35 | 201 / 0.72 | 274 / 0.84 | 284 / 0.81 | 252 / 0.69 | 6 | 496 s, 458 s |
| ss_0p665v_m40c | 1 | 63 / 0.18 | 55 / 0.25 | 74 / 0.33 | 119 / 0.41 | 343 / 0.77 | 440 / 0.88 | 414 / 0.79 | 358 / 0.66 | 5 | 558 s, 522 s |
| ss_0p665v_m40c | 2 | 44 / 0.15 | 59 / 0.22 | 78 / 0.29 | 90 / 0.37 | 320 / 0.76 | 420 / 0.87 | 398 / 0.77 | 342 / 0.64 | 5 | 545 s, 590 s |
| ff_0p735v_m40c | 1 | 35 / 0.09 | 34 / 0.08 | 63 / 0.16 | 72 / 0.30 | 205 / 0.62 | 291 / 0.75 | 347 / 0.89 | 293 / 0.85 | 6 | 580 s, 624 s |
| ff_0p735v_m40c | 2 | 35 / 0.08 | 34 / 0.09 | 62 / 0.16 | 64 / 0.29 | 200 / 0.62 | 285 / 0.75 | 345 / 0.88 | 292 / 0.84 | 6 | 1235 s |

The rows at tt_0p70v_25c and ss_0p665v_125c with single wires each come from one earlier run of all eight codes. The doubled-wire rows at tt_0p70v_25c and ff_0p735v_m40c each come from one run of all eight codes into `build/sim/frontend-frontend_eye-<corner>-w2/`. The other four rows come from two runs each, codes 0 to 3 into `build/sim/frontend-frontend_eye-<corner>-w<wscale>/` and codes 4 to 7 into the same name with `-c4567` (`FRONTEND_EYE_CODES`). Codes 4 to 7 of those four rows had been run before, with bench phases of earlier edge shape and with e0 retimed from the slicer's other rail. Every figure of the repeat is within the rounding of the earlier one, except code 7 at ff_0p735v_m40c with single wires, which moved from 294 to 293 mVppd (293.4 mVppd in the repeat).

Codes 0 to 3 leave the eye nearly closed on this channel. None of them reaches 120 mVppd, and at ss_0p665v_125c with doubled wires the tallest (code 2) is 58 mVppd at 0.28 UI, short of the specification's 60 mVppd and 0.35 UI. Every code from 4 to 7 opens more than both at both slow corners and wire loads, and the best code is 6, or 5 at ss_0p665v_m40c. Doubled wires lower the tallest eye by 2 to 20 mVppd and never change the best code.

These eyes carry no mismatch and no noise, and they come from one PRBS period per code. The specification asks for 60 mVppd and 0.35 UI at the slow corners.

`doc/plots/ctle_eye_vs_code.png` draws the table, with one line per corner and wire load. `eye_code_table.py` writes `eye_vs_code.txt` from the eye table of the datasheet (chapter Front end, section Eye against boost code) and the run folders it is given. A run's figure replaces the datasheet's cell and is kept at full precision, and a change beyond the rounding is printed. `plot_eye_vs_code.py` draws the plot from `eye_vs_code.txt`. The committed table was written from the datasheet, in which codes 0 to 3 of four rows and both doubled-wire rows at typical and at the fast corner were not yet given, and the ten runs above. `make test` runs both generators on the cases under `tests/cases/plots` into `build/plots`, and leaves the committed plot as it is.

### Return loss

Return loss is the highest SDD11 from 0.1 to 8 GHz over all eight codes and both held clock levels, into a 100 ohm differential port, from the sign-off bench `return_loss` with the trim at code 64. Its figures are in `benches/return_loss/README.md`, and they equal those without the trim within 0.01 dB.

### Linearity

Linearity is taken from the DC transfer (`frontend_linearity`), as the output where the gain has fallen 1 dB below its small-signal value, with the slicer clocks held low and the trim at code 64, into `build/sim/ctle-lin-<corner>/`. The slicer inputs are gates, and a run at ss_0p665v_125c with the clocks held low and again held high gave equal figures for every code, so the bench holds them low only. Doubled wires gave equal figures at ss_0p665v_125c and ff_0p735v_m40c, so the other corners were run at wscale 1.

| Corner | Codes 0 to 7 (mVppd) |
|---|---|
| tt_0p70v_25c | 368 366 366 366 358 355 345 328 |
| ss_0p665v_125c | 319 318 315 312 293 285 264 251 |
| ss_0p665v_m40c | 328 330 330 331 331 331 326 310 |
| ff_0p735v_m40c | 409 409 410 410 409 409 405 339 |

Codes 4 to 7 at ss_0p665v_125c miss the plan's 300 mVppd, and every other corner and code meets it. Before the trim the lowest figure was 301 mVppd, at code 7 at ss_0p665v_125c. The trim's pushes load the outputs and enter triode on the rising side of a large swing (failure note "Front end: the common offset trim lowers the gain and the linear output").

### Attempts on the linear output

Before the change, codes 6 and 7 compressed at 278 and 260 mVppd at ss_0p665v_125c (`frontend_linearity` with this load). A DC sweep of each stage against its own input showed that the second stage set the limit: its input pair ran out of drain headroom, because its input common mode (the first stage's output) sat near its output common mode. The screens below are DC sweeps of the front end alone at ss_0p665v_125c with the same compression measure. The slicer gates draw no DC current, so the load does not change them. Boost is from `frontend_ac` at ss_0p665v_125c with the real load, clocks held high.

| Attempt | Code 6, code 7 (mVppd) | Boost at 8 GHz, code 7 | Result |
|---|---|---|---|
| none (first stage as second, tap 0.78 VDD) | 278, 260 | 12.5 dB | budget missed |
| first-stage load 220, 200 or 180 ohm, interstage common mode raised | 261, 243 / 246, 229 / 228, 212 | not run | worse |
| tap lowered to 0.74 or 0.70 VDD alone | 287, 269 / 284, 266 | not run | missed |
| first-stage bias 5.0 kohm, tap 0.70 or 0.675 VDD | 310, 291 / 302, 281 | not run | missed |
| first-stage load 310 ohm, tap 0.70 VDD | 321, 304 | 11.8 dB | boost lost |
| first-stage load 280 ohm and bias 5.6 kohm, tap 0.70 VDD | 320, 302 | 11.6 dB | boost lost |
| as above with 750 ohm first-stage degeneration | 319, 301 | 12.7 dB | adopted |

The last row is the design, and the figures above are its runs. With it the eye at ss_0p665v_125c grew, and the return loss moved by at most 0.03 dB.

## Running

The benches are listed in `benches/ctle/benches.toml`, which includes the locked limits for the corners and is not part of the sign-off run. Each `make` target runs one bench through `signoff sim` at `CORNER`, with the wire load that `WSCALE` names, into `build/sim/frontend-<bench>/`.

| Target | Bench | Prints |
|---|---|---|
| `make frontend-ac` | `frontend_ac.sp` through `run_deck.sh` | gain, peak, boost at 8 GHz, output common mode and current per code and clock level |
| `make frontend-linearity` | `frontend_linearity.sp` through `run_deck.sh` | output at 1 dB compression per code, `linear_output_mvppd` |
| `make frontend-eye` | `frontend_eye.sh` | eye per code, `best_code`, `ctle_eye_height_mv`, `ctle_eye_width_ui` |
| `make frontend-eye-table` | `eye_code_table.py` on the run folders in `EYE_RUNS` | writes `eye_vs_code.txt`, prints each cell that a run changed beyond the rounding |
| `make frontend-eye-plot` | `plot_eye_vs_code.py` on `eye_vs_code.txt` | `doc/plots/ctle_eye_vs_code.png` |
| `make ctle-offset` | `offset_trim.sh`, both wire loads unless `WSCALE` picks one, into `build/sim/ctle-offset-<corner>/` | range, steps, common mode, added supply and settling of the common offset trim |
| `make frontend-return-loss` | `../return_loss/run.sh` (sign-off configuration) | `worst_db`, `worst_code`, `worst_freq_ghz`, `worst_state` |

`run_deck.sh` puts the corner header, the cells, `rx_frontend.sp`, `slicer_load.sp` and the deck together, runs ngspice with its notes apart from its output, and fails unless the deck printed `done`. The AC and linearity decks echo the boost code that the bit sources held and stop if it differs from the one asked for.

The eye bench runs one ngspice process for its codes (all eight, or the list in `FRONTEND_EYE_CODES`), with gear integration, because the trapezoidal rule stalls behind the channel's delay line, and a 2 ps step limit (see the failure note on the eye bench's step). It starts each code with `uic` from the front end's operating point with the line idle, because the demux and divider of the load have no operating point. Every code's stop time and applied boost code are echoed by the deck and checked by `eye_table.sh` before its eye is measured. `tests/test_frontend_eye.sh` checks the code choice and the run checks of the eye table. One code costs about 3 CPU minutes.
