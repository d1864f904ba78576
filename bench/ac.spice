hammock-gain ac: differential response at the 10 dB code

.include bench/common/ac.spice
.end
