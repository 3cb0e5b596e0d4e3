.subckt rx_term padp padn vdd vss
Cpadp padp vss 150f
Cpadn padn vss 150f
Rlegp padp tap 50
Rlegn padn tap 50
Vtap tap vss 0.45
.ends
