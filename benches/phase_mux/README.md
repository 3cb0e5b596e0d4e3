# Phase-select mux

## Design

`phase_mux16` passes one of the 16 clock phases to `clkp` and the opposite phase to `clkn`. Code k selects ph(k) and ph((k+8) mod 16). The select arrives from the logic as a Gray code, so a step changes one bit and the decode never passes through a third code.

The code is decoded to 16 one-hot lines before any synchronisation. Two predecoders of s1 s0 and of s3 s2 give active-high lines, and the final nand of each line sits in the input stage of its first flop, which therefore gives q1b. Line j is synchronised by two true single-phase clock flops on the rising edge of ph(j+8), the complement of its own phase, so its enable changes only while ph(j) is low at every corner. The enable is q1 or q2, a nand of q1b and q2b. It rises after one edge and falls after two, so a new line is on one period before the old one goes off. For that period the output is the or of two adjacent phases, which widens one high phase by 7.8 ps and never drops or splits a pulse. A wrap from 15 to 0 is an ordinary step.

The off edge of an enable passes both flops. The on edge passes the first flop and the nand only, because it must reach the gate before ph(j) rises half a period after the flop's clock, at ss_0p665v_125c with doubled wires too (failure note "phase_mux: enable too late with two flops a line"). A metastable first flop can only delay the on edge, and a late on edge falls inside a pulse of the old line, which stays on for the whole next period, so the merged pulse is widened and never cut. Only a first flop that stayed undecided for about 190 ps could cut a pulse. The earlier cell had a third flop a line for the on edge, which cost 144 devices a mux and covered nothing that the old line's overlap does not. Both flops have their clock device next to the output, so the precharge of the second stage cannot share the output's charge (failure note "phase_mux: flop output drooped during precharge").

The clkn gate of line j passes ph(j+8), so its enable must change only while ph(j+8) is low. A clocked nand, transparent while ph(j) is high, repeats the clkp enable in that half and holds it through the high half of ph(j+8).

Both outputs have the same and-or tree. A nand2 per line gates the phase with its enable, then nand2, nor2, nand2 and nor2 levels combine the 16 lines, and three inverters drive the load. The nmos of the second inverter and the pmos of the last are wide, which speeds only the rising output edge and returns the high time that the tree loses at ss_0p665v_125c (failure note "phase_mux: output buffer at the slow hot corner with doubled wires"). Every series stack of the tree is split into two halves with the inputs in opposite order, so each line sees the same delay and every step is one phase. The failure note "phase_mux: step size set by the position in the tree" explains why.

| Port | Direction | Function |
|---|---|---|
| ph0 … ph15 | in | 16 phases of 8 GHz, ph(k) rising k x 7.8125 ps after ph0 |
| s0 s1 s2 s3 | in | Gray code of the selected phase, digital, at most one step per 500 ps |
| clkp | out | ph(k) delayed by the mux, for one slicer, one `clock_buffer` input and 6 fF of wire |
| clkn | out | ph((k+8) mod 16) delayed by the mux, the same load |
| vdd vss | supply | |

The cell has 876 devices (1020 with the third flop). Any deck that contains it needs `.option rshunt=1e10`, because the dynamic flop nodes float at the operating point and it fails without the shunt (failure note "phase_mux: operating point of the dynamic flops").

In the lane all four mux outputs carry the same load: one slicer, the input of one `clock_buffer` and 6 fF of wire. The data clocks reach the retimers and clkdiv4 through their own `clock_buffer`, and the edge clocks carry an identical buffer with nothing behind it (failure note "phase_mux: output swing at the lane's real data-clock load").

## Testbench

`run.sh` is a command bench. It writes `phase_mux.sp` in `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included, runs ngspice and then `build/bin/clock_scan` on the waveforms. The 16 phases come from `phase_source16` in `benches/phases.sp` behind 100 Ohm, with 12 fF of wire on each phase. The select comes from behavioural sources behind 200 Ohm, each a sum of tanh edges of 20 ps (10 to 90 %), which set no breakpoint.

Each output carries what the lane puts there: 6 fF of wire, a slicer fed a steady 10 mV at 0.75 vdd through 200 Ohm per leg with its trim at level 64 (t6 at vdd, t0 to t5 at 0, each behind 100 Ohm), and one input of a `clock_buffer`. Behind the buffer sit, as behind the lane's data mux, 8 fF of wire on each rail, the four `retime_ff` cells and the `retime_latch` with 4 fF on each output, and `clkdiv4` with the divided clocks' wire. With `PHASE_MUX_LOAD=edge` the buffer drives nothing, as on the lane's edge clocks. The mux has its own supply, and `supply_ma` is the mux alone. The retimers and the divider have no operating point, so the run starts from zero (`uic`), and it uses the trapezoidal rule as the lane does, with KLU.

The step limit is 3.90625 ps, half the phase spacing, and no source in the deck sets a breakpoint, so after the first few steps every time point falls on one grid that repeats with every phase. The integration error of a settled edge is then the same for every code and drops out of the step between codes. A grid of the whole phase spacing took about a third fewer Newton iterations, but there the truncation test cut steps off the grid at ss_0p665v_m40c, the trapezoidal rule rang, and runs at tt_0p70v_25c and ff_0p735v_m40c stopped with "timestep too small", so it saved nothing once their repeats were counted. The failure note "Phase-mux bench: step figure set by the time grid" gives the runs behind this.

The code is held at 0 for 611 ps, then steps up through every code and across the wrap to 0, and down through every code and across the wrap back to 0, one step every 458 ps. The dwell walks the step instant through the phase period in 83 ps increments, which visit every position before repeating. The run lasts 15.37 ns.

`clock_scan` reads the `wrdata` file and finds every crossing of vdd/2. An edge counts as settled from 430 ps after a select change until 100 ps after the next change. The last merged pulse of a step on clkn can rise 395 ps after the select changes at ss_0p665v_125c with doubled wires, because the clkn enable follows half a period after the clkp enable. No step moves the output sooner than 100 ps after a change, because the new line's enable gates the next rising edge of its own phase, 62.5 ps after the flop edge, and that edge must still cross the tree. The figures are the following.

| Figure | Meaning |
|---|---|
| max_step_ps | largest change of the settled clkp rising edge between successive codes |
| min_step_ps | smallest such change |
| misordered_steps | steps that move the edge against the direction of the code |
| settle_spread_ps | largest spread of the settled edges within one code |
| short_pulses | high or low pulses on clkp or clkn shorter than 40 ps, plus intervals between rising edges longer than 187.5 ps, after the first step |
| duty_pct_worst | settled high time over 125 ps farthest from 50 %, both outputs |
| period_min_ps, period_max_ps | shortest and longest interval between rising edges of either output after the first step |
| quarter_error_ps | largest deviation of the settled edge four codes on from 31.25 ps, the data-to-edge spacing that two equally loaded muxes would give at that code |
| supply_ma | mean current of the mux supply from the first step to the end |
| ngspice_cpu_s | analysis time reported by ngspice, every attempt added |
| spice_reruns | runs repeated at a smaller step limit |

A run that stops with "timestep too small" is repeated at a third and a quarter of the phase spacing (2.604 and 1.953 ps), which keep the grid, until one goes through (failure note "Phase-mux bench: time step too small at the fast corner"). The script exits with an error if ngspice fails otherwise, stops short of its stop time or gives no supply figure, or if the scan fails. `make phase-mux CORNER=... WSCALE=...` runs it through `signoff sim`.

## Results

All figures come from the schematic with junction estimates and wire loads, without mismatch, in
the stepping bench with the data-mux load on the 3.906 ps grid. CPU seconds are ngspice's analysis
time with every attempt added, on a shared machine with five to seven other simulations running.

| Corner | Wires | max_step_ps | min_step_ps | settle_spread_ps | short_pulses | duty_pct_worst | period_min_ps | period_max_ps | quarter_error_ps | supply_ma | CPU seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665v_125c | 1.0 | 7.87 | 7.76 | 0.00 | 0 | 50.86 | 111.91 | 137.96 | -0.05 | 0.427 | 194 |
| ss_0p665v_125c | 2.0 | 8.40 | 7.22 | 0.02 | 0 | 50.52 | 108.34 | 141.19 | 0.73 | 0.577 | 173 |
| ss_0p665v_m40c | 1.0 | 7.82 | 7.80 | 0.00 | 0 | 50.95 | 113.80 | 136.15 | 0.00 | 0.389 | 226 |
| ss_0p665v_m40c | 2.0 | 8.01 | 7.61 | 0.00 | 0 | 50.84 | 111.43 | 138.41 | 0.20 | 0.534 | 227 |
| tt_0p70v_25c | 1.0 | 7.82 | 7.81 | 0.00 | 0 | 50.69 | 115.01 | 134.98 | 0.00 | 0.426 | 234 |
| tt_0p70v_25c | 2.0 | 7.85 | 7.80 | 0.13 | 0 | 50.82 | 113.67 | 136.25 | -0.05 | 0.560 | 237 |
| ff_0p735v_m40c | 1.0 | 7.82 | 7.81 | 0.00 | 0 | 50.58 | 116.63 | 133.37 | 0.00 | 0.444 | 239 |
| ff_0p735v_m40c | 2.0 | 7.82 | 7.81 | 0.00 | 0 | 50.38 | 115.82 | 134.18 | 0.00 | 0.559 | 291 |

With the slicer of the seven-bit trim (complementary ladders, trim at level 64) on both outputs,
the run at ss_0p665v_125c with doubled wires (`make phase-mux CORNER=ss_0p665v_125c WSCALE=2`)
gave max_step_ps 8.41, min_step_ps 7.21, settle_spread_ps 0.02, short_pulses 0, duty_pct_worst
50.55, period_min_ps 108.26, period_max_ps 141.25, quarter_error_ps 0.74 and supply_ma 0.583, in
212 s of analysis with no repeat. The table's row moved by at most 0.08 ps and 0.006 mA. The
other corners were not run with this slicer.

The sign-off run at commit 3f5ac09 holds six of these runs, every corner with single wires and the
slow corners with doubled wires, and gave every figure of the table unchanged, in 329 to 402 s of
analysis a run with about ten ngspice processes on 8 cores.

The step figures agree with a run of the same schematic at a 1 ps step limit (the careful run),
which gave 7.871 and 7.757 ps at ss_0p665v_125c with single wires and 8.415 and 7.212 ps with
doubled wires, to within 0.02 ps.

No step went against the code. Every row meets the 11 ps step and 50 +- 3 % duty cycle. The
period that holds a down step is the shortest, because while two lines overlap the or of the two
phases rises before the earlier phase alone (failure note "phase_mux: clock period during a
step"). It is 108.34 ps at ss_0p665v_125c with doubled wires (108.30 ps in the careful run),
16.66 ps short of 125 ps, so the logic's timing must allow 17 ps for a down step.

The bench first ran with PWL select sources and a 5 ps step limit, and the first sign-off run gave 211 to
333 s a run. At ss_0p665v_125c with single wires it gave 8.30 and 7.41 ps, 0.42 ps off the
careful run, in 14140 Newton iterations against 16184 on the grid. At ff_0p735v_m40c with single
wires it stopped at 2.05 ns, went through at 4 ps and took 24293 iterations, against 20380 on the
grid with no repeat. Against the 5 ps deck, `max_step_ps` moved by -0.43, +0.04, -0.63 and -0.19
ps at the slow corners (in the order of the table), by -0.83 and -0.52 ps at tt_0p70v_25c and by
-0.45 and -1.27 ps at ff_0p735v_m40c. The largest step over the slow rows went from 8.45 to 8.40 ps,
and `short_pulses` stayed 0 everywhere. The failure note "Phase-mux bench: step figure set by the
time grid" lists every attempt with its figures and CPU time.

Loaded as the edge mux (`make phase-mux-edge`, buffer with nothing behind it), the earlier PWL
deck at a 5 ps step limit gave at ss_0p665v_125c with doubled wires 8.358 ps, 7.405 ps, 0.07 ps, no short pulse, 50.45 %,
108.34 ps, 141.27 ps and 0.732 ps in 171 s, within 0.01 ps of every figure of the same deck with the data-mux load.
The buffer's input stage hides what hangs behind it, so the other corners were run with the
data-mux load only.

The earlier cell (three flops a line, 1016 devices) was run with 12 fF to 24 fF of capacitors on
each output, a 523 ps dwell, 17.45 ns and gear integration. It gave 8.58 ps, 49.0 % and 109.5 ps
at ss_0p665v_125c with doubled wires in 348 s, and 8.42 ps, 51.5 % and 111.6 ps at
ss_0p665v_m40c with doubled wires in 306 s. With the lane's real data-clock load it did not swing
to the rails at ss_0p665v_125c with doubled wires (failure note "phase_mux: output swing at the
lane's real data-clock load").

## Mismatch run

`seeds.sh` runs both muxes as the lane places them, with mismatch, over seeds 1 to 20. `run.sh` hands over to it when `PHASE_MUX_SEEDS` lists the seeds, and `make phase-mux-seeds CORNER=... WSCALE=...` runs it through `signoff sim` with seeds 1 to 20, keeping signoff sim's own output in a log beside the run folder. The run is not part of the sign-off run and gives none of the bench's rows, so signoff sim exits 1 on them.

Each seed has its own folder, in which `seeds.sh` runs the clock part of the characterisation (`benches/characterise/clock.sh`) with the seed's mismatch, so the deck, its step limits and its reading are the lane's own (characterisation README, section Mux output edges): the data mux steps up through every code, holding each for two periods and one phase step, and the edge mux runs two codes ahead and 15.625 ps later. The deck takes every line of `rx_lane` from `circuits/rx_lane.sp` except the front end, the demuxes and their wires, so both muxes carry the four slicers at trim level 64, both clock buffers, the retimers, the divider and every wire of the lane. The CTLE outputs are held at 0.75 vdd through the CTLE load, where the characterisation takes the common mode from its pulse run. `build/bin/mismatch` gives every device a threshold offset of 10 mV times a standard normal drawn from the seed and the device's path, so seed 1 is the lane's own. The deck runs at the characterisation's step limits and is repeated at the next if it stops with a time step too small, with the analysis time of every attempt kept. `char_clock` reads each seed's waveforms as the characterisation does, and the script prints one line a seed, and `seeds_summary.awk` then prints the worst spacing error and even/odd skew over the seeds with their seeds, the codes read from an edge that was not a new line alone (`odd_codes`), the codes read at their first pulse (`first_pulse_codes`), the seeds beyond 3 ps and the analysis time of all seeds (`ngspice_cpu_s`). A seed that fails, stops short or gives no figure stops the run. Two seeds run at a time, each ngspice on one thread.

`make phase-mux-seeds CORNER=ss_0p665v_125c WSCALE=2.0` at commit b89352c (schematic, seeds 1 to 20) gave the figures below, each the worst over the 16 codes of the seed. Over the seeds the worst data-to-edge spacing error was 3.024 ps (seed 19) and the worst even/odd skew 4.227 ps (seed 11), against the lane's rows of 3 ps, and four seeds went beyond 3 ps in one figure: seed 1 (skew 3.404 ps), 11 (skew 4.227 ps), 19 (spacing 3.024 ps) and 20 (skew 3.068 ps). No code was read from an edge that was not a new line alone. The 20 seeds took 1625 s of analysis, every seed through at 5 ps at its first try. The summary was moved into `seeds_summary.awk` after this run and gives the same lines on its seeds. Seed 1 gives the odd skew of 3.40 ps over all codes that the lane's characterisation gave at that corner. The other corners were not run. The run was repeated at commit 5671582, where `seeds.sh` came to run the characterisation's clock part itself in place of its own copy of the deck: every seed gave the same figures to within 0.001 ps (worst spacing error 3.024 ps, seed 19, worst skew 4.226 ps, seed 11, four seeds beyond 3 ps), in 1702 s of analysis.

| Seed | Spacing error (ps) | Even/odd skew (ps) | CPU seconds |
|---|---|---|---|
| 1 | 2.296 | 3.404 | 75 |
| 2 | 2.567 | 2.417 | 75 |
| 3 | -2.446 | -1.633 | 79 |
| 4 | -2.985 | -1.776 | 80 |
| 5 | 2.028 | 2.172 | 81 |
| 6 | 2.050 | 1.980 | 82 |
| 7 | -1.547 | -2.026 | 82 |
| 8 | -1.498 | -2.135 | 81 |
| 9 | -1.851 | -1.326 | 85 |
| 10 | 1.213 | 1.739 | 85 |
| 11 | 1.619 | 4.227 | 78 |
| 12 | 2.279 | 1.732 | 77 |
| 13 | -0.996 | 1.994 | 83 |
| 14 | 1.522 | 1.180 | 85 |
| 15 | -2.015 | 2.670 | 80 |
| 16 | -1.981 | -2.266 | 80 |
| 17 | -2.843 | -2.099 | 80 |
| 18 | 1.698 | 1.523 | 82 |
| 19 | 3.024 | 1.735 | 87 |
| 20 | 1.883 | 3.068 | 88 |

On this cell the next line comes on a period before the old one goes off, so the output of each mux that takes a step first has one pulse of its new line alone, before the other output steps. Codes 1 to 14 of clk_dp and clk_ep were therefore read at their first pulse (28 codes a seed, counted in `first_pulse_codes`), and only the last code of each mux at a later one. Read again with the `char_clock` of commit adc4332, which takes every code at its first pulse, the same waveforms gave the same worst figures over the seeds. The later pulse put clk_dp at code 15 and clk_ep at code 1 0.50 to 0.75 ps later than the first pulse in every seed, which is the move of the first pulse by the cross-coupled pair, and changed the worst spacing error of seven seeds (by up to 2.9 ps, seed 8 from 1.399 to -1.498 ps) and the worst skew of two (seed 8 from 1.712 to -2.135 ps). The failure note "phase_mux: mismatch run of the lane's cell beyond 3 ps" gives the misses.
