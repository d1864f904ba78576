hammock-gain latchnoise: decision noise of hg_latch, estimated from .noise

* The post script takes sigma^2 = S_v / (2 T_int) for the latch. This assumes S_v white up to
* 1/(2 T_int), the pair's gm constant over T_int, equal weight over the window and no noise after
* regeneration starts. The amplifier's output noise is weighted by sinc^2(f T_int) from 1 MHz.

.param vin=1m rpin=1e15 vdp=0 vdn=0 vlp=0 vln=0 clkheld=0
.param code=5 trim=32 itrim=32 ocalon=0 calon=1 doneon=0 tclk=1
.include bench/common/supply.spice

* latch alone, fed as in the offset bench
Vlcm lvcm 0 0.45
Vlsig lsig 0 dc {vin} ac 1
Elp lsrcp lvcm lsig 0 0.5
Eln lsrcn lvcm lsig 0 -0.5
XRP1 lsrcp lip 0 rppd w=2u l=7.45u
XRP2 lsrcp lip 0 rppd w=2u l=7.45u
XRN1 lsrcn lin 0 rppd w=2u l=7.45u
XRN2 lsrcn lin 0 rppd w=2u l=7.45u
Clp lip 0 0.5p
Cln lin 0 0.5p

Xlatch vdd 0 lip lin lclk lcal lcmp hg_latch

Vlclk lclks 0 pulse({vdd*clkheld} {vdd} 1n 100p 100p 9.9n 20n)
Vlcal lcals 0 {vdd}
Xblclk lclk lclks vddd 0 sg13g2_buf_2
Xblcal lcal lcals vddd 0 sg13g2_buf_2
Xlclkn lclkn lclk vddd 0 sg13g2_inv_1
Xlflop ldecision ldecisionb lclkn lcmp vddd vddd 0 sg13g2_dfrbp_1

* Pins that hold the latch's inner nodes for the .noise operating point. They are open (rpin 1e15)
* in the transient and 1 mohm for .noise, and are noiseless so that only the latch's devices count.
Rpdp xlatch.dp pdp {rpin} noisy=0
Rpdn xlatch.dn pdn {rpin} noisy=0
Rplp xlatch.lp plp {rpin} noisy=0
Rpln xlatch.ln pln {rpin} noisy=0
Vpdp pdp 0 {vdp}
Vpdn pdn 0 {vdn}
Vplp plp 0 {vlp}
Vpln pln 0 {vln}
Hdp sdp 0 Vpdp 1
Hdn sdn 0 Vpdn 1

* whole amplifier in calibration, inputs shorted, 10 dB code
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice
Vsig vsig 0 dc 0 ac 1
Ecmp srcp vicm vsig 0 0.5
Ecmn srcn vicm vsig 0 -0.5

.control
set num_threads=1
save v(vdd) v(xlatch.clkb) v(xlatch.tail) v(xlatch.dp) v(xlatch.dn) v(xlatch.lp) v(xlatch.ln) v(sdp) v(sdn) v(lip) v(lin) v(outp) v(outn)

* one 1 mV decision for the integration time and the inner nodes at its middle
tran 10p 8n
let regen = (v(xlatch.lp)+v(xlatch.ln))/2
meas tran vtop find v(vdd) at=1n
let half = vtop/2
meas tran t_start when v(xlatch.clkb)=$&half fall=1
meas tran t_end when regen=0.05 rise=1
meas tran t_decide when v(xlatch.ln)=$&half rise=1
let t_mid = (t_start + t_end)/2
meas tran vdp_mid find v(xlatch.dp) at=$&t_mid
meas tran vdn_mid find v(xlatch.dn) at=$&t_mid
meas tran vlp_mid find v(xlatch.lp) at=$&t_mid
meas tran vln_mid find v(xlatch.ln) at=$&t_mid
meas tran tail_mid find v(xlatch.tail) at=$&t_mid
print t_start t_end t_decide > latch_timing.txt
set tail_mid = "$&tail_mid"

* the same state held by the pins, with the clock high and no input
alterparam vin=0
alterparam clkheld=1
alterparam rpin=1m
alterparam vdp=$&vdp_mid
alterparam vdn=$&vdn_mid
alterparam vlp=$&vlp_mid
alterparam vln=$&vln_mid
reset
op
let tail_held = v(xlatch.tail)
if abs(tail_held - $tail_mid) > 0.05
  echo "latchnoise: the held state's tail is $&tail_held V, the transient's $tail_mid V"
  quit 1
end

* latch's own noise as the differential current into the pins
* A swept noise run adds a spectrum plot and an integrated one, and a one-point run with a summary
* adds one plot, so the plots below are noise1, noise3 and noise4. A wrong number fails on the missing vector.
noise v(sdp,sdn) Vlsig dec 10 1e6 3e10
setplot noise1
wrdata latch_spectrum.txt onoise_spectrum
noise v(sdp,sdn) Vlsig lin 1 100e6 100e6 1
setplot noise3
print all > latch_parts.txt
ac lin 1 100e6 100e6
let gm_pins = mag((v(sdp)-v(sdn))/(v(lip)-v(lin)))
print gm_pins > latch_gain.txt

* amplifier's output noise, as the latch sees it during calibration
noise v(outp,outn) Vsig dec 20 1e5 3e10
setplot noise4
wrdata amp_spectrum.txt onoise_spectrum
.endc
.end
