comparator input offset, found by bisection on the DAC top plates

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param step=0

* SUPPLIES
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
rcm cmsrc cm 50

* CLOCK
* One decision, with the rising edge crossing 50% at 10.25 ns.
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 7.83n 16.667n)
rclk clksrc clk 50

* TOP PLATE RESET
vtrk trksrc 0 pwl(0 {vdd} 3n {vdd} 3.5n 0)
rtrk trksrc trk 50
xswp topp trk cm 0 sg13_lv_nmos w=2u l=0.5u ng=1
xswn topn trk cm 0 sg13_lv_nmos w=2u l=0.5u ng=1

* DAC TOP PLATES
* The bottom plates step by plus and minus half the trial input after the reset
* switches open; the deck reads the top-plate difference itself.
xcp topp botp cap_cmim w=32.8u l=32.8u
xcn topn botn cap_cmim w=32.8u l=32.8u
vbp bpsrc 0 pwl(0 {vcm} 5n {vcm} 5.5n {vcm + step / 2})
vbn bnsrc 0 pwl(0 {vcm} 5n {vcm} 5.5n {vcm - step / 2})
rbp bpsrc botp 50
rbn bnsrc botn 50

* DEVICE UNDER TEST
xdut vdda 0 clk topp topn outp outn comparator

* LOGIC INPUT LOADS
xloadp loadp_q loadp_qn 0 outp vdd vdd 0 sg13g2_dfrbp_1
xloadn loadn_q loadn_qn 0 outn vdd vdd 0 sg13g2_dfrbp_1

.ic v(outp)=0
.control
save v(vdd) v(topp) v(topn) v(outp) v(outn)

* BISECTION
* The offset is the top-plate difference at which the decision flips. Mismatch is
* drawn once for the run and kept across alterparam and reset.
let low = -30e-3
let high = 30e-3
let input_high = 0
let input_low = 0
let found_high = 0
let found_low = 0
let count = 0
while count < 16
  let middle = (low + high) / 2
  alterparam step = $&middle
  reset
  tran 10p 19n
  meas tran decided find v(outp) at=18.5n
  meas tran other find v(outn) at=18.5n
  let difference = v(topp) - v(topn)
  meas tran input find difference at=10n
  if abs(decided - other) < 0.5 * v(vdd)[0]
    echo unresolved decision at step $&middle
    quit 1
  end
  if decided > other
    let high = middle
    let input_high = input
    let found_high = 1
  else
    let low = middle
    let input_low = input
    let found_low = 1
  end
  destroy all
  let count = count + 1
end
if found_high * found_low = 0
  echo offset outside the search range
  quit 1
end
let offset_mv = 1e3 * (input_high + input_low) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
