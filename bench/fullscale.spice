hammock-gain fullscale: code 0 swept to 75 mV on each gate, compression and the pair's headroom

.param code=0 trim=32 itrim=32 ocalon=0 calon=0 doneon=1 tclk=1
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

* the n side follows the p side inverted, so one sweep drives both gates
Vsp srcp vicm 0
Esn srcn vicm srcp vicm -1

.control
set num_threads=1
dc Vsp -75m 75m 2.5m
let vd = v(outp)-v(outn)
let vsdp = v(xdut.sp)-v(xdut.dp)
let vsdn = v(xdut.sn)-v(xdut.dn)
let vtailp = v(vdd)-v(xdut.sp)
let vtailn = v(vdd)-v(xdut.sn)

* small-signal gain from 5 mV either side of zero, differential input twice the sweep
meas dc vdlow find vd at=-2.5m
meas dc vdhigh find vd at=2.5m
meas dc vdzero find vd at=0
meas dc vdneg find vd at=-75m
meas dc vdpos find vd at=75m
let slope = (vdhigh-vdlow)/10m
let small_db = 20*log10(slope)
let compression_pos = 20*log10((vdpos-vdzero)/(slope*150m))
let compression_neg = 20*log10((vdzero-vdneg)/(slope*150m))
let compression = min(compression_pos, compression_neg)
echo "gain_small_db = $&small_db"
echo "compression_pos_db = $&compression_pos"
echo "compression_neg_db = $&compression_neg"
echo "compression_db = $&compression"

* least headroom over the sweep
meas dc vsdpmin min vsdp
meas dc vsdnmin min vsdn
meas dc vtailpmin min vtailp
meas dc vtailnmin min vtailn
let vsdmin = min(vsdpmin, vsdnmin)
let vtailmin = min(vtailpmin, vtailnmin)
echo "pair_vsd_min_v = $&vsdmin"
echo "tail_vsd_min_v = $&vtailmin"
.endc
.end
