# phase_mux: step size set by the position in the tree

The first full stepping run at tt_0p70v_25c gave `max_step_ps = 11.9` and six steps in the wrong direction, and the same design gave 12.8 ps at ss_0p665v_m40c. The settled clkp edge moved by about 11 ps for each step inside a group of four codes and back by 4.6 ps at every group boundary.

The tree then had one nand4 per group of four lines. When the selected input sits lower in the series stack, the internal nodes above it charge with the output, so each position down the stack added about 3.3 ps to the rising edge. A binary tree of nand2 and nor2 gates with the leaves in Gray order was tried next, and static runs still gave 2.6 to 3.2 ps between the two inputs of each level, which is too much beside the 3.2 ps margin between the ideal 7.8 ps step and the 11 ps limit.

Every two-input gate of the tree now has its series stack split into two parallel halves with the inputs in opposite order, so both inputs see the same stack. Static runs at tt_0p70v_25c then gave 61.5 ps from the rising edge of ph(k) to clkp for codes 0, 1, 7 and 12 alike.
