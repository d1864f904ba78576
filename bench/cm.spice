hammock-gain cm: settled output common mode against vocm, from an operating point at the 10 dB code

.param code=5 trim=32 itrim=32 ocalon=0 calon=0 doneon=1 tclk=1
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
let error = ((v(outp)+v(outn))/2 - v(vocm))*1e3
echo "cm_error_mv = $&error"
.endc
.end
