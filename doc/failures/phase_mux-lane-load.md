# phase_mux: output swing at the lane's real data-clock load

The phase-mux bench loaded each output with 12 to 24 fF of capacitors, while the lane's data clocks
drive a slicer, the retiming flops, clkdiv4 and 14 fF of wire. A static run of the three-flop mux at
code 2 with that real load (slicer, four retime_ff, clkdiv4, 6 fF and 8 fF of wire) at
ss_0p665v_125c with doubled wires gave a clkp swing of only 0.050 to 0.605 V on a 0.665 V supply and
a delay of 114.7 ps from the phase, against 106.0 ps for the same tree into one slicer, a clock
buffer input and 6 fF. The edge clocks, which carried one slicer, were about 8 ps earlier, so data
and edge were not half a UI apart.

The retimers and the divider now take the data clocks through `clock_buffer`, and the edge clocks
carry an identical buffer with nothing behind it. Every mux output drives one slicer, one buffer
input and 6 fF. The phase-mux bench carries the same load.
