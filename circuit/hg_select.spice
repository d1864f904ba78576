* hg_select: select driver for one gain block's switches

.subckt hg_select vdd vss g cal ocal live base baseb

* sel = (g or cal) and not ocal: calibration runs at the 10 dB code, except the output DAC's search at 0 dB
XOIP ocalb ocal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XOIN ocalb ocal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1P selb g x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN2P x1 cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN3P selb ocalb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1N selb g x2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XN2N selb cal x2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XN3N x2 ocalb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* sel drives both paths and the pass gate, so it is four times the logic size
XI1P sel selb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XI1N sel selb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Live and base are driven with crossing edges and no interlock. A switch reaches 10 kohm only with
* its gate at least 0.1 V above vdd/2 (ff_cold, live node at 0.39 V), so edges that cross near vdd/2
* break before they make. A longer dead time lets the floating gate and the live node take more charge.

* live path, two inverters
* The 5/4 um final stages drive up to 30 um (live) and 45 um (base) of switch gate. Their pull-down is the stronger, so the
* crossing sits below vdd/2 and the off-going switch leads.
XLAP la sel vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XLAN la sel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XLBP live la vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XLBN live la vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* base path, a pass gate in place of the first inverter's delay
XTGN sel vdd ta vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XTGP sel vss ta vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBAP base ta vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XBAN base ta vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* baseb = nand(selb, la) for the dummy switches
* It rises from selb, ahead of base's fall, because the base switch gives up its charge early in
* the fall and the dummy takes it late in its rise. It falls from la, with live.
XDAP baseb selb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XDBP baseb la vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XDAN baseb selb y1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBN y1 la vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire estimates to the switches in hg_core
Cw_live live vss 20f
Cw_base base vss 20f
Cw_baseb baseb vss 20f

.ends hg_select
