# Select switches nearly off at ss_cold

The first cut gave each gain block's select switches 0.1 um of width per finger. At ss_cold (ss, 1.08 V, -20 C) the live diode node sits at 0.52 V, so an NMOS switch with its gate at vdd has about 0.56 V of gate drive and its threshold, raised by 0.5 V of source-to-bulk bias, is almost as high. A 2/0.13 switch measured 18 kohm at 0.50 V and 31 kohm at 0.52 V in a scratch operating-point sweep (ss, -20 C, 1.08 V, not kept). With those switches a scratch ac deck of hg_pair and hg_core with vc held by a source showed 40 MHz of bandwidth at the 10 dB code at ss_cold, against 141 MHz at typical.

A transmission gate does not help, because the PMOS is just as starved at that level. We widened the switches to 0.5 um per finger (6 to 15 um), which by estimate (switch resistance times the block's gate capacitance) keeps each block's gate pole above 300 MHz at ss_cold. The same scratch deck then gave 127 MHz at the 10 dB code at ss_cold and 141 MHz at typical, and the sign-off run's ac bench now gives 117 MHz at ss_cold with the whole circuit. The wider switches inject more charge into V_base on a gain change. In a scratch copy of the step bench with a behavioural CMFB stand-in, the 4-to-5 step moved V_base by 95 mV and the output common mode by about 90 mV for a few nanoseconds, while the differential output rose without overshoot. The step bench judges only the differential output, and the common-mode excursion with the real CMFB has not been measured yet.
