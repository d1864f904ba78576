hammock-gain trim: differential offset at output trim codes 0, 32 and 63, inputs shorted, 10 dB code, and in the null state

.include bench/common/trim.spice
.end
