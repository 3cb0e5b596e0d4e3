# Slicer

The slicer is a StrongARM latch followed by a set-reset output stage, in `circuits/slicer.sp`. The NMOS input pair integrates while `clk` is high and the latch precharges while it is low. The output stage holds the decision for the whole 125 ps period, so `q` changes once per cycle, shortly after each rising edge. `q` is high when `inp` was above `inn` at the sampling instant.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | line from the CTLE, common mode 0.50 to 0.65 V |
| clk | in | full-swing sampling clock, rising edge samples |
| q, qb | out | decision and its complement, rail to rail |
| t0 to t6 | in | trim level u = t6..t0 (0 to 127, offset binary), t0 the LSB, static levels from the logic |
| vdd, vss | supply | |

## Trim

An 8-fin trim pair sits on the same tail and drains as the 16-fin input pair. Each trim gate hangs on a 7-bit R-2R ladder of 50 and 100 kohm, lifted by 19 kohm to `vdd` and pulled by 140 kohm to `vss`, so that it swings a quarter of its ladder's range about 0.55 V through 12.5 kohm. The p ladder's legs hang directly on t0 to t6, so the logic's outputs drive it. The n ladder's legs hang on inverters of the same pins, which gives it the complement 127 − u, and the two gates move apart about one common mode. Level 64 sits half a step above zero trim. A higher level acts like a positive input and makes `q = 1` more likely. The cell has no code conversion, and with the seven inverters it has 43 devices.

No capacitor holds the trim gates. The latch kicks them every period, and with the gate and wire capacitance the kick decays within about 20 ps, so the trim settles within a period and holds no state of its own. When the clock rises, the falling tail pulls both gates down through the pair's gate capacitance, which cut the trim gain by four in the first version (failure note "Slicer trim gain lost to the tail's step on the trim gates"). A capacitor of 0.25 fF from `clk` to each gate lifts it back by about the same step at the same edge.

The inverters are sized by the weight of their bit (12, 6 and 3 fins for bits 6, 5 and 4, 1 fin below), because a leg's error from its driver's on resistance counts with the bit's weight at the ladder's carries (failure note "Slicer trim step lost at the major carry of the n ladder"). A trim that drove the p gate alone from one ladder was lopsided (failure note "Slicer trim on one ladder: lopsided transfer"). The ladders and the lift dividers are resistors, whose ratios set the step, so the mismatch of the trim pair only shifts the offset.

## Benches

Every bench drives `clk` from a 12 ps pulse through 100 Ω and the line from ideal sources through 500 Ω with 8 fF of wire on each leg. The code pins are static sources of 0 or `vdd` behind 100 Ω. `q` drives the lane's next stage, a retime_ff clocked by the complement of the bench clock through 100 Ω (fed from its own supply, so that the supply bench measures the slicer alone), and 4 fF of wire. `qb` carries 4 fF of wire. Every wire load follows `wscale`.

The line common mode is the CTLE output common mode at the corner. `run.sh` first finds the operating point of `rx_frontend` with the line idle, the common offset code at 64 and its outputs on their 8 fF wires (`common_mode.sh`), and sets the deck's `vcm` to the mean of the two outputs. Every node carries a 10 GΩ shunt, which the retime_ff on q needs for an operating point at the cold slow corner.

`run.sh BENCH` is the command of the benches `slicer_resolution`, `slicer_trim`, `slicer_aperture` and `slicer_supply` in `benches.toml`, which `signoff sim` runs at one corner (`make slicer-trim CORNER=... WSCALE=...` and the like). It writes the deck with the corner header and the cells, runs ngspice, and prints the figures as `name = value`. It fails when ngspice fails, when the deck stops before its closing `done`, or when a bench reports a missing decision or a transient that stopped early. `SLICER_TRIM_LEVELS` replaces the trim bench's list of levels for a quicker run, and `SLICER_LEVEL` the level 64 of the other benches.

| Bench | Stimulus | Figures |
|---|---|---|
| resolution | ±5 mV, sign alternating every cycle, six cycles | worst clock-to-q time of q rising and of q falling, from clk at half supply to q at half supply |
| trim | static input, the flip of 21 levels by bisection | flip of each level, then range, largest step and monotonicity from `slicer_trim_summary` (`measure/slicer_trim_summary.cpp`) |
| aperture | line step of ±50 mV with 15 ps edges moved against the third clock edge by bisection in 10 steps over ±40 ps | sampling instant after the clock edge, at the slicer pins and at the source, for both step directions |
| supply | ±30 mV alternating every cycle, eight periods averaged | current from `vdd`, current from the code pins at `vdd`, their sum, clock pin load from the charge of one rising edge |

The trim bench measures the levels 0, 1, 2, 15, 16, 31, 32, 47, 48, 63, 64, 65, 79, 80, 95, 96, 111, 112, 125, 126 and 127, which hold both ends and both sides of every carry of bits 4, 5 and 6. A level is bisected over ±200 mV in 12 halvings (0.1 mV), and the level after it, where they are adjacent, in a window of ±8 mV about the first flip in 9 halvings (0.03 mV), so a step between adjacent levels is known to about 0.1 mV. A flip at a window's edge is searched again in full. Each evaluation reads the third decision, so that the start-up state of the latch cannot set the result, and runs at a `reltol` of 3e-4. The summary takes the range about level 64, where the common offset search leaves every slicer, as the smaller of the two distances from the flip at level 64 to the flips at levels 0 and 127. The largest step is taken over adjacent measured levels as the flip change divided by the number of levels between them, so it is an average where levels were skipped.

## Results

Every figure below is from the schematic at trim level 64 except in the trim bench, with the line at the CTLE output common mode of its corner (first row) and the front end's common offset code at 64. Each comes from one `signoff sim` run of the bench at one corner and wire load, into `build/sim/final-slicer_<bench>-<corner>-w<wscale>/`, with one thread for each ngspice run, on a machine shared with other runs.

| Figure | wscale | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_m40c |
|---|---|---|---|---|---|
| Line common mode (V) | 1, 2 | 0.543 | 0.511 | 0.530 | 0.570 |
| Clock to q rising at 5 mV (ps) | 1 | 27.0 | 37.9 | 34.7 | 19.5 |
| Clock to q falling at 5 mV (ps) | 1 | 28.2 | 38.6 | 36.6 | 20.9 |
| Clock to q rising at 5 mV (ps) | 2 | 31.8 | 47.5 | 41.5 | 22.3 |
| Clock to q falling at 5 mV (ps) | 2 | 31.9 | 46.2 | 42.0 | 23.0 |
| Trim range about level 64 (mV) | 1 | ±102.6 | ±116.7 | ±109.7 | ±88.2 |
| Trim range about level 64 (mV) | 2 | ±100.0 | ±112.0 | ±104.1 | ±88.1 |
| Largest trim step (mV) | 1 | 1.80 | 2.02 | 1.92 | 1.52 |
| Largest trim step (mV) | 2 | 1.77 | 2.42 | 1.92 | 1.52 |
| Trim monotonic | 1 | yes | yes | yes | yes |
| Trim monotonic | 2 | yes | yes | yes | yes |
| Aperture delay at the pins, line falling (ps) | 1 | 3.70 | 4.56 | 4.48 | 2.80 |
| Aperture delay at the pins, line rising (ps) | 1 | 3.94 | 4.88 | 4.79 | 3.05 |
| Aperture delay at the pins, line falling (ps) | 2 | 3.89 | 4.24 | 4.47 | 2.92 |
| Aperture delay at the pins, line rising (ps) | 2 | 4.20 | 4.63 | 4.86 | 3.15 |
| Aperture delay at the source, line falling (ps) | 1 | -0.20 | 0.04 | -0.04 | -0.43 |
| Aperture delay at the source, line rising (ps) | 1 | 0.04 | 0.35 | 0.27 | -0.20 |
| Current from vdd (µA) | 1 | 117.0 | 112.4 | 105.8 | 127.7 |
| Current from the code pins (µA) | 1 | 1.5 | 1.2 | 1.2 | 2.0 |
| Supply current with the code pins (µA) | 1 | 118.5 | 113.6 | 107.0 | 129.7 |
| Current from vdd (µA) | 2 | 144.2 | 142.3 | 136.4 | 150.7 |
| Current from the code pins (µA) | 2 | 1.5 | 1.2 | 1.2 | 2.0 |
| Supply current with the code pins (µA) | 2 | 145.7 | 143.5 | 137.6 | 152.7 |
| Clock pin load (fF) | 1 | 2.96 | 2.77 | 2.69 | 3.32 |
| Clock pin load (fF) | 2 | 2.96 | 2.76 | 2.69 | 3.31 |

The block budget asks for a trim range of at least ±80 mV at the corner of least trim gain and a step of at most 2.5 mV at the corner of most, monotonic, a resolution of 5 mV within 40 ps at the slow corners with both wire loads, and at most 0.15 mA. The trim gains least at ff_0p735v_m40c (±88.2 mV) and most at ss_0p665v_125c (largest step 2.02 mV), and the range, the step and monotonicity are met in every run, with doubled wires too (±88.1 to ±112.0 mV, largest step 2.42 mV). The steps at the carries of bits 4, 5 and 6 stay within the spread of the others, except at the carry of bit 6 at ss_0p665v_125c with doubled wires (2.42 mV from level 63 to 64 and 1.55 mV from 64 to 65), where the inverters are weakest.

The resolution with single wires is met at both slow corners, 0.7 to 1.5 ps slower than with the 6-bit trim (37.1 and 33.2 ps rising). With doubled wires it is missed as before, and by about 1 ps more: 47.5 ps at ss_0p665v_125c and 42.0 ps at ss_0p665v_m40c against 46.5 and 41.4 ps. Two things changed at once. The trim pair now conducts fully while it integrates, where the old gates had dropped with the tail, so a larger common current discharges the integration nodes. The CTLE output common mode at ss_0p665v_125c fell from 0.516 to 0.511 V with the common offset trim in the front end. Neither was separated.

The supply current counts the current that the code pins at `vdd` feed into the p ladder (at level 64 only t6 is high). It is met in every run but one, with doubled wires at ff_0p735v_m40c: 150.7 µA from `vdd` and 2.0 µA from the code pins, 152.7 µA against 150 µA. The 6-bit slicer drew 131.8 µA there. About 20 µA of the new figure flows statically from `vdd` through the two lift resistors into the ladders and the pull-down resistors, against 13 µA for the old ladders, by estimate from the resistor values at that corner. Ladders and dividers of twice the resistance would halve that and slow the gates to about 30 ps. This was not tried.

The aperture delay is the time from `clk` crossing half supply to the instant at which the line must cross zero for the decision to flip. The source figure includes the 500 Ω and the 8 fF (16 fF with doubled wires) of the bench, which delay the line by about 4 ps (7 ps), so in the lane the pin figure applies with the CTLE output at the slicer pins.

| Bench run | CPU time (s) |
|---|---|
| resolution, one corner and wire load | 4 to 5 |
| trim, 21 levels, one corner and wire load | 307 to 368 |
| aperture, one corner and wire load | 33 to 44 |
| supply, one corner and wire load | 5 to 7 |

The history of the flip over the last 16 periods is the `slicer_history` bench (`benches/slicer_history/README.md`).

## Attempts

The trim was built in the steps below. The first rows were screened on a single-slicer test deck with the stimulus of these benches (tt_0p70v_25c, single wires), the later ones with the trim bench at a few levels. Each row names its figure.

| Attempt | Figure | Result |
|---|---|---|
| one ladder on the p gate at 0.6 of its swing through 24 kohm, the n gate on a matching divider, 8-fin pair | flip +6.7 mV at level 0 and −63 mV at level 127, tt | the tail's step turned the p trim device off while it integrated |
| the same with a 12-fin pair and the gates between 0.45 and 0.65 V | +23 and −52 mV, tt | lopsided transfer |
| the same with ten times stiffer gates | +53 and −88 mV, tt | still lopsided, at ten times the ladder current |
| complementary ladders, 1-fin inverters, 8-fin pair, 0.42 of the swing | ±68.5 mV at tt, ±64 mV at ss_0p665v_m40c | range short |
| the same with a 10-fin pair at 0.46 of the swing | 69.5 mV at level 0, and the flip rose by 0.08 mV from level 63 to 64, ss_0p665v_m40c | not monotonic at the carry of bit 6 |
| 12-fin pair, inverters sized by bit weight | 75.9 mV at level 0, step of 1.27 mV from 63 to 64, ss_0p665v_m40c | range short |
| the same with 0.25 fF from clk to each gate | step of 4.6 mV from 63 to 64, ss_0p665v_m40c | gain four times higher |
| design: 8-fin pair at a quarter of the swing, inverters by weight, 0.25 fF from clk | the table above | trim budget met |

The resolution with doubled wires and the supply current at ff_0p735v_m40c with doubled wires were not attempted beyond the design. Stronger precharge devices on the integration nodes (6 fins against 3) were tried for the history on the single-slicer deck and on the history bench, and did not meet it (failure note "Slicer flip that follows its recent inputs").

