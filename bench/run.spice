hammock-gain run: supply ramp, enable, calibration, every gain code with a tone

* en rises 2 us after the supply is up, the earliest the datasheet allows; the bench clock starts just before
.include bench/common/fixture.spice
.include bench/common/hg_cal_cosim.spice

Xctl clk rst_n en cmp cal ocal t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 done vddd 0 hg_cal_cosim

* supply, bias and references ramp together in 100 ns
Vdd vdd 0 pwl(0 0 100n {vdd})
Vdig vddd 0 pwl(0 0 100n {vdd})
Vicm vicm 0 pwl(0 0 100n 0.30)
Vocm vocm 0 pwl(0 0 100n 0.45)
Ib ibias 0 pwl(0 0 100n 10u)

* rst_n comes up with the supply and then pulses low, because the flops reset only on an edge of
* rst_n in Icarus and would otherwise hold unknowns, which the bridge passes to the DAC as trim 0
Vrst rst_n 0 pwl(0 0 100n {vdd} 120n {vdd} 120.1n 0 150n 0 150.1n {vdd})
Ven en 0 pwl(0 0 2.1u 0 2.1001u {vdd})
* The clock stops after 40 cycles, once done has risen, as the calibration clock may.
Vclk clks 0 pulse(0 {vdd} 2.005u 100p 100p 9.9n 20n 40)

* 20 MHz tone, 20 mV peak differential, from just after done
* A tone through the 2 us wait and the calibration would only set the step there, with the inputs open.
Vsp srcp vicm sin(0 10m 20e6 2.77u)
Vsn srcn vicm sin(0 -10m 20e6 2.77u)

* gain pins low through the calibration, which ends near 2.76 us, then one code up every 150 ns from 2.92 us
Vg1 g1s 0 pwl(0 0 2.92u 0 2.9201u {vdd})
Vg2 g2s 0 pwl(0 0 3.07u 0 3.0701u {vdd})
Vg3 g3s 0 pwl(0 0 3.22u 0 3.2201u {vdd})
Vg4 g4s 0 pwl(0 0 3.37u 0 3.3701u {vdd})
Vg5 g5s 0 pwl(0 0 3.52u 0 3.5201u {vdd})

.control
set num_threads=1
* The step is left to the error control up to 2 ns: the 20 MHz tone needs no finer, and the
* clock, pins and controller give the edges their own breakpoints.
tran 200p 3.65u 0 2n uic
let vd = v(outp)-v(outn)
wrdata run.txt vd v(done)
meas tran tdone when v(done)=0.6 rise=1
let done_ns = (tdone-2.1e-6)*1e9
echo "done_ns = $&done_ns"

* trim code held from reset until en
meas tran vtop find v(vdd) at=2.09u
meas tran t0v find v(t0) at=2.09u
meas tran t1v find v(t1) at=2.09u
meas tran t2v find v(t2) at=2.09u
meas tran t3v find v(t3) at=2.09u
meas tran t4v find v(t4) at=2.09u
meas tran t5v find v(t5) at=2.09u
let th = vtop/2
let code = (t0v gt th) + 2*(t1v gt th) + 4*(t2v gt th) + 8*(t3v gt th) + 16*(t4v gt th) + 32*(t5v gt th)
echo "trim_before_en = $&code"
.endc
.end
