* hg_pga: hammock-gain top level

.subckt hg_pga vdd vss inp inn outp outn vicm vocm ibias g1 g2 g3 g4 g5 cal ocal done clk cmp t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5

Xpair vdd vss inp inn vicm cal pbias sp sn dp dn hg_pair
Xcore vdd vss dp dn sp sn outp outn vc vrep pbias nbias
+ live1 live2 live3 live4 live5 base1 base2 base3 base4 base5 baseb1 baseb2 baseb3 baseb4 baseb5 liveu baseu basebu hg_core
Xsel1 vdd vss g1 cal ocal live1 base1 baseb1 hg_select
Xsel2 vdd vss g2 cal ocal live2 base2 baseb2 hg_select
Xsel3 vdd vss g3 cal ocal live3 base3 baseb3 hg_select
Xsel4 vdd vss g4 cal ocal live4 base4 baseb4 hg_select
Xsel5 vdd vss g5 cal ocal live5 base5 baseb5 hg_select
XselU vdd vss vdd cal ocal liveu baseu basebu hg_select
Xcmfb vdd vss ibias vocm vrep vc pbias nbias hg_cmfb
Xlatch vdd vss outp outn clk cal cmp hg_latch
Xtrim vdd vss outp outn dp dn t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 ocal done nbias hg_trimdac

.ends hg_pga
