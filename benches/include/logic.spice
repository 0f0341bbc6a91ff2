* Channel logic through d_cosim, with 160 kHz clock

Vclk clk 0 pulse(0 {vdd} 0 2n 2n 3.123u 6.25u)

Aadc [clk rst_n q] [d_clk d_rst_n d_q] to_logic
Alogic [d_clk d_rst_n d_q] [d_strobe d_cmp_rst d_int_rst d_dac_pos d_dac_neg c4 c3 c2 c1 c0 code_valid overflow] null logic
Adac [d_strobe d_cmp_rst d_int_rst d_dac_pos d_dac_neg] [strobe cmp_rst int_rst dac_pos dac_neg] to_analog

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" sim_args=["./camdelta_logic"]
