# phase_mux: duty cycle at the hot slow corner

The stepping run at ss_0p665v_125c gave `duty_pct_worst = 45.0`, outside 50 +- 3 %, while the other three corners stayed between 48.3 and 49.4 %. The settled clkp edges of one code also drifted by up to 1.8 ps, against 0.8 ps or less elsewhere, and `max_step_ps` rose to 9.6.

The cause was the single output inverter, which could not charge the pins and wire of the output in half a period at that corner, so the output swung only partly and its crossing depended on the waveform before it. Doubled wires made it far worse (32.6 %). A three-inverter output buffer fixed it (failure note "phase_mux: output buffer"), and the same corner now gives 51.4 % with single wires and 49.0 % with doubled wires.
