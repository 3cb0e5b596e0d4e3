# Return loss

## Testbench

`run.sh` is a command bench for the cells `rx_term` and `ctle_stage`. It writes `return_loss.sp` in `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included, and includes `circuits/rx_frontend.sp` and `benches/ctle/slicer_load.sp` by absolute path from the project root. The deck holds eight copies of the front end, one for each boost code, so a single operating point and a single AC sweep serve every code. Each copy is loaded as in the lane, with four slicer inputs and 8 fF of wire per leg, and its code bits are tied to `{vdd}` or ground through 100 Ohm.

Each copy is driven by a 100 Ohm differential port (two 50 Ohm legs at +0.5 V and -0.5 V AC) through 100 nF board coupling capacitors, so the pads keep the common mode of the termination tap. The sweep is linear from 0.1 to 8 GHz in 50 MHz steps (159 points). For each code, `wrdata` writes the differential impedance at the pads

    zdiff = (v(padp) - v(padn)) / ((ip - in) / 2)

as a complex vector to `zdiff_code<k>.txt`, where ip and in are the port currents into the pads. The bench exits non-zero when ngspice fails or logs an error, and when the measurement fails.

## Measurement

`build/bin/return_loss [--fmax HZ] CODE0_FILE [CODE1_FILE ...]` reads one file per code, the k-th file being code k. It forms SDD11 = (zdiff - 100) / (zdiff + 100) at every point up to `--fmax` (8e9 by default) and prints the highest value in dB. A missing file, a missing or real-only `zdiff` column, a first column other than `frequency`, a garbled or short line, a frequency that does not increase, and a sweep that ends below fmax all stop it with a message and a non-zero exit. `tests/test_return_loss.cpp` checks it on generated impedance tables.

| Figure | Meaning |
|---|---|
| worst_db | highest SDD11 over every code and every point up to fmax, in dB |
| worst_code | boost code of that point |
| worst_freq_ghz | frequency of that point |

## Results

The sign-off rows ask for -10 dB or better at every corner, with wscale 1 and 2. The table was obtained with the local runner that `make frontend-return-loss` calls and agrees with `signoff sim` on the same netlists. Every corner passes, and the worst point is at 8 GHz at every corner.

| Corner | wscale 1 | wscale 2 | Worst code |
|---|---|---|---|
| tt_0p70v_25c | -13.97 dB | -13.67 dB | 7 |
| ss_0p665v_125c | -11.36 dB | -11.10 dB | 7 |
| ss_0p665v_m40c | -11.33 dB | -11.07 dB | 7 |
| ff_0p735v_m40c | -14.79 dB | -14.59 dB | 0 |

A run takes about 0.9 s of CPU time. The operating point logs a singular-matrix warning at a gate-only device of the slicer load and converges by gmin stepping.

## Running

`make frontend-return-loss CORNER=... WSCALE=...` runs the bench through `signoff sim` into `build/sim/return_loss/`.
