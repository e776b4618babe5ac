dac settling of both DAC halves, C8 and C7 steps of the top-plate difference and reset to VCM

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
vvcm vcm_src 0 {vcm}
rref vref_src vref 50
rcm vcm_src vcm 50
xdecap 0 vref vcm ref_decap

* DAC HALVES
* The b9 decision for P above N: the P group 8 goes to ground and the N group 8 to
* VREF, from the one request as in the converter. The C8 step leaves P below N, so the
* b8 decision sends the P group 7 to VREF and the N group 7 to ground. Every group that
* has not moved stays at VCM and carries the return charge.
xdac_p vdd 0 vref vcm top_p 0 up7 0 0 0 0 0 0 0 dn8 0 0 0 0 0 0 0 0 cdac_side
xdac_n vdd 0 vref vcm top_n dn8 0 0 0 0 0 0 0 0 0 up7 0 0 0 0 0 0 0 cdac_side
xwire_p top_p 0 cparasitic c=10f
xwire_n top_n 0 cparasitic c=10f

* TOP PLATES THROUGH THE SAMPLERS
* Both inputs sit at VCM through 50 ohm, so the top plates track VCM while the switches are on.
vtrk trk_src 0 pwl(0 0 20n 0 20.5n {vdd} 80n {vdd} 80.5n 0 160n 0 160.5n {vdd} 260n {vdd} 260.5n 0)
rtrk trk_src trk_b 50
xtrk trk_n trk_b vdd 0 sg13g2_inv_1
xtrk_buffer trk trk_n vdd 0 sg13g2_inv_4
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 50
rinn inn_src inn 50
xswitch_p vdd 0 trk inp inn top_p bootstrap_switch
xswitch_n vdd 0 trk inn inp top_n bootstrap_switch

* GROUP REQUESTS FROM LOGIC OUTPUTS
* After the reset and a fresh track, C8 moves again and C7 follows one CLK cycle
* (16.667 ns at 60 MHz) later.
vdn dn_src 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 165n 0 165.5n {vdd} 283.333n {vdd} 283.833n 0)
rdn dn_src dn_b 50
xinv dn8 dn_b vdd 0 sg13g2_inv_2
vup up_src 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
rup up_src up_b 50
xinv_up up7 up_b vdd 0 sg13g2_inv_2

.tran 50p 360n
.ic v(top_p)={vcm} v(top_n)={vcm}
.save v(top_p) v(top_n) v(dn8) v(up7) v(xdac_p.bot8) v(xdac_n.bot8) v(vcm)
.control
run
let tolerance = 0.25 * 1.953125m
let held = v(top_p) - v(top_n)

* C8 step, top-plate difference as the comparator sees it
meas tran t_step when v(dn8)=0.5 rise=1
meas tran v_held find held at=155n
let high = v_held + tolerance
let low = v_held - tolerance
let t_high = 0
let t_low = 0
meas tran t_high when held=$&high cross=last from=100n to=156n
meas tran t_low when held=$&low cross=last from=100n to=156n
let step_ns = (max(t_high, t_low) - t_step) * 1e9
* With no step at all both searches fail and the time comes out negative. Print no
* figure then, so that the row fails. The same holds for the reset and the C7 step.
if step_ns > 0
  echo "dac_c8_settle_ns = $&step_ns"
else
  echo "the top-plate difference did not move after the C8 request"
end
let step_mv = v_held * 1e3
echo "dac_c8_step_mv = $&step_mv"

* reset to VCM while tracking, both bottom plates
meas tran t_reset when v(dn8)=0.5 fall=1
let worst_ns = 0
let unmoved = 0
foreach plate xdac_p.bot8 xdac_n.bot8
  meas tran v_reset find v($plate) at=248n
  let high = v_reset + tolerance
  let low = v_reset - tolerance
  let r_high = 0
  let r_low = 0
  meas tran r_high when v($plate)=$&high cross=last from=165n to=249n
  meas tran r_low when v($plate)=$&low cross=last from=165n to=249n
  let reset_ns = (max(r_high, r_low) - t_reset) * 1e9
  echo "$plate back at VCM after $&reset_ns ns"
  if reset_ns > worst_ns
    let worst_ns = reset_ns
  end
  if reset_ns <= 0
    let unmoved = 1
  end
end
if unmoved = 0
  echo "dac_reset_settle_ns = $&worst_ns"
else
  echo "a C8 bottom plate did not move back after the reset request"
end

* C7 step one CLK cycle after C8, top-plate difference
meas tran t_c7 when v(up7)=0.5 rise=1
meas tran v_c7_held find held at=355n
let high = v_c7_held + tolerance
let low = v_c7_held - tolerance
let c7_high = 0
let c7_low = 0
meas tran c7_high when held=$&high cross=last from=300n to=356n
meas tran c7_low when held=$&low cross=last from=300n to=356n
let c7_ns = (max(c7_high, c7_low) - t_c7) * 1e9
if c7_ns > 0
  echo "dac_c7_settle_ns = $&c7_ns"
else
  echo "the top-plate difference did not move after the C7 request"
end
let c7_mv = (v_c7_held - v_held) * 1e3
echo "dac_c7_step_mv = $&c7_mv"
.endc
.end
