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

Every bench drives `clk` from a 12 ps pulse through 100 Ω and the line from ideal sources through 500 Ω with 8 fF of wire on each leg. `q` is loaded with 0.5 fF of flip-flop input and 4 fF of wire, and `qb` with 4 fF of wire. `run.sh BENCH CORNER [WSCALE] [VCM]` writes the deck into the current folder with the corner header, runs ngspice and prints the figures. Outside signoff the folder needs a `.spiceinit` that loads the BSIM-CMG OSDI and sets one thread.

| Bench | Stimulus | Figures |
|---|---|---|
| resolution | ±5 mV, sign alternating every cycle, six cycles | worst clock-to-q time of q rising and of q falling, from clk at half supply to q at half supply |
| trim | static input, bisection of the input over ±250 mV in 10 steps for each of 22 codes | flip point of each code, then range, largest step and monotonicity from `slicer_trim_summary` (`measure/slicer_trim_summary.cpp`) |
| aperture | line step of ±50 mV with 15 ps edges moved against the third clock edge by bisection in 10 steps over ±40 ps | sampling instant after the clock edge, at the slicer pins and at the source, for both step directions |
| supply | ±30 mV alternating every cycle, eight periods averaged | supply current, clock pin load from the charge of one rising edge |

The trim search runs inside one ngspice process with `alterparam` and `reset`. Each evaluation reads the third decision, so that the start-up state of the latch cannot set the result. The largest step is taken over adjacent measured codes as the flip-point change divided by the number of levels between them, so it is an average where codes were skipped.

## Results

Every figure below is from the schematic at `wscale` 1.0, with trim code +0 except in the trim bench. Each ngspice run used one thread.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_m40c |
|---|---|---|---|---|
| clock to q rising at 5 mV, common mode 0.55 V (ps) | 26.1 | 37.0 | 33.3 | 18.8 |
| clock to q falling at 5 mV, common mode 0.55 V (ps) | 27.9 | 37.6 | 35.5 | 21.1 |
| clock to q rising at 5 mV, common mode 0.62 V (ps) | 26.4 | 37.5 | 34.1 | 18.9 |
| clock to q falling at 5 mV, common mode 0.62 V (ps) | 27.8 | 37.7 | 35.8 | 20.8 |
| trim range, common mode 0.55 V (mV) | 152.1 | 129.2 | 121.8 | not run |
| largest trim step, common mode 0.55 V (mV) | 5.21 | 4.39 | 4.07 | not run |
| trim monotonic | yes | yes | yes | not run |
| aperture delay at the pins, line rising (ps) | 3.5 | 4.1 | 4.3 | 2.6 |
| aperture delay at the pins, line falling (ps) | 3.9 | 4.3 | 4.6 | 3.1 |
| aperture delay at the source, line rising (ps) | −0.4 | −0.4 | −0.2 | −0.6 |
| aperture delay at the source, line falling (ps) | 0.0 | −0.2 | 0.1 | −0.1 |
| supply current, ±30 mV alternating at 8 GHz (µA) | 101.9 | not run | not run | not run |
| clock pin load (fF) | 2.4 | not run | not run | not run |

At common mode 0.62 V the input pair is stronger against the trim pair. At tt_0p70v_25c the trim then spans ±114.0 mV with a largest step of 3.91 mV, monotonic, in 532 s of CPU time. The trim was not run at 0.62 V at the other corners, where the range is expected to shrink by a similar ratio.

The required limits are a resolution time of at most 40 ps at the slow corners, a trim range of at least ±120 mV with a step of at most 4 mV, and at most 0.15 mA at typical. The resolution time and the supply current are met. At common mode 0.55 V the range is met at tt and at both slow corners, and the step is not met. At 0.62 V the step is met at tt and the range is not. At typical the steps are 4.8 to 5.2 mV, and at ss_0p665v_125c the gap from code −1 to −0 is 4.4 mV. The trim was not run at the fast corner or with doubled wire loads.

The aperture delay is the time from `clk` crossing half supply to the instant at which the line must cross zero for the decision to flip. At the pins it is 3 to 5 ps. The source figure includes the 500 Ω and 8 fF of the bench, which delay the line by about 4 ps, so in the lane the pin figure applies with the CTLE output at the slicer pins.

Note that the ladders show a small error at their major carries. Codes −0 and +0 sit ±0.7 mV (ss_0p665v_125c) and ±1.2 mV (ss_0p665v_m40c) from zero instead of half a step, and the step from 15 to 16 is about 3 mV. The transfer stays monotonic. The termination resistors have no driver in series while every leg has a 1-fin driver, which is the likely cause.

| Bench run | CPU time (s) |
|---|---|
| resolution, one corner and common mode | 6 to 8 |
| supply | 9.4 |
| aperture, one corner | 62 to 67 |
| trim, one corner | 550 (tt), 569 (ss_0p665v_125c), 587 (ss_0p665v_m40c) |
