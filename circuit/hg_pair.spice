* hg_pair: degenerated PMOS input pair with split tails and calibration input switches

.subckt hg_pair vdd vss inp inn vicm cal pbias sp sn dp dn

* split tails, 100 uA each, as two cross-coupled halves
* 20 fingers of the 4.5/1 bias unit: 10 x the 10 uA reference, L = 1 um for output resistance and flicker
XTP1 sp pbias vdd vdd sg13_lv_pmos w=45u l=1u ng=10
XTP2 sp pbias vdd vdd sg13_lv_pmos w=45u l=1u ng=10
XTN1 sn pbias vdd vdd sg13_lv_pmos w=45u l=1u ng=10
XTN2 sn pbias vdd vdd sg13_lv_pmos w=45u l=1u ng=10

* input pair, bodies at their sources, each side as two halves in their own n-wells
* 200/0.3 a side (60 um^2): gm/I near 19.5 /V at 100 uA, so gm*Rd/2 is about 1
XMP1 dp gp sp sp sg13_lv_pmos w=100u l=0.3u ng=20
XMP2 dp gp sp sp sg13_lv_pmos w=100u l=0.3u ng=20
XMN1 dn gn sn sn sg13_lv_pmos w=100u l=0.3u ng=20
XMN2 dn gn sn sn sg13_lv_pmos w=100u l=0.3u ng=20

* series input switches, open during calibration
* 20/0.13: about 60 ohm at vicm, so each adds under 1 nV/rtHz
XSP inp calb gp vss sg13_lv_nmos w=20u l=0.13u ng=4
XSN inn calb gn vss sg13_lv_nmos w=20u l=0.13u ng=4

* shorting switches to vicm during calibration
* only the gate charge flows here, so small devices
XCP gp cal vicm vss sg13_lv_nmos w=2u l=0.13u ng=1
XCN gn cal vicm vss sg13_lv_nmos w=2u l=0.13u ng=1

* cal inverter
XIP calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN calb cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends hg_pair
