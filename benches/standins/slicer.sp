.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss
.model slicer_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model slicer_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model slicer_ff d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Bsign sign vss v='v(inp) > v(inn) ? 0.7 : 0'
Aadc [sign clk] [sign_d clk_d] slicer_adc
Aff sign_d clk_d NULL NULL q_d qb_d slicer_ff
Adac [q_d qb_d] [q qb] slicer_dac
.ends
