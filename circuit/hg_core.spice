* hg_core: NMOS mirror array with base-and-active gain blocks, V_base replica, loads and degeneration

.subckt hg_core vdd vss dp dn sp sn outp outn vc vrep pbias nbias live1 live2 live3 live4 live5 base1 base2 base3 base4 base5 baseb1 baseb2 baseb3 baseb4 baseb5 liveu baseu basebu

* Every resistor is built from one 2/7.45 rppd segment of 1.0 kohm, so RL/Rd and RL against
* the replica hold over the sheet corners and match in the layout.

* degeneration, one segment between the sources so it carries no DC
XRD sp sn vss rppd w=2u l=7.45u

* loads from vc, two segments in parallel: RL = Rd/2
XRLP1 vc outp vss rppd w=2u l=7.45u
XRLP2 vc outp vss rppd w=2u l=7.45u
XRLN1 vc outn vss rppd w=2u l=7.45u
XRLN2 vc outn vss rppd w=2u l=7.45u

* One finger is 0.56/0.6 um everywhere in the array. The short finger keeps the mirror pole
* above 100 MHz at ss_hot with 60 fF on each gate net; the width keeps the 0.74/0.8 density.

* input diodes, 19 fingers at 100 uA
XDP dp dp vss vss sg13_lv_nmos w=10.64u l=0.6u ng=19
XDN dn dn vss vss sg13_lv_nmos w=10.64u l=0.6u ng=19

* unit outputs, live except in the calibration's null state
* 46 fingers: K = 2.42 makes up the pair's 1/gm and the array's own output conductance
XUP outp gpu vss vss sg13_lv_nmos w=25.76u l=0.6u ng=46
XUN outn gnu vss vss sg13_lv_nmos w=25.76u l=0.6u ng=46

* gain blocks, 12 15 19 24 30 fingers: 0.261 0.326 0.413 0.522 0.652 of the unit
XB1P outp gp1 vss vss sg13_lv_nmos w=6.72u l=0.6u ng=12
XB1N outn gn1 vss vss sg13_lv_nmos w=6.72u l=0.6u ng=12
XB2P outp gp2 vss vss sg13_lv_nmos w=8.4u l=0.6u ng=15
XB2N outn gn2 vss vss sg13_lv_nmos w=8.4u l=0.6u ng=15
XB3P outp gp3 vss vss sg13_lv_nmos w=10.64u l=0.6u ng=19
XB3N outn gn3 vss vss sg13_lv_nmos w=10.64u l=0.6u ng=19
XB4P outp gp4 vss vss sg13_lv_nmos w=13.44u l=0.6u ng=24
XB4N outn gn4 vss vss sg13_lv_nmos w=13.44u l=0.6u ng=24
XB5P outp gp5 vss vss sg13_lv_nmos w=16.8u l=0.6u ng=30
XB5N outn gn5 vss vss sg13_lv_nmos w=16.8u l=0.6u ng=30

* select switches, 0.5 um of width per finger of the block
* At ss_cold the live node sits near 0.52 V and the switches barely conduct, so narrower ones
* starve the gate pole; wider ones load the live node and cost bandwidth at ss_hot.
* Each base switch has a half-size dummy on V_base (XSD), driven by baseb, and each live switch one on the
* live node (XSE), driven by base, so a gain change leaves neither node a net channel charge.
* The unit's switches put its gates on V_base for the output DAC's search, so the outputs then show
* their own offset alone. They toggle only in calibration.
XSLUP dp liveu gpu vss sg13_lv_nmos w=23u l=0.13u ng=1
XSBUP vbase baseu gpu vss sg13_lv_nmos w=23u l=0.13u ng=1
XSDUP vbase basebu vbase vss sg13_lv_nmos w=11.5u l=0.13u ng=1
XSEUP dp baseu dp vss sg13_lv_nmos w=11.5u l=0.13u ng=1
XSLUN dn liveu gnu vss sg13_lv_nmos w=23u l=0.13u ng=1
XSBUN vbase baseu gnu vss sg13_lv_nmos w=23u l=0.13u ng=1
XSDUN vbase basebu vbase vss sg13_lv_nmos w=11.5u l=0.13u ng=1
XSEUN dn baseu dn vss sg13_lv_nmos w=11.5u l=0.13u ng=1
XSL1P dp live1 gp1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XSB1P vbase base1 gp1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XSD1P vbase baseb1 vbase vss sg13_lv_nmos w=3u l=0.13u ng=1
XSE1P dp base1 dp vss sg13_lv_nmos w=3u l=0.13u ng=1
XSL1N dn live1 gn1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XSB1N vbase base1 gn1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XSD1N vbase baseb1 vbase vss sg13_lv_nmos w=3u l=0.13u ng=1
XSE1N dn base1 dn vss sg13_lv_nmos w=3u l=0.13u ng=1
XSL2P dp live2 gp2 vss sg13_lv_nmos w=7.5u l=0.13u ng=1
XSB2P vbase base2 gp2 vss sg13_lv_nmos w=7.5u l=0.13u ng=1
XSD2P vbase baseb2 vbase vss sg13_lv_nmos w=3.75u l=0.13u ng=1
XSE2P dp base2 dp vss sg13_lv_nmos w=3.75u l=0.13u ng=1
XSL2N dn live2 gn2 vss sg13_lv_nmos w=7.5u l=0.13u ng=1
XSB2N vbase base2 gn2 vss sg13_lv_nmos w=7.5u l=0.13u ng=1
XSD2N vbase baseb2 vbase vss sg13_lv_nmos w=3.75u l=0.13u ng=1
XSE2N dn base2 dn vss sg13_lv_nmos w=3.75u l=0.13u ng=1
XSL3P dp live3 gp3 vss sg13_lv_nmos w=9.5u l=0.13u ng=1
XSB3P vbase base3 gp3 vss sg13_lv_nmos w=9.5u l=0.13u ng=1
XSD3P vbase baseb3 vbase vss sg13_lv_nmos w=4.75u l=0.13u ng=1
XSE3P dp base3 dp vss sg13_lv_nmos w=4.75u l=0.13u ng=1
XSL3N dn live3 gn3 vss sg13_lv_nmos w=9.5u l=0.13u ng=1
XSB3N vbase base3 gn3 vss sg13_lv_nmos w=9.5u l=0.13u ng=1
XSD3N vbase baseb3 vbase vss sg13_lv_nmos w=4.75u l=0.13u ng=1
XSE3N dn base3 dn vss sg13_lv_nmos w=4.75u l=0.13u ng=1
XSL4P dp live4 gp4 vss sg13_lv_nmos w=12u l=0.13u ng=1
XSB4P vbase base4 gp4 vss sg13_lv_nmos w=12u l=0.13u ng=1
XSD4P vbase baseb4 vbase vss sg13_lv_nmos w=6u l=0.13u ng=1
XSE4P dp base4 dp vss sg13_lv_nmos w=6u l=0.13u ng=1
XSL4N dn live4 gn4 vss sg13_lv_nmos w=12u l=0.13u ng=1
XSB4N vbase base4 gn4 vss sg13_lv_nmos w=12u l=0.13u ng=1
XSD4N vbase baseb4 vbase vss sg13_lv_nmos w=6u l=0.13u ng=1
XSE4N dn base4 dn vss sg13_lv_nmos w=6u l=0.13u ng=1
XSL5P dp live5 gp5 vss sg13_lv_nmos w=15u l=0.13u ng=1
XSB5P vbase base5 gp5 vss sg13_lv_nmos w=15u l=0.13u ng=1
XSD5P vbase baseb5 vbase vss sg13_lv_nmos w=7.5u l=0.13u ng=1
XSE5P dp base5 dp vss sg13_lv_nmos w=7.5u l=0.13u ng=1
XSL5N dn live5 gn5 vss sg13_lv_nmos w=15u l=0.13u ng=1
XSB5N vbase base5 gn5 vss sg13_lv_nmos w=15u l=0.13u ng=1
XSD5N vbase baseb5 vbase vss sg13_lv_nmos w=7.5u l=0.13u ng=1
XSE5N dn base5 dn vss sg13_lv_nmos w=7.5u l=0.13u ng=1

* V_base replica: a tail copy into a diode at the live diode's density
* The diode is a series pair of 20-finger groups of the array's own finger, so 10 fingers' W/L at four
* times their area for the common mode under mismatch. A longer finger would have sat 35 mV off the live node.
* The copy's width puts V_base within 1.2 mV of the live node at every corner (cm bench), with its
* higher V_SD, the stack and the input DAC's share below.
XRT vbase pbias vdd vdd sg13_lv_pmos w=45.3u l=1u ng=10
XRD1 vbase vbase vbm vss sg13_lv_nmos w=11.2u l=0.6u ng=20
XRD2 vbm vbase vss vss sg13_lv_nmos w=11.2u l=0.6u ng=20
* The input trim DAC draws half its 11.9 uA from each live diode, so the replica diode gives up
* the same share, 10/19 of it, to the bias copy below (16.7 of the DAC's 0.3/8 um units).
XIR vbase nbias vss vss sg13_lv_nmos w=5u l=8u ng=1

* V_base decoupling, off the array
* 20/20 um (about 0.6 pF) holds V_base within 8 mV on a gain change once the dummies take the switch charge
XCB vbase vss cap_cmim w=20u l=20u

* CMFB sense replica: the current of 8 of one side's 146 fingers into 18.3 RL
* a series pair of 16-finger groups, four times the area of 8 fingers, as the V_base diode
XCR vrep vbase vcm vss sg13_lv_nmos w=8.96u l=0.6u ng=16
XCR2 vcm vbase vss vss sg13_lv_nmos w=8.96u l=0.6u ng=16

* replica resistor, nine segments in series with seven in parallel: 9.14 kohm
* nine alone would leave the settled common mode about 6 mV off
XRR1 vc rr1 vss rppd w=2u l=7.45u
XRR2 rr1 rr2 vss rppd w=2u l=7.45u
XRR3 rr2 rr3 vss rppd w=2u l=7.45u
XRR4 rr3 rr4 vss rppd w=2u l=7.45u
XRR5 rr4 rr5 vss rppd w=2u l=7.45u
XRR6 rr5 rr6 vss rppd w=2u l=7.45u
XRR7 rr6 rr7 vss rppd w=2u l=7.45u
XRR8 rr7 rr8 vss rppd w=2u l=7.45u
XRR9 rr8 rr9 vss rppd w=2u l=7.45u
XRQ1 rr9 vrep vss rppd w=2u l=7.45u
XRQ2 rr9 vrep vss rppd w=2u l=7.45u
XRQ3 rr9 vrep vss rppd w=2u l=7.45u
XRQ4 rr9 vrep vss rppd w=2u l=7.45u
XRQ5 rr9 vrep vss rppd w=2u l=7.45u
XRQ6 rr9 vrep vss rppd w=2u l=7.45u
XRQ7 rr9 vrep vss rppd w=2u l=7.45u

* half the output trim DAC's current over 18.3 would be 2.18/4 um; 2.8/4 um centres the settled common mode
* over the corners with the stacked replicas (cm bench)
XCT vrep nbias vss vss sg13_lv_nmos w=2.8u l=4u ng=1

* array dummies, all terminals on vss
XDMP1 vss vss vss vss sg13_lv_nmos w=1.12u l=0.6u ng=2
XDMP2 vss vss vss vss sg13_lv_nmos w=1.12u l=0.6u ng=2
XDMN1 vss vss vss vss sg13_lv_nmos w=1.12u l=0.6u ng=2
XDMN2 vss vss vss vss sg13_lv_nmos w=1.12u l=0.6u ng=2

.ends hg_core
