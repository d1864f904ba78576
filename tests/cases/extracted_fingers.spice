* hg_test, extracted by Magic: parallel fingers for tools/sim_netlist.py, written for its tests
.subckt hg_test vdd vss dp outp g
X0 dp g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.56u l=0.6u pre_layout=0
X1 vss g dp vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.56u l=0.6u pre_layout=0
X2 dp g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.56u l=0.6u pre_layout=0
X3 dp g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.6u pre_layout=0
X4 dp g vss vss sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.56u l=0.6u pre_layout=0
X5 outp g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.56u l=0.6u pre_layout=0
X6 dp g vss vss sg13_lv_nmos w=0.56u l=0.6u ng=2
X7 dp outp vss rppd w=2u l=7.45u b=0
X8 dp outp vss rppd w=2u l=7.45u b=0
X9 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.56u l=0.6u pre_layout=0
C0 dp outp 1e-15
.ends hg_test
