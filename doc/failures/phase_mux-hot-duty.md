# phase_mux: duty cycle at the hot slow corner

The stepping run at ss_0p665v_125c gave `duty_pct_worst = 45.0`, outside 50 +- 3 %, while the other three corners stayed between 48.3 and 49.4 %. The settled clkp edges of one code also drifted by up to 1.8 ps, against 0.8 ps or less elsewhere, and `max_step_ps` rose to 9.6.

The cause has not been found. The tree was balanced at tt_0p70v_25c, where the falling path is slightly faster than the rising one, and the hot corner widens that difference. Leakage of the dynamic nodes of the select lines at 125 C may add to it. This corner is open.
