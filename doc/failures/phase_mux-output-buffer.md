# phase_mux: output buffer at the slow hot corner with doubled wires

The sign-off run at ss_0p665v_125c with doubled wire loads gave `max_step_ps = 16.209`, `min_step_ps = 3.043`, `settle_spread_ps = 2.972` and `duty_pct_worst = 32.58`. With single wires the same corner gave a duty cycle of 44.7 %.

A static run with code 0 and with code 5 at that corner showed the cause. Every node of the and-or tree swung from rail to rail with 12 to 18 ps edges, but clkp and clkn swung only from 0.064 to 0.485 V with triangular edges. The single output inverter (10 and 8 fins) could not charge the 20 fF of pins and doubled wire in half a period, so the output never settled and its crossings of vdd/2 depended on the recent history of the waveform, which includes the steps. The high time was 46.8 ps of 125 ps.

The single inverter was replaced by three inverters, and their sizes were chosen in the static run at ss_0p665v_125c with doubled wires. Each attempt is listed below.

| Attempt | Buffer fins (pmos/nmos of e, f, clk) | Run | High time | Result |
|---|---|---|---|---|
| 0 | one inverter, 10/8 | static, codes 0 and 5 | 46.8 ps (37 %) | swing 0.064 to 0.485 V |
| 1 | 4/3, 10/8, 24/20 | static, codes 0 and 5 | 57.3 ps (46 %) | full swing, edges 22 and 19 ps |
| 2 | 5/2, 8/10, 26/18 | static, code 0 | 72.8 ps (58 %) | skewed too far |
| 3 | 4/3, 9/9, 26/18 | static, code 0 | 62.6 ps (50.1 %) | kept |

Attempt 1 shows that the tree itself shortens the high phase by about one picosecond a stage at this corner, about 5 ps in all. Attempt 3 returns it with the wide nmos of f and the wide pmos of clk, which speed only the rising clk edge. The same sizes gave 63.5 ps (50.8 %) in the static run at tt_0p70v_25c with single wires. A stepping run of attempt 1 was started and stopped before it finished, so it gave no figure.

The stepping runs of attempt 3 are listed in "Phase-select mux", section Results, and every row meets the 11 ps step and 50 +- 3 % duty cycle. At ss_0p665v_125c they gave `max_step_ps = 8.58` and `duty_pct_worst = 48.95` with doubled wires and 8.48 ps and 51.43 % with single wires. The cell has 1016 devices instead of 1008, and the supply current at that corner rose from 0.32 to 0.40 mA with single wires.
