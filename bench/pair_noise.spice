hammock-gain pair noise: the drawn pair in the whole amplifier, input-referred noise at 10 MHz, 10 dB code

* only hg_pair comes from the configuration, so the other blocks are read here
.include circuit/hg_core.spice
.include circuit/hg_select.spice
.include circuit/hg_cmfb.spice
.include circuit/hg_latch.spice
.include circuit/hg_trimdac.spice

.include bench/common/noise.spice
.end
