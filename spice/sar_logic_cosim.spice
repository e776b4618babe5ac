* sar_logic gate netlist co-simulated in Icarus

.subckt sar_logic clk rst_n slow pd cmp_p track cmp_clk
+ dac_up_8 dac_up_7 dac_up_6 dac_up_5 dac_up_4 dac_up_3 dac_up_2 dac_up_1 dac_up_0
+ dac_dn_8 dac_dn_7 dac_dn_6 dac_dn_5 dac_dn_4 dac_dn_3 dac_dn_2 dac_dn_1 dac_dn_0
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 valid VDD VSS
+ params: dac_delay=1.15n

* INPUT BUFFERS
* Kit buffers on VDD, as the flow's netlist has them, so the clock net's charge is drawn from VDD.
xbuffer_clk clk_in clk VDD VSS sg13g2_buf_2
xbuffer_rst_n rst_n_in rst_n VDD VSS sg13g2_buf_1
xbuffer_slow slow_in slow VDD VSS sg13g2_buf_1
xbuffer_pd pd_in pd VDD VSS sg13g2_buf_1
xwire_clk_in clk_in VSS cparasitic c=15f

* INPUT BRIDGES
* Thresholds at half the supply. Every bridge delay is set, because the 1 ns
* default would shift each logic edge against CLK.
ainputs [clk_in rst_n_in slow_in pd_in cmp_p]
+ [clk_digital rst_n_digital slow_digital pd_digital cmp_p_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
* The image is found from the directory that ngspice runs in, the project root.
alogic [clk_digital rst_n_digital slow_digital pd_digital cmp_p_digital]
+ [track_logic cmp_clk_logic
+ dac_up_8_logic dac_up_7_logic dac_up_6_logic dac_up_5_logic dac_up_4_logic dac_up_3_logic dac_up_2_logic dac_up_1_logic dac_up_0_logic
+ dac_dn_8_logic dac_dn_7_logic dac_dn_6_logic dac_dn_5_logic dac_dn_4_logic dac_dn_3_logic dac_dn_2_logic dac_dn_1_logic dac_dn_0_logic
+ dout_9_digital dout_8_digital dout_7_digital dout_6_digital dout_5_digital dout_4_digital dout_3_digital dout_2_digital dout_1_digital dout_0_digital valid_digital] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["build/logic/sar_logic_cosim.vvp"] delay=10p

* OUTPUT DELAYS
* The kit's cells have no delay. The DAC requests are held back so that they reach
* the DAC drivers 1.5 ns after the CLK edge at the macro pin, the logic's budget at
* ss_cold. The input buffer, the bridges and the x1 buffer add 0.35 ns at tt, so
* dac_delay is 1.15 ns. TRACK and the comparator clock keep a short delay. Icarus changes its outputs only at input events, and these buffers
* give the analog solver a breakpoint at each delayed edge.
adelay_track track_logic track_digital clock_delay
adelay_cmp_clk cmp_clk_logic cmp_clk_digital clock_delay
adelay_dac_up_8 dac_up_8_logic dac_up_8_digital request_delay
adelay_dac_up_7 dac_up_7_logic dac_up_7_digital request_delay
adelay_dac_up_6 dac_up_6_logic dac_up_6_digital request_delay
adelay_dac_up_5 dac_up_5_logic dac_up_5_digital request_delay
adelay_dac_up_4 dac_up_4_logic dac_up_4_digital request_delay
adelay_dac_up_3 dac_up_3_logic dac_up_3_digital request_delay
adelay_dac_up_2 dac_up_2_logic dac_up_2_digital request_delay
adelay_dac_up_1 dac_up_1_logic dac_up_1_digital request_delay
adelay_dac_up_0 dac_up_0_logic dac_up_0_digital request_delay
adelay_dac_dn_8 dac_dn_8_logic dac_dn_8_digital request_delay
adelay_dac_dn_7 dac_dn_7_logic dac_dn_7_digital request_delay
adelay_dac_dn_6 dac_dn_6_logic dac_dn_6_digital request_delay
adelay_dac_dn_5 dac_dn_5_logic dac_dn_5_digital request_delay
adelay_dac_dn_4 dac_dn_4_logic dac_dn_4_digital request_delay
adelay_dac_dn_3 dac_dn_3_logic dac_dn_3_digital request_delay
adelay_dac_dn_2 dac_dn_2_logic dac_dn_2_digital request_delay
adelay_dac_dn_1 dac_dn_1_logic dac_dn_1_digital request_delay
adelay_dac_dn_0 dac_dn_0_logic dac_dn_0_digital request_delay
.model clock_delay d_buffer rise_delay=0.1n fall_delay=0.1n
.model request_delay d_buffer rise_delay={dac_delay} fall_delay={dac_delay}

* OUTPUT BRIDGES
* A 100 ps ramp stands in for the edge of a driving gate. The x1 buffer behind
* each bridge gives the DAC drivers, sampler and comparator a real edge and load.
aoutputs [track_digital cmp_clk_digital
+ dac_up_8_digital dac_up_7_digital dac_up_6_digital dac_up_5_digital dac_up_4_digital dac_up_3_digital dac_up_2_digital dac_up_1_digital dac_up_0_digital
+ dac_dn_8_digital dac_dn_7_digital dac_dn_6_digital dac_dn_5_digital dac_dn_4_digital dac_dn_3_digital dac_dn_2_digital dac_dn_1_digital dac_dn_0_digital
+ dout_9_digital dout_8_digital dout_7_digital dout_6_digital dout_5_digital dout_4_digital dout_3_digital dout_2_digital dout_1_digital dout_0_digital valid_digital]
+ [track_bridge cmp_clk_bridge
+ dac_up_8_bridge dac_up_7_bridge dac_up_6_bridge dac_up_5_bridge dac_up_4_bridge dac_up_3_bridge dac_up_2_bridge dac_up_1_bridge dac_up_0_bridge
+ dac_dn_8_bridge dac_dn_7_bridge dac_dn_6_bridge dac_dn_5_bridge dac_dn_4_bridge dac_dn_3_bridge dac_dn_2_bridge dac_dn_1_bridge dac_dn_0_bridge
+ dout_9_bridge dout_8_bridge dout_7_bridge dout_6_bridge dout_5_bridge dout_4_bridge dout_3_bridge dout_2_bridge dout_1_bridge dout_0_bridge valid_bridge] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuffer_track track track_bridge VDD VSS sg13g2_buf_1
xbuffer_cmp_clk cmp_clk cmp_clk_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_8 dac_up_8 dac_up_8_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_7 dac_up_7 dac_up_7_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_6 dac_up_6 dac_up_6_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_5 dac_up_5 dac_up_5_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_4 dac_up_4 dac_up_4_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_3 dac_up_3 dac_up_3_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_2 dac_up_2 dac_up_2_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_1 dac_up_1 dac_up_1_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_up_0 dac_up_0 dac_up_0_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_8 dac_dn_8 dac_dn_8_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_7 dac_dn_7 dac_dn_7_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_6 dac_dn_6 dac_dn_6_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_5 dac_dn_5 dac_dn_5_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_4 dac_dn_4 dac_dn_4_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_3 dac_dn_3 dac_dn_3_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_2 dac_dn_2 dac_dn_2_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_1 dac_dn_1 dac_dn_1_bridge VDD VSS sg13g2_buf_1
xbuffer_dac_dn_0 dac_dn_0 dac_dn_0_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_9 dout_9 dout_9_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_8 dout_8 dout_8_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_7 dout_7 dout_7_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_6 dout_6 dout_6_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_5 dout_5 dout_5_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_4 dout_4 dout_4_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_3 dout_3 dout_3_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_2 dout_2 dout_2_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_1 dout_1 dout_1_bridge VDD VSS sg13g2_buf_1
xbuffer_dout_0 dout_0 dout_0_bridge VDD VSS sg13g2_buf_1
xbuffer_valid valid valid_bridge VDD VSS sg13g2_buf_1

* COMPARATOR LOAD
* The bridge draws no current, so a kit flop input loads the SR latch instead.
xload_cmp_p load_q load_q_n VSS cmp_p VDD VDD VSS sg13g2_dfrbp_1
.ends sar_logic
