# Clocking: true single-phase retime_ff too slow into its wire

The first retime_ff was a true single-phase clock flip-flop with an output inverter. At typical its clk-to-q was 26 ps rising and 40 ps falling, and 35 ps falling at ss_0p665v_125c after upsizing. A falling q needs three transitions after the clock (the precharged node, the output latch node and the inverter), and the output latch node first dips while the precharged node is still high. The 4 fF of wire on q took more than half of the delay.

The cell was replaced by a master-slave pair of clocked inverters with a local clock inverter. Its slave drives q directly, so clk-to-q is one stacked stage. The slave is wide enough for the wire, and the master's size sets the setup time into it.
