Power-down with CLK stopped: leakage power of the whole converter

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/flow/sar_logic_final.spice
.include ../spice/sar_adc.spice
.option klu

* INPUT NEAR A RAIL
* A full-scale input leaves the most voltage across the off sampling switches.
.param input=0.95
.param period=16.6667n

* SUPPLY, REFERENCES AND CLOCK
* Every source ramps from zero, because the held top plates have no DC path.
vvdd vdd 0 pwl(0 0 2n {vdd})
vvref vref_src 0 pwl(0 0 2n {vref})
vvcm vcm_src 0 pwl(0 0 2n {vcm})
rref vref_src vref 50
rcm vcm_src vcm 50
* CLK stops low after 12 cycles (200 ns).
vclock clock_src 0 pulse(0 {vdd} 0 0.5n 0.5n 7.8333n {period} 12)
rclock clock_src clock 50

* CONTROL PINS
* PD is high from the start, so the converter goes down at the first boundary
* after the reset release and is down well before CLK stops.
vreset reset_src 0 pwl(0 0 {2 * period + 4n} 0 {2 * period + 4.5n} {vdd})
rreset reset_src reset_n 50
vslow slow_src 0 0
rslow slow_src slow 50
vpd pd_src 0 pwl(0 0 1n {vdd})
rpd pd_src pd 50
vinp inp_src 0 {vcm + input / 2}
vinn inn_src 0 {vcm - input / 2}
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

.tran 0.5n 450n 0 2n uic
.save v(vdd) v(vref) v(vref_src) v(vcm) v(vcm_src) v(xadc.track) v(xadc.cmp_clk)
+ i(vsupply_sample) i(vsupply_dac_p) i(vsupply_dac_n) i(vsupply_comparator) i(vsupply_logic)

.control
run

* STATE WHILE DOWN
meas tran track_down max v(xadc.track) from=250n to=450n
meas tran cmp_clk_down max v(xadc.cmp_clk) from=250n to=450n

* LEAKAGE
* From 100 ns after the last CLK fall to the end
let vdd_power = v(vdd) * -(i(vsupply_sample) + i(vsupply_dac_p) + i(vsupply_dac_n) + i(vsupply_comparator) + i(vsupply_logic))
let vref_power = v(vref) * (v(vref_src) - v(vref)) / 50
let vcm_power = v(vcm) * (v(vcm_src) - v(vcm)) / 50
let logic_power = v(vdd) * -i(vsupply_logic)
meas tran leakage_vdd avg vdd_power from=300n to=450n
meas tran leakage_vref avg vref_power from=300n to=450n
meas tran leakage_vcm avg vcm_power from=300n to=450n
meas tran leakage_logic avg logic_power from=300n to=450n
.endc
.end
