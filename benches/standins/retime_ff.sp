.subckt retime_ff d clk q vdd vss
.model retime_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model retime_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model retime_dff d_dff(clk_delay=12e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aadc [d clk] [d_d clk_d] retime_adc
Aff d_d clk_d NULL NULL q_d NULL retime_dff
Adac [q_d] [q] retime_dac
.ends
