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

* q drives the retime_ff of the lane, clocked by the opposite data clock and fed apart so that
* the supply bench measures the slicer alone
Vnext vdd_next 0 {vdd}
Bretime retime_source 0 v = v(vdd) - v(clock_source)
Rretime retime_source retime_clock 100
Xnext q retime_clock q_retimed vdd_next vss retime_ff
Cq q 0 {4f*wscale*cscale}
Cqb qb 0 {4f*wscale*cscale}
