hammock-gain trimdac trim: the drawn trim DACs in the whole amplifier, offset at output trim codes 0, 32 and 63

* only hg_trimdac comes from the configuration, so the other blocks are read here
.include circuit/hg_pair.spice
.include circuit/hg_core.spice
.include circuit/hg_select.spice
.include circuit/hg_cmfb.spice
.include circuit/hg_latch.spice

.include bench/common/trim.spice

* the code-0 and code-63 offsets that the shared body keeps in variables
.control
echo "offset_code0_mv = $vlow"
echo "offset_code63_mv = $vhigh"
.endc
.end
