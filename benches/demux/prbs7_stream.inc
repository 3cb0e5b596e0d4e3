* PRBS-7 (x^7 + x^6 + 1, seed all ones) at one bit a period, bit n starting at launch_start plus
* n - 1 periods with 10 ps edges
Vdata data_src 0 pwl(0 0
+ {launch_start+5*period-5p} 0 {launch_start+5*period+5p} {vdd}
+ {launch_start+6*period-5p} {vdd} {launch_start+6*period+5p} 0
+ {launch_start+11*period-5p} 0 {launch_start+11*period+5p} {vdd}
+ {launch_start+13*period-5p} {vdd} {launch_start+13*period+5p} 0
+ {launch_start+17*period-5p} 0 {launch_start+17*period+5p} {vdd}
+ {launch_start+18*period-5p} {vdd} {launch_start+18*period+5p} 0
+ {launch_start+19*period-5p} 0 {launch_start+19*period+5p} {vdd}
+ {launch_start+20*period-5p} {vdd} {launch_start+20*period+5p} 0
+ {launch_start+23*period-5p} 0 {launch_start+23*period+5p} {vdd}
+ {launch_start+27*period-5p} {vdd} {launch_start+27*period+5p} 0
+ {launch_start+29*period-5p} 0 {launch_start+29*period+5p} {vdd}
+ {launch_start+30*period-5p} {vdd} {launch_start+30*period+5p} 0
+ {launch_start+33*period-5p} 0 {launch_start+33*period+5p} {vdd}
+ {launch_start+34*period-5p} {vdd} {launch_start+34*period+5p} 0
+ {launch_start+35*period-5p} 0 {launch_start+35*period+5p} {vdd}
+ {launch_start+37*period-5p} {vdd} {launch_start+37*period+5p} 0
+ {launch_start+39*period-5p} 0 {launch_start+39*period+5p} {vdd}
+ {launch_start+42*period-5p} {vdd} {launch_start+42*period+5p} 0
+ {launch_start+43*period-5p} 0 {launch_start+43*period+5p} {vdd}
+ {launch_start+44*period-5p} {vdd} {launch_start+44*period+5p} 0
+ {launch_start+45*period-5p} 0 {launch_start+45*period+5p} {vdd}
+ {launch_start+46*period-5p} {vdd} {launch_start+46*period+5p} 0
+ {launch_start+48*period-5p} 0 {launch_start+48*period+5p} {vdd}
+ {launch_start+53*period-5p} {vdd} {launch_start+53*period+5p} 0
+ {launch_start+54*period-5p} 0 {launch_start+54*period+5p} {vdd}
+ {launch_start+55*period-5p} {vdd} {launch_start+55*period+5p} 0
+ {launch_start+59*period-5p} 0 {launch_start+59*period+5p} {vdd}
+ {launch_start+62*period-5p} {vdd} {launch_start+62*period+5p} 0
+ {launch_start+65*period-5p} 0 {launch_start+65*period+5p} {vdd}
+ {launch_start+66*period-5p} {vdd} {launch_start+66*period+5p} 0
+ {launch_start+68*period-5p} 0 {launch_start+68*period+5p} {vdd}
+ {launch_start+69*period-5p} {vdd} {launch_start+69*period+5p} 0
+ {launch_start+71*period-5p} 0 {launch_start+71*period+5p} {vdd}
+ {launch_start+73*period-5p} {vdd} {launch_start+73*period+5p} 0
+ {launch_start+74*period-5p} 0 {launch_start+74*period+5p} {vdd}
+ {launch_start+76*period-5p} {vdd} {launch_start+76*period+5p} 0
+ {launch_start+77*period-5p} 0 {launch_start+77*period+5p} {vdd}
+ {launch_start+78*period-5p} {vdd} {launch_start+78*period+5p} 0
+ {launch_start+79*period-5p} 0 {launch_start+79*period+5p} {vdd}
+ {launch_start+81*period-5p} {vdd} {launch_start+81*period+5p} 0
+ {launch_start+82*period-5p} 0 {launch_start+82*period+5p} {vdd}
+ {launch_start+86*period-5p} {vdd} {launch_start+86*period+5p} 0
+ {launch_start+87*period-5p} 0 {launch_start+87*period+5p} {vdd}
+ {launch_start+89*period-5p} {vdd} {launch_start+89*period+5p} 0
+ {launch_start+92*period-5p} 0 {launch_start+92*period+5p} {vdd}
+ {launch_start+94*period-5p} {vdd} {launch_start+94*period+5p} 0
+ {launch_start+95*period-5p} 0 {launch_start+95*period+5p} {vdd}
+ {launch_start+96*period-5p} {vdd} {launch_start+96*period+5p} 0
+ {launch_start+98*period-5p} 0 {launch_start+98*period+5p} {vdd}
+ {launch_start+99*period-5p} {vdd} {launch_start+99*period+5p} 0
+ {launch_start+100*period-5p} 0 {launch_start+100*period+5p} {vdd}
+ {launch_start+103*period-5p} {vdd} {launch_start+103*period+5p} 0
+ {launch_start+104*period-5p} 0 {launch_start+104*period+5p} {vdd}
+ {launch_start+107*period-5p} {vdd} {launch_start+107*period+5p} 0
+ {launch_start+109*period-5p} 0 {launch_start+109*period+5p} {vdd}
+ {launch_start+111*period-5p} {vdd} {launch_start+111*period+5p} 0
+ {launch_start+113*period-5p} 0 {launch_start+113*period+5p} {vdd}
+ {launch_start+114*period-5p} {vdd} {launch_start+114*period+5p} 0
+ {launch_start+115*period-5p} 0 {launch_start+115*period+5p} {vdd}
+ {launch_start+116*period-5p} {vdd} {launch_start+116*period+5p} 0
+ {launch_start+117*period-5p} 0 {launch_start+117*period+5p} {vdd}
+ {launch_start+118*period-5p} {vdd} {launch_start+118*period+5p} 0
+ {launch_start+119*period-5p} 0 {launch_start+119*period+5p} {vdd}
+ {launch_start+126*period-5p} {vdd} {launch_start+126*period+5p} 0
+ {launch_start+132*period-5p} 0 {launch_start+132*period+5p} {vdd}
+ {launch_start+133*period-5p} {vdd} {launch_start+133*period+5p} 0
+ {launch_start+138*period-5p} 0 {launch_start+138*period+5p} {vdd})
