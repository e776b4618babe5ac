dac settling of one DAC half, C8 step and reset to VCM

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
vvcm vcm_src 0 {vcm}
rref vref_src vref 50
rcm vcm_src vcm 50
xdecap 0 vref vcm ref_decap

* DAC HALF
* Only group 8 moves. Every other group stays at VCM and carries the return charge.
xdac vdd 0 vref vcm top 0 0 0 0 0 0 0 0 0 dn8 0 0 0 0 0 0 0 0 cdac_side
xwire top 0 cparasitic c=25f

* TOP PLATE THROUGH THE SAMPLER
* The input sits at VCM through 50 ohm, so the top plate tracks VCM while the switch is on.
vtrk trk_src 0 pwl(0 0 20n 0 20.5n {vdd} 80n {vdd} 80.5n 0 160n 0 160.5n {vdd})
rtrk trk_src trk_b 50
xtrk trk_n trk_b vdd 0 sg13g2_inv_1
xtrk_buffer trk trk_n vdd 0 sg13g2_inv_4
vin in_src 0 {vcm}
rin in_src in 50
xswitch vdd 0 trk in in top bootstrap_switch

* group 8 request from a logic output
vdn dn_src 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 165n 0 165.5n {vdd})
rdn dn_src dn_b 50
xinv dn8 dn_b vdd 0 sg13g2_inv_2

.tran 50p 250n
.ic v(top)={vcm}
.save v(top) v(dn8) v(xdac.bot8) v(vcm)
.control
run
let tolerance = 0.25 * 1.953125m

* C8 step through the ground switch and the unmoved groups
meas tran t_step when v(dn8)=0.5 rise=1
meas tran v_held find v(top) at=155n
let high = v_held + tolerance
let low = v_held - tolerance
let t_high = 0
let t_low = 0
meas tran t_high when v(top)=$&high cross=last from=100n to=156n
meas tran t_low when v(top)=$&low cross=last from=100n to=156n
let step_ns = (max(t_high, t_low) - t_step) * 1e9
echo "dac_c8_settle_ns = $&step_ns"

* reset to VCM while tracking
meas tran t_reset when v(dn8)=0.5 fall=1
meas tran v_reset find v(xdac.bot8) at=248n
let high = v_reset + tolerance
let low = v_reset - tolerance
let r_high = 0
let r_low = 0
meas tran r_high when v(xdac.bot8)=$&high cross=last from=165n to=249n
meas tran r_low when v(xdac.bot8)=$&low cross=last from=165n to=249n
let reset_ns = (max(r_high, r_low) - t_reset) * 1e9
echo "dac_reset_settle_ns = $&reset_ns"
.endc
.end
