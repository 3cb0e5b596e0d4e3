* receiver lane: front end, four slicers, retiming rank, divider and demuxes, two phase muxes
* long nets carry their floorplan estimate per wire; the cells carry their own local nets

.subckt rx_lane
+ padp padn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 sd0 sd1 sd2 sd3
+ se0 se1 se2 se3 b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 td0_0 td0_1 td0_2 td0_3 td0_4 td0_5
+ td0_6 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_6 te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_6 te1_0
+ te1_1 te1_2 te1_3 te1_4 te1_5 te1_6 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 c2p c2n clk_dp clk_dn vdd vss

* front end
xfront padp padn ctlep ctlen b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd vss rx_frontend
Cw_ctlep ctlep vss {8f*wscale*cscale}
Cw_ctlen ctlen vss {8f*wscale*cscale}

* phase muxes, edge code four steps after data
xmux_data ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 sd0 sd1 sd2 sd3 clk_dp clk_dn vdd vss phase_mux16
xmux_edge ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 se0 se1 se2 se3 clk_ep clk_en vdd vss phase_mux16
Cw_ph0 ph0 vss {12f*wscale*cscale}
Cw_ph1 ph1 vss {12f*wscale*cscale}
Cw_ph2 ph2 vss {12f*wscale*cscale}
Cw_ph3 ph3 vss {12f*wscale*cscale}
Cw_ph4 ph4 vss {12f*wscale*cscale}
Cw_ph5 ph5 vss {12f*wscale*cscale}
Cw_ph6 ph6 vss {12f*wscale*cscale}
Cw_ph7 ph7 vss {12f*wscale*cscale}
Cw_ph8 ph8 vss {12f*wscale*cscale}
Cw_ph9 ph9 vss {12f*wscale*cscale}
Cw_ph10 ph10 vss {12f*wscale*cscale}
Cw_ph11 ph11 vss {12f*wscale*cscale}
Cw_ph12 ph12 vss {12f*wscale*cscale}
Cw_ph13 ph13 vss {12f*wscale*cscale}
Cw_ph14 ph14 vss {12f*wscale*cscale}
Cw_ph15 ph15 vss {12f*wscale*cscale}
Cw_clk_dp clk_dp vss {6f*wscale*cscale}
Cw_clk_dn clk_dn vss {6f*wscale*cscale}
Cw_clk_ep clk_ep vss {6f*wscale*cscale}
Cw_clk_en clk_en vss {6f*wscale*cscale}

* slicers
xslicer_d0 ctlep ctlen clk_dp d0 d0_b td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td0_6 vdd vss slicer
xslicer_d1 ctlep ctlen clk_dn d1 d1_b td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_6 vdd vss slicer
xslicer_e0 ctlep ctlen clk_ep e0 e0_b te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_6 vdd vss slicer
xslicer_e1 ctlep ctlen clk_en e1 e1_b te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te1_6 vdd vss slicer
Cw_d0 d0 vss {4f*wscale*cscale}
Cw_d0_b d0_b vss {4f*wscale*cscale}
Cw_d1 d1 vss {4f*wscale*cscale}
Cw_d1_b d1_b vss {4f*wscale*cscale}
Cw_e0 e0 vss {4f*wscale*cscale}
Cw_e0_b e0_b vss {4f*wscale*cscale}
Cw_e1 e1 vss {4f*wscale*cscale}
Cw_e1_b e1_b vss {4f*wscale*cscale}

* The retimers and the divider take the data clocks through a buffer of their own, and the edge
* clocks carry an identical buffer with nothing behind it. All four mux outputs then drive one
* slicer, one buffer input and 6 fF, so data and edge stay half a UI apart.
xclkbuf_data clk_dp clk_dn clk_rp clk_rn vdd vss clock_buffer
xclkbuf_edge clk_ep clk_en clk_spare_p clk_spare_n vdd vss clock_buffer

* Retiming rank onto the buffered clk_dn. d1 already changes after clk_dn, but the divided clocks
* come through the buffer, so d1 passes a latch, transparent while the buffered clk_dn is high,
* that holds it back by the buffer's delay. The latch inverts and takes d1_b.
* e0 is taken on the buffered clk_dp first and then passed by the same latch on clk_dn. A second
* flop there left half a period for clock to q and setup, none at all at ss_0p665v_125c with
* doubled wires, where falling e0 bits were lost; the latch passes a late bit while transparent.
xretime_d0 d0 clk_rn d0_r vdd vss retime_ff
xretime_d1 d1_b clk_rn d1_r vdd vss retime_latch
xretime_e0a e0_b clk_rp e0_ab vdd vss retime_ff
xretime_e0b e0_ab clk_rn e0_r vdd vss retime_latch
xretime_e1 e1 clk_rn e1_r vdd vss retime_ff
Cw_d0_r d0_r vss {4f*wscale*cscale}
Cw_d1_r d1_r vss {4f*wscale*cscale}
Cw_e0_ab e0_ab vss {4f*wscale*cscale}
Cw_e0_r e0_r vss {4f*wscale*cscale}
Cw_e1_r e1_r vss {4f*wscale*cscale}

* divider and demuxes
xdiv clk_rp clk_rn c4p c4n c2p c2n vdd vss clkdiv4
Cw_clkdiv_p clk_rp vss {8f*wscale*cscale}
Cw_clkdiv_n clk_rn vss {8f*wscale*cscale}
Cw_c4p c4p vss {8f*wscale*cscale}
Cw_c4n c4n vss {8f*wscale*cscale}
Cw_c2p c2p vss {8f*wscale*cscale}
Cw_c2n c2n vss {8f*wscale*cscale}
xdemux_0 d0_r c4p c4n c2p c2n din0 din1 din2 din3 vdd vss demux14
xdemux_1 d1_r c4p c4n c2p c2n din4 din5 din6 din7 vdd vss demux14
xdemux_2 e0_r c4p c4n c2p c2n din8 din9 din10 din11 vdd vss demux14
xdemux_3 e1_r c4p c4n c2p c2n din12 din13 din14 din15 vdd vss demux14

* outputs to the logic
Cw_din0 din0 vss {20f*wscale*cscale}
Cw_din1 din1 vss {20f*wscale*cscale}
Cw_din2 din2 vss {20f*wscale*cscale}
Cw_din3 din3 vss {20f*wscale*cscale}
Cw_din4 din4 vss {20f*wscale*cscale}
Cw_din5 din5 vss {20f*wscale*cscale}
Cw_din6 din6 vss {20f*wscale*cscale}
Cw_din7 din7 vss {20f*wscale*cscale}
Cw_din8 din8 vss {20f*wscale*cscale}
Cw_din9 din9 vss {20f*wscale*cscale}
Cw_din10 din10 vss {20f*wscale*cscale}
Cw_din11 din11 vss {20f*wscale*cscale}
Cw_din12 din12 vss {20f*wscale*cscale}
Cw_din13 din13 vss {20f*wscale*cscale}
Cw_din14 din14 vss {20f*wscale*cscale}
Cw_din15 din15 vss {20f*wscale*cscale}
Cw_c2p_logic c2p vss {20f*wscale*cscale}
.ends
