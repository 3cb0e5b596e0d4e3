# Phase-select mux

## Design

`phase_mux16` passes one of the 16 clock phases to `clkp` and the opposite phase to `clkn`. Code k selects ph(k) and ph((k+8) mod 16). The select arrives from the logic as a Gray code, so a step changes one bit and the decode never passes through a third code.

The code is decoded to 16 one-hot lines before any synchronisation. Two predecoders of s1 s0 and of s3 s2 give active-low lines, and the final and of each line sits in the input stage of its first flop. Line j is synchronised by three true single-phase clock flops on the rising edge of ph(j+8), the complement of its own phase, so its enable changes only while ph(j) is low at every corner. The enable is q2 or q3. It rises after two edges and falls after three, so a new line is on one period before the old one goes off. For that period the output is the or of two adjacent phases, which widens one high phase by 7.8 ps and never drops or splits a pulse. A wrap from 15 to 0 is an ordinary step.

The clkn gate of line j passes ph(j+8), so its enable must change only while ph(j+8) is low. A clocked nand, transparent while ph(j) is high, repeats the clkp enable in that half and holds it through the high half of ph(j+8).

Both outputs have the same and-or tree. A nand2 per line gates the phase with its enable, then nand2, nor2, nand2 and nor2 levels combine the 16 lines, and three inverters drive the load. The nmos of the second inverter and the pmos of the last are wide, which speeds only the rising output edge and returns the high time that the tree loses at ss_0p665v_125c (failure note "phase_mux: output buffer at the slow hot corner with doubled wires"). Every series stack of the tree is split into two halves with the inputs in opposite order, so each line sees the same delay and every step is one phase. The failure note "phase_mux: step size set by the position in the tree" explains why.

| Port | Direction | Function |
|---|---|---|
| ph0 … ph15 | in | 16 phases of 8 GHz, ph(k) rising k x 7.8125 ps after ph0 |
| s0 s1 s2 s3 | in | Gray code of the selected phase, digital, at most one step per 500 ps |
| clkp | out | ph(k) delayed by the mux, for 12 to 20 fF |
| clkn | out | ph((k+8) mod 16) delayed by the mux, for 12 to 20 fF |
| vdd vss | supply | |

The cell has 1016 devices. Any deck that contains it needs `.option rshunt=1e10`, because the dynamic flop nodes float at the operating point and it fails without the shunt (failure note "phase_mux: operating point of the dynamic flops").

## Testbench

`run.sh` is a command bench. It writes `phase_mux.sp` in `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included, runs ngspice and then `build/bin/clock_scan` on the waveforms. The 16 phases come from `phase_source16` in `benches/phases.sp`, clipped sines with 10 ps edges behind 100 Ohm, with 12 fF of wire on each phase. Each output carries 6 fF of pins for two slicers, four retimers and clkdiv4, plus 6 fF of wire. The select comes from PWL sources with 20 ps edges behind 200 Ohm.

The code is held at 0 for 611 ps, then steps up through every code and across the wrap to 0, and down through every code and across the wrap back to 0, one step every 523 ps. The dwell walks the step instant through the phase period in 23 ps increments, so the steps fall at many positions relative to the phases. The run lasts 17.45 ns.

`clock_scan` reads the `wrdata` file and finds every crossing of vdd/2. A clkp rising edge counts as settled from 500 ps after a select change until one period after the next change, since a step cannot reach the output sooner. The figures are the following.

| Figure | Meaning |
|---|---|
| max_step_ps | largest change of the settled clkp rising edge between successive codes |
| min_step_ps | smallest such change |
| misordered_steps | steps that move the edge against the direction of the code |
| settle_spread_ps | largest spread of the settled edges within one code |
| short_pulses | high or low pulses on clkp or clkn shorter than 40 ps, plus intervals between rising edges longer than 187.5 ps, after the first step |
| duty_pct_worst | settled high time over 125 ps farthest from 50 %, both outputs |
| period_min_ps, period_max_ps | shortest and longest interval between rising edges of either output after the first step |
| supply_ma | mean current of the mux supply from the first step to the end |
| ngspice_cpu_s | analysis time reported by ngspice |

The script exits with an error if ngspice fails, stops short of 17.45 ns or gives no supply figure, or if the scan fails. Outside signoff it runs with `make phase-mux CORNER=... WSCALE=...`, which writes its deck and results in `build/phase_mux/`.

## Results

The bench was first run with wire loads at 1.0 at the four corners with pulse-source phases and a 1 ps step limit (the first table). The phases were then changed to clipped sines and the limit to 5 ps, which cut the CPU time about fivefold, and the bench was run again at tt_0p70v_25c and ss_0p665v_125c (the second table). Both tables were made with the single output inverter.

| Corner | max_step_ps | min_step_ps | short_pulses | duty_pct_worst | period_min_ps | period_max_ps | supply_ma | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 7.83 | 7.79 | 0 | 49.0 | 114.7 | 135.1 | 0.33 | 23 |
| ss_0p665v_m40c | 8.19 | 7.44 | 0 | 48.3 | 112.4 | 136.4 | 0.31 | 23 |
| ss_0p665v_125c | 9.57 | 6.07 | 0 | 45.0 | 109.0 | 138.6 | 0.32 | 26 |
| ff_0p735v_m40c | 7.82 | 7.80 | 0 | 49.4 | 116.2 | 133.8 | 0.33 | 27 |

| Corner, clipped-sine phases | max_step_ps | min_step_ps | short_pulses | duty_pct_worst | period_min_ps | period_max_ps | supply_ma | CPU seconds |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 8.30 | 7.18 | 0 | 48.3 | 114.5 | 135.4 | 0.33 | 320 |
| ss_0p665v_125c | 9.50 | 5.91 | 0 | 44.7 | 108.9 | 138.8 | 0.32 | 287 |

The single inverter was then replaced by the three-inverter buffer, and the bench was run with clipped-sine phases at every corner, with doubled wires at all four and with single wires at ss_0p665v_125c and ff_0p735v_m40c (the third table).

| Corner, three-inverter buffer | Wires | max_step_ps | min_step_ps | settle_spread_ps | short_pulses | duty_pct_worst | period_min_ps | period_max_ps | supply_ma | CPU seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 2.0 | 8.49 | 7.22 | 0.51 | 0 | 51.2 | 113.3 | 136.6 | 0.52 | 292 |
| ss_0p665v_m40c | 2.0 | 8.42 | 7.29 | 0.08 | 0 | 51.5 | 111.6 | 138.5 | 0.51 | 306 |
| ss_0p665v_125c | 2.0 | 8.58 | 7.34 | 1.09 | 0 | 49.0 | 109.5 | 140.9 | 0.54 | 348 |
| ss_0p665v_125c | 1.0 | 8.48 | 7.45 | 0.34 | 0 | 51.4 | 111.8 | 137.8 | 0.40 | 264 |
| ff_0p735v_m40c | 2.0 | 8.70 | 6.91 | 0.60 | 0 | 51.6 | 114.6 | 134.9 | 0.51 | 483 |
| ff_0p735v_m40c | 1.0 | 9.28 | 6.88 | 1.75 | 0 | 51.6 | 115.5 | 134.5 | 0.40 | 410 |

No step went against the code at any corner. With the single inverter the settled clkp edge was 62.7 ps after ph(k) at tt_0p70v_25c, 77 ps at ss_0p665v_m40c and about 88 ps at ss_0p665v_125c. With the three-inverter buffer static runs of code 0 put it 61.2 ps after ph(k) at tt_0p70v_25c with single wires and 107.6 ps at ss_0p665v_125c with doubled wires, and clkn follows clkp by 62.4 ps at tt_0p70v_25c.

With the single inverter the duty cycle at ss_0p665v_125c fell to 45.0 %, and with doubled wires the output no longer swung to the rails at that corner. With the three-inverter buffer every row meets 50 +- 3 % and the 11 ps step limit. The largest step at ff_0p735v_m40c with single wires is 9.28 ps, against 7.82 ps in the first table, but that row was made with pulse-source phases and has no clipped-sine row to compare with.

While two lines overlap, the or of the two phases rises about 2.4 ps before the earlier phase alone, so the period that contains a down step is shorter than the 117.2 ps of one phase step (failure note "phase_mux: clock period during a step"). With the single inverter it was 12.6 ps short at ss_0p665v_m40c and 16.0 ps short at ss_0p665v_125c, more than the 11 ps that the logic allows for a down step. With the three-inverter buffer the shortest period is 109.5 ps at ss_0p665v_125c with doubled wires, 7.7 ps short.

CPU time is set by the device count and by the time step. Pulse-source phases put 64 breakpoints in every period, and ngspice then took about 0.55 ps a step on average. The clipped-sine phases have none, and the bench allows steps up to 5 ps.
