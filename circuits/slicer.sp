.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss

* strongarm core
Ntail tail clk vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ pulls the pair sources down within the clock edge
Ninp drain_p inp tail vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ integration gain for 40 ps at 5 mV
Ninn drain_n inn tail vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ integration gain for 40 ps at 5 mV
Ncrossp latch_p latch_n drain_p vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ regeneration speed
Ncrossn latch_n latch_p drain_n vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ regeneration speed
Nloadp latch_p latch_n vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ regeneration speed
Nloadn latch_n latch_p vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ regeneration speed

* precharge
Nprelp latch_p clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ restores the latch within half a period
Npreln latch_n clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ restores the latch within half a period
Npredp drain_p clk vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ restores the integration node
Npredn drain_n clk vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ restores the integration node

* output latch
Nsetinvp set latch_p vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ high threshold so it trips early
Nsetinvn set latch_p vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ high threshold so it trips early
Nresetinvp reset latch_n vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ high threshold so it trips early
Nresetinvn reset latch_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ high threshold so it trips early
Nqup q latch_p vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ drives 4.5 fF
Nqdown q reset vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ drives 4.5 fF
Nqbup qb latch_n vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ drives 4 fF
Nqbdown qb set vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ drives 4 fF
Nkeepqp q qb keep_q vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold
Nkeepqs keep_q reset vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold
Nkeepqn q qb keep_qn vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold
Nkeepqr keep_qn latch_p vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold
Nkeepqbp qb q keep_qb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold
Nkeepqbs keep_qb set vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold
Nkeepqbn qb q keep_qbn vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold
Nkeepqbr keep_qbn latch_n vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak hold

* trim ladders
* The p ladder takes the level from the code pins and the n ladder its complement from the
* inverters, so the trim gates move apart about one common mode, and level 64 sits half a step
* above zero trim. No capacitor holds the gates, because the latch kicks them every period and the
* kick must be gone by the next sample.
Rtermp ladder_p0 vss {100k*rscale} $ 2R, like the legs
Rlegp0 t0 ladder_p0 {100k*rscale} $ 2R, driven by the logic
Rlegp1 t1 ladder_p1 {100k*rscale} $ 2R, driven by the logic
Rlegp2 t2 ladder_p2 {100k*rscale} $ 2R, driven by the logic
Rlegp3 t3 ladder_p3 {100k*rscale} $ 2R, driven by the logic
Rlegp4 t4 ladder_p4 {100k*rscale} $ 2R, driven by the logic
Rlegp5 t5 ladder_p5 {100k*rscale} $ 2R, driven by the logic
Rlegp6 t6 trim_p {100k*rscale} $ 2R, driven by the logic
Rseriesp0 ladder_p0 ladder_p1 {50k*rscale} $ R, 12.5 kohm at the gate with the lift
Rseriesp1 ladder_p1 ladder_p2 {50k*rscale} $ R, 12.5 kohm at the gate with the lift
Rseriesp2 ladder_p2 ladder_p3 {50k*rscale} $ R, 12.5 kohm at the gate with the lift
Rseriesp3 ladder_p3 ladder_p4 {50k*rscale} $ R, 12.5 kohm at the gate with the lift
Rseriesp4 ladder_p4 ladder_p5 {50k*rscale} $ R, 12.5 kohm at the gate with the lift
Rseriesp5 ladder_p5 trim_p {50k*rscale} $ R, 12.5 kohm at the gate with the lift
Rliftp trim_p vdd {19k*rscale} $ with Rdropp, a quarter of the ladder swing about 0.55 V
Rdropp trim_p vss {140k*rscale} $ sets the gate common mode with Rliftp
Rtermn ladder_n0 vss {100k*rscale} $ 2R, like the legs
Rlegn0 leg_n0 ladder_n0 {100k*rscale} $ 2R
Rlegn1 leg_n1 ladder_n1 {100k*rscale} $ 2R
Rlegn2 leg_n2 ladder_n2 {100k*rscale} $ 2R
Rlegn3 leg_n3 ladder_n3 {100k*rscale} $ 2R
Rlegn4 leg_n4 ladder_n4 {100k*rscale} $ 2R
Rlegn5 leg_n5 ladder_n5 {100k*rscale} $ 2R
Rlegn6 leg_n6 trim_n {100k*rscale} $ 2R
Rseriesn0 ladder_n0 ladder_n1 {50k*rscale} $ R, matches the p ladder
Rseriesn1 ladder_n1 ladder_n2 {50k*rscale} $ R, matches the p ladder
Rseriesn2 ladder_n2 ladder_n3 {50k*rscale} $ R, matches the p ladder
Rseriesn3 ladder_n3 ladder_n4 {50k*rscale} $ R, matches the p ladder
Rseriesn4 ladder_n4 ladder_n5 {50k*rscale} $ R, matches the p ladder
Rseriesn5 ladder_n5 trim_n {50k*rscale} $ R, matches the p ladder
Rliftn trim_n vdd {19k*rscale} $ matches Rliftp
Rdropn trim_n vss {140k*rscale} $ matches Rdropp

* complement of the level for the n ladder
Ninvp0 leg_n0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvn0 leg_n0 t0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvp1 leg_n1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvn1 leg_n1 t1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvp2 leg_n2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvn2 leg_n2 t2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvp3 leg_n3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvn3 leg_n3 t3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 100k leg at this weight
Ninvp4 leg_n4 t4 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ a quarter step at the carry of bit 4
Ninvn4 leg_n4 t4 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ a quarter step at the carry of bit 4
Ninvp5 leg_n5 t5 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ a quarter step at the carry of bit 5
Ninvn5 leg_n5 t5 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ a quarter step at the carry of bit 5
Ninvp6 leg_n6 t6 vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ a quarter step at the carry of bit 6
Ninvn6 leg_n6 t6 vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ a quarter step at the carry of bit 6

* The falling tail pulls the trim gates down through the pair's gate capacitance at the clock
* edge, which would leave the trim pair nearly off while it integrates. The clock lifts the gates
* back by about the same step.
Cliftp clk trim_p {0.25f*cscale} $ cancels the tail's step on the gate
Cliftn clk trim_n {0.25f*cscale} $ cancels the tail's step on the gate

* trim pair
Ntrimp drain_p trim_p tail vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ half the input pair
Ntrimn drain_n trim_n tail vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ half the input pair

* local wiring
Cwtail tail vss {0.15f*wscale*cscale}
Cwdrain_p drain_p vss {0.15f*wscale*cscale}
Cwdrain_n drain_n vss {0.15f*wscale*cscale}
Cwlatch_p latch_p vss {0.15f*wscale*cscale}
Cwlatch_n latch_n vss {0.15f*wscale*cscale}
Cwset set vss {0.15f*wscale*cscale}
Cwreset reset vss {0.15f*wscale*cscale}
Cwkeep_q keep_q vss {0.15f*wscale*cscale}
Cwkeep_qn keep_qn vss {0.15f*wscale*cscale}
Cwkeep_qb keep_qb vss {0.15f*wscale*cscale}
Cwkeep_qbn keep_qbn vss {0.15f*wscale*cscale}
Cwladder_p0 ladder_p0 vss {0.15f*wscale*cscale}
Cwladder_p1 ladder_p1 vss {0.15f*wscale*cscale}
Cwladder_p2 ladder_p2 vss {0.15f*wscale*cscale}
Cwladder_p3 ladder_p3 vss {0.15f*wscale*cscale}
Cwladder_p4 ladder_p4 vss {0.15f*wscale*cscale}
Cwladder_p5 ladder_p5 vss {0.15f*wscale*cscale}
Cwtrim_p trim_p vss {0.15f*wscale*cscale}
Cwtrim_n trim_n vss {0.15f*wscale*cscale}
Cwladder_n0 ladder_n0 vss {0.15f*wscale*cscale}
Cwladder_n1 ladder_n1 vss {0.15f*wscale*cscale}
Cwladder_n2 ladder_n2 vss {0.15f*wscale*cscale}
Cwladder_n3 ladder_n3 vss {0.15f*wscale*cscale}
Cwladder_n4 ladder_n4 vss {0.15f*wscale*cscale}
Cwladder_n5 ladder_n5 vss {0.15f*wscale*cscale}
Cwleg_n0 leg_n0 vss {0.15f*wscale*cscale}
Cwleg_n1 leg_n1 vss {0.15f*wscale*cscale}
Cwleg_n2 leg_n2 vss {0.15f*wscale*cscale}
Cwleg_n3 leg_n3 vss {0.15f*wscale*cscale}
Cwleg_n4 leg_n4 vss {0.15f*wscale*cscale}
Cwleg_n5 leg_n5 vss {0.15f*wscale*cscale}
Cwleg_n6 leg_n6 vss {0.15f*wscale*cscale}

.ends slicer
