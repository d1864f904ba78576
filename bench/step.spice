hammock-gain step: one-step gain changes with 50 mV DC at the input

.param trim=32 itrim=32 ocalon=0 calon=0 doneon=1 tclk=1
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/fixture.spice

* 50 mV differential DC
Vsp srcp vicm 25m
Vsn srcn vicm -25m

* code walk 0 1 2 3 4 5 4 3 2 1 0, a step every 20 ns, 100 ps edges
Vg1 g1s 0 pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0)
Vg2 g2s 0 pwl(0 0 40n 0 40.1n {vdd} 180n {vdd} 180.1n 0)
Vg3 g3s 0 pwl(0 0 60n 0 60.1n {vdd} 160n {vdd} 160.1n 0)
Vg4 g4s 0 pwl(0 0 80n 0 80.1n {vdd} 140n {vdd} 140.1n 0)
Vg5 g5s 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)

.control
set num_threads=1
* The step is left to the error control up to 0.2 ns: a 20 ps ceiling gave the same figures at
* ss_hot in four times the time.
tran 20p 220n 0 0.2n
let vd = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let vsdp = v(xdut.sp)-v(xdut.dp)
let vsdn = v(xdut.sn)-v(xdut.dn)
meas tran vsdpmin min vsdp
meas tran vsdnmin min vsdn
let vsdmin = min(vsdpmin, vsdnmin)
echo "pair_vsd_min_v = $&vsdmin"
wrdata step.txt vd cm
.endc
.end
