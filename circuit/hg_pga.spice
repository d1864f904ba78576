* hg_pga: hammock-gain top level

.subckt hg_pga vdd vss inp inn outp outn vicm vocm ibias g1 g2 g3 g4 g5 cal done clk cmp t0 t1 t2 t3 t4 t5

Xpair vdd vss inp inn vicm cal pbias sp sn dp dn hg_pair
Xcore vdd vss dp dn sp sn outp outn vc vrep pbias nbias g1 g2 g3 g4 g5 cal hg_core
Xcmfb vdd vss ibias vocm vrep vc pbias nbias hg_cmfb
Xlatch vdd vss outp outn clk cal cmp hg_latch
Xtrim vdd vss outp outn t0 t1 t2 t3 t4 t5 done nbias hg_trimdac

.ends hg_pga
