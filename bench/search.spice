hammock-gain search: the calibration's trim search on transistors, an operating point and one latch decision a trial

* inputs shorted and 10 dB selected by cal alone, as in calibration
.param code=0 trim=32 itrim=32 ocalon=0 calon=1 doneon=0 tclk=1n
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

Vsp srcp vicm 0
Vsn srcn vicm 0

.control
set num_threads=1
set kept = 0
set disagree = 0
foreach bit 32 16 8 4 2 1
  let trial = $kept + $bit
  alterparam trim = $&trial
  reset
  tran 20p 11.2n
  let vdiff = v(outp)-v(outn)
  meas tran vdc find vdiff at=0.9n
  meas tran vcmp find v(cmp) at=11n
  meas tran vtop find v(vdd) at=11n
  let high = vcmp gt vtop/2
  let positive = vdc gt 0
  if high ne positive
    let count = $disagree + 1
    set disagree = "$&count"
  end
  if high
    set kept = "$&trial"
  end
end
echo "trim_code = $kept"
echo "decision_disagreements = $disagree"

* residual at the end of the search, half-unit cell still on outn
alterparam trim = $kept
reset
op
let before = (v(outp)-v(outn))*1e3
echo "residual_before_mv = $&before"

* after done: half-unit moved, cal low, 10 dB on the pins, inputs at the source
alterparam doneon = 1
alterparam calon = 0
alterparam code = 5
reset
op
let after = (v(outp)-v(outn))*1e3
let offset = abs(after)
echo "residual_after_mv = $&after"
echo "offset_mv = $&offset"
.endc
.end
