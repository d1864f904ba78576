# Gate nets and the bandwidth margin

The ten gate nets gp1..gp5 and gn1..gn5 each sit behind a select switch, and in the first cut they carried no wire estimate. A common-centroid array spreads every block over the rows, so each gate bus can reach 60 to 90 fF once drawn. Before drawing we put 60 fF on each gate net in the schematic and asked for at least 100 MHz at ss_hot with it.

All figures below are from the ac bench (`signoff sim signoff/hammock_gain.toml ac --corner CORNER`) on the schematic with the other wire estimates in place. The attempts were made in a scratch copy of the first cut with 60 fF added on each gate net.

| Attempt | ss_hot | ss_cold | typ |
|---|---|---|---|
| first cut, no gate-net estimate | 105.1 MHz | | |
| first cut, 60 fF a gate net | 84.1 MHz | 92.4 MHz | 100.1 MHz |
| switches 2 times wider | 78.3 MHz | | |
| switches 3 times wider | 71.9 MHz | | |
| switches half as wide | 82.2 MHz | | |
| fingers 0.555/0.6 um, switches as built | 105.5 MHz | | |
| fingers 0.555/0.6 um, switches 0.75 times | 105.8 MHz | 94.8 MHz | 129.8 MHz |
| fingers 0.555/0.65 um | 99.8 MHz | | |
| fingers 0.555/0.7 um | 94.4 MHz | | |
| fingers 0.46/0.5 um | 117.1 MHz | | |

Wider switches made it worse. The switch is not the limit at ss_hot. The live diode node is, because it carries every selected block's gate capacitance plus the gate wiring behind the switches, and a wider switch only adds its own diffusion there. The mirror pole goes as the diode's gm over that capacitance, so the finger length is the lever: at constant W/L the gate area, and with it the load on the live node, falls as L squared.

We took 0.56/0.6 um fingers (the old 0.74/0.8 um density) and kept the switches at 0.5 um of width per finger, because at ss_cold the narrower switches became the limit (94.8 MHz). With the partition, the dummy base switches and the V_base MIM in place, the ac bench gives 105.6 MHz at ss_hot, 105.4 MHz at ss_cold, 126.3 MHz at typical and 142.4 MHz at ff_cold. The 0.5 um fingers would give more bandwidth, but they cost more output conductance and matching than the margin needs.

The shorter finger has two costs. The array's output conductance rises, so code 0 reads -0.21 dB and code 5 9.82 dB at typical (gain bench), against -0.03 and 10.01 dB before. The steps stay at 2.00 to 2.01 dB, and the gain_step row's worst sample over 30 is 0.050 dB. Mismatch rises as 1/L, and the untrimmed offset went from 6.5 to 8.1 mV sigma (trim bench, 30 samples at typical), which put the trim span at 0.23 against 0.25. We enlarged the trim DAC's unit by a quarter (1.25/4 um, 1.56 uA). After the partition the same bench gives 6.6 mV sigma and a span of 0.15. The two untrimmed figures differ by more than 30 samples explain, because the netlists differ and the seeds fall on other devices, so we size the DAC for the larger one.
