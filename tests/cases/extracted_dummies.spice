* hg_test, extracted by Magic
.subckt hg_test vdd vss dp outp
Rfloat0 net_1 0 1e15
X0 dp dp vss vss sg13_lv_nmos ad=0.19p pd=1.8u as=0.19p ps=1.8u w=0.56u l=0.6u pre_layout=0
X1 vss vss vss vss sg13_lv_nmos ad=0.19p pd=1.8u as=0.19p ps=1.8u w=0.56u l=0.6u pre_layout=0
X2 outp dp vss vss sg13_lv_nmos ad=0.19p pd=1.8u as=0.19p ps=1.8u w=0.56u l=0.6u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.19p pd=1.8u as=0.19p ps=1.8u w=1u l=1u pre_layout=0
X4 vss vss vss rppd w=2u l=7.45u b=0
X5 vss vss vss vss sg13_lv_nmos ad=0.19p pd=1.8u as=0.19p ps=1.8u w=0.56u l=0.6u pre_layout=0
X6 outp outp vss vss sg13_lv_nmos ad=0.19p pd=1.8u as=0.19p ps=1.8u w=0.56u l=0.6u pre_layout=0
Cw0 dp outp 1.5e-15
Cw1 vss vss 1e-16
.ends hg_test
