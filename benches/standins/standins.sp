* behavioural stand-ins for the lane's cells, used only to close the lane before the transistor
* blocks exist; each has the ports of its cell
* the digital stand-ins use xspice with explicit picosecond delays, because the defaults are 1 ns

.subckt rx_term padp padn vdd vss
Cpadp padp vss 150f
Cpadn padn vss 150f
Rlegp padp tap 50
Rlegn padn tap 50
Vtap tap vss 0.45
.ends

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

.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss
.model slicer_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model slicer_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model slicer_ff d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Bsign sign vss v='v(inp) > v(inn) ? 0.7 : 0'
Aadc [sign clk] [sign_d clk_d] slicer_adc
Aff sign_d clk_d NULL NULL q_d qb_d slicer_ff
Adac [q_d qb_d] [q qb] slicer_dac
.ends

.subckt retime_ff d clk q vdd vss
.model retime_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model retime_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model retime_dff d_dff(clk_delay=12e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aadc [d clk] [d_d clk_d] retime_adc
Aff d_d clk_d NULL NULL q_d NULL retime_dff
Adac [q_d] [q] retime_dac
.ends

.subckt clkdiv4 clkp clkn c4p c4n c2p c2n vdd vss
.model clkdiv_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model clkdiv_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model clkdiv_dff d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aadc [clkp] [clk_d] clkdiv_adc
Adiv2 c4n_d clk_d NULL NULL c4p_d c4n_d clkdiv_dff
Adiv4 c2n_d c4p_d NULL NULL c2p_d c2n_d clkdiv_dff
Adac [c4p_d c4n_d c2p_d c2n_d] [c4p c4n c2p c2n] clkdiv_dac
.ends

* a on c4p rising, b on c4n rising, both shifted once, and the four loaded on c2p falling
.subckt demux14 d c4p c4n c2p c2n q0 q1 q2 q3 vdd vss
.model demux_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model demux_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model demux_dff d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aadc [d c4p c4n c2n] [d_d c4p_d c4n_d c2n_d] demux_adc
Aa d_d c4p_d NULL NULL a1 NULL demux_dff
Aa2 a1 c4p_d NULL NULL a2 NULL demux_dff
Ab d_d c4n_d NULL NULL b1 NULL demux_dff
Ab2 b1 c4n_d NULL NULL b2 NULL demux_dff
Aq0 b2 c2n_d NULL NULL q0_d NULL demux_dff
Aq1 a2 c2n_d NULL NULL q1_d NULL demux_dff
Aq2 b1 c2n_d NULL NULL q2_d NULL demux_dff
Aq3 a1 c2n_d NULL NULL q3_d NULL demux_dff
Adac [q0_d q1_d q2_d q3_d] [q0 q1 q2 q3] demux_dac
.ends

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
