* hg_latch: PMOS-input StrongARM comparator with NOR SR latch and clock gate

.subckt hg_latch vdd vss outp outn clk cal cmp

* clock gate, logic sizes; the last inverter is wider because it drives the tail and four reset switches
XG1P clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XG2P clkn cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XG1N clkn clk gx vss sg13_lv_nmos w=1u l=0.13u ng=1
XG2N gx cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XG3P clkg clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XG3N clkg clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XG4P clkb clkg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XG4N clkb clkg vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* The tail is narrow on purpose. It starves the pair to a low overdrive, and the higher gm/I cuts
* the regenerating pairs' share of the offset (a 16 um tail gave 4 mV sigma, 1.5 um 1.15 mV, 1 um 1.04 mV).
XT tail clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Every matched device is four instances, one per layout finger, because the kit draws its
* length and width mismatch once per instance and would otherwise miss the averaging.
* input pair, 30 um2 a side for 0.57 mV of V_T mismatch at about 0.36 pF of input capacitance;
* with 8 um fingers the drawn latch read 1.11 to 1.21 mV sigma over 20 samples against 1.0 mV
XIPA dp outp tail vdd sg13_lv_pmos w=12u l=0.625u ng=1
XIPB dp outp tail vdd sg13_lv_pmos w=12u l=0.625u ng=1
XIPC dp outp tail vdd sg13_lv_pmos w=12u l=0.625u ng=1
XIPD dp outp tail vdd sg13_lv_pmos w=12u l=0.625u ng=1
XINA dn outn tail vdd sg13_lv_pmos w=12u l=0.625u ng=1
XINB dn outn tail vdd sg13_lv_pmos w=12u l=0.625u ng=1
XINC dn outn tail vdd sg13_lv_pmos w=12u l=0.625u ng=1
XIND dn outn tail vdd sg13_lv_pmos w=12u l=0.625u ng=1

* regenerating pairs, long enough that the kit's length mismatch stays small, narrow to keep lp and ln fast
XRPA lp ln dp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRPB lp ln dp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRPC lp ln dp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRPD lp ln dp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRNA ln lp dn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRNB ln lp dn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRNC ln lp dn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRND ln lp dn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XNPA lp ln vss vss sg13_lv_nmos w=1u l=1u ng=1
XNPB lp ln vss vss sg13_lv_nmos w=1u l=1u ng=1
XNPC lp ln vss vss sg13_lv_nmos w=1u l=1u ng=1
XNPD lp ln vss vss sg13_lv_nmos w=1u l=1u ng=1
XNNA ln lp vss vss sg13_lv_nmos w=1u l=1u ng=1
XNNB ln lp vss vss sg13_lv_nmos w=1u l=1u ng=1
XNNC ln lp vss vss sg13_lv_nmos w=1u l=1u ng=1
XNND ln lp vss vss sg13_lv_nmos w=1u l=1u ng=1

* reset low while clkb is high, minimum length for a fast reset
XZDP dp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XZDN dn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XZLP lp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XZLN ln clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* two inverters per side keep the SR latch's state off lp and ln, the first one small to load lp and ln lightly
* direct NOR inputs gave 0.9 mV of hysteresis, the state's Miller charge landing on the regenerating nodes
XBP1P lpb lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP1N lpb lp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP2P reset lpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBP2N reset lpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBN1P lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN1N lnb ln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBN2P set lnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN2N set lnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR SR latch, logic sizes: ln high sets (outp above outn), lp high resets, both low hold
XS1P s1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS2P q qb s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS1N q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2N q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XR1P r1 set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XR2P qb q r1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XR1N qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XR2N qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output
XOP cmp qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XON cmp qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends hg_latch
