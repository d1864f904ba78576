* hg_select: break-before-make driver for one gain block's select switches

.subckt hg_select vdd vss g cal live base baseb

* sel = g or cal, so calibration always runs at the 10 dB code
XN1P selb g x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN2P x1 cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1N selb g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2N selb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P sel selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N sel selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* live = nor(selb, base)
XL1P livenor selb x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XL2P x2 base vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XL1N livenor selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XL2N livenor base vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* base = nor(sel, live)
XB1P basenor sel x3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XB2P x3 live vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XB1N basenor sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2N basenor live vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* delay and drive, the long first stage (L = 0.4 um) sets the dead time
XDL1P livei livenor vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1
XDL1N livei livenor vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1
XDL2P live livei vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDL2N live livei vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDB1P basei basenor vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1
XDB1N basei basenor vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1
XDB2P base basei vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDB2N base basei vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* complement of base for the dummy switches
* An always-on transmission gate from basei stands in for the inverter's delay, so baseb turns as base does.
XTGN basei vdd baseb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGP basei vss baseb vdd sg13_lv_pmos w=1u l=0.13u ng=1

* wire estimates to the switches in hg_core
Cw_live live vss 20f
Cw_base base vss 20f
Cw_baseb baseb vss 20f

.ends hg_select
