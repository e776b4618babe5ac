Power-down with CLK running: standby power, and the first code after it

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/flow/sar_logic_final.spice
.include ../spice/sar_adc.spice
.option klu

* INPUTS
* The input sits at one code centre before power-down and moves to another while
* the converter is down, so a code sampled before PD cannot pass for the second.
.param input_before=-0.4 input_after=0.37
.param period=16.6667n

* SUPPLY, REFERENCES AND CLOCK
* Every source ramps from zero, because the held top plates have no DC path.
vvdd vdd 0 pwl(0 0 2n {vdd})
vvref vref_src 0 pwl(0 0 2n {vref})
vvcm vcm_src 0 pwl(0 0 2n {vcm})
rref vref_src vref 50
rcm vcm_src vcm 50
vclock clock_src 0 pulse(0 {vdd} 0 0.5n 0.5n 7.8333n {period})
rclock clock_src clock 50

* CONTROL PINS
* RST_N rises 4 ns after the second CLK rise, so the first track starts at 83.3 ns
* and the conversion in flight ends at 283.3 ns. PD rises in its cycle 6 and falls
* 4 ns after the CLK rise at 650 ns.
vreset reset_src 0 pwl(0 0 {2 * period + 4n} 0 {2 * period + 4.5n} {vdd})
rreset reset_src reset_n 50
vslow slow_src 0 0
rslow slow_src slow 50
vpd pd_src 0 pwl(0 0 {11 * period + 4n} 0 {11 * period + 4.5n} {vdd} {39 * period + 4n} {vdd} {39 * period + 4.5n} 0)
rpd pd_src pd 50
vinp inp_src 0 pwl(0 {vcm + input_before / 2} 320n {vcm + input_before / 2} 320.5n {vcm + input_after / 2})
vinn inn_src 0 pwl(0 {vcm - input_before / 2} 320n {vcm - input_before / 2} 320.5n {vcm - input_after / 2})
rinp inp_src inp 50
rinn inn_src inn 50

* CONVERTER
* The macro's VDD pin is fed by one source for each block, so that each block's
* power is read. The bench's own loads hang on vdd.
vsupply_sample vdd_sample 0 pwl(0 0 2n {vdd})
vsupply_dac_p vdd_dac_p 0 pwl(0 0 2n {vdd})
vsupply_dac_n vdd_dac_n 0 pwl(0 0 2n {vdd})
vsupply_comparator vdd_comparator 0 pwl(0 0 2n {vdd})
vsupply_logic vdd_logic 0 pwl(0 0 2n {vdd})
xadc vdd_sample vdd_dac_p vdd_dac_n vdd_comparator vdd_logic 0 vref vcm inp inn clock reset_n slow pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc_core
xload_dout9 dout9_load dout9 vdd 0 sg13g2_inv_1
xload_dout8 dout8_load dout8 vdd 0 sg13g2_inv_1
xload_dout7 dout7_load dout7 vdd 0 sg13g2_inv_1
xload_dout6 dout6_load dout6 vdd 0 sg13g2_inv_1
xload_dout5 dout5_load dout5 vdd 0 sg13g2_inv_1
xload_dout4 dout4_load dout4 vdd 0 sg13g2_inv_1
xload_dout3 dout3_load dout3 vdd 0 sg13g2_inv_1
xload_dout2 dout2_load dout2 vdd 0 sg13g2_inv_1
xload_dout1 dout1_load dout1 vdd 0 sg13g2_inv_1
xload_dout0 dout0_load dout0 vdd 0 sg13g2_inv_1
xload_valid valid_load valid vdd 0 sg13g2_inv_1

.tran 0.5n 960n uic
.save v(vdd) v(vref) v(vref_src) v(vcm) v(vcm_src) v(valid) v(pd) v(xadc.track) v(xadc.cmp_clk)
+ v(xadc.up8) v(xadc.dn8) v(xadc.up0) v(xadc.dn0)
+ i(vsupply_sample) i(vsupply_dac_p) i(vsupply_dac_n) i(vsupply_comparator) i(vsupply_logic)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
run

* CODES
* The first VALID ends the conversion in flight when PD rose, the second is the
* first conversion after PD fell.
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran valid_1 when v(valid)=half rise=1 td=50n
meas tran valid_2 when v(valid)=half rise=2 td=50n
meas tran before_9 find v(dout9) when v(valid)=half rise=1 td=50n
meas tran before_8 find v(dout8) when v(valid)=half rise=1 td=50n
meas tran before_7 find v(dout7) when v(valid)=half rise=1 td=50n
meas tran before_6 find v(dout6) when v(valid)=half rise=1 td=50n
meas tran before_5 find v(dout5) when v(valid)=half rise=1 td=50n
meas tran before_4 find v(dout4) when v(valid)=half rise=1 td=50n
meas tran before_3 find v(dout3) when v(valid)=half rise=1 td=50n
meas tran before_2 find v(dout2) when v(valid)=half rise=1 td=50n
meas tran before_1 find v(dout1) when v(valid)=half rise=1 td=50n
meas tran before_0 find v(dout0) when v(valid)=half rise=1 td=50n
meas tran held_9 find v(dout9) at=640n
meas tran held_8 find v(dout8) at=640n
meas tran held_7 find v(dout7) at=640n
meas tran held_6 find v(dout6) at=640n
meas tran held_5 find v(dout5) at=640n
meas tran held_4 find v(dout4) at=640n
meas tran held_3 find v(dout3) at=640n
meas tran held_2 find v(dout2) at=640n
meas tran held_1 find v(dout1) at=640n
meas tran held_0 find v(dout0) at=640n
meas tran after_9 find v(dout9) when v(valid)=half rise=2 td=50n
meas tran after_8 find v(dout8) when v(valid)=half rise=2 td=50n
meas tran after_7 find v(dout7) when v(valid)=half rise=2 td=50n
meas tran after_6 find v(dout6) when v(valid)=half rise=2 td=50n
meas tran after_5 find v(dout5) when v(valid)=half rise=2 td=50n
meas tran after_4 find v(dout4) when v(valid)=half rise=2 td=50n
meas tran after_3 find v(dout3) when v(valid)=half rise=2 td=50n
meas tran after_2 find v(dout2) when v(valid)=half rise=2 td=50n
meas tran after_1 find v(dout1) when v(valid)=half rise=2 td=50n
meas tran after_0 find v(dout0) when v(valid)=half rise=2 td=50n

* QUIET WHILE DOWN
* From the end of the VALID pulse that closes the last conversion to PD falling
meas tran track_down max v(xadc.track) from=320n to=650n
meas tran cmp_clk_down max v(xadc.cmp_clk) from=320n to=650n
meas tran valid_down max v(valid) from=320n to=650n
meas tran up8_down max v(xadc.up8) from=320n to=650n
meas tran dn8_down max v(xadc.dn8) from=320n to=650n
meas tran up0_down max v(xadc.up0) from=320n to=650n
meas tran dn0_down max v(xadc.dn0) from=320n to=650n
meas tran pd_fall when v(pd)=half fall=1
meas tran wake_track when v(xadc.track)=half rise=1 td=650n

* STANDBY POWER
* Twelve whole CLK cycles inside power-down, after the gates have closed
let vdd_power = v(vdd) * -(i(vsupply_sample) + i(vsupply_dac_p) + i(vsupply_dac_n) + i(vsupply_comparator) + i(vsupply_logic))
let vref_power = v(vref) * (v(vref_src) - v(vref)) / 50
let vcm_power = v(vcm) * (v(vcm_src) - v(vcm)) / 50
let sample_power = v(vdd) * -i(vsupply_sample)
let dac_p_power = v(vdd) * -i(vsupply_dac_p)
let dac_n_power = v(vdd) * -i(vsupply_dac_n)
let comparator_power = v(vdd) * -i(vsupply_comparator)
let logic_power = v(vdd) * -i(vsupply_logic)
meas tran standby_vdd avg vdd_power from=400n to=600n
meas tran standby_vref avg vref_power from=400n to=600n
meas tran standby_vcm avg vcm_power from=400n to=600n
meas tran standby_sample avg sample_power from=400n to=600n
meas tran standby_dac_p avg dac_p_power from=400n to=600n
meas tran standby_dac_n avg dac_n_power from=400n to=600n
meas tran standby_comparator avg comparator_power from=400n to=600n
meas tran standby_logic avg logic_power from=400n to=600n
.endc
.end
