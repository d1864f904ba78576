# Output common mode off under mismatch

With the first replicas (a 2-finger sense device and a 5-finger V_base diode), 20 mismatch samples of the startup bench at typical gave an output common-mode error of 2.7 mV mean and 10.8 mV sigma, and one sample settled 29 mV off vocm, outside the start-up row's 20 mV band. The nominal error was 5.5 mV. The sense device is 1.2 um^2 against the 86 um^2 of one side's array, so its V_T mismatch alone moves the sensed current by about 3.5%, which is 13 mV on the 0.38 V drop.

We widened the sense replica to 8 fingers (M = 18.25, RL side 9.1 kohm) and the V_base replica to 10 fingers, for 36 uA more supply current. The V_base copy runs at 0.25 V more V_SD than the live tails and sat 1.6 mV above the live diode nodes, so its tail is drawn 1.6% narrow. The replica resistor's length was then set so that the settled error is centred over the corners (-3.5 to 5.7 mV in the startup bench). The mismatch spread came down to 8.3 mV sigma (20 samples, -13.3 to 15.3 mV), all inside the 20 mV band. The remaining spread comes from the live arrays, the tails and the error amplifier, and no row bounds it under mismatch yet.
