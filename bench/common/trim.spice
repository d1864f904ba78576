* differential offset at output trim codes 0, 32 and 63, inputs shorted, 10 dB code, and in the null state

* gain pins low: cal alone must select the 10 dB code
.param code=0 trim=32 itrim=32 ocalon=0 calon=1 doneon=0 tclk=1
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

Vsp srcp vicm 0
Vsn srcn vicm 0

.control
set num_threads=1

* The operating point takes ngspice's own order (direct Newton, then gmin stepping, then source
* stepping). Skipping gmin stepping saved iterations, but source stepping failed at ss_cold under
* the planted select_bit_copied fault (note on what the benches cost).

op
let vd = (v(outp)-v(outn))*1e3
set vmid = "$&vd"
let vtop = v(vdd)
set vtop = "$&vtop"

* The pins are moved with alter, not alterparam, because a reset parses the whole deck again.
* trim 0, then 63
foreach k 0 1 2 3 4 5
  alter vt$k = 0
end
op
let vd = (v(outp)-v(outn))*1e3
set vlow = "$&vd"
foreach k 0 1 2 3 4 5
  alter vt$k = $vtop
end
op
let vd = (v(outp)-v(outn))*1e3
set vhigh = "$&vd"

* null state: every output gate on V_base, so only the output devices' and loads' part is left
* ocal also puts the output half cell on outn, half a code above where it sits at 10 dB, so that is taken off
foreach k 0 1 2 3 4
  alter vt$k = 0
end
alter vocal = $vtop
op
let vd = (v(outp)-v(outn))*1e3
set voutput = "$&vd"

let vmid = $vmid
let half = (($vlow)-($vhigh))/2
let ratio = vmid/half
let output = $voutput - half/63
let input = vmid - output
echo "untrimmed_mv = $&vmid"
echo "untrimmed_output_mv = $&output"
echo "untrimmed_input_mv = $&input"
echo "trim_half_range_mv = $&half"
echo "offset_ratio = $&ratio"
.endc
