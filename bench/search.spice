hammock-gain search: the calibration's two searches on transistors, an operating point and one latch decision a trial

* inputs shorted; the output DAC's search in the null state, the input DAC's at the 10 dB code
.param code=0 trim=32 itrim=32 ocalon=1 calon=1 doneon=0 tclk=1n inz=0
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

Vsp srcp vicm 0
Vsn srcn vicm 0

* decision noise, a bench current between the outputs, drawn anew for each trial
Inz outn outp dc {inz}

* temperature probe, to pick the corner's noise
Btemp tprobe 0 V=temper

.control
set num_threads=1

* Every draw is made before the first reset, because reset restarts the generator from the seed,
* which follows the mismatch sample.
let draws = sgauss(vector(12))
set noise = ( )
let k = 0
while k < 12
  let d = draws[k]
  set noise = ( $noise "$&d" )
  let k = k + 1
end

* latch decision noise in V rms at the corner, from the latchnoise estimate with the core extracted
* (signoff sim signoff/datasheet/datasheet.toml latchnoise --corner typ,ss_cold,ss_hot,ff_cold)
op
let vtop = v(vdd)
let temperature = v(tprobe)
let sigma = 0
if abs(vtop - 1.2) lt 1m and abs(temperature - 27) lt 0.5
  let sigma = 448u
end
if abs(vtop - 1.08) lt 1m and abs(temperature + 20) lt 0.5
  let sigma = 431u
end
if abs(vtop - 1.08) lt 1m and abs(temperature - 85) lt 0.5
  let sigma = 472u
end
if abs(vtop - 1.32) lt 1m and abs(temperature + 20) lt 0.5
  let sigma = 427u
end
if sigma eq 0
  echo "search: no decision noise estimate for $&vtop V and $&temperature C"
  quit 1
end
set sigma = "$&sigma"
let microvolts = sigma*1e6
echo "noise_sigma_uv = $&microvolts"

* current that moves outp - outn by 1 V, from 1 uA
let vbefore = v(outp)-v(outn)
set vbefore = "$&vbefore"
alterparam inz = 1u
reset
op
let transfer = 1u/(v(outp)-v(outn)-$vbefore)
set transfer = "$&transfer"

* the same decision rule and timing as the controller: keep a bit while outp stays above outn
* phase 1 searches the output DAC in the null state, phase 2 the input DAC at 10 dB
set disagree = 0
set trial = 1
foreach phase 1 2
  set kept = 0
  foreach bit 32 16 8 4 2 1
    let next = $kept + $bit
    set next = "$&next"
    let current = $noise[$trial] * $sigma * $transfer
    set current = "$&current"
    if $phase eq 1
      alterparam trim = $next
    else
      alterparam itrim = $next
    end
    alterparam inz = $current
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
      set kept = $next
    end
    let count = $trial + 1
    set trial = "$&count"
  end
  if $phase eq 1
    set trimcode = $kept
    alterparam trim = $kept
    alterparam ocalon = 0
  else
    set itrimcode = $kept
    alterparam itrim = $kept
  end
end
alterparam inz = 0
echo "trim_code = $trimcode"
echo "itrim_code = $itrimcode"
echo "decision_disagreements = $disagree"

* at the end of the searches, input half cell still on dp
reset
op
let before = (v(outp)-v(outn))*1e3
echo "residual_before_mv = $&before"

* after done: half cell moved, cal low, inputs at the source, every code on the pins
alterparam doneon = 1
alterparam calon = 0
set largest = 0
foreach c 0 1 2 3 4 5
  alterparam code = $c
  reset
  op
  let offset = (v(outp)-v(outn))*1e3
  echo "offset_code{$c}_mv = $&offset"
  let size = abs(offset)
  if size gt $largest
    set largest = "$&size"
  end
  if $c eq 5
    set last = "$&size"
  end
end
echo "offset_mv = $last"
echo "offset_codes_mv = $largest"
.endc
.end
