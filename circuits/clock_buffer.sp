.subckt clock_buffer clkp clkn outp outn vdd vss

* The lane places one buffer pair on the data clocks for the retimers and clkdiv4, and an
* identical pair on the edge clocks with nothing behind it, so all four mux outputs see the same
* input stage and the same load.

* clkp rail
Np1 midp clkp vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ a fifth of a slicer's clock input
Nn1 midp clkp vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ a fifth of a slicer's clock input
Np2 outp midp vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ retimers, latch, clkdiv4 and 8 fF of wire, fast enough to leave the edge retimers their hold
Nn2 outp midp vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ retimers, latch, clkdiv4 and 8 fF of wire, fast enough to leave the edge retimers their hold

* clkn rail, the same
Np3 midn clkn vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ same as np1
Nn3 midn clkn vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ same as nn1
Np4 outn midn vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ same as np2
Nn4 outn midn vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ same as nn2

* local nets
Cmidp midp vss {0.15f*wscale*cscale}
Cmidn midn vss {0.15f*wscale*cscale}
Coutp outp vss {0.15f*wscale*cscale}
Coutn outn vss {0.15f*wscale*cscale}
.ends clock_buffer
