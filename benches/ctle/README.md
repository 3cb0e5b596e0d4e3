# Front end

The front end is the termination and two identical CTLE stages between the pads and the slicers. `rx_frontend` is a level above the cells and contains only `rx_term`, two `ctle_stage` instances and the long-net wire loads of 6 fF per leg from pad to the first stage and 2 fF per leg between the stages, both times `wscale` and `cscale`.

## Termination

Each pad carries 150 fF of pad and ESD and a 50 ohm leg to a centre tap. A 4.4 kohm and 15.6 kohm divider from VDD holds the tap at 0.78 VDD with 35 uA at typical, and 2 pF decouples it. The tap sits at 0.546 V at typical, 0.519 V at both slow corners and 0.573 V at the fast corner. The board coupling capacitors leave the pad common mode to this tap, so the tap is also the input common mode of the first stage.

## CTLE stage

Each stage is an NMOS source-coupled pair of 128 fins with 250 ohm loads and split tails of 192 fins. The tails mirror a 16-fin diode fed from VDD through 6.7 kohm, so the load drop follows a resistor ratio and the output common mode stays inside the slicer window at every corner. The degeneration network between the two sources holds a 550 ohm base resistor, three shunt branches and three capacitor branches. A set boost bit opens its shunt through a local inverter and closes its capacitor switch, so code 7 has the most degeneration and capacitance and code 0 has the least of both and no capacitance. The capacitor branches are 32, 64 and 128 fF, each built as two capacitors of twice the value around its switch, with 20 kohm resistors holding the open switch at the source level.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode 0.50 to 0.58 V |
| outp, outn | out | differential output to the next stage or the slicers |
| b0, b1, b2 | in | boost code, b2 the most significant, static CMOS levels |
| vdd, vss | supply | 0.70 V supply and ground |

`rx_term` has the ports `padp padn vdd vss`, and `rx_frontend` has `padp padn outp outn b0 b1 b2 vdd vss` in the same sense as the stage.

## Results

Every figure below comes from the schematic with junction estimates and wire loads, loaded by four slicer input devices of 8 fins per leg (about 0.5 fF of gate each) and 8 fF of wire per leg. Gain is from the differential pad voltage to the differential output of the second stage.

| Corner | DC gain, code 0 | Boost at 8 GHz, codes 0 to 7 | Peak over DC, code 7 | Output common mode | Current a stage |
|---|---|---|---|---|---|
| tt_0p70v_25c | 5.3 dB | -0.3 to 14.4 dB | 14.7 dB | 0.538 V | 1.36 mA |
| ss_0p665v_125c | 2.7 dB | -0.4 to 12.5 dB | 12.5 dB | 0.512 V | 1.07 mA |
| ss_0p665v_m40c | 6.0 dB | -0.4 to 15.4 dB | 15.4 dB | 0.526 V | 0.96 mA |
| ff_0p735v_m40c | 7.0 dB | -0.2 to 14.5 dB | 16.0 dB | 0.562 V | 1.81 mA |

The boost at 8 GHz at typical is -0.3, 0.5, 1.6, 2.7, 6.4, 8.2, 11.9 and 14.4 dB for codes 0 to 7. The step from code 3 to code 4 is the largest, because the most significant shunt sets the degeneration of the lower four codes.

The eye bench sends 192 UI of PRBS-7 at 0.8 Vppd through the board channel model into the front end and measures the eye at the CTLE output over the last 144 UI with `eye_scan`. The code with the tallest eye is reported.

| Corner | wscale | Best code | Eye height | Eye width | CPU time, 8 codes |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 6 | 337 mVppd | 0.874 UI | 267 s |
| ss_0p665v_125c | 1 | 6 | 263 mVppd | 0.824 UI | 276 s |
| ss_0p665v_m40c | 1 | 5 | 401 mVppd | 0.868 UI | 250 s |
| ff_0p735v_m40c | 1 | 6 | 315 mVppd | 0.890 UI | 258 s |
| ss_0p665v_125c | 2 | 6 | 248 mVppd | 0.816 UI | 260 s |
| ss_0p665v_m40c | 2 | 5 | 379 mVppd | 0.864 UI | 256 s |

The specification asks for 60 mVppd and 0.35 UI at the slow corners. These eyes carry no mismatch and no noise, and they come from one PRBS period per code.

| Corner | Return loss, wscale 1 | Return loss, wscale 2 |
|---|---|---|
| tt_0p70v_25c | -14.0 dB | -13.7 dB |
| ss_0p665v_125c | -11.4 dB | -11.1 dB |
| ss_0p665v_m40c | -11.3 dB | -11.1 dB |
| ff_0p735v_m40c | -14.8 dB | -14.6 dB |

Return loss is the highest SDD11 from 0.1 to 8 GHz over all eight codes, into a 100 ohm differential port. The worst point is always at 8 GHz. Fitted to a 50 ohm leg at typical, the front end adds about 13 fF per leg to the pad, and 20 fF with doubled wires at the slow corners.

| Corner | Output at 1 dB compression, code 0 | Code 7 |
|---|---|---|
| tt_0p70v_25c | 438 mVppd | 319 mVppd |
| ss_0p665v_125c | 360 mVppd | 260 mVppd |
| ss_0p665v_m40c | 409 mVppd | 326 mVppd |
| ff_0p735v_m40c | 509 mVppd | 341 mVppd |

Linearity is taken from the DC transfer, as the output where the gain has fallen 1 dB below its small-signal value. At ss_0p665v_125c, codes 6 and 7 compress at 278 and 260 mVppd, below the 300 mVppd budget. The codes chosen by the eye bench give eyes of 250 to 400 mVppd, which is inside the compressed range at high boost.

## Running

| Target | Deck | Prints |
|---|---|---|
| `make frontend-ac` | `frontend_ac.sp` | gain, peak, boost at 8 GHz, output common mode and current per code |
| `make frontend-linearity` | `frontend_linearity.sp` | output at 1 dB compression per code, `linear_output_mvppd` |
| `make frontend-eye` | `frontend_eye.sh` | eye per code, `best_code`, `ctle_eye_height_mv`, `ctle_eye_width_ui` |
| `make frontend-return-loss` | `../return_loss/run.sh` | SDD11 per code, `worst_db` |

Each target takes `CORNER` and `WSCALE` and writes into `build/frontend/`. The decks can also be run by signoff, which supplies the header and the cells. The eye bench runs one ngspice process for all eight codes with gear integration, because the trapezoidal rule stalls behind the channel's delay line. `tests/test_frontend_eye.sh` checks the code choice and the run checks of the eye table.
