RC low-pass (1 kohm, 1 pF) writing the wrdata layouts that the reader is tested on
V1 in 0 DC 0 PULSE(0 1 1n 0.2n 0.2n 10n 40n) AC 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set appendwrite
tran 0.2n 6n 0 0.2n
echo "# ngspice wrdata of v(in) v(out), RC low-pass step (1 kohm, 1 pF), one scale per vector" > rc_tran_two.txt
wrdata rc_tran_two.txt v(in) v(out)
set wr_singlescale
set wr_vecnames
echo "# ngspice wrdata of v(in) v(out), RC low-pass step (1 kohm, 1 pF), wr_singlescale and wr_vecnames" > rc_tran_two_single.txt
wrdata rc_tran_two_single.txt v(in) v(out)
unset wr_singlescale
unset wr_vecnames
ac dec 10 1e6 1e10
echo "# ngspice wrdata of complex v(out), RC low-pass .ac (1 kohm, 1 pF, pole 159.155 MHz)" > rc_ac.txt
wrdata rc_ac.txt v(out)
echo "# ngspice wrdata of complex v(out) v(in), RC low-pass .ac (1 kohm, 1 pF), one scale per vector" > rc_ac_two.txt
wrdata rc_ac_two.txt v(out) v(in)
.endc
.end
