Vsupply vdd 0 {vdd}
Vground vss 0 0
Rclock clock_source clk 100
Rinp inp_source inp 500
Rinn inn_source inn 500
Cinp inp 0 {8f*wscale*cscale}
Cinn inn 0 {8f*wscale*cscale}
* code pins as the logic drives them, a static level behind 100 ohm
Vt0 t0_drive 0 {vdd*b0}
Rt0 t0_drive t0 100
Vt1 t1_drive 0 {vdd*b1}
Rt1 t1_drive t1 100
Vt2 t2_drive 0 {vdd*b2}
Rt2 t2_drive t2 100
Vt3 t3_drive 0 {vdd*b3}
Rt3 t3_drive t3 100
Vt4 t4_drive 0 {vdd*b4}
Rt4 t4_drive t4 100
Vt5 t5_drive 0 {vdd*b5}
Rt5 t5_drive t5 100
Vt6 t6_drive 0 {vdd*b6}
Rt6 t6_drive t6 100
Xslicer inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss slicer

* q drives the retime_ff of the lane, clocked by the opposite data clock and fed apart so that
* the supply bench measures the slicer alone
Vnext vdd_next 0 {vdd}
Bretime retime_source 0 v = v(vdd) - v(clock_source)
Rretime retime_source retime_clock 100
Xnext q retime_clock q_retimed vdd_next vss retime_ff
Cq q 0 {4f*wscale*cscale}
Cqb qb 0 {4f*wscale*cscale}
