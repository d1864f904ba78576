# Search bench read the latch too early

The first search bench read cmp 2.9 ns after the clock edge. At ss_cold the StrongARM takes about 4 ns on a millivolt, so three of the six decisions in `signoff sim ... search --corner ss_cold` came out wrong and the search ended at code 38 with 7.9 mV left, against 6 mV. The cal bench, where the controller samples on the falling edge, ended at code 31 with 0.38 mV at the same corner.

The bench now reads cmp 10 ns after the edge, where the controller samples it at 50 MHz, and the same run ends at code 31 with 0.38 mV. The latch's decision time is still the thinnest timing margin of the calibration at the slow corners.
