* every flip-flop takes its clock and the complement, which clkdiv4 delivers edge-aligned, so
* no local clock inverter is needed

* q follows d and is held on its load while ck is low
.subckt demux14_follow d ck ckb q vdd vss
* master, transparent while ck is low
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ light load on d
Np2 m ck x1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as np1
Nn2 m ckb x2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as nn1
Nn1 x2 d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ light load on d

* slave, transparent while ck is high
Np3 x3 m vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives the next masters
Np4 q ckb x3 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as np3
Nn4 q ck x4 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as nn3
Nn3 x4 m vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives the next masters

* local nets
Cx1 x1 vss {0.15f*wscale*cscale}
Cm m vss {0.15f*wscale*cscale}
Cx2 x2 vss {0.15f*wscale*cscale}
Cx3 x3 vss {0.15f*wscale*cscale}
Cx4 x4 vss {0.15f*wscale*cscale}
.ends demux14_follow

* qb is the complement of d and static
.subckt demux14_invert d ck ckb qb vdd vss
* master, transparent while ck is low
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ light load on d
Np2 m ck x1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as np1
Nn2 m ckb x2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as nn1
Nn1 x2 d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ light load on d

* slave, transparent while ck is high
Np3 x3 m vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives the output inverter
Np4 s ckb x3 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as np3
Nn4 s ck x4 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as nn3
Nn3 x4 m vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives the output inverter

* static output
Np5 qb s vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ drives two masters
Nn5 qb s vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives two masters

* local nets
Cx1 x1 vss {0.15f*wscale*cscale}
Cm m vss {0.15f*wscale*cscale}
Cx2 x2 vss {0.15f*wscale*cscale}
Cx3 x3 vss {0.15f*wscale*cscale}
Cx4 x4 vss {0.15f*wscale*cscale}
Cs s vss {0.15f*wscale*cscale}
.ends demux14_invert

.subckt demux14_output d ck ckb qb vdd vss
* master, transparent while ck is low
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ light load on d
Np2 m ck x1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as np1
Nn2 m ckb x2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as nn1
Nn1 x2 d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ light load on d

* slave, transparent while ck is high
Np3 x3 m vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ drives the output inverter
Np4 s ckb x3 vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ same as np3
Nn4 s ck x4 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ same as nn3
Nn3 x4 m vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ drives the output inverter

* static output
Np5 qb s vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ 20 fF of wire to the logic
Nn5 qb s vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ 20 fF of wire to the logic

* local nets
Cx1 x1 vss {0.15f*wscale*cscale}
Cm m vss {0.15f*wscale*cscale}
Cx2 x2 vss {0.15f*wscale*cscale}
Cx3 x3 vss {0.15f*wscale*cscale}
Cx4 x4 vss {0.15f*wscale*cscale}
Cs s vss {0.15f*wscale*cscale}
.ends demux14_output

.subckt demux14 d c4p c4n c2p c2n q0 q1 q2 q3 vdd vss

* first 1:2, even bits on c4p rising and odd bits on c4n rising, both then held to c4n rising
Xeven d c4p c4n even vdd vss demux14_follow
Xodd d c4n c4p odd_b vdd vss demux14_invert
Xeven_aligned even c4n c4p even_b vdd vss demux14_invert

* second 1:2, the older pair kept from c2p rising
Xolder_even even_b c2p c2n older_even_b vdd vss demux14_follow
Xolder_odd odd_b c2p c2n older_odd_b vdd vss demux14_follow

* outputs launched on c2p falling, each path inverting an odd number of times before them
Xq0 older_even_b c2n c2p q0 vdd vss demux14_output
Xq1 older_odd_b c2n c2p q1 vdd vss demux14_output
Xq2 even_b c2n c2p q2 vdd vss demux14_output
Xq3 odd_b c2n c2p q3 vdd vss demux14_output

* local nets
Ceven even vss {0.15f*wscale*cscale}
Codd_b odd_b vss {0.15f*wscale*cscale}
Ceven_b even_b vss {0.15f*wscale*cscale}
Colder_even_b older_even_b vss {0.15f*wscale*cscale}
Colder_odd_b older_odd_b vss {0.15f*wscale*cscale}
Cq0 q0 vss {0.15f*wscale*cscale}
Cq1 q1 vss {0.15f*wscale*cscale}
Cq2 q2 vss {0.15f*wscale*cscale}
Cq3 q3 vss {0.15f*wscale*cscale}
.ends demux14
