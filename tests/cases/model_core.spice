* hg_core cut down to one finger of each group, in the extractor's layout
.subckt hg_core vdd vss dp dn outp outn vc gp1 gpu
X1 dp dp vss vss sg13_lv_nmos w=0.56u l=0.6u
X2 dp dp vss vss sg13_lv_nmos w=0.56u l=0.6u
X3 outp gpu vss vss sg13_lv_nmos w=0.56u l=0.6u
X4 outp gp1 vss vss sg13_lv_nmos w=0.56u
+ l=0.6u
X5 outn dn vss vss sg13_lv_nmos w=0.56u l=0.6u
X6 vc outp vss rppd w=2u l=7.45u
X7 outp vc vss rppd w=2u l=7.45u
.ends hg_core
