# Output common mode off under mismatch

With the first replicas (a 2-finger sense device and a 5-finger V_base diode), 20 mismatch samples of the startup bench at typical gave an output common-mode error of 2.7 mV mean and 10.8 mV sigma, and one sample settled 29 mV off vocm, outside the start-up row's 20 mV band. The nominal error was 5.5 mV. The sense device is 1.2 um^2 against the 86 um^2 of one side's array, so its V_T mismatch alone moves the sensed current by about 3.5%, which is 13 mV on the 0.38 V drop.

We widened the sense replica to 8 fingers (M = 18.25, RL side 9.1 kohm) and the V_base replica to 10 fingers, for 36 uA more supply current. The V_base copy runs at 0.25 V more V_SD than the live tails and sat 1.6 mV above the live diode nodes, so its tail is drawn 1.6% narrow. The replica resistor's length was then set so that the settled error is centred over the corners (-3.5 to 5.7 mV in the startup bench). The mismatch spread came down to 8.3 mV sigma (20 samples, -13.3 to 15.3 mV), all inside the 20 mV band. The remaining spread comes from the live arrays, the tails and the error amplifier, and no row bounds it under mismatch yet.

## Replicas grown for mismatch

On the drawn core, 20 samples at typ gave the settled output common mode 10.5 mV sigma and one sample 21.4 mV off vocm, outside the start-up row's window. The two replicas gave most of it: 8 fingers of sense replica and 10 of V_base diode, each only a few square microns. Scaling them at the array's density would need about 34 times their current, so we grew them in area at the same W/L and current. The figures below are from the cm bench (`bench/cm.spice`, an operating point at the 10 dB code) with 20 samples at typ, first with hg_core from its schematic (`--schematic`).

| Attempt | Sigma | Worst | V_base against the live node |
|---|---|---|---|
| as drawn, 0.56/0.6 um fingers | 9.6 mV | −21.5 mV | −0.1 mV at typ |
| every replica finger 1.12/1.2 um | 6.4 mV | 13.9 mV | −35 mV at typ, −28 to −45 mV over the corners |
| every replica finger a series pair of the array's own finger, doubled | 5.5 mV | −10.0 mV | +3.8 mV at typ, +3.1 to +5.8 mV over the corners |

The longer finger needs about 35 mV less V_GS at the same current density, so V_base would sit far under the live node and every unselected block would carry less current than a live one. That breaks the fixed load current across codes, so the longer finger was dropped. A series pair of the array's own 0.56/0.6 um finger has the same W/L and tracks the live diode within a few millivolts, and doubling it gives four times the area. Both replicas are now such stacks: XRD1 on XRD2 (20 fingers each) for V_base and XCR on XCR2 (16 each) for the sense replica. The tail copy XRT went from 46.6 to 45.3 um to put V_base back on the live node, and XIR takes the replica's share of the input trim DAC's current.

With those, the sense replica sat about 16 mV low. XCT, the bias-driven sink on the replica node, is the fine adjustment, and at 2.8/4 um the nominal error is −2.2, −0.2, −2.8 and −0.8 mV at typ, ss_cold, ss_hot and ff_cold (cm bench, schematic). The same bench with 20 samples on the schematic gives 6.9 mV sigma and a worst sample at −12.6 mV.
