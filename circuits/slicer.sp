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

* trim ladder on the p trim gate
* the legs hang on the code pins, so the logic's outputs drive the ladder
Rtermp ladder_p0 vss {80k*rscale} $ 2R, sets the step with the legs
Rlegp0 t0 ladder_p0 {80k*rscale} $ 2R
Rlegp1 t1 ladder_p1 {80k*rscale} $ 2R
Rlegp2 t2 ladder_p2 {80k*rscale} $ 2R
Rlegp3 t3 ladder_p3 {80k*rscale} $ 2R
Rlegp4 t4 ladder_p4 {80k*rscale} $ 2R
Rlegp5 t5 ladder_p5 {80k*rscale} $ 2R
Rlegp6 t6 trim_p {80k*rscale} $ 2R
Rseriesp0 ladder_p0 ladder_p1 {40k*rscale} $ R
Rseriesp1 ladder_p1 ladder_p2 {40k*rscale} $ R
Rseriesp2 ladder_p2 ladder_p3 {40k*rscale} $ R
Rseriesp3 ladder_p3 ladder_p4 {40k*rscale} $ R
Rseriesp4 ladder_p4 ladder_p5 {40k*rscale} $ R
Rseriesp5 ladder_p5 trim_p {40k*rscale} $ R
Rshiftp trim_p vdd {60k*rscale} $ lifts the gate into the pair's range, 0.6 of the ladder swing

* reference on the n trim gate
* this is the p side at level 64 (leg 6 high, the ladder below it low), so both gates see one
* resistance and level 64 sits at zero trim
Rupn trim_n vdd {80k*rscale} $ as leg 6 high
Rshiftn trim_n vdd {60k*rscale} $ as the p shift resistor
Rdownn trim_n vss {80k*rscale} $ as the ladder below leg 6

* trim pair
Ntrimp drain_p trim_p tail vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ half the input pair's gain
Ntrimn drain_n trim_n tail vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ half the input pair's gain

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

.ends slicer
