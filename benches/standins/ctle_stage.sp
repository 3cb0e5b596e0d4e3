* shelf with one zero and one pole, 6 dB of peaking a stage, then a flat gain and an output pole
.subckt ctle_stage inp inn outp outn b0 b1 b2 vdd vss
Ein x vss inp inn 1
Rzero x y 1k
Czero x y 79.6f
Rshelf y vss 1k
Eoutp op vss vol='0.55 + v(y)' 
Eoutn on vss vol='0.55 - v(y)'
Rop op outp 1k
Ron on outn 1k
Cop outp vss 10f
Con outn vss 10f
.ends
