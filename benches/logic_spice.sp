sar_logic transistor smoke run, fast mode, tt 1.2 V 27 C

* Standalone deck, run from the repository root: ngspice -b benches/logic_spice.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/logic/sar_logic.spice
.param vdd=1.2
.temp 27

* SUPPLIES
* The loads have their own supply so that vlogic carries the logic alone.
vlogic vdd 0 {vdd}
vload vddload 0 {vdd}

* CLOCK AND CONTROLS
* CLK rises through half supply at 5.25 ns + k * 16.667 ns. Reset ends at
* 50 ns, so conversions start at 88.58 ns and 288.58 ns.
vclk clksrc 0 pulse(0 {vdd} 5n 0.5n 0.5n 7.833n 16.667n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 50n 0 50.5n {vdd})
rrst rstsrc rst_n 50
vslow slowsrc 0 0
rslow slowsrc slow 50

* Comparator high for two cycles in five, which gives codes 99 and 396.
vcmp cmpsrc 0 pulse(0 {vdd} 90n 0.5n 0.5n 32.83n 83.333n)
rcmp cmpsrc cmp_p 50

* DEVICE UNDER TEST
xlogic clk rst_n slow cmp_p track cmp_clk
+ dac_up_8 dac_up_7 dac_up_6 dac_up_5 dac_up_4 dac_up_3 dac_up_2 dac_up_1 dac_up_0
+ dac_dn_8 dac_dn_7 dac_dn_6 dac_dn_5 dac_dn_4 dac_dn_3 dac_dn_2 dac_dn_1 dac_dn_0
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 valid vdd 0 sar_logic

* LOADS
* Stand-ins for the next stages: DAC driver and sampler inputs, the
* comparator clock input and a receiving register.
xltrack ltrack track vddload 0 sg13g2_inv_2
xlcmp lcmp cmp_clk vddload 0 sg13g2_inv_4
xlup8 lup8 dac_up_8 vddload 0 sg13g2_inv_2
xlup7 lup7 dac_up_7 vddload 0 sg13g2_inv_2
xlup6 lup6 dac_up_6 vddload 0 sg13g2_inv_2
xlup5 lup5 dac_up_5 vddload 0 sg13g2_inv_2
xlup4 lup4 dac_up_4 vddload 0 sg13g2_inv_2
xlup3 lup3 dac_up_3 vddload 0 sg13g2_inv_2
xlup2 lup2 dac_up_2 vddload 0 sg13g2_inv_2
xlup1 lup1 dac_up_1 vddload 0 sg13g2_inv_2
xlup0 lup0 dac_up_0 vddload 0 sg13g2_inv_2
xldn8 ldn8 dac_dn_8 vddload 0 sg13g2_inv_2
xldn7 ldn7 dac_dn_7 vddload 0 sg13g2_inv_2
xldn6 ldn6 dac_dn_6 vddload 0 sg13g2_inv_2
xldn5 ldn5 dac_dn_5 vddload 0 sg13g2_inv_2
xldn4 ldn4 dac_dn_4 vddload 0 sg13g2_inv_2
xldn3 ldn3 dac_dn_3 vddload 0 sg13g2_inv_2
xldn2 ldn2 dac_dn_2 vddload 0 sg13g2_inv_2
xldn1 ldn1 dac_dn_1 vddload 0 sg13g2_inv_2
xldn0 ldn0 dac_dn_0 vddload 0 sg13g2_inv_2
xlout9 lout9 dout_9 vddload 0 sg13g2_inv_1
xlout8 lout8 dout_8 vddload 0 sg13g2_inv_1
xlout7 lout7 dout_7 vddload 0 sg13g2_inv_1
xlout6 lout6 dout_6 vddload 0 sg13g2_inv_1
xlout5 lout5 dout_5 vddload 0 sg13g2_inv_1
xlout4 lout4 dout_4 vddload 0 sg13g2_inv_1
xlout3 lout3 dout_3 vddload 0 sg13g2_inv_1
xlout2 lout2 dout_2 vddload 0 sg13g2_inv_1
xlout1 lout1 dout_1 vddload 0 sg13g2_inv_1
xlout0 lout0 dout_0 vddload 0 sg13g2_inv_1
xlvalid lvalid lvalidn clk valid vddload vddload 0 sg13g2_dfrbp_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
save vdd clk track cmp_clk valid cmp_p dac_up_8 dac_dn_8 dac_up_0 dac_dn_0
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 i(vlogic)
tran 20p 520n
let supply = v(vdd)[0]
let half = 0.5 * supply

* POWER OVER TWO CONVERSIONS
meas tran current avg i(vlogic) from=88.58n to=488.58n
let logic_power_fast_uw = -current * supply * 1e6
print logic_power_fast_uw

* EDGES OF THE FIRST CONVERSION
* Clock rise 6 starts cycle 0, fall 7 ends cycle 1, rise 8 starts cycle 2,
* fall 8 ends cycle 2 (b9 = 0, so dac_up_8 rises), rise 18 starts cycle 0
* of the next conversion.
meas tran track_rise_delay trig v(clk) val=$&half rise=6 targ v(track) val=$&half rise=1
meas tran track_fall_delay trig v(clk) val=$&half fall=7 targ v(track) val=$&half fall=1
meas tran cmp_clk_delay trig v(clk) val=$&half rise=8 targ v(cmp_clk) val=$&half rise=1
meas tran dac_delay trig v(clk) val=$&half fall=8 targ v(dac_up_8) val=$&half rise=1
meas tran valid_delay trig v(clk) val=$&half rise=18 targ v(valid) val=$&half rise=1
meas tran valid_width trig v(valid) val=$&half rise=1 targ v(valid) val=$&half fall=1
let track_rise_ns = track_rise_delay * 1e9
let track_fall_ns = track_fall_delay * 1e9
let cmp_clk_ns = cmp_clk_delay * 1e9
let dac_ns = dac_delay * 1e9
let valid_ns = valid_delay * 1e9
let valid_width_ns = valid_width * 1e9
print track_rise_ns track_fall_ns cmp_clk_ns dac_ns valid_ns valid_width_ns

* CODES
let first_code = 0
let second_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran early find v(dout_$bit) at=320n
  meas tran late find v(dout_$bit) at=515n
  let first_code = first_code + weight * (early > half)
  let second_code = second_code + weight * (late > half)
  let weight = 2 * weight
end
print first_code second_code
.endc

.end
