hammock-gain noise: input-referred noise at 10 MHz, 10 dB code

.include bench/common/noise.spice
.end
