# Lane sweep found no data-clock edge at the slow hot corner with doubled wires

The lane's code sweep measured the sixth rising edge of the data mux output within a 1.2 ns run.
At ss_0p665v_125c with doubled wires the mux needs its three synchroniser flops and almost 90 ps
of delay before the first edge, so the sixth edge fell after the end of the run and the bench
stopped. The sweep now runs 1.6 ns and takes the last rising edge, whose phase within the period
is all that the code choice uses.
