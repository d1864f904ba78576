# Crossings

`make crossings` runs each block's shortest bench at the four crossings and the full-scale sweep at ss_cold and ss_hot, and writes doc/crossings.md. The run recorded there was made with hg_core extracted from its layout and the other blocks as schematics. Every row held at every crossing except the stretch bandwidth row (96.9 MHz at ff_hot_low_wcs, the least of the crossings, with the unit's own select switches in the core). An earlier run on the schematic alone, before the core was drawn, showed the same.

Two figures are worth a look even though no row bounds them.

The absolute gain moves more across the crossings than across the nominal corners. At the 10 dB code the gain bench reads 8.80 dB at ss_hot_high_bcs (ss, 1.32 V, 85 C, bcs passives) and 10.76 dB at ff_cold_wcs, against 9.51 to 10.51 dB at the four nominal corners (`make corners`). The steps stay within 0.018 dB of 2 dB everywhere, the calibration ends at codes 31 and 32 with at most 1.07 mV left (ff_cold_wcs), so the function row is not at risk, but a column ADC that assumes the nominal full scale will see it.

Full scale at code 0 (75 mV on each gate) compresses by 0.57 dB at ss_cold and 0.62 dB at ss_hot (fullscale bench, DC sweep against the slope at zero). The pair's least V_SD over the sweep is 0.150 V at ss_cold and 0.110 V at ss_hot, against 0.172 V at ss_hot_high_bcs with the step bench's 50 mV input. At ss_hot the pair is near the edge of saturation at full scale. How much of the compression that causes, against the degenerated pair's own curvature, was not separated.
