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
