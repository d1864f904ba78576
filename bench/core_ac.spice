hammock-gain core ac: the drawn core in the whole amplifier at the 10 dB code

* only hg_core comes from the configuration, so the other blocks are read here
.include circuit/hg_pair.spice
.include circuit/hg_select.spice
.include circuit/hg_cmfb.spice
.include circuit/hg_latch.spice
.include circuit/hg_trimdac.spice

.include bench/common/ac.spice
.end
