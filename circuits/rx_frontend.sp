.subckt rx_frontend padp padn outp outn b0 b1 b2 vdd vss

Xterm padp padn vdd vss rx_term

* pad to first stage
Cwirepadp padp vss {6f*wscale*cscale} $ long net estimate
Cwirepadn padn vss {6f*wscale*cscale} $ long net estimate
Xstage1 padp padn interstagep interstagen b0 b1 b2 vdd vss ctle_stage

* first to second stage
Cwireinterstagep interstagep vss {2f*wscale*cscale} $ long net estimate
Cwireinterstagen interstagen vss {2f*wscale*cscale} $ long net estimate
Xstage2 interstagep interstagen outp outn b0 b1 b2 vdd vss ctle_stage
.ends rx_frontend
