* the lane's load on the ctle output: four slicers at trim level 64 behind 8 fF of wire per leg, each
* output with its wire and next stage (retime_ff for d0, e0 and e1, demux14 and clkdiv4 for d1)
.subckt ctle_slicer_load inp inn clk_dp clk_dn clk_ep clk_en vdd vss
Xslicers inp inn clk_dp clk_dn clk_ep clk_en d1 vdd vss ctle_slicer_core
xdiv clk_dp clk_dn c4p c4n c2p c2n vdd vss clkdiv4
Cwireclkdivp clk_dp vss {8f*wscale*cscale}
Cwireclkdivn clk_dn vss {8f*wscale*cscale}
Cwirec4p c4p vss {8f*wscale*cscale}
Cwirec4n c4n vss {8f*wscale*cscale}
Cwirec2p c2p vss {8f*wscale*cscale}
Cwirec2n c2n vss {8f*wscale*cscale}
xdemux_1 d1 c4p c4n c2p c2n din4 din5 din6 din7 vdd vss demux14
.ends ctle_slicer_load

* the same load for the ac and dc benches, whose clocks are held; the demux and divider flops
* have no operating point with their clocks held, so d1 drives a retime_ff on clk_dp, whose
* input is the larger of the two
.subckt ctle_slicer_load_held inp inn clk_dp clk_dn clk_ep clk_en vdd vss
Xslicers inp inn clk_dp clk_dn clk_ep clk_en d1 vdd vss ctle_slicer_core
xretime_d1 d1 clk_dp d1_r vdd vss retime_ff
.ends ctle_slicer_load_held

.subckt ctle_slicer_core inp inn clk_dp clk_dn clk_ep clk_en d1 vdd vss

* ctle output wires
Cwirep inp vss {8f*wscale*cscale}
Cwiren inn vss {8f*wscale*cscale}

* mux output wires
Cwireclkdp clk_dp vss {6f*wscale*cscale}
Cwireclkdn clk_dn vss {6f*wscale*cscale}
Cwireclkep clk_ep vss {6f*wscale*cscale}
Cwireclken clk_en vss {6f*wscale*cscale}

* slicers
xslicer_d0 inp inn clk_dp d0 d0_b vss vss vss vss vss vss vdd vdd vss slicer
xslicer_d1 inp inn clk_dn d1 d1_b vss vss vss vss vss vss vdd vdd vss slicer
xslicer_e0 inp inn clk_ep e0 e0_b vss vss vss vss vss vss vdd vdd vss slicer
xslicer_e1 inp inn clk_en e1 e1_b vss vss vss vss vss vss vdd vdd vss slicer
Cwired0 d0 vss {4f*wscale*cscale}
Cwired0b d0_b vss {4f*wscale*cscale}
Cwired1 d1 vss {4f*wscale*cscale}
Cwired1b d1_b vss {4f*wscale*cscale}
Cwiree0 e0 vss {4f*wscale*cscale}
Cwiree0b e0_b vss {4f*wscale*cscale}
Cwiree1 e1 vss {4f*wscale*cscale}
Cwiree1b e1_b vss {4f*wscale*cscale}

* next stages of d0, e0 and e1
xretime_d0 d0 clk_dn d0_r vdd vss retime_ff
xretime_e0a e0_b clk_dp e0_ab vdd vss retime_ff
xretime_e1 e1 clk_dn e1_r vdd vss retime_ff
.ends ctle_slicer_core
