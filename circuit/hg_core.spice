* hg_core: NMOS mirror array with base-and-active gain blocks, V_base replica, loads and degeneration

* one gain block's select: break-before-make switches on both sides, one driver
.subckt hg_core_select vdd vss g cal dp dn vbase gp gn wsw=1u

* sel = g or cal, so calibration always runs at the 10 dB code; logic sizes throughout the driver
XN1P selb g x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN2P x1 cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1N selb g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2N selb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P sel selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N sel selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* live = nor(selb, base delayed)
XL1P live selb x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XL2P x2 based vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XL1N live selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XL2N live based vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* base = nor(sel, live delayed)
XB1P base sel x3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XB2P x3 lived vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XB1N base sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2N base lived vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* delay and drive, the long first stage (L = 0.4 um) sets the dead time, 340 ps at typical (step bench)
XDL1P livei live vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1
XDL1N livei live vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1
XDL2P lived livei vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDL2N lived livei vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDB1P basei base vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1
XDB1N basei base vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1
XDB2P based basei vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDB2N based basei vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* select switches, width in proportion to the block so every gate sees the same RC
XSLP dp lived gp vss sg13_lv_nmos w=wsw l=0.13u ng=1
XSBP vbase based gp vss sg13_lv_nmos w=wsw l=0.13u ng=1
XSLN dn lived gn vss sg13_lv_nmos w=wsw l=0.13u ng=1
XSBN vbase based gn vss sg13_lv_nmos w=wsw l=0.13u ng=1

.ends hg_core_select


.subckt hg_core vdd vss dp dn sp sn outp outn vc vrep pbias nbias g1 g2 g3 g4 g5 cal

* degeneration, between the sources so it carries no DC
* 2/7.45 rppd: 1 kohm, so I_t*Rd/2 is 50 mV and the drop on RL leaves P_c its headroom
XRD sp sn vss rppd w=2u l=7.45u

* loads from vc
* 4/7.45 rppd: 500 ohm, Rd/2 by width
XRLP vc outp vss rppd w=4u l=7.45u
XRLN vc outn vss rppd w=4u l=7.45u

* input diodes
* one finger is 0.74/0.8 um everywhere in the array; 19 fingers at 100 uA
XDP dp dp vss vss sg13_lv_nmos w=14.06u l=0.8u ng=19
XDN dn dn vss vss sg13_lv_nmos w=14.06u l=0.8u ng=19

* unit outputs, always live
* 46 fingers: K = 2.42 makes up the pair's 1/gm and the array's own output conductance, code 0 near 0 dB
XUP outp dp vss vss sg13_lv_nmos w=34.04u l=0.8u ng=46
XUN outn dn vss vss sg13_lv_nmos w=34.04u l=0.8u ng=46

* gain blocks, 12 15 19 24 30 fingers: 0.261 0.326 0.413 0.522 0.652 of the unit
XB1P outp gp1 vss vss sg13_lv_nmos w=8.88u l=0.8u ng=12
XB1N outn gn1 vss vss sg13_lv_nmos w=8.88u l=0.8u ng=12
XB2P outp gp2 vss vss sg13_lv_nmos w=11.1u l=0.8u ng=15
XB2N outn gn2 vss vss sg13_lv_nmos w=11.1u l=0.8u ng=15
XB3P outp gp3 vss vss sg13_lv_nmos w=14.06u l=0.8u ng=19
XB3N outn gn3 vss vss sg13_lv_nmos w=14.06u l=0.8u ng=19
XB4P outp gp4 vss vss sg13_lv_nmos w=17.76u l=0.8u ng=24
XB4N outn gn4 vss vss sg13_lv_nmos w=17.76u l=0.8u ng=24
XB5P outp gp5 vss vss sg13_lv_nmos w=22.2u l=0.8u ng=30
XB5N outn gn5 vss vss sg13_lv_nmos w=22.2u l=0.8u ng=30

* selects, 0.5 um of switch per finger: at ss_cold the live node sits at 0.52 V and a 2/0.13 switch is near 30 kohm,
* so this width keeps the estimated gate pole (switch resistance times block gate capacitance) above 300 MHz there
XS1 vdd vss g1 cal dp dn vbase gp1 gn1 hg_core_select wsw=6u
XS2 vdd vss g2 cal dp dn vbase gp2 gn2 hg_core_select wsw=7.5u
XS3 vdd vss g3 cal dp dn vbase gp3 gn3 hg_core_select wsw=9.5u
XS4 vdd vss g4 cal dp dn vbase gp4 gn4 hg_core_select wsw=12u
XS5 vdd vss g5 cal dp dn vbase gp5 gn5 hg_core_select wsw=15u

* V_base replica: a tail copy of 52.6 uA into a 10-finger diode, the live diode's 5.26 uA a finger
* 10 fingers rather than 5 halve its share of the output common-mode error under mismatch
* The copy runs at 0.25 V more V_SD than the live tails, so it is drawn 1.6% narrow to put V_base on the live node.
XRT vbase pbias vdd vdd sg13_lv_pmos w=46.6u l=1u ng=10
XRD1 vbase vbase vss vss sg13_lv_nmos w=7.4u l=0.8u ng=10

* CMFB sense replica: 8 of one side's 146 fingers into 18.25 RL
* 2 fingers gave 11 mV sigma of output common mode in the startup bench's mismatch samples
XCR vrep vbase vss vss sg13_lv_nmos w=5.92u l=0.8u ng=8
* length set by the startup bench's settled common mode, centred over the corners
XRR vc vrep vss rppd w=1u l=35.1u
* half the trim DAC's 63.5 units over 18.25, 1.74 of a 1/4 unit
XCT vrep nbias vss vss sg13_lv_nmos w=1.74u l=4u ng=1

* dummies at the array ends
XDMP1 vss vss vss vss sg13_lv_nmos w=1.48u l=0.8u ng=2
XDMP2 vss vss vss vss sg13_lv_nmos w=1.48u l=0.8u ng=2
XDMN1 vss vss vss vss sg13_lv_nmos w=1.48u l=0.8u ng=2
XDMN2 vss vss vss vss sg13_lv_nmos w=1.48u l=0.8u ng=2

* wire estimates, removed once drawn
Cw_dp dp vss 30f
Cw_dn dn vss 30f
Cw_outp outp vss 40f
Cw_outn outn vss 40f
Cw_vbase vbase vss 40f
Cw_vc vc vss 30f
Cw_sp sp vss 10f
Cw_sn sn vss 10f

.ends hg_core
