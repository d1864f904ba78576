hammock-gain cal: start-up calibration with the controller in the loop

* gain pins at 0 dB through the search, 10 dB afterwards; en falls after done and the trim must hold
.include bench/common/supply.spice
.include bench/common/fixture.spice
.include bench/common/hg_cal_cosim.spice

Xctl clk rst_n en cmp cal ocal t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 done vddd 0 hg_cal_cosim

Vsp srcp vicm 0
Vsn srcn vicm 0

* 50 MHz clock, 100 ps edges
Vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Ven en 0 pwl(0 0 50n 0 50.1n {vdd} 600n {vdd} 600.1n 0)

Vg1 g1s 0 pwl(0 0 500n 0 500.1n {vdd})
Vg2 g2s 0 pwl(0 0 500n 0 500.1n {vdd})
Vg3 g3s 0 pwl(0 0 500n 0 500.1n {vdd})
Vg4 g4s 0 pwl(0 0 500n 0 500.1n {vdd})
Vg5 g5s 0 pwl(0 0 500n 0 500.1n {vdd})

.control
set num_threads=1
tran 50p 800n
let half = v(vdd)/2
meas tran tdone when v(done)=half rise=1
let done_ns = (tdone-50.05e-9)*1e9
echo "done_ns = $&done_ns"
let vd = v(outp)-v(outn)
set wr_singlescale
wrdata cal.txt vd v(cal) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
meas tran vdavg avg vd from=700n to=800n
let offset = abs(vdavg)*1e3
echo "offset_mv = $&offset"
meas tran vtop find v(vdd) at=800n
meas tran donev find v(done) at=800n
meas tran t0v find v(t0) at=800n
meas tran t1v find v(t1) at=800n
meas tran t2v find v(t2) at=800n
meas tran t3v find v(t3) at=800n
meas tran t4v find v(t4) at=800n
meas tran t5v find v(t5) at=800n
let th = vtop/2
let code = (t0v gt th) + 2*(t1v gt th) + 4*(t2v gt th) + 8*(t3v gt th) + 16*(t4v gt th) + 32*(t5v gt th)
echo "trim_code = $&code"
let held = donev gt th
echo "done_held = $&held"
.endc
.end
