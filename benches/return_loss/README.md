# Return loss

## Testbench

`run.sh` is a command bench for the cells `rx_term`, `ctle_stage`, `ctle_offset`, `slicer` and `retime_ff`. It writes `return_loss.sp` in `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included, and includes `circuits/rx_frontend.sp` and `benches/ctle/slicer_load.sp` by absolute path from the project root. The front end is loaded as in the lane: 8 fF of wire per leg and the four slicers at trim level 64, each output with 4 fF of wire and its next stage (`ctle_slicer_load_held`, described in the front-end README). Its boost bits are driven to `{vdd}` or ground through 100 ohm, and the common offset code is held at 64 the same way.

The slicer clocks cannot toggle in an AC sweep. They are held through 100 ohm, first low and then high, and every code is swept in both states inside one ngspice process, which alters the code and clock sources before each sweep. The worse of the two states is the figure.

Each AC sweep finds its own operating point, and `.option keepopinfo` keeps it as a plot of its own, so no separate `op` is run. In every run of this deck the direct Newton attempt at each operating point failed and gmin stepping found the point, so `noopiter` starts with gmin stepping. The deck keeps ngspice's default solver, because with KLU no operating point was found for code 5 with the clocks low at ss_0p665v_m40c with doubled wires (gmin stepping, source stepping and the transient operating point all failed).

The front end is driven by a 100 ohm differential port (two 50 ohm legs at +0.5 V and -0.5 V AC) through 100 nF board coupling capacitors, so the pads keep the common mode of the termination tap. The sweep is linear from 0.1 to 8 GHz in 50 MHz steps (159 points). For each state and code, `wrdata` writes the differential impedance at the pads

    zdiff = (v(padp) - v(padn)) / ((ip - in) / 2)

as a complex vector to `zdiff_clock_<state>_code<k>.txt`, where ip and in are the port currents into the pads. The deck echoes the code and the clock level from the operating point of each sweep, and the script checks both before it measures. It exits non-zero when ngspice fails or logs an error, when a sweep ran with the wrong code or clock level, and when the measurement fails.

## Measurement

`build/bin/return_loss [--fmax HZ] [--codes N] FILE ...` reads one impedance file per code and load state. File k is code k mod N in state k / N, and N defaults to the number of files. The bench passes the eight clocks-low files first (state 0) and then the eight clocks-high files (state 1). It forms SDD11 = (zdiff - 100) / (zdiff + 100) at every point up to `--fmax` (8e9 by default) and prints the highest value in dB. A missing file, a missing or real-only `zdiff` column, a first column other than `frequency`, a garbled or short line, a frequency that does not increase, and a sweep that ends below fmax, and a file count that is not a whole number of states all stop it with a message and a non-zero exit. `tests/test_return_loss.cpp` checks it on generated impedance tables.

| Figure | Meaning |
|---|---|
| worst_db | highest SDD11 over every code and every point up to fmax, in dB |
| worst_code | boost code of that point |
| worst_freq_ghz | frequency of that point |
| worst_state | load state of that point (0 clocks held low, 1 held high) |

## Results

The sign-off rows ask for -10 dB or better at every corner, with wscale 1 and 2. Each figure below is from one `signoff sim` run of the bench at each corner, which runs both wire loads, on the schematic with the real slicer load and the common offset trim (the steering pair on R-2R ladders) at code 64, into `build/sim/ctle-rl-<corner>/`. Every corner passes, and the worst point is at 8 GHz at every corner, with the clocks held low except at ss_0p665v_125c with doubled wires. CPU seconds are ngspice's analysis time (`ngspice_cpu_s`) on a shared machine.

| Corner | wscale 1 | wscale 2 | Worst code | CPU seconds, wscale 1 and 2 |
|---|---|---|---|---|
| tt_0p70v_25c | -13.94 dB | -13.64 dB | 7 | 8.3, 8.3 |
| ss_0p665v_125c | -11.34 dB | -11.08 dB | 7 | 6.1, 6.2 |
| ss_0p665v_m40c | -11.31 dB | -11.05 dB | 7 | 7.7, 7.4 |
| ff_0p735v_m40c | -14.77 dB | -14.58 dB | 0 | 5.6, 5.2 |

The sign-off run at commit 3f5ac09, without the trim, and the runs on the binary-weighted trim gave the same figures within 0.01 dB.

## CPU time

Nearly all of a run is spent finding the 16 operating points, and the sweeps take about 2 s. The deck first ran an `op` before each sweep, and the AC analysis then found the same point again, so it found 33 operating points. The first sign-off run, on that deck, gave 48 to 93 s a run and 524 s for the eight. Each deck below was run at ss_0p665v_125c with single wires and its impedance files were compared with those of the first, and none moved worst_db.

| Deck | Operating points | ngspice CPU seconds | Largest change of zdiff |
|---|---|---|---|
| `op` before each sweep, as before | 33 | 67.5 | |
| `keepopinfo`, no separate `op` | 16 | 34.3 | none, files identical |
| and `noopiter` | 16 | 23.6 | 9e-11 relative |
| and KLU | 16 | 20.3 | 2e-8 relative |

KLU was dropped because code 5 with the clocks low at ss_0p665v_m40c with doubled wires found no operating point with it, with or without `noopiter`. The bench without KLU ran that corner in 16.7 s.

## Running

`make frontend-return-loss CORNER=... WSCALE=...` runs the bench through `signoff sim` into `build/sim/frontend-return_loss/`.
