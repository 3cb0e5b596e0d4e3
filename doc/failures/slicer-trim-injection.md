# Slicer trim by current injection

The first trim injected binary-weighted currents into the integration nodes from 1 to 16 fin branches biased near threshold. Three versions failed.

With a cascode hiding the branch capacitance, the trim reached only 13 mV and then reversed its sense at large codes. The integration node fell below the cascode source during evaluation and the charge held on the hidden node flowed back into it.

With switched branches placed directly on the integration nodes, every enabled branch also added capacitance to its own side, which slows that side. The capacitive effect grew faster than the current, so code 15 gave more trim than code 16 and code 31 had the wrong sign.

With the bias device on top and the switch below, the transfer was monotonic but compressive. Code 1 gave 5 mV and code 31 only 30 mV, because the shared trim foot rose under the total branch current and cut the near-threshold current of every branch. A 40-fin foot improved this to 63 mV at code 31 with the same shape.

The trim now uses a second input pair on the same tail, driven from two complementary R-2R ladders. The ladders hold the common mode of the trim gates constant, so the transfer is linear and antisymmetric.
