# Front-end eye transient stopped at 9.94 ns

The eye bench runs 192 UI of PRBS-7 through the board channel into the front end. With the trapezoidal rule and a 1 ps step cap it stopped at 9.9375 ns with "Timestep too small", at the first edge after a run of seven equal bits, well inside the stimulus. The channel alone with resistive loads stopped at the same instant, so the front end is not the cause. Gear integration with the same 1 ps cap also stopped there with the front end attached, while gear with no cap and the trapezoidal rule with a 0.25 ps cap both ran through.

The bench now uses gear integration with no step cap, which costs about 35 CPU seconds a code against 65 for the 0.25 ps cap. Every code's stop time is echoed by the deck and checked before its eye is measured, because ngspice can abandon a run and still exit 0.
