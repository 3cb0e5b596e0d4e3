* gray select decoded to a binary index, then one phase passed through an output pole
.subckt phase_mux16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 s0 s1 s2 s3 clkp clkn vdd vss
Bg3 g3 vss v='v(s3) > 0.35 ? 1 : 0'
Bg2 g2 vss v='(v(s2) > 0.35 ? 1 : 0) != v(g3) ? 1 : 0'
Bg1 g1 vss v='(v(s1) > 0.35 ? 1 : 0) != v(g2) ? 1 : 0'
Bg0 g0 vss v='(v(s0) > 0.35 ? 1 : 0) != v(g1) ? 1 : 0'
Bidx idx vss v='8*v(g3) + 4*v(g2) + 2*v(g1) + v(g0)'
Bp xp vss v='v(ph0)*(abs(v(idx)-0)<0.5) + v(ph1)*(abs(v(idx)-1)<0.5) + v(ph2)*(abs(v(idx)-2)<0.5) + v(ph3)*(abs(v(idx)-3)<0.5) + v(ph4)*(abs(v(idx)-4)<0.5) + v(ph5)*(abs(v(idx)-5)<0.5) + v(ph6)*(abs(v(idx)-6)<0.5) + v(ph7)*(abs(v(idx)-7)<0.5) + v(ph8)*(abs(v(idx)-8)<0.5) + v(ph9)*(abs(v(idx)-9)<0.5) + v(ph10)*(abs(v(idx)-10)<0.5) + v(ph11)*(abs(v(idx)-11)<0.5) + v(ph12)*(abs(v(idx)-12)<0.5) + v(ph13)*(abs(v(idx)-13)<0.5) + v(ph14)*(abs(v(idx)-14)<0.5) + v(ph15)*(abs(v(idx)-15)<0.5)'
Bn xn vss v='v(ph8)*(abs(v(idx)-0)<0.5) + v(ph9)*(abs(v(idx)-1)<0.5) + v(ph10)*(abs(v(idx)-2)<0.5) + v(ph11)*(abs(v(idx)-3)<0.5) + v(ph12)*(abs(v(idx)-4)<0.5) + v(ph13)*(abs(v(idx)-5)<0.5) + v(ph14)*(abs(v(idx)-6)<0.5) + v(ph15)*(abs(v(idx)-7)<0.5) + v(ph0)*(abs(v(idx)-8)<0.5) + v(ph1)*(abs(v(idx)-9)<0.5) + v(ph2)*(abs(v(idx)-10)<0.5) + v(ph3)*(abs(v(idx)-11)<0.5) + v(ph4)*(abs(v(idx)-12)<0.5) + v(ph5)*(abs(v(idx)-13)<0.5) + v(ph6)*(abs(v(idx)-14)<0.5) + v(ph7)*(abs(v(idx)-15)<0.5)'
Rp xp clkp 100
Cp clkp vss 30f
Rn xn clkn 100
Cn clkn vss 30f
.ends
