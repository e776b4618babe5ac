sampler bench: bootstrapped switches into the DAC halves, tone and held droop
.include ../build/xschem/bootstrap_switch.spice
.include ../build/xschem/cdac_side.spice
.include ../build/xschem/ref_decap.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tone=1 offset=0 period=200n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 50
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 50
xdecap 0 vref vcm ref_decap

* INPUT PAIR
vinp_source inp_src 0 sin({vcm + offset} {0.5 * tone} 2.421875e6)
vinn_source inn_src 0 sin({vcm - offset} {-0.5 * tone} 2.421875e6)
rinp inp_src inp 50
rinn inn_src inn 50

* TRACK FROM A LOGIC GATE
* Low for 20 ns first so that the boot capacitors start charged; TRACK is then high for 25 ns of every period.
vtrack_source track_src 0 pulse({vdd} 0 20n 0.5n 0.5n 24.5n {period})
rtrack track_src track_in 50
xtrack track track_in vdd 0 sg13g2_inv_4

* SAMPLERS AND DAC HALVES
xswitch_p vdd 0 track inp inn top_p bootstrap_switch
xswitch_n vdd 0 track inn inp top_n bootstrap_switch
xdac_p vdd 0 vref vcm top_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_side
xdac_n vdd 0 vref vcm top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_side
xwire_top_p top_p 0 cparasitic c=10f
xwire_top_n top_n 0 cparasitic c=10f

* The top plates float while the switches are off, so they get a start value to avoid a failed operating point.
.ic v(top_p)={vcm} v(top_n)={vcm}

.control
save v(top_p) v(top_n) v(vdd) v(track) v(inp) v(inn)
+ v(xswitch_p.gate) v(xswitch_p.boot_top) v(xswitch_p.boot_bottom) v(xswitch_p.gate_on) v(xswitch_p.gate_low) v(xswitch_p.track_n)
+ v(xswitch_p.track_late) v(xswitch_p.hold_n) v(xswitch_p.hold_mid)
+ v(xswitch_n.gate) v(xswitch_n.boot_top) v(xswitch_n.boot_bottom) v(xswitch_n.gate_on) v(xswitch_n.gate_low) v(xswitch_n.track_n)
+ v(xswitch_n.track_late) v(xswitch_n.hold_n) v(xswitch_n.hold_mid)

* TONE, 64 COHERENT SAMPLES
* The switch opens near 45.3 ns in each 200 ns period. Samples are read 9.7 ns later on the 5 ns grid (index 11 + 40k).
tran 5n 12.9u

* every node of both switches, for the voltage across each device
wrdata sampler_nodes.txt v(vdd) v(track) v(inp) v(inn) v(top_p) v(top_n)
+ v(xswitch_p.gate) v(xswitch_p.boot_top) v(xswitch_p.boot_bottom) v(xswitch_p.gate_on) v(xswitch_p.gate_low) v(xswitch_p.track_n)
+ v(xswitch_p.track_late) v(xswitch_p.hold_n) v(xswitch_p.hold_mid)
+ v(xswitch_n.gate) v(xswitch_n.boot_top) v(xswitch_n.boot_bottom) v(xswitch_n.gate_on) v(xswitch_n.gate_low) v(xswitch_n.track_n)
+ v(xswitch_n.track_late) v(xswitch_n.hold_n) v(xswitch_n.hold_mid)
linearize v(top_p) v(top_n)
let held = v(top_p) - v(top_n)
set toneplot = $curplot
setplot new
let samples = vector(64)
let k = 0
while k < 64
  let samples[k] = {$toneplot}.held[11 + 40 * k]
  let k = k + 1
end
wrdata sampler_tone.txt samples

* HELD DROOP, BOTH POLARITIES
* One track pulse, then 833 ns of hold with the DAC at VCM. The window starts 2 ns after the switch opens (index 95 on the 0.5 ns grid).
foreach offset -0.475 0.475
  alterparam tone=0
  alterparam period=2u
  alterparam offset=$offset
  reset
  tran 0.5n 900n
  linearize v(top_p) v(top_n)
  let held = v(top_p) - v(top_n)
  set droopplot = $curplot
  setplot new
  let window = {$droopplot}.held[95,1761]
  wrdata sampler_droop_{$offset}.txt window
end
.endc
.end
