# Front-end eye bench too slow with the clocked slicers

With four clocked slicers and their next stages on the CTLE output, the eye bench took 3104 time points and 71 CPU seconds for the first 1.5 ns of one code at typical, because the deck's 0.5 ps time step also capped the step. A whole run of eight codes would have taken about 75 CPU minutes.

A 5 ps limit, as in the lane, took 447 points but missed the slicer kickback and differed from the 0.5 ps waveform by up to 16 mV at the CTLE output. A 2 ps limit took 847 points and differed by at most 3.4 mV (1.3 mV rms). The bench now uses 2 ps and repeats a run at 1.5 ps if it stops short of its stop time, so one code costs about 3 CPU minutes.
