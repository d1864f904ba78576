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
* Every unit is its own instance, as in the layout's array, so the kit draws its mismatch once a unit.

XC0_1 d0 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

XC1_1 d1 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC1_2 d1 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

XC2_1 d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC2_2 d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC2_3 d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC2_4 d2 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

XC3_1 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC3_2 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC3_3 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC3_4 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC3_5 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC3_6 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC3_7 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC3_8 d3 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

XC4_1 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_2 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_3 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_4 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_5 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_6 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_7 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_8 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_9 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_10 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_11 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_12 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_13 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_14 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_15 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC4_16 d4 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

XC5_1 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_2 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_3 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_4 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_5 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_6 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_7 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_8 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_9 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_10 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_11 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_12 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_13 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_14 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_15 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_16 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_17 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_18 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_19 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_20 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_21 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_22 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_23 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_24 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_25 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_26 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_27 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_28 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_29 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_30 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_31 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1
XC5_32 d5 nbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1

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

XE0_1 e0 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE1_1 e1 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE1_2 e1 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE2_1 e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE2_2 e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE2_3 e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE2_4 e2 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE3_1 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE3_2 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE3_3 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE3_4 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE3_5 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE3_6 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE3_7 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE3_8 e3 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE4_1 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_2 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_3 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_4 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_5 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_6 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_7 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_8 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_9 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_10 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_11 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_12 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_13 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_14 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_15 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE4_16 e4 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

XE5_1 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_2 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_3 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_4 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_5 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_6 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_7 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_8 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_9 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_10 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_11 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_12 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_13 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_14 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_15 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_16 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_17 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_18 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_19 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_20 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_21 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_22 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_23 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_24 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_25 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_26 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_27 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_28 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_29 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_30 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_31 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1
XE5_32 e5 nbias vss vss sg13_lv_nmos w=0.3u l=8u ng=1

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

.ends hg_trimdac
