# Characterisation decks without an operating point

The first pulse and trim decks held the four slicers with their real next stages: the retimers,
and clkdiv4 with the demux that it clocks for d1. Every bench phase is low until its first edge,
so both data clocks are low at the operating point. clkdiv4 then has no consistent state (both
rails of each stage are pulled up), and the retimers' slave outputs float. ngspice needed gmin and
source stepping for 17 s at ss_0p665v_125c, failed outright with clkdiv4 and no demux, and in the
trim deck, which finds an operating point for each of six codes, failed at the third code with a
10 Gohm shunt and needed about 1000 iterations at the others.

The slicer decks now leave out the retimers, clkdiv4 and the demuxes and keep the lane's wires on
the slicer outputs. The operating point then takes about 170 iterations. The mux deck keeps every
load of the mux outputs and starts without an operating point (`uic`), with code 0 held for 1 ns
while the synchronisers settle.
