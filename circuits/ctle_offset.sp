.subckt ctle_offset outp outn c0 c1 c2 c3 c4 c5 c6 vdd vss

* bias
Rreference vdd nbias {7.2k*rscale} $ (vdd - vgs) / R, so the trim gain follows its ratio to the stage's load over corners
Nreference nbias nbias vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ one 36th of the tail
Ntail tail nbias vss vss nmos_lvt l=20n nfin=144 asej=1.322e-13 adej=1.322e-13 psej=7.844e-06 pdej=7.844e-06 $ low density, so it stays saturated under the pair at mid code
Nreplica pbias nbias vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the reference into the push diode, so push and tail track
Npushreference pbias pbias vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ one 17th of each push
Cnbias nbias vss {1p*cscale} $ holds the tail gate against the kick of the tail node
Cpbias pbias vdd {1p*cscale} $ holds the push gates against the kick of the outputs

* Each push returns about half the tail current to its output, so the common mode stays near
* where the stage puts it. They are single devices at low density because a full-scale code
* leaves the rising output less than 100 mV below VDD at the slow corners.
Npushp outp pbias vdd vdd pmos_lvt l=20n nfin=68 asej=6.242e-14 adej=6.242e-14 psej=3.74e-06 pdej=3.74e-06 $ about half the tail, low density for a low saturation voltage
Npushn outn pbias vdd vdd pmos_lvt l=20n nfin=68 asej=6.242e-14 adej=6.242e-14 psej=3.74e-06 pdej=3.74e-06 $ matches Npushp

* steering pair
Nsteerp outp trim_n source_p vss nmos_lvt l=20n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=3.956e-06 pdej=3.956e-06 $ moderate inversion at mid code, for a gentle compression towards the ends
Nsteern outn trim_p source_n vss nmos_lvt l=20n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=3.956e-06 pdej=3.956e-06 $ matches Nsteerp
Rdegenp source_p tail {60*rscale} $ evens the steps over the corners
Rdegenn source_n tail {60*rscale} $ matches Rdegenp

* The p ladder takes the code from the pins and the n ladder its complement from the inverters,
* so the pair's gates move apart about one common mode and code 64 sits half a step above zero.
* Mismatch in the pair or the pushes only shifts the offset, because the steps are set by the
* resistors and the drivers of the code pins, whose output resistance adds to the p ladder's legs.
Rtermp ladder_p0 vss {15k*rscale} $ 2R, like the legs
Rlegp0 c0 ladder_p0 {15k*rscale} $ 2R, driven by the logic
Rlegp1 c1 ladder_p1 {15k*rscale} $ 2R, driven by the logic
Rlegp2 c2 ladder_p2 {15k*rscale} $ 2R, driven by the logic
Rlegp3 c3 ladder_p3 {15k*rscale} $ 2R, driven by the logic
Rlegp4 c4 ladder_p4 {15k*rscale} $ 2R, driven by the logic
Rlegp5 c5 ladder_p5 {15k*rscale} $ 2R, driven by the logic
Rlegp6 c6 trim_p {15k*rscale} $ 2R, driven by the logic
Rseriesp0 ladder_p0 ladder_p1 {7.5k*rscale} $ R, low enough to charge the pair's gate within the period
Rseriesp1 ladder_p1 ladder_p2 {7.5k*rscale} $ R, low enough to charge the pair's gate within the period
Rseriesp2 ladder_p2 ladder_p3 {7.5k*rscale} $ R, low enough to charge the pair's gate within the period
Rseriesp3 ladder_p3 ladder_p4 {7.5k*rscale} $ R, low enough to charge the pair's gate within the period
Rseriesp4 ladder_p4 ladder_p5 {7.5k*rscale} $ R, low enough to charge the pair's gate within the period
Rseriesp5 ladder_p5 trim_p {7.5k*rscale} $ R, low enough to charge the pair's gate within the period
Rliftp trim_p vdd {5.9k*rscale} $ against the ladder's 7.5 kohm, the gate swings 0.44 of the ladder's range about 0.78 VDD
Rtermn ladder_n0 vss {15k*rscale} $ 2R, like the legs
Rlegn0 leg_n0 ladder_n0 {15k*rscale} $ 2R
Rlegn1 leg_n1 ladder_n1 {15k*rscale} $ 2R
Rlegn2 leg_n2 ladder_n2 {15k*rscale} $ 2R
Rlegn3 leg_n3 ladder_n3 {15k*rscale} $ 2R
Rlegn4 leg_n4 ladder_n4 {15k*rscale} $ 2R
Rlegn5 leg_n5 ladder_n5 {15k*rscale} $ 2R
Rlegn6 leg_n6 trim_n {15k*rscale} $ 2R
Rseriesn0 ladder_n0 ladder_n1 {7.5k*rscale} $ R, matches the p ladder
Rseriesn1 ladder_n1 ladder_n2 {7.5k*rscale} $ R, matches the p ladder
Rseriesn2 ladder_n2 ladder_n3 {7.5k*rscale} $ R, matches the p ladder
Rseriesn3 ladder_n3 ladder_n4 {7.5k*rscale} $ R, matches the p ladder
Rseriesn4 ladder_n4 ladder_n5 {7.5k*rscale} $ R, matches the p ladder
Rseriesn5 ladder_n5 trim_n {7.5k*rscale} $ R, matches the p ladder
Rliftn trim_n vdd {5.9k*rscale} $ matches Rliftp

* complement of the code for the n ladder
Ninvp0 leg_n0 c0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ small against the 15 kohm leg
Ninvn0 leg_n0 c0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 $ small against the 15 kohm leg
Ninvp1 leg_n1 c1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ small against the 15 kohm leg
Ninvn1 leg_n1 c1 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07 $ small against the 15 kohm leg
Ninvp2 leg_n2 c2 vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ small against the 15 kohm leg
Ninvn2 leg_n2 c2 vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ small against the 15 kohm leg
Ninvp3 leg_n3 c3 vdd vdd pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step
Ninvn3 leg_n3 c3 vss vss nmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step
Ninvp4 leg_n4 c4 vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step
Ninvn4 leg_n4 c4 vss vss nmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step
Ninvp5 leg_n5 c5 vdd vdd pmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step
Ninvn5 leg_n5 c5 vss vss nmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step
Ninvp6 leg_n6 c6 vdd vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step
Ninvn6 leg_n6 c6 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ scaled with the bit's weight, so its on-resistance moves the carry by a fraction of a step

* local wires
Cwirenbias nbias vss {0.15f*wscale*cscale}
Cwirepbias pbias vss {0.15f*wscale*cscale}
Cwiretail tail vss {0.15f*wscale*cscale}
Cwiresourcep source_p vss {0.15f*wscale*cscale}
Cwiresourcen source_n vss {0.15f*wscale*cscale}
Cwiretrimp trim_p vss {0.15f*wscale*cscale}
Cwiretrimn trim_n vss {0.15f*wscale*cscale}
Cwireladderp0 ladder_p0 vss {0.15f*wscale*cscale}
Cwireladderp1 ladder_p1 vss {0.15f*wscale*cscale}
Cwireladderp2 ladder_p2 vss {0.15f*wscale*cscale}
Cwireladderp3 ladder_p3 vss {0.15f*wscale*cscale}
Cwireladderp4 ladder_p4 vss {0.15f*wscale*cscale}
Cwireladderp5 ladder_p5 vss {0.15f*wscale*cscale}
Cwireladdern0 ladder_n0 vss {0.15f*wscale*cscale}
Cwireladdern1 ladder_n1 vss {0.15f*wscale*cscale}
Cwireladdern2 ladder_n2 vss {0.15f*wscale*cscale}
Cwireladdern3 ladder_n3 vss {0.15f*wscale*cscale}
Cwireladdern4 ladder_n4 vss {0.15f*wscale*cscale}
Cwireladdern5 ladder_n5 vss {0.15f*wscale*cscale}
Cwirelegn0 leg_n0 vss {0.15f*wscale*cscale}
Cwirelegn1 leg_n1 vss {0.15f*wscale*cscale}
Cwirelegn2 leg_n2 vss {0.15f*wscale*cscale}
Cwirelegn3 leg_n3 vss {0.15f*wscale*cscale}
Cwirelegn4 leg_n4 vss {0.15f*wscale*cscale}
Cwirelegn5 leg_n5 vss {0.15f*wscale*cscale}
Cwirelegn6 leg_n6 vss {0.15f*wscale*cscale}
.ends ctle_offset
