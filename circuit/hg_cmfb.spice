* hg_cmfb: bias and common-mode feedback

.subckt hg_cmfb vdd vss ibias vocm vrep vc pbias nbias

* reference
* ibias joins pbias through a short rppd because two ports need an element between them.
* It sits outside the diode's own loop, so it adds no pole there.
XRIN ibias pbias vss rppd w=1u l=2u
* 9/1 at 10 uA, the unit that every tail copies
XREF pbias pbias vdd vdd sg13_lv_pmos w=9u l=1u ng=2

* nbias
* 5 uA into four trim DAC units
XNS nbias pbias vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1
XND nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=4

* cascode bias
* 5 uA into a quarter of the nbias diode puts the folding nodes 0.18 to 0.27 V above vss
XCS vcas pbias vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1
XCD vcas vcas vss vss sg13_lv_nmos w=1u l=4u ng=1

* error amplifier tail
* copy of the reference, 10 uA
XAT tail pbias vdd vdd sg13_lv_pmos w=9u l=1u ng=2

* input pair
* vocm keeps its own side on, so the output moves the right way for any vrep from 0 to vdd.
* At power-up vc and vrep start at 0 and P_c is driven fully on, and with vc near vdd it is driven off.
* 10/1 in weak inversion, bodies on the tail to keep the tail in saturation at ss_cold
* kept small because vrep is a 38 kohm node and its gate load sets a pole
XAR foldr vrep tail tail sg13_lv_pmos w=10u l=1u ng=2
XAC foldc vocm tail tail sg13_lv_pmos w=10u l=1u ng=2

* folding sinks and cascodes
* 12/8 on nbias, about 9.6 uA, long for matching
XFR foldr nbias vss vss sg13_lv_nmos w=12u l=8u ng=3
XFC foldc nbias vss vss sg13_lv_nmos w=12u l=8u ng=3
* 4/1 cascodes in moderate inversion, so the gate can still go down to about 0.3 V
XKR mir vcas foldr vss sg13_lv_nmos w=4u l=1u ng=1
XKC gate vcas foldc vss sg13_lv_nmos w=4u l=1u ng=1

* mirror load
* 8/2 runs near P_c's current per square, so mir sits within 0.1 V of P_c's gate at every corner
* and the amplifier keeps its systematic offset under 1 mV
XLR mir mir vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XLC gate mir vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* P_c
* 600/0.5 holds its gate between 0.44 and 0.82 V over the corners, inside the amplifier's swing,
* also with V_SD down to 0.11 V at ss_hot
XPC vc gate vdd vdd sg13_lv_pmos w=600u l=0.5u ng=60

* Miller compensation, 0.5 pF, bottom plate on vc
XCC gate vc cap_cmim w=18u l=18u

* wire estimates, removed once drawn
Cw_gate gate vss 15f
Cw_vrep vrep vss 5f
Cw_pbias pbias vss 30f
Cw_nbias nbias vss 10f
Cw_mir mir vss 3f

.ends hg_cmfb
