hammock-gain cal: start-up calibration with the controller in the loop

* gain pins at 0 dB through both searches and 10 dB after done; en falls after done and both words must hold
.include bench/common/supply.spice
.include bench/common/fixture.spice
.include bench/common/hg_cal_cosim.spice

Xctl clk rst_n en cmp cal ocal t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 done vddd 0 hg_cal_cosim

Vsp srcp vicm 0
Vsn srcn vicm 0

* 50 MHz clock, 100 ps edges
Vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Ven en 0 pwl(0 0 50n 0 50.1n {vdd} 750n {vdd} 750.1n 0)

Vg1 g1s 0 pwl(0 0 740n 0 740.1n {vdd})
Vg2 g2s 0 pwl(0 0 740n 0 740.1n {vdd})
Vg3 g3s 0 pwl(0 0 740n 0 740.1n {vdd})
Vg4 g4s 0 pwl(0 0 740n 0 740.1n {vdd})
Vg5 g5s 0 pwl(0 0 740n 0 740.1n {vdd})

.control
set num_threads=1
* The step is left to the error control up to 2 ns: a 50 ps ceiling gave the same codes and
* offset at typ and ss_hot in 1.8 times the time. The trapezoidal rule, in place of the
* configuration's gear, gave the same codes and done time at all four corners and the same
* offset within 5 nV, in about 0.8 of the time (note on what the benches cost).
option method=trap
tran 50p 820n 0 2n
let half = v(vdd)/2
meas tran tdone when v(done)=half rise=1
let done_ns = (tdone-50.05e-9)*1e9
echo "done_ns = $&done_ns"

* the offset is read at 10 dB, so done must be up before the gain pins move
meas tran donepins find v(done) at=739n
meas tran vtop find v(vdd) at=820n
if donepins lt vtop/2
  echo "cal: done is still low when the gain pins rise at 740 ns"
  quit 1
end

let vd = v(outp)-v(outn)
set wr_singlescale
wrdata cal.txt vd v(cal) v(ocal) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0)
meas tran vdavg avg vd from=780n to=820n
let offset = abs(vdavg)*1e3
echo "offset_mv = $&offset"

* both words and done 70 ns after en fell
meas tran donev find v(done) at=820n
meas tran t0v find v(t0) at=820n
meas tran t1v find v(t1) at=820n
meas tran t2v find v(t2) at=820n
meas tran t3v find v(t3) at=820n
meas tran t4v find v(t4) at=820n
meas tran t5v find v(t5) at=820n
meas tran i0v find v(i0) at=820n
meas tran i1v find v(i1) at=820n
meas tran i2v find v(i2) at=820n
meas tran i3v find v(i3) at=820n
meas tran i4v find v(i4) at=820n
meas tran i5v find v(i5) at=820n
let th = vtop/2
let code = (t0v gt th) + 2*(t1v gt th) + 4*(t2v gt th) + 8*(t3v gt th) + 16*(t4v gt th) + 32*(t5v gt th)
let icode = (i0v gt th) + 2*(i1v gt th) + 4*(i2v gt th) + 8*(i3v gt th) + 16*(i4v gt th) + 32*(i5v gt th)
echo "trim_code = $&code"
echo "itrim_code = $&icode"
let held = donev gt th
echo "done_held = $&held"
.endc
.end
