.subckt retime_ff d clk q vdd vss

* local clock complement
Np1 clkb clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ clkb lags clk by one gate, keep it short
Nn1 clkb clk vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ clkb lags clk by one gate, keep it short

* master, transparent while clk is low
Np2 x1 d vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ sets the setup time into the wide slave
Np3 m clk x1 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ same as np2
Nn2 m clkb x2 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ same as nn3
Nn3 x2 d vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ sets the setup time into the wide slave

* slave, transparent while clk is high
* q is driven only while clk is high and held on its load while clk is low, so the cell must be
* clocked continuously
Np4 x3 m vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ 4 fF of wire and the next input within 25 ps
Np5 q clkb x3 vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ same as np4
Nn4 q clk x4 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ same as nn5
Nn5 x4 m vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ 4 fF of wire and the next input within 25 ps

* local nets
Cclkb clkb vss {0.15f*wscale*cscale}
Cx1 x1 vss {0.15f*wscale*cscale}
Cm m vss {0.15f*wscale*cscale}
Cx2 x2 vss {0.15f*wscale*cscale}
Cx3 x3 vss {0.15f*wscale*cscale}
Cx4 x4 vss {0.15f*wscale*cscale}
Cq q vss {0.15f*wscale*cscale}
.ends retime_ff
