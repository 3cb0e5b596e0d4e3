.subckt rx_term padp padn vdd vss

* pad and esd
Cpadp padp vss {150f*cscale} $ pad and esd budget per leg
Cpadn padn vss {150f*cscale} $ pad and esd budget per leg

* termination
Rtermp padp tap {50*rscale} $ half of the 100 ohm differential termination
Rtermn padn tap {50*rscale} $ half of the 100 ohm differential termination

* centre tap bias
* the board coupling capacitors leave the pad common mode to this tap, so it also biases the first ctle stage
Rtaptop vdd tap {6000*rscale} $ puts the tap at 0.70 vdd, 0.490 V at typical, low enough to keep the first pair out of triode at full swing
Rtapbottom tap vss {14000*rscale} $ 20 kohm in all draws 35 uA at typical
Ctap tap vss {2p*cscale} $ decouples the tap, about 7 ns with the divider
Cwiretap tap vss {0.15f*wscale*cscale}
.ends rx_term
