comparator decision at plus and minus 1 mV on the DAC top plates

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
rcm cmsrc cm 50

* CLOCK
* Rising edges cross 50% at 10.25, 26.92 and 43.58 ns, with 8.33 ns high.
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 7.83n 16.667n)
rclk clksrc clk 50

* TOP PLATE RESET
vtrk trksrc 0 pwl(0 {vdd} 3n {vdd} 3.5n 0)
rtrk trksrc trk 50
xswp topp trk cm 0 sg13_lv_nmos w=2u l=0.5u ng=1
xswn topn trk cm 0 sg13_lv_nmos w=2u l=0.5u ng=1

* DAC TOP PLATES
* One plate per side equals the 256 units of 2x2 um (1.62 pF). The bottom
* steps are 2% above 0.5 mV to make up for the comparator input and switch
* capacitance, and the deck checks the top-plate difference itself.
xcp topp botp cap_cmim w=32.8u l=32.8u
xcn topn botn cap_cmim w=32.8u l=32.8u
vbp bpsrc 0 pwl(0 {vcm} 5n {vcm} 5.5n {vcm-0.51m} 19.5n {vcm-0.51m} 20n {vcm+0.51m} 36.5n {vcm+0.51m} 37n {vcm-0.51m})
vbn bnsrc 0 pwl(0 {vcm} 5n {vcm} 5.5n {vcm+0.51m} 19.5n {vcm+0.51m} 20n {vcm-0.51m} 36.5n {vcm-0.51m} 37n {vcm+0.51m})
rbp bpsrc botp 50
rbn bnsrc botn 50

* DEVICE UNDER TEST
xdut vdda 0 clk topp topn outp outn comparator

* LOGIC INPUT LOADS
xloadp loadp_q loadp_qn 0 outp vdd vdd 0 sg13g2_dfrbp_1
xloadn loadn_q loadn_qn 0 outn vdd vdd 0 sg13g2_dfrbp_1

* Start the SR latch from a known state, as a failed operating point would
* otherwise leave it metastable. Case 1 overwrites it anyway.
.ic v(outp)=0

.control
save v(vdd) v(clk) v(topp) v(topn) v(outp) v(outn) i(vdda)
tran 10p 60n

* INPUT AND DECISION CHECKS
* Case 1 (-1 mV) only sets the opposite start for case 2 (+1 mV), which
* in turn is the start for case 3 (-1 mV). Every decision must hold
* through the following reset phase.
let half = 0.5*v(vdd)[0]
let margin = 0.6*v(vdd)[0]
let input = v(topp) - v(topn)
let output = v(outp) - v(outn)
meas tran input2 find input at=26.5n
meas tran input3 find input at=43.1n
meas tran decided1 find output at=17.8n
meas tran decided2 find output at=34.5n
meas tran held2 find output at=43.1n
meas tran decided3 find output at=51.2n
meas tran held3 find output at=59.5n
let right = (input2 ge 1e-3) & (input3 le -1e-3)
let right = right & (decided1 lt -margin) & (decided2 gt margin) & (held2 gt margin)
let right = right & (decided3 lt -margin) & (held3 lt -margin)

* DECISION TIME
if right
  meas tran clk2 when v(clk)=$&half rise=1 td=20n
  meas tran outp2 when v(outp)=$&half rise=1 td=20n
  meas tran outn2 when v(outn)=$&half fall=1 td=20n
  meas tran clk3 when v(clk)=$&half rise=1 td=40n
  meas tran outp3 when v(outp)=$&half fall=1 td=40n
  meas tran outn3 when v(outn)=$&half rise=1 td=40n
  let worst = outp2 - clk2
  if outn2 - clk2 gt worst
    let worst = outn2 - clk2
  end
  if outp3 - clk3 gt worst
    let worst = outp3 - clk3
  end
  if outn3 - clk3 gt worst
    let worst = outn3 - clk3
  end
  let decision_ns = 1e9*worst
  print decision_ns
else
  echo comparator decision wrong or lost in reset
end

* SUPPLY POWER AT 50 M DECISIONS PER SECOND
* Two whole clock periods, taken from the comparator's own supply.
meas tran charge integ i(vdda) from=26n to=59.334n
let power_uw = -0.5*charge*v(vdd)[0]*50e6*1e6
print power_uw
.endc

.end
