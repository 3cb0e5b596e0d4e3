# flow: phase codes late at the slow corner

With both trees built and the port budgets counted from the mean c2 arrival at the registers,
sel_data and sel_edge missed their output check by 35 to 40 ps at the slow corner after timing
repair after the tree and after global routing. The registers behind them are the kit's only
flip-flop with asynchronous reset (DFFASRHQNx1, about 75 ps from clock to QN at the slow corner),
followed by the inverter that synthesis adds for Q and the port buffer for 20 fF, about 140 ps in
all against the 108 ps that one data period less 17 ps of uncertainty leaves. A flip-flop without
reset would have saved less than 10 ps.

The post-tree hook (`code_clock.tcl`) now connects the clock pins of the registers behind the two
codes to the root net of the c2 tree, ahead of its leaves, before the SDC is read again and timing
is repaired. The paths into these registers are short (about 500 ps of their 536 ps budget at the
slow corner on the tree of that run), so the earlier clock costs them nothing they need. On the
same placed tree the code outputs went from -35 ps to +31 ps of slack at the slow corner.
