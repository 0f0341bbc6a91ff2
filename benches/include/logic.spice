* Channel logic through d_cosim, with 160 kHz clock

* Edges of 100 ns: after each breakpoint ngspice restarts from a step of a tenth of the edge, so 2 ns edges cost
* about 19 time points an edge. The logic switches at mid-edge, so every output moves 49 ns later.
Vclk clk 0 pulse(0 {vdd} 6.201u 100n 100n 3.025u 6.25u)

Aadc [clk rst_n q_logic] [d_clk d_rst_n d_q] to_logic
Alogic [d_clk d_rst_n d_q] [d_strobe d_cmp_rst d_int_rst d_dac_pos d_dac_neg c4 c3 c2 c1 c0 code_valid overflow] null logic
Adac [d_strobe d_cmp_rst d_int_rst d_dac_pos d_dac_neg] [strobe_r cmp_rst_r int_rst_r dac_pos_r dac_neg_r] to_analog

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" sim_args=["./camdelta_logic"]

* drive the control pins through the kit's output buffers, as the routed logic will
Xout_strobe strobe strobe_r vdd 0 sg13g2_buf_1
Xout_cmp_rst cmp_rst cmp_rst_r vdd 0 sg13g2_buf_1
Xout_int_rst int_rst int_rst_r vdd 0 sg13g2_buf_1
Xout_dac_pos dac_pos dac_pos_r vdd 0 sg13g2_buf_1
Xout_dac_neg dac_neg dac_neg_r vdd 0 sg13g2_buf_1

* load q with a logic input
Xin_q q_logic q vdd 0 sg13g2_buf_1

* routed-wire estimates between the logic and the modulator
Cw_strobe strobe 0 10f
Cw_cmp_rst cmp_rst 0 10f
Cw_int_rst int_rst 0 10f
Cw_dac_pos dac_pos 0 10f
Cw_dac_neg dac_neg 0 10f
Cw_q q 0 10f
