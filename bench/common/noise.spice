* input-referred noise at 10 MHz at the 10 dB code, print all > noise_parts.txt

.param code=5 trim=32 itrim=32 ocalon=0 calon=0 doneon=1 tclk=1
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

Vsig vsig 0 dc 0 ac 1
Ecmp srcp vicm vsig 0 0.5
Ecmn srcn vicm vsig 0 -0.5

.control
set num_threads=1
noise v(outp,outn) Vsig lin 1 10e6 10e6 1
setplot noise1
print all > noise_parts.txt
.endc
