# phase_mux: clock period during a step

The stepping runs hold the settled step to 7.8 ps at tt_0p70v_25c and 8.2 ps at ss_0p665v_m40c, but the single clock period that contains a down step is shorter than the 117.2 ps that one phase step gives. It was 114.7 ps at tt_0p70v_25c, 112.4 ps at ss_0p665v_m40c and 109.0 ps at ss_0p665v_125c, so a down step shortens that period by up to 16.0 ps, more than the 11 ps of clock uncertainty that the logic's constraints allow for it. After an up step one period is long by up to 13.6 ps.

While two lines are enabled, the output is the or of two adjacent phases. The later phase switches 7.8 ps after the earlier one, while the earlier edge is still passing through the tree, and it speeds up the shared gates, so the merged rising edge comes about 2.4 ps before the settled edge of the earlier phase.

This is not fixed. With the two-flop lines, the tanh bench phases and the lane's loads, the period that holds a down step was 108.35 ps at ss_0p665v_125c with doubled wires in the phase-mux bench (its README), 16.65 ps short of 125 ps. Until the tree is changed, the clock uncertainty in the logic's constraints must cover 17 ps for a down step.
