.subckt retime_latch d clk q vdd vss

* q is the complement of d while clk is high and is held on its load while clk is low, so the
* cell must be clocked continuously

* local clock complement
Np1 clkb clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ as in retime_ff
Nn1 clkb clk vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ as in retime_ff

* clocked inverter, transparent while clk is high
Np2 x1 d vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ 4 fF of wire and a demux input, as the retime_ff slave
Np3 q clkb x1 vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ same as np2
Nn3 q clk x2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ same as nn2
Nn2 x2 d vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ 4 fF of wire and a demux input, as the retime_ff slave

* local nets
Cclkb clkb vss {0.15f*wscale*cscale}
Cx1 x1 vss {0.15f*wscale*cscale}
Cx2 x2 vss {0.15f*wscale*cscale}
Cq q vss {0.15f*wscale*cscale}
.ends retime_latch
