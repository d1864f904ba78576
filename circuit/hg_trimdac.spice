* hg_trimdac: 6-bit binary current DAC steered between outp and outn, with a half-unit cell on done

* one steered cell: the current always flows, the bit picks the side
.subckt hg_trimdac_steer vdd vss outp outn d bit wsw=1u
* complement, logic size
XI1P bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* The switches sit in triode with the outputs at 0.45 V. At 1.08 V the MSB switch drops 70 mV and its cell stays saturated.
XSP outp bit d vss sg13_lv_nmos w=wsw l=0.13u ng=1
XSN outn bitb d vss sg13_lv_nmos w=wsw l=0.13u ng=1
.ends hg_trimdac_steer


.subckt hg_trimdac vdd vss outp outn t0 t1 t2 t3 t4 t5 done nbias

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
XSH vdd vss outp outn dh done hg_trimdac_steer wsw=0.5u

* wire estimates, removed once drawn
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_nbias nbias vss 10f

.ends hg_trimdac
