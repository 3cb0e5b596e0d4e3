# Slicer

The slicer is a StrongARM latch followed by a set-reset output stage, in `circuits/slicer.sp`. The NMOS input pair integrates while `clk` is high and the latch precharges while it is low. The output stage holds the decision for the whole 125 ps period, so `q` changes once per cycle, shortly after each rising edge. `q` is high when `inp` was above `inn` at the sampling instant.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | line from the CTLE, common mode 0.50 to 0.65 V |
| clk | in | full-swing sampling clock, rising edge samples |
| q, qb | out | decision and its complement, rail to rail |
| t0 to t4 | in | trim magnitude, t0 the LSB, static digital levels |
| t5 | in | trim sign, 1 for a negative trim |
| vdd, vss | supply | |

## Trim

A second, smaller input pair (8 fins against 16) is placed on the same tail and drains as the main pair. Its gates are driven from two 6-bit R-2R ladders of 100 and 200 kΩ, lifted to about 0.54 V by an 80 kΩ resistor to `vdd`. The n ladder always takes the complement of the p ladder bits, so the two trim gates keep one common mode and only their difference moves with the code. A code of magnitude m sets the p ladder to 32 + m for a positive sign and to 31 − m for a negative sign. The trim therefore has 64 levels at ±(m + ½) steps, and code −0 (the sign bit alone) is a level of its own, half a step below zero. A positive code acts like a positive input and makes `q = 1` more likely.

Current injection into the integration nodes was tried first and failed (see the failure notes on the slicer trim). A trim pair with a fixed gate common mode keeps the latch timing independent of the code, so the transfer is linear and antisymmetric. Its step scales with `vdd` and with the ratio of the trim pair to the input pair transconductance, which falls at the slow corners. The pair is sized so that the range reaches 120 mV at the slow corners, and the step at typical is then above 4 mV.

The ladders and their drivers draw about 13 µA of static current. The trim inputs need no timing, because the codes change only between calibration steps.

## Benches

Every bench drives `clk` from a 12 ps pulse through 100 Ω and the line from ideal sources through 500 Ω with 8 fF of wire on each leg. `q` drives the lane's next stage, a retime_ff clocked by the complement of the bench clock through 100 Ω (fed from its own supply, so that the supply bench measures the slicer alone), and 4 fF of wire. `qb` carries 4 fF of wire. Every wire load follows `wscale`.

The line common mode is the CTLE output common mode at the corner. `run.sh` first finds the operating point of `rx_frontend` with the line idle, its outputs loaded by their 8 fF wires, and sets the deck's `vcm` to the mean of the two outputs (0.516 V at ss_0p665v_125c, 0.530 V at ss_0p665v_m40c, 0.543 V at typical and 0.567 V at ff_0p735v_m40c). Every node carries a 10 GΩ shunt, which the retime_ff on q needs for an operating point at the cold slow corner.

`run.sh BENCH` is the command of the benches `slicer_resolution`, `slicer_trim`, `slicer_aperture` and `slicer_supply` in `benches.toml`, which `signoff sim` runs at one corner (`make slicer-trim CORNER=... WSCALE=...` and the like). It writes the deck with the corner header and the cells, runs ngspice, and prints the figures as `name = value`. It fails when ngspice fails, when the deck stops before its closing `done`, or when a bench reports a missing decision or a transient that stopped early. `SLICER_TRIM_CODES` replaces the trim bench's list of codes for a quicker run.

| Bench | Stimulus | Figures |
|---|---|---|
| resolution | ±5 mV, sign alternating every cycle, six cycles | worst clock-to-q time of q rising and of q falling, from clk at half supply to q at half supply |
| trim | static input, bisection of the input over ±250 mV in 10 steps for each of 22 codes | flip point of each code, then range, largest step and monotonicity from `slicer_trim_summary` (`measure/slicer_trim_summary.cpp`) |
| aperture | line step of ±50 mV with 15 ps edges moved against the third clock edge by bisection in 10 steps over ±40 ps | sampling instant after the clock edge, at the slicer pins and at the source, for both step directions |
| supply | ±30 mV alternating every cycle, eight periods averaged | supply current, clock pin load from the charge of one rising edge |

The trim search runs inside one ngspice process with `alterparam` and `reset`. Each evaluation reads the third decision, so that the start-up state of the latch cannot set the result. The largest step is taken over adjacent measured codes as the flip-point change divided by the number of levels between them, so it is an average where codes were skipped.

## Results

Every figure below is from the schematic with trim code +0 except in the trim bench, and with the line at the CTLE output common mode of its corner (0.543, 0.516, 0.530 and 0.567 V in the order of the table). Each figure comes from one `signoff sim` run of the bench at one corner and wire load, into `build/sim/frontend-slicer_<bench>-<corner>-w<wscale>/`. Each ngspice run used one thread.

| Figure | wscale | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_m40c |
|---|---|---|---|---|---|
| clock to q rising at 5 mV (ps) | 1 | 26.2 | 37.1 | 33.2 | 19.0 |
| clock to q falling at 5 mV (ps) | 1 | 28.0 | 37.9 | 35.7 | 21.1 |
| clock to q rising at 5 mV (ps) | 2 | 31.1 | 46.5 | 40.2 | 21.7 |
| clock to q falling at 5 mV (ps) | 2 | 31.8 | 45.4 | 41.4 | 23.2 |
| trim range (mV) | 1 | 156.5 | 148.7 | 133.5 | 171.1 |
| largest trim step (mV) | 1 | 5.86 | 5.13 | 4.56 | 5.86 |
| trim monotonic | 1 | yes | yes | yes | yes |
| trim range, six codes (mV) | 2 | not run | 145.8 | 131.6 | not run |
| largest trim step, six codes (mV) | 2 | not run | 4.88 | 4.39 | not run |
| aperture delay at the pins, line falling (ps) | 1 | 3.46 | 4.40 | 4.47 | 2.49 |
| aperture delay at the pins, line rising (ps) | 1 | 3.86 | 4.72 | 4.79 | 2.97 |
| aperture delay at the pins, line falling (ps) | 2 | 3.65 | 4.24 | 4.47 | 2.68 |
| aperture delay at the pins, line rising (ps) | 2 | 4.12 | 4.63 | 4.94 | 3.15 |
| aperture delay at the source, line falling (ps) | 1 | -0.43 | -0.12 | -0.04 | -0.74 |
| aperture delay at the source, line rising (ps) | 1 | -0.04 | 0.20 | 0.27 | -0.27 |
| supply current, ±30 mV alternating at 8 GHz (µA) | 1 | 102.4 | 100.4 | 94.3 | 108.8 |
| supply current, ±30 mV alternating at 8 GHz (µA) | 2 | 129.7 | 130.4 | 124.9 | 131.8 |
| clock pin load (fF) | 1 | 2.45 | 2.15 | 2.08 | 2.90 |

The plan asks for a resolution time of at most 40 ps at the slow corners, a trim range of at least ±120 mV with a step of at most 4 mV, monotonic, and at most 0.15 mA. With single wires the resolution time is met at both slow corners. With doubled wires it is not: q takes 46.5 ps at ss_0p665v_125c and 41.4 ps at ss_0p665v_m40c, because q then drives 8 fF of wire and the retime_ff input. The supply current is met at every corner and wire load. The trim range is met and the trim is monotonic at every corner, and the step is not met at any corner (see below). The trim at doubled wires was run with six codes (-31, -1, -0, +0, +1, +31) at the slow corners only. The supply current with doubled wires includes the charge of the doubled output wires.

The aperture delay is the time from `clk` crossing half supply to the instant at which the line must cross zero for the decision to flip. At the pins it is 2.5 to 5 ps. The source figure includes the 500 Ω and the 8 fF (16 fF with doubled wires) of the bench, which delay the line by about 4 ps (7 ps), so in the lane the pin figure applies with the CTLE output at the slicer pins.

Note that the ladders show an error at their major carries. Codes -0 and +0 sit ±1.2 mV from zero at typical instead of half a step, so the steps from -1 to -0 and from +0 to +1 are the largest at typical and at ff_0p735v_m40c (5.86 mV). At the slow corners the largest step is an average over four or three codes (-8 to -4, -4 to -1). The bisection resolves each flip point to 0.49 mV, so a step between adjacent codes is known to about 0.5 mV. The transfer stays monotonic.

| Bench run | CPU time (s) |
|---|---|
| resolution, one corner and wire load | 7 to 9 |
| supply | 10 to 11 |
| aperture, one corner | 51 to 88 |
| trim, 22 codes, one corner | 496 (tt, ss_0p665v_125c) to 580 (ff_0p735v_m40c) |
| trim, six codes | 185 |

## Trim budget

The trim has 31 steps each way, so a range of ±120 mV with no step above 4 mV needs an average step between 3.81 and 4.0 mV at the slow corners and no step above 4 mV anywhere. The trim gain must therefore stay within 5 % over the corners. The step is the ladder's step, which is a fraction of VDD (±5 %), times the transconductance ratio of the trim pair to the input pair. With the line at the CTLE output common mode the trim gates sit within 15 mV of the input pair's gates, and the range still spreads from 133.5 mV (ss_0p665v_m40c) to 171.1 mV (ff_0p735v_m40c), 28 %. At the old bench common mode of 0.55 V the range at typical was 152.1 mV with a largest step of 5.21 mV.

The attempts below were screened with six codes (-31, -1, -0, +0, +1, +31), which give the range, the steps next to zero and the average step. Each row is one `signoff sim` run of the trim bench with the cell variant in place of `circuits/slicer.sp`.

| Attempt | Range, tt (mV) | Step -1 to -0, tt (mV) | Range, ss_0p665v_m40c (mV) | Average step, tt and ss_0p665v_m40c (mV) | Result |
|---|---|---|---|---|---|
| design: 8-fin trim pair, ladder lifted to 0.78 VDD through 80 kΩ | 156.5 | 5.86 | 133.5 | 4.97, 4.24 | step missed |
| trim pair of 6 fins | 116.0 | 3.91 | 99.9 | 3.68, 3.17 | step met at tt, range missed at ss_0p665v_m40c |
| ladder lifted to 0.86 VDD through 40 kΩ, trim pair of 10 fins, so the trim pair runs at more overdrive than the input pair | 166.3 | 4.88 | 142.8 | 5.28, 4.53 | step missed, spread 1.16 against 1.17 |
| ladder termination through an always-on 1-fin device like the leg drivers, against the error at the major carry | 156.5 | 5.86 | 133.5 | 4.97, 4.24 | no change within the bisection step |

No variant narrowed the spread of the trim gain between typical and the cold slow corner below 16 %, against the 5 % that both limits need together, and the fast corner spreads further (171.1 mV). The design keeps the 8-fin trim pair, which meets the range at every corner and misses the step by 1.86 mV at typical. A trim whose gain tracks the input pair over corners (for example a ladder referred to a replica of the CTLE bias) or a range bit set from a corner detector would be needed, and neither was tried. The six-code screens for the first row agree with the 22-code runs above.
