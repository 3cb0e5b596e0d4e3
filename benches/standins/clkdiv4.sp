.subckt clkdiv4 clkp clkn c4p c4n c2p c2n vdd vss
.model clkdiv_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model clkdiv_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model clkdiv_dff d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aadc [clkp] [clk_d] clkdiv_adc
Adiv2 c4n_d clk_d NULL NULL c4p_d c4n_d clkdiv_dff
Adiv4 c2n_d c4p_d NULL NULL c2p_d c2n_d clkdiv_dff
Adac [c4p_d c4n_d c2p_d c2n_d] [c4p c4n c2p c2n] clkdiv_dac
.ends
