held-charge leakage during a slow conversion, DAC switching, input near the rails

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param step=83.333n

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 50
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 50
xdecap 0 vref vcm ref_decap

* INPUTS NEAR THE RAILS
* After the sample each main switch has no voltage across it, but each cross-coupled
* dummy has 0.95 V until the DAC moves the top plates.
vinp_source inp_src 0 0.025
vinn_source inn_src 0 0.975
rinp inp_src inp 50
rinn inn_src inn 50

* TRACK FROM A LOGIC GATE
* Low for 20 ns so that the boot capacitors start charged, then 25 ns of tracking.
vtrack_source track_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 45n 0 45.5n {vdd})
rtrack track_src track_in 50
xtrack track track_in vdd 0 sg13g2_inv_4

* SAMPLERS AND DAC HALVES
xswitch_p vdd 0 track inp inn top_p bootstrap_switch
xswitch_n vdd 0 track inn inp top_n bootstrap_switch
xwire_top_p top_p 0 cparasitic c=10f
xwire_top_n top_n 0 cparasitic c=10f

* Switching for code 26, the code of this input: groups 8 to 0 follow bits 9 to 1
* (0 0 0 0 0 1 1 0 1). Group k moves at 46 ns + (9 - k) steps. A 0 sends the P group
* to VREF (up) and the N group to ground; a 1 the reverse. N group 0 stays at VCM.
* Each request comes from a logic gate driven through 50 ohm.
vup8 up8_src 0 pwl(0 {vdd} {46n + 1 * step} {vdd} {46.5n + 1 * step} 0)
rup8 up8_src up8_b 50
xup8 up8 up8_b vdd 0 sg13g2_inv_1
vup7 up7_src 0 pwl(0 {vdd} {46n + 2 * step} {vdd} {46.5n + 2 * step} 0)
rup7 up7_src up7_b 50
xup7 up7 up7_b vdd 0 sg13g2_inv_1
vup6 up6_src 0 pwl(0 {vdd} {46n + 3 * step} {vdd} {46.5n + 3 * step} 0)
rup6 up6_src up6_b 50
xup6 up6 up6_b vdd 0 sg13g2_inv_1
vup5 up5_src 0 pwl(0 {vdd} {46n + 4 * step} {vdd} {46.5n + 4 * step} 0)
rup5 up5_src up5_b 50
xup5 up5 up5_b vdd 0 sg13g2_inv_1
vup4 up4_src 0 pwl(0 {vdd} {46n + 5 * step} {vdd} {46.5n + 5 * step} 0)
rup4 up4_src up4_b 50
xup4 up4 up4_b vdd 0 sg13g2_inv_1
vdn3 dn3_src 0 pwl(0 {vdd} {46n + 6 * step} {vdd} {46.5n + 6 * step} 0)
rdn3 dn3_src dn3_b 50
xdn3 dn3 dn3_b vdd 0 sg13g2_inv_1
vdn2 dn2_src 0 pwl(0 {vdd} {46n + 7 * step} {vdd} {46.5n + 7 * step} 0)
rdn2 dn2_src dn2_b 50
xdn2 dn2 dn2_b vdd 0 sg13g2_inv_1
vup1 up1_src 0 pwl(0 {vdd} {46n + 8 * step} {vdd} {46.5n + 8 * step} 0)
rup1 up1_src up1_b 50
xup1 up1 up1_b vdd 0 sg13g2_inv_1
vdn0 dn0_src 0 pwl(0 {vdd} {46n + 9 * step} {vdd} {46.5n + 9 * step} 0)
rdn0 dn0_src dn0_b 50
xdn0 dn0 dn0_b vdd 0 sg13g2_inv_1
xdac_p vdd 0 vref vcm top_p up8 up7 up6 up5 up4 0 0 up1 0 0 0 0 0 0 dn3 dn2 0 dn0 cdac_side
xdac_n vdd 0 vref vcm top_n 0 0 0 0 0 dn3 dn2 0 0 up8 up7 up6 up5 up4 0 0 up1 0 cdac_side

* The top plates float while the switches are off, so they get a start value.
.ic v(top_p)={vcm} v(top_n)={vcm}

* The same switching runs twice on one sample, at the slow-mode pace and compressed to
* 1 ns a step. The DAC charge steps are equal in both runs, so the difference of the
* held differential voltage is the leakage over the longer hold.
.control
save v(top_p) v(top_n)

* SLOW PACE: 10 steps of 83.3 ns after the switch opens near 45.3 ns
tran 0.2n 880n
meas tran slow_p find v(top_p) at=879.5n
meas tran slow_n find v(top_n) at=879.5n
let slow = slow_p - slow_n
set slowplot = $curplot

* COMPRESSED: the same steps 1 ns apart, read 40 ns after the switch opens
alterparam step=1n
reset
tran 0.2n 90n
meas tran fast_p find v(top_p) at=85.5n
meas tran fast_n find v(top_n) at=85.5n
let fast = fast_p - fast_n

* The compressed run holds for 40 ns of the 833 ns, so the difference covers 793 ns;
* it is scaled to the whole hold at the same mean rate.
let held_error = abs({$slowplot}.slow - fast) * 1e3 * 833.3 / 793.3
let slow_mv = {$slowplot}.slow * 1e3
let fast_mv = fast * 1e3
echo "held_slow_mv = $&slow_mv"
echo "held_fast_mv = $&fast_mv"
echo "leak_error_mv = $&held_error"
.endc
.end
