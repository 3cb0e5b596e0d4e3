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

## Load

Every front-end bench loads the CTLE output as the lane does, with 8 fF of wire per leg and the four slicers at trim level 64 (`slicer_load.sp`). Each slicer output carries 4 fF of wire per rail and its next stage: a retime_ff for d0 (on clk_dn), e0 (on clk_dp) and e1 (on clk_dn), and for d1 a demux14 whose c4 and c2 come from a clkdiv4 on clk_dp and clk_dn. Each slicer clock carries the 6 fF wire of a mux output, and clk_dp and clk_dn the 8 fF more of the divider wire.

In the eye bench the slicers are clocked by the bench phases 0, 8, 4 and 12 of `benches/phases.sp` (10 ps edges through 100 ohm) in place of the muxes, so their kickback reaches the CTLE output. The AC and DC benches cannot toggle a clock, so they hold all four clocks through 100 ohm, once low and once high, and report the worse of the two. With the clocks held, the demux and divider flops have no operating point, so these benches use `ctle_slicer_load_held`, in which d1 drives a retime_ff on clk_dp in place of its demux (the retime_ff input is the larger). A slicer output at a rail carries no AC signal back to the CTLE, so the substitution does not reach the figures.

## Results

Every figure below comes from the schematic with junction estimates and wire loads and the lane's load described above, with no mismatch and no noise. Each run was one `signoff sim` of the bench at one corner and wire load, into `build/sim/frontend-<bench>-<corner>-w<wscale>/`. Gain is from the differential pad voltage to the differential output of the second stage.

### Boost

Boost is the gain at 8 GHz over the gain at 100 MHz (`frontend_ac`). Each figure is the worse of the two held clock levels, and that was the clocks held high for every code at every corner and wire load, by 0.05 to 0.10 dB.

| Corner | wscale | DC gain, code 0 | Boost at 8 GHz, codes 0 to 7 (dB) | Peak over DC, code 7 | Output common mode | Stage 1, stage 2 current |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 6.5 dB | -0.3 0.4 1.6 2.7 6.6 8.5 12.5 15.1 | 15.4 dB | 0.543 V | 1.50, 1.32 mA |
| tt_0p70v_25c | 2 | 6.5 dB | -0.6 0.2 1.3 2.4 6.3 8.2 12.2 14.9 | 15.0 dB | 0.543 V | 1.50, 1.32 mA |
| ss_0p665v_125c | 1 | 4.0 dB | -0.5 0.5 1.6 2.7 5.9 7.4 10.6 12.7 | 12.7 dB | 0.516 V | 1.15, 1.04 mA |
| ss_0p665v_125c | 2 | 4.0 dB | -0.9 0.0 1.2 2.2 5.5 7.0 10.2 12.3 | 12.4 dB | 0.516 V | 1.15, 1.04 mA |
| ss_0p665v_m40c | 1 | 7.2 dB | -0.5 0.6 2.1 3.4 7.5 9.3 13.3 15.9 | 15.9 dB | 0.530 V | 1.05, 0.94 mA |
| ss_0p665v_m40c | 2 | 7.2 dB | -0.9 0.2 1.6 2.9 7.0 8.9 12.9 15.4 | 15.5 dB | 0.530 V | 1.05, 0.94 mA |
| ff_0p735v_m40c | 1 | 8.1 dB | -0.2 0.2 1.0 1.9 5.6 7.7 12.3 15.5 | 17.0 dB | 0.567 V | 2.02, 1.76 mA |
| ff_0p735v_m40c | 2 | 8.1 dB | -0.3 0.1 0.9 1.8 5.5 7.6 12.2 15.4 | 16.6 dB | 0.567 V | 2.02, 1.76 mA |

The plan asks for 0 to at least 12 dB of peaking over the codes, which holds at every corner and wire load. The step from code 3 to code 4 is the largest, because the most significant shunt sets the degeneration of the lower four codes. The first stage draws 2.02 mA at ff_0p735v_m40c, just above the plan's 2 mA a stage, and 1.50 mA at typical. An AC run takes about 60 s of CPU time.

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

Return loss is the highest SDD11 from 0.1 to 8 GHz over all eight codes and both held clock levels, into a 100 ohm differential port, from the sign-off bench `return_loss` (`benches/return_loss/`).

| Corner | wscale 1 | wscale 2 | Worst code |
|---|---|---|---|
| tt_0p70v_25c | -13.94 dB | -13.64 dB | 7 |
| ss_0p665v_125c | -11.35 dB | -11.08 dB | 7 |
| ss_0p665v_m40c | -11.32 dB | -11.06 dB | 7 |
| ff_0p735v_m40c | -14.77 dB | -14.58 dB | 0 |

The worst point is at 8 GHz at every corner, with the clocks held low (state 0), by less than 0.01 dB.

### Linearity

Linearity is taken from the DC transfer (`frontend_linearity`), as the output where the gain has fallen 1 dB below its small-signal value, with the slicer clocks held low. The slicer inputs are gates, and a run at ss_0p665v_125c with the clocks held low and again held high gave equal figures for every code, so the bench holds them low only. Doubled wires do not change a DC transfer, so the bench was run at wscale 1.

| Corner | Codes 0 to 7 (mVppd) |
|---|---|
| tt_0p70v_25c | 467 467 465 463 449 443 418 381 |
| ss_0p665v_125c | 390 389 385 381 355 346 319 301 |
| ss_0p665v_m40c | 423 423 425 424 422 418 396 366 |
| ff_0p735v_m40c | 536 536 536 537 526 521 464 384 |

Every code meets the plan's 300 mVppd at every corner. Code 7 at ss_0p665v_125c holds it by 1.4 mVppd.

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
| `make frontend-return-loss` | `../return_loss/run.sh` (sign-off configuration) | `worst_db`, `worst_code`, `worst_freq_ghz`, `worst_state` |

`run_deck.sh` puts the corner header, the cells, `rx_frontend.sp`, `slicer_load.sp` and the deck together, runs ngspice with its notes apart from its output, and fails unless the deck printed `done`. The AC and linearity decks echo the boost code that the bit sources held and stop if it differs from the one asked for.

The eye bench runs one ngspice process for its codes (all eight, or the list in `FRONTEND_EYE_CODES`), with gear integration, because the trapezoidal rule stalls behind the channel's delay line, and a 2 ps step limit (see the failure note on the eye bench's step). It starts each code with `uic` from the front end's operating point with the line idle, because the demux and divider of the load have no operating point. Every code's stop time and applied boost code are echoed by the deck and checked by `eye_table.sh` before its eye is measured. `tests/test_frontend_eye.sh` checks the code choice and the run checks of the eye table. One code costs about 3 CPU minutes.
