.subckt rx_frontend padp padn outp outn b0 b1 b2 c0 c1 c2 c3 c4 c5 c6 vdd vss

Xterm padp padn vdd vss rx_term

* pad to first stage
Cwirepadp padp vss {6f*wscale*cscale} $ long net estimate
Cwirepadn padn vss {6f*wscale*cscale} $ long net estimate
* the first stage runs 20 percent more current into a 12 percent larger load, which puts the
* interstage common mode near 0.5 V and leaves the second pair the drain headroom it needs at
* 300 mVppd; more degeneration in the first stage restores the boost that the slower interstage
* pole takes away
Xstage1 padp padn interstagep interstagen b0 b1 b2 vdd vss ctle_stage rload=280 rbias=5600 rdegen=750

* first to second stage
Cwireinterstagep interstagep vss {2f*wscale*cscale} $ long net estimate
Cwireinterstagen interstagen vss {2f*wscale*cscale} $ long net estimate
Xstage2 interstagep interstagen outp outn b0 b1 b2 vdd vss ctle_stage

* common offset trim, placed at the second stage's loads
Xoffset outp outn c0 c1 c2 c3 c4 c5 c6 vdd vss ctle_offset
.ends rx_frontend
