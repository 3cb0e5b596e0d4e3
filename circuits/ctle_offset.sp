.subckt ctle_offset outp outn c0 c1 c2 c3 c4 c5 c6 vdd vss

* bias
Rreference vdd nbias {27000*rscale} $ (vdd - vgs) / R, so the trim gain follows its ratio to the stage's load over corners
Nreference nbias nbias vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ four units, small against the 127 of the sinks
Nreplica pbias nbias vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the reference into the push diode, so push and sink track
Npushreference pbias pbias vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ diode of the push mirror; six fins against two a unit, so the pushes, which run near the edge of saturation, match the sinks
Cnbias nbias vss {1p*cscale} $ holds the sink gates while every bit switches
Cpbias pbias vdd {1p*cscale} $ holds the push gates while every bit switches

* a set bit pushes into outp and sinks from outn, a clear bit the reverse

* bit 0
Ninvertlow0 c0_inverted c0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh0 c0_inverted c0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Nsink0 sink0 nbias vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 sink unit of one fin
Nsinkn0 outn c0 sink0 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin, the least
Nsinkp0 outp c0_inverted sink0 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ matches Nsinkn0
Npush0 push0 pbias vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 1 push unit of two fins, for a low saturation voltage below the output
Npushp0 outp c0_inverted push0 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ half the push, wide for a small drop below the raised output
Npushn0 outn c0 push0 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ matches Npushp0

* bit 1
Ninvertlow1 c1_inverted c1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh1 c1_inverted c1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Nsink1 sink1 nbias vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 sink units of one fin
Nsinkn1 outn c1 sink1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one fin, the least
Nsinkp1 outp c1_inverted sink1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ matches Nsinkn1
Npush1 push1 pbias vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 2 push units of two fins, for a low saturation voltage below the output
Npushp1 outp c1_inverted push1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ half the push, wide for a small drop below the raised output
Npushn1 outn c1 push1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Npushp1

* bit 2
Ninvertlow2 c2_inverted c2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh2 c2_inverted c2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Nsink2 sink2 nbias vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 sink units of one fin
Nsinkn2 outn c2 sink2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ half the sink, for little load on the output
Nsinkp2 outp c2_inverted sink2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Nsinkn2
Npush2 push2 pbias vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ 4 push units of two fins, for a low saturation voltage below the output
Npushp2 outp c2_inverted push2 vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ half the push, wide for a small drop below the raised output
Npushn2 outn c2 push2 vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ matches Npushp2

* bit 3
Ninvertlow3 c3_inverted c3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh3 c3_inverted c3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Nsink3 sink3 nbias vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ 8 sink units of one fin
Nsinkn3 outn c3 sink3 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ half the sink, for little load on the output
Nsinkp3 outp c3_inverted sink3 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ matches Nsinkn3
Npush3 push3 pbias vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ 8 push units of two fins, for a low saturation voltage below the output
Npushp3 outp c3_inverted push3 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ half the push, wide for a small drop below the raised output
Npushn3 outn c3 push3 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ matches Npushp3

* bit 4
Ninvertlow4 c4_inverted c4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh4 c4_inverted c4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Nsink4 sink4 nbias vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 sink units of one fin
Nsinkn4 outn c4 sink4 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ half the sink, for little load on the output
Nsinkp4 outp c4_inverted sink4 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07 $ matches Nsinkn4
Npush4 push4 pbias vdd vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ 16 push units of two fins, for a low saturation voltage below the output
Npushp4 outp c4_inverted push4 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ half the push, wide for a small drop below the raised output
Npushn4 outn c4 push4 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ matches Npushp4

* bit 5
Ninvertlow5 c5_inverted c5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh5 c5_inverted c5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Nsink5 sink5 nbias vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ 32 sink units of one fin
Nsinkn5 outn c5 sink5 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ half the sink, for little load on the output
Nsinkp5 outp c5_inverted sink5 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ matches Nsinkn5
Npush5 push5 pbias vdd vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ 32 push units of two fins, for a low saturation voltage below the output
Npushp5 outp c5_inverted push5 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ half the push, wide for a small drop below the raised output
Npushn5 outn c5 push5 vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ matches Npushp5

* bit 6
Ninvertlow6 c6_inverted c6 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh6 c6_inverted c6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Nsink6 sink6 nbias vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ 64 sink units of one fin
Nsinkn6 outn c6 sink6 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ half the sink, for little load on the output
Nsinkp6 outp c6_inverted sink6 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ matches Nsinkn6
Npush6 push6 pbias vdd vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ 64 push units of two fins, for a low saturation voltage below the output
Npushp6 outp c6_inverted push6 vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ half the push, wide for a small drop below the raised output
Npushn6 outn c6 push6 vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ matches Npushp6

* local wires
Cwirenbias nbias vss {0.15f*wscale*cscale}
Cwirepbias pbias vss {0.15f*wscale*cscale}
Cwirec0inverted c0_inverted vss {0.15f*wscale*cscale}
Cwirec1inverted c1_inverted vss {0.15f*wscale*cscale}
Cwirec2inverted c2_inverted vss {0.15f*wscale*cscale}
Cwirec3inverted c3_inverted vss {0.15f*wscale*cscale}
Cwirec4inverted c4_inverted vss {0.15f*wscale*cscale}
Cwirec5inverted c5_inverted vss {0.15f*wscale*cscale}
Cwirec6inverted c6_inverted vss {0.15f*wscale*cscale}
Cwiresink0 sink0 vss {0.15f*wscale*cscale}
Cwiresink1 sink1 vss {0.15f*wscale*cscale}
Cwiresink2 sink2 vss {0.15f*wscale*cscale}
Cwiresink3 sink3 vss {0.15f*wscale*cscale}
Cwiresink4 sink4 vss {0.15f*wscale*cscale}
Cwiresink5 sink5 vss {0.15f*wscale*cscale}
Cwiresink6 sink6 vss {0.15f*wscale*cscale}
Cwirepush0 push0 vss {0.15f*wscale*cscale}
Cwirepush1 push1 vss {0.15f*wscale*cscale}
Cwirepush2 push2 vss {0.15f*wscale*cscale}
Cwirepush3 push3 vss {0.15f*wscale*cscale}
Cwirepush4 push4 vss {0.15f*wscale*cscale}
Cwirepush5 push5 vss {0.15f*wscale*cscale}
Cwirepush6 push6 vss {0.15f*wscale*cscale}
.ends ctle_offset
