hammock-gain search: the calibration's two searches on transistors, an operating point and one latch decision a trial

* inputs shorted; the output DAC's search in the null state, the input DAC's at the 10 dB code
.param code=0 trim=32 itrim=32 ocalon=1 calon=1 doneon=0 tclk=1n
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

Vsp srcp vicm 0
Vsn srcn vicm 0

* decision noise, a bench current between the outputs, drawn anew for each trial
Inz outn outp dc 0

* temperature probe, to pick the corner's noise
Btemp tprobe 0 V=temper

.control
set num_threads=1

* The operating points take ngspice's own order (direct Newton, then gmin stepping, then source
* stepping). Skipping gmin stepping took a third off this bench at typ, but source stepping failed
* at ss_cold (note on what the benches cost).

* Every draw is made before the first analysis. The seed follows the mismatch sample.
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
  let sigma = 440u
end
if abs(vtop - 1.08) lt 1m and abs(temperature + 20) lt 0.5
  let sigma = 428u
end
if abs(vtop - 1.08) lt 1m and abs(temperature - 85) lt 0.5
  let sigma = 465u
end
if abs(vtop - 1.32) lt 1m and abs(temperature + 20) lt 0.5
  let sigma = 419u
end
if sigma eq 0
  echo "search: no decision noise estimate for $&vtop V and $&temperature C"
  quit 1
end
set sigma = "$&sigma"
set vtop = "$&vtop"
let microvolts = sigma*1e6
echo "noise_sigma_uv = $&microvolts"

* The pins are moved with alter, not alterparam, because a reset parses the whole deck again.

* current that moves outp - outn by 1 V, from 1 uA
let vbefore = v(outp)-v(outn)
set vbefore = "$&vbefore"
alter inz = 1u
op
let transfer = 1u/(v(outp)-v(outn)-$vbefore)
set transfer = "$&transfer"

* the same decision rule as the controller: keep a bit while outp stays above outn
* phase 1 searches the output DAC (vt0..vt5) in the null state, phase 2 the input DAC (vi0..vi5) at 10 dB
set disagree = 0
set trial = 1
foreach phase 1 2
  if $phase eq 1
    set word = t
  else
    set word = i
    alter vocal = 0
  end
  set kept = 0
  foreach bit 32 16 8 4 2 1
    let rest = $kept + $bit
    set next = "$&rest"
    foreach k 0 1 2 3 4 5
      let level = (rest - 2*floor(rest/2))*$vtop
      let rest = floor(rest/2)
      alter v{$word}{$k} = $&level
    end
    let current = $noise[$trial] * $sigma * $transfer
    alter inz = $&current

    * The step is left to the error control up to 0.2 ns, and cmp is read 10 ns after the edge,
    * where the controller samples it.
    tran 20p 11.2n 0 0.2n
    let vdiff = v(outp)-v(outn)
    meas tran vdc find vdiff at=0.9n
    meas tran vcmp find v(cmp) at=11n
    let high = vcmp gt $vtop/2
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
  else
    set itrimcode = $kept
  end

  * the words as the searches left them
  let rest = $kept
  foreach k 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$vtop
    let rest = floor(rest/2)
    alter v{$word}{$k} = $&level
  end
end
alter inz = 0
echo "trim_code = $trimcode"
echo "itrim_code = $itrimcode"
echo "decision_disagreements = $disagree"

* at the end of the searches, input half cell still on dp
op
let before = (v(outp)-v(outn))*1e3
echo "residual_before_mv = $&before"

* after done: half cell moved, cal low, inputs at the source, every code on the pins
alter vdone = $vtop
alter vcal = 0
set largest = 0
foreach c 0 1 2 3 4 5
  foreach k 1 2 3 4 5
    let level = ($c ge $k)*$vtop
    alter vg$k = $&level
  end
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
