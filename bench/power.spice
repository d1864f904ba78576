hammock-gain power: supply power at the 10 dB code, idle

.param code=5 trim=32 itrim=32 ocalon=0 calon=0 doneon=1 tclk=1
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

Ecmp srcp vicm 0 0 0
Ecmn srcn vicm 0 0 0

.control
set num_threads=1
* idle current from a transient, so a latch left between states by the operating point settles first
tran 0.5n 300n
let psup = -i(Vdd)*v(vdd)
meas tran pavg avg psup from=200n to=300n
let p = pavg*1e3
echo "power_mw = $&p"
.endc
.end
