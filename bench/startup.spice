hammock-gain startup: supply ramp to a settled output common mode

.param code=5 trim=32 itrim=32 ocalon=0 calon=0 doneon=0 tclk=1
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

* supply, bias and references ramp together in 100 ns
Vdd vdd 0 pwl(0 0 100n {vdd})
Vdig vddd 0 pwl(0 0 100n {vdd})
Vicm vicm 0 pwl(0 0 100n 0.30)
Vocm vocm 0 pwl(0 0 100n 0.45)
Ib ibias 0 pwl(0 0 100n 10u)

Vsp srcp vicm 0
Vsn srcn vicm 0

.control
set num_threads=1
* The step is left to the error control up to 2 ns: a 0.2 ns ceiling gave the same figures at
* ss_hot in six times the time.
tran 0.2n 1u 0 2n uic
wrdata startup.txt v(outp) v(outn) v(vocm)
meas tran vc_end find v(xdut.vc) at=1u
echo "vc_v = $&vc_end"
.endc
.end
