hammock-gain loop: common-mode feedback return ratio, broken at vrep

* supplies and references
Vdd vdd 0 {vdd}
Vdig vddd 0 {vdd}
Vicm vicm 0 0.30
Vocm vocm 0 0.45
Ib ibias 0 10u

* inputs held at vicm through the source resistance
Rsp vicm inp 25
Rsn vicm inn 25

* blocks, with hg_cmfb's vrep on its own node for the probe
Xpair vdd 0 inp inn vicm cal pbias sp sn dp dn hg_pair
Xcore vdd 0 dp dn sp sn outp outn vc vrep pbias nbias
+ live1 live2 live3 live4 live5 base1 base2 base3 base4 base5 baseb1 baseb2 baseb3 baseb4 baseb5 liveu baseu basebu hg_core
Xsel1 vdd 0 g1 cal ocal live1 base1 baseb1 hg_select
Xsel2 vdd 0 g2 cal ocal live2 base2 baseb2 hg_select
Xsel3 vdd 0 g3 cal ocal live3 base3 baseb3 hg_select
Xsel4 vdd 0 g4 cal ocal live4 base4 baseb4 hg_select
Xsel5 vdd 0 g5 cal ocal live5 base5 baseb5 hg_select
XselU vdd 0 vdd cal ocal liveu baseu basebu hg_select
Xcmfb vdd 0 ibias vocm vsense vc pbias nbias hg_cmfb
Xtrim vdd 0 outp outn dp dn t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 ocal done nbias hg_trimdac
Xlatch vdd 0 outp outn clk cal cmp hg_latch

* column ADC input, each side
Cop outp 0 0.5p
Con outn 0 0.5p

* 10 dB code, calibration off, trim at mid-scale after done, clock low
Xbg1 g1 vddd vddd 0 sg13g2_buf_2
Xbg2 g2 vddd vddd 0 sg13g2_buf_2
Xbg3 g3 vddd vddd 0 sg13g2_buf_2
Xbg4 g4 vddd vddd 0 sg13g2_buf_2
Xbg5 g5 vddd vddd 0 sg13g2_buf_2
Xbcal cal 0 vddd 0 sg13g2_buf_2
Xbdone done vddd vddd 0 sg13g2_buf_2
Xbt0 t0 0 vddd 0 sg13g2_buf_2
Xbt1 t1 0 vddd 0 sg13g2_buf_2
Xbt2 t2 0 vddd 0 sg13g2_buf_2
Xbt3 t3 0 vddd 0 sg13g2_buf_2
Xbt4 t4 0 vddd 0 sg13g2_buf_2
Xbt5 t5 vddd vddd 0 sg13g2_buf_2
Xbocal ocal 0 vddd 0 sg13g2_buf_2
Xbi0 i0 0 vddd 0 sg13g2_buf_2
Xbi1 i1 0 vddd 0 sg13g2_buf_2
Xbi2 i2 0 vddd 0 sg13g2_buf_2
Xbi3 i3 0 vddd 0 sg13g2_buf_2
Xbi4 i4 0 vddd 0 sg13g2_buf_2
Xbi5 i5 vddd vddd 0 sg13g2_buf_2
Xbclk clk 0 vddd 0 sg13g2_buf_2

* probe
* A zero-volt source in series and a current source into the node leave bias and loading as they are.
Vprobe vsense vrep dc 0 ac 1
Iprobe 0 vsense dc 0 ac 0

.control
set num_threads=1

let vc_v = -1
op
let vc_v = v(vc)
if vc_v > 0
  echo "vc_v = $&vc_v"
end

* voltage injection, then current injection
ac dec 40 10 10g
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 10g

* Middlebrook's combination of the two gives the return ratio T, closed loop 1/(1+T)
let tv = -ac1.v(vrep)/ac1.v(vsense)
let into_core = ac2.i(Vprobe)
let ti = into_core/(1-into_core)
let T = (tv*ti-1)/(tv+ti+2)
wrdata loop.txt T

.endc
.end
