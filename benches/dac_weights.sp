dac group weights: the settled step of the top-plate difference for every group

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option reltol=1e-6

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
vvcm vcm_src 0 {vcm}
rref vref_src vref 50
rcm vcm_src vcm 50
xdecap 0 vref vcm ref_decap

* SAMPLERS
* One track phase sets both top plates to VCM, then they hold.
vtrk trk_src 0 pwl(0 0 20n 0 20.5n {vdd} 45n {vdd} 45.5n 0)
rtrk trk_src trk_b 50
xtrk trk_n trk_b vdd 0 sg13g2_inv_1
xtrk_buffer trk trk_n vdd 0 sg13g2_inv_4
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 50
rinn inn_src inn 50
xswitch_p vdd 0 trk inp inn top_p bootstrap_switch
xswitch_n vdd 0 trk inn inp top_n bootstrap_switch

* DAC HALVES
* Group k moves alone from VCM, P to VREF and N to ground as in a conversion, and
* returns before the next group moves, so every step starts from the same top plates.
xdac_p vdd 0 vref vcm top_p up8 up7 up6 up5 up4 up3 up2 up1 up0 0 0 0 0 0 0 0 0 0 cdac_side
xdac_n vdd 0 vref vcm top_n 0 0 0 0 0 0 0 0 0 up8 up7 up6 up5 up4 up3 up2 up1 0 cdac_side
xwire_p top_p 0 cparasitic c=10f
xwire_n top_n 0 cparasitic c=10f
xcompare vdd 0 0 top_p top_n cmp_p cmp_n comparator

* GROUP REQUESTS
* Group k moves at 60 ns + (8 - k) * 45 ns for 22 ns, each request from a logic gate.
vup8 up8_src 0 pwl(0 {vdd} 60n {vdd} 60.5n 0 82n 0 82.5n {vdd})
rup8 up8_src up8_b 50
xup8 up8 up8_b vdd 0 sg13g2_inv_1
vup7 up7_src 0 pwl(0 {vdd} 105n {vdd} 105.5n 0 127n 0 127.5n {vdd})
rup7 up7_src up7_b 50
xup7 up7 up7_b vdd 0 sg13g2_inv_1
vup6 up6_src 0 pwl(0 {vdd} 150n {vdd} 150.5n 0 172n 0 172.5n {vdd})
rup6 up6_src up6_b 50
xup6 up6 up6_b vdd 0 sg13g2_inv_1
vup5 up5_src 0 pwl(0 {vdd} 195n {vdd} 195.5n 0 217n 0 217.5n {vdd})
rup5 up5_src up5_b 50
xup5 up5 up5_b vdd 0 sg13g2_inv_1
vup4 up4_src 0 pwl(0 {vdd} 240n {vdd} 240.5n 0 262n 0 262.5n {vdd})
rup4 up4_src up4_b 50
xup4 up4 up4_b vdd 0 sg13g2_inv_1
vup3 up3_src 0 pwl(0 {vdd} 285n {vdd} 285.5n 0 307n 0 307.5n {vdd})
rup3 up3_src up3_b 50
xup3 up3 up3_b vdd 0 sg13g2_inv_1
vup2 up2_src 0 pwl(0 {vdd} 330n {vdd} 330.5n 0 352n 0 352.5n {vdd})
rup2 up2_src up2_b 50
xup2 up2 up2_b vdd 0 sg13g2_inv_1
vup1 up1_src 0 pwl(0 {vdd} 375n {vdd} 375.5n 0 397n 0 397.5n {vdd})
rup1 up1_src up1_b 50
xup1 up1 up1_b vdd 0 sg13g2_inv_1
vup0 up0_src 0 pwl(0 {vdd} 420n {vdd} 420.5n 0 442n 0 442.5n {vdd})
rup0 up0_src up0_b 50
xup0 up0 up0_b vdd 0 sg13g2_inv_1

.ic v(top_p)={vcm} v(top_n)={vcm}
.control
save v(top_p) v(top_n)
tran 0.5n 450n
let held = v(top_p) - v(top_n)

* STEPS
* Each step is the held difference 21 ns after the move less the one just before it.
let steps = vector(9)
let k = 8
while k >= 0
  let start = 60e-9 + (8 - k) * 45e-9
  let before = start - 1e-9
  let after = start + 21e-9
  meas tran level_before find held at=$&before
  meas tran level_after find held at=$&after
  let steps[8 - k] = level_after - level_before
  let k = k - 1
end
set weightplot = $curplot
setplot new
let steps = {$weightplot}.steps
wrdata dac_steps.txt steps
.endc
.end
