.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss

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

* trim code to ladder bits
* the n ladder takes the complement of the p ladder bits, so the trim gates keep one common mode
* code +m sets the p ladder to 32+m and code -m to 31-m, so the levels sit half a step off zero
Nsignp sign_bar t5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nsignn sign_bar t5 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nlegnp5 leg_n5 sign_bar vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegnn5 leg_n5 sign_bar vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpp5 leg_p5 t5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpn5 leg_p5 t5 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nbitp0 bit_bar0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nbitn0 bit_bar0 t0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruen0 t0 sign_bar select0 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruep0 t0 t5 select0 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertn0 bit_bar0 t5 select0 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertp0 bit_bar0 sign_bar select0 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nlegnp0 leg_n0 select0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegnn0 leg_n0 select0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpp0 leg_p0 leg_n0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpn0 leg_p0 leg_n0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nbitp1 bit_bar1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nbitn1 bit_bar1 t1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruen1 t1 sign_bar select1 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruep1 t1 t5 select1 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertn1 bit_bar1 t5 select1 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertp1 bit_bar1 sign_bar select1 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nlegnp1 leg_n1 select1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegnn1 leg_n1 select1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpp1 leg_p1 leg_n1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpn1 leg_p1 leg_n1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nbitp2 bit_bar2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nbitn2 bit_bar2 t2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruen2 t2 sign_bar select2 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruep2 t2 t5 select2 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertn2 bit_bar2 t5 select2 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertp2 bit_bar2 sign_bar select2 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nlegnp2 leg_n2 select2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegnn2 leg_n2 select2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpp2 leg_p2 leg_n2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpn2 leg_p2 leg_n2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nbitp3 bit_bar3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nbitn3 bit_bar3 t3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruen3 t3 sign_bar select3 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruep3 t3 t5 select3 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertn3 bit_bar3 t5 select3 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertp3 bit_bar3 sign_bar select3 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nlegnp3 leg_n3 select3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegnn3 leg_n3 select3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpp3 leg_p3 leg_n3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpn3 leg_p3 leg_n3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nbitp4 bit_bar4 t4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nbitn4 bit_bar4 t4 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruen4 t4 sign_bar select4 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ntruep4 t4 t5 select4 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertn4 bit_bar4 t5 select4 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Ninvertp4 bit_bar4 sign_bar select4 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ static logic
Nlegnp4 leg_n4 select4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegnn4 leg_n4 select4 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpp4 leg_p4 leg_n4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg
Nlegpn4 leg_p4 leg_n4 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ small against a 200k leg

* trim ladders
Rtermp ladder_p0 vss {200k*rscale} $ ratio sets the step
Rlegp0 leg_p0 ladder_p0 {200k*rscale} $ ratio sets the step
Rlegp1 leg_p1 ladder_p1 {200k*rscale} $ ratio sets the step
Rlegp2 leg_p2 ladder_p2 {200k*rscale} $ ratio sets the step
Rlegp3 leg_p3 ladder_p3 {200k*rscale} $ ratio sets the step
Rlegp4 leg_p4 ladder_p4 {200k*rscale} $ ratio sets the step
Rlegp5 leg_p5 ladder_p5 {200k*rscale} $ ratio sets the step
Rseriesp0 ladder_p0 ladder_p1 {100k*rscale} $ ratio sets the step
Rseriesp1 ladder_p1 ladder_p2 {100k*rscale} $ ratio sets the step
Rseriesp2 ladder_p2 ladder_p3 {100k*rscale} $ ratio sets the step
Rseriesp3 ladder_p3 ladder_p4 {100k*rscale} $ ratio sets the step
Rseriesp4 ladder_p4 ladder_p5 {100k*rscale} $ ratio sets the step
Rshiftp ladder_p5 vdd {80k*rscale} $ lifts the trim gates to about 0.54 V
Choldp ladder_p5 vss {5f*cscale} $ holds the trim gate against kickback
Rtermn ladder_n0 vss {200k*rscale} $ ratio sets the step
Rlegn0 leg_n0 ladder_n0 {200k*rscale} $ ratio sets the step
Rlegn1 leg_n1 ladder_n1 {200k*rscale} $ ratio sets the step
Rlegn2 leg_n2 ladder_n2 {200k*rscale} $ ratio sets the step
Rlegn3 leg_n3 ladder_n3 {200k*rscale} $ ratio sets the step
Rlegn4 leg_n4 ladder_n4 {200k*rscale} $ ratio sets the step
Rlegn5 leg_n5 ladder_n5 {200k*rscale} $ ratio sets the step
Rseriesn0 ladder_n0 ladder_n1 {100k*rscale} $ ratio sets the step
Rseriesn1 ladder_n1 ladder_n2 {100k*rscale} $ ratio sets the step
Rseriesn2 ladder_n2 ladder_n3 {100k*rscale} $ ratio sets the step
Rseriesn3 ladder_n3 ladder_n4 {100k*rscale} $ ratio sets the step
Rseriesn4 ladder_n4 ladder_n5 {100k*rscale} $ ratio sets the step
Rshiftn ladder_n5 vdd {80k*rscale} $ lifts the trim gates to about 0.54 V
Choldn ladder_n5 vss {5f*cscale} $ holds the trim gate against kickback

* trim pair
Ntrimp drain_p ladder_p5 tail vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ half the input pair gives about 4 mV a step
Ntrimn drain_n ladder_n5 tail vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ half the input pair gives about 4 mV a step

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
Cwsign_bar sign_bar vss {0.15f*wscale*cscale}
Cwbit_bar0 bit_bar0 vss {0.15f*wscale*cscale}
Cwbit_bar1 bit_bar1 vss {0.15f*wscale*cscale}
Cwbit_bar2 bit_bar2 vss {0.15f*wscale*cscale}
Cwbit_bar3 bit_bar3 vss {0.15f*wscale*cscale}
Cwbit_bar4 bit_bar4 vss {0.15f*wscale*cscale}
Cwselect0 select0 vss {0.15f*wscale*cscale}
Cwselect1 select1 vss {0.15f*wscale*cscale}
Cwselect2 select2 vss {0.15f*wscale*cscale}
Cwselect3 select3 vss {0.15f*wscale*cscale}
Cwselect4 select4 vss {0.15f*wscale*cscale}
Cwleg_p0 leg_p0 vss {0.15f*wscale*cscale}
Cwleg_p1 leg_p1 vss {0.15f*wscale*cscale}
Cwleg_p2 leg_p2 vss {0.15f*wscale*cscale}
Cwleg_p3 leg_p3 vss {0.15f*wscale*cscale}
Cwleg_p4 leg_p4 vss {0.15f*wscale*cscale}
Cwleg_p5 leg_p5 vss {0.15f*wscale*cscale}
Cwleg_n0 leg_n0 vss {0.15f*wscale*cscale}
Cwleg_n1 leg_n1 vss {0.15f*wscale*cscale}
Cwleg_n2 leg_n2 vss {0.15f*wscale*cscale}
Cwleg_n3 leg_n3 vss {0.15f*wscale*cscale}
Cwleg_n4 leg_n4 vss {0.15f*wscale*cscale}
Cwleg_n5 leg_n5 vss {0.15f*wscale*cscale}
Cwladder_p0 ladder_p0 vss {0.15f*wscale*cscale}
Cwladder_p1 ladder_p1 vss {0.15f*wscale*cscale}
Cwladder_p2 ladder_p2 vss {0.15f*wscale*cscale}
Cwladder_p3 ladder_p3 vss {0.15f*wscale*cscale}
Cwladder_p4 ladder_p4 vss {0.15f*wscale*cscale}
Cwladder_p5 ladder_p5 vss {0.15f*wscale*cscale}
Cwladder_n0 ladder_n0 vss {0.15f*wscale*cscale}
Cwladder_n1 ladder_n1 vss {0.15f*wscale*cscale}
Cwladder_n2 ladder_n2 vss {0.15f*wscale*cscale}
Cwladder_n3 ladder_n3 vss {0.15f*wscale*cscale}
Cwladder_n4 ladder_n4 vss {0.15f*wscale*cscale}
Cwladder_n5 ladder_n5 vss {0.15f*wscale*cscale}

.ends slicer
