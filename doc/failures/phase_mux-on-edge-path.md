# phase_mux: enable too late with two flops a line

The first two-flop line made its enable as q1 or q2 with a nand of q1b and q2b, and q1b came from
an inverter on the first flop's output. In the stepping bench at ss_0p665v_125c with doubled wires
this gave 18 missing clkp pulses (intervals of 242 and 258 ps) and none on clkn. A run that kept
the line's nodes showed the cause at the step from code 0 to 1. The predecode line fell slowly,
so line 1 caught the new code one ph9 edge later than line 0 dropped it, which the overlap allows.
But its enable then rose 77 ps after that ph9 edge, 15 ps after ph1 had already risen, while line 0
was off, so the ph1 pulse was lost. clkn was not hurt, because its enable has a whole half period
more.

The first flop now takes an active-high predecode and gives q1b directly, so the on edge passes
the flop and one nand, both at 2 fins, and the predecode gates were widened to 2 fins. The second
flop takes q1b and gives q2, and one inverter makes q2b for the nands.

An and-or-invert gate of ph with q1 and q2 was tried first as the clkp gate, to take q1 without the
inverter. Its pull-down was weaker in the first period after a line turns on, when only q1 is
high, so settled edges spread by 1.9 ps and the steps ranged from 5.7 to 10.0 ps at
ss_0p665v_125c with doubled wires. It was dropped.
