Vsupply vdd 0 {vdd}
Vground vss 0 0
Rclock clock_source clk 100
Rinp inp_source inp 500
Rinn inn_source inn 500
Cinp inp 0 {8f*wscale*cscale}
Cinn inn 0 {8f*wscale*cscale}
Vt0 t0 0 {vdd*b0}
Vt1 t1 0 {vdd*b1}
Vt2 t2 0 {vdd*b2}
Vt3 t3 0 {vdd*b3}
Vt4 t4 0 {vdd*b4}
Vt5 t5 0 {vdd*b5}
Xslicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss slicer
Cflop q 0 0.5f
Cq q 0 {4f*wscale*cscale}
Cqb qb 0 {4f*wscale*cscale}
