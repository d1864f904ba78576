* hg_trimdac: output and input trim DACs, 6-bit binary current cells steered by their bits, each with a half-unit cell

* one steered cell: the current always flows, the bit picks the side
.subckt hg_trimdac_steer vdd vss outp outn d bit wsw=1u
* complement, logic size
XI1P bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* The switches sit in triode with the outputs at 0.45 V. At 1.08 V the MSB switch drops 70 mV and its cell stays saturated.
XSP outp bit d vss sg13_lv_nmos w=wsw l=0.13u ng=1
XSN outn bitb d vss sg13_lv_nmos w=wsw l=0.13u ng=1
.ends hg_trimdac_steer


.subckt hg_trimdac vdd vss outp outn dp dn t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 ocal done nbias

* output DAC into outp (bit 1) or outn, for the output devices' and loads' offset

* unit 1.25/4 um, 1.25 fingers of the 4-finger bias diode, 1.56 uA
* A 1/4 unit spanned four sigma with 0.74 um mirror fingers. The 0.6 um fingers raised the untrimmed
* offset to 8.1 mV sigma, so the unit grew by a quarter.
XC0A d0 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

XC1A d1 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC1B d1 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

XC2A d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC2B d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC2C d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC2D d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

* The upper bits are single devices of unit fingers. The carry into the MSB needs about 1% matching, which 32 um2 and more give easily.
XC3 d3 nbias vss vss sg13_lv_nmos w=10u l=4u ng=8
XC4 d4 nbias vss vss sg13_lv_nmos w=20u l=4u ng=16
XC5 d5 nbias vss vss sg13_lv_nmos w=40u l=4u ng=32

* half-unit cell, half the unit width
XCH dh nbias vss vss sg13_lv_nmos w=0.625u l=4u ng=1

* steering, switch width roughly with the cell current to keep the drop small
XS0 vdd vss outp outn d0 t0 hg_trimdac_steer wsw=0.5u
XS1 vdd vss outp outn d1 t1 hg_trimdac_steer wsw=0.5u
XS2 vdd vss outp outn d2 t2 hg_trimdac_steer wsw=0.5u
XS3 vdd vss outp outn d3 t3 hg_trimdac_steer wsw=1u
XS4 vdd vss outp outn d4 t4 hg_trimdac_steer wsw=2u
XS5 vdd vss outp outn d5 t5 hg_trimdac_steer wsw=4u
* The half cell sits on outn through the output DAC's search and moves to outp when ocal falls,
* so the input DAC's search that follows takes it in.
XSH vdd vss outn outp dh ocal hg_trimdac_steer wsw=0.5u

* input DAC into the diode nodes, dn (bit 1) or dp, for the offset that scales with the gain code
* A unit into a diode node moves the output by K*F times its current, so the unit is 0.3/8 um,
* 0.19 uA: about 1.4 mV a code at 10 dB, the output DAC's step.
XE0A e0 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE1A e1 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE1B e1 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE2A e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE2B e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE2C e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE2D e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE3 e3 nbias vss vss sg13_lv_nmos w=2.4u l=8u ng=8
XE4 e4 nbias vss vss sg13_lv_nmos w=4.8u l=8u ng=16
XE5 e5 nbias vss vss sg13_lv_nmos w=9.6u l=8u ng=32

* half-unit cell, at the kit's least width
XEH eh nbias vss vss sg13_lv_nmos w=0.15u l=8u ng=1

* steering, least switches: the cells carry under 6 uA
XU0 vdd vss dn dp e0 i0 hg_trimdac_steer wsw=0.3u
XU1 vdd vss dn dp e1 i1 hg_trimdac_steer wsw=0.3u
XU2 vdd vss dn dp e2 i2 hg_trimdac_steer wsw=0.3u
XU3 vdd vss dn dp e3 i3 hg_trimdac_steer wsw=0.3u
XU4 vdd vss dn dp e4 i4 hg_trimdac_steer wsw=0.3u
XU5 vdd vss dn dp e5 i5 hg_trimdac_steer wsw=0.3u
* moves to dn when done rises
XUH vdd vss dn dp eh done hg_trimdac_steer wsw=0.3u

* wire estimates, removed once drawn
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_dp dp vss 10f
Cw_dn dn vss 10f
Cw_nbias nbias vss 10f

.ends hg_trimdac
