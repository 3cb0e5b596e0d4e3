# phase_mux: duty cycle of the first tree

With the first sizing of the and-or tree (nand4 stack of four at 4 fins, nor2 stack at 4 fins), clkp was high for 55.5 ps of the 125 ps period at tt_0p70v_25c, a duty cycle of 44 %, outside 50 +- 3 %.

The rising output edge passes the nand2 stack, the nand4 pull-up, the nor2 pull-down and the final nand2 pull-up, while the falling edge passes the other devices. The wide nor2 pull-up stack loaded the nand4 output and slowed the rising path by about 6 ps more than the falling one.

The nor2 stack was reduced to 3 fins, which lightens the nand4 output and slows the nor2 rise. The high time became 61.2 ps at tt_0p70v_25c, 61.0 ps at ff_0p735v_m40c and 63.0 ps at ss_0p665v_m40c in the static run.
