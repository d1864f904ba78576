* hg_cal_cosim: the calibration logic in Icarus through d_cosim, driving the analog pins through kit buffers

.subckt hg_cal_cosim clk rst_n en cmp cal ocal t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 done vdd vss

* bridge thresholds and edges follow vdd, and every delay is set because XSPICE defaults to 1 ns
AIN [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] hg_cal_in
.model hg_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ports in module order, one input vector and one output vector, each word MSB first
ALOGIC [clk_d rst_n_d en_d cmp_d]
+ [cal_d ocal_d t5_d t4_d t3_d t2_d t1_d t0_d i5_d i4_d i3_d i2_d i1_d i0_d done_d] hg_cal_logic
.model hg_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/hg_cal.vvp"] delay=10p

AOUT [cal_d ocal_d t0_d t1_d t2_d t3_d t4_d t5_d i0_d i1_d i2_d i3_d i4_d i5_d done_d]
+ [cal_a ocal_a t0_a t1_a t2_a t3_a t4_a t5_a i0_a i1_a i2_a i3_a i4_a i5_a done_a] hg_cal_out
.model hg_cal_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* kit buffers
XBCAL cal cal_a vdd vss sg13g2_buf_2
XBOCAL ocal ocal_a vdd vss sg13g2_buf_2
XBT0 t0 t0_a vdd vss sg13g2_buf_2
XBT1 t1 t1_a vdd vss sg13g2_buf_2
XBT2 t2 t2_a vdd vss sg13g2_buf_2
XBT3 t3 t3_a vdd vss sg13g2_buf_2
XBT4 t4 t4_a vdd vss sg13g2_buf_2
XBT5 t5 t5_a vdd vss sg13g2_buf_2
XBI0 i0 i0_a vdd vss sg13g2_buf_2
XBI1 i1 i1_a vdd vss sg13g2_buf_2
XBI2 i2 i2_a vdd vss sg13g2_buf_2
XBI3 i3 i3_a vdd vss sg13g2_buf_2
XBI4 i4 i4_a vdd vss sg13g2_buf_2
XBI5 i5 i5_a vdd vss sg13g2_buf_2
XBDONE done done_a vdd vss sg13g2_buf_2

.ends hg_cal_cosim
