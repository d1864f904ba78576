# Common-mode feedback: failures met

The error amplifier is a folded cascode with PMOS inputs at vocm and a PMOS mirror load, and it drives P_c's gate directly. Miller compensation from vc to that gate (0.5 pF) makes the gate the dominant node. The figures below come from scratch benches around the block (a stand-in load, or the whole circuit with `signoff sim`), which the project does not keep. The notes below record what failed on the way there, with the cause and the fix.

## Systematic offset of a five-transistor amplifier

Our first amplifier was a PMOS pair with an NMOS mirror load, output at the non-diode side. Its output is P_c's gate, which sits at vdd minus P_c's V_SG and so moves from 0.32 V (ss_hot) to 0.69 V (ff_cold). The mirror diode stays near 0.4 V. The difference in V_DS across the mirror and the pair gave vrep up to 9 mV above vocm at ff_cold, with L of 1 and 2 um, and still 6 mV with L of 2 and 4 um. The output's upper limit (the pair's drain) also came within a few tens of millivolts of the gate voltage needed at ff_cold.

The fix is the folded cascode. Its mirror load is referred to vdd like P_c, and at a similar current per square, so the mirror node follows P_c's gate across corners. vrep now sits within 0.6 mV of vocm at every corner.

## Mirror load at too low a W/L

A 4/4 PMOS load at 5 uA needed 0.84 V of V_SG at ss_hot. The diode side then dropped onto the folding node, its cascode went into triode, and vrep sat 13 mV high. A W/L of 4 (now 8/2) fixes it. A larger input pair (20/2) was tried in the same step and cost 14 degrees of phase margin through the added gate load on the 38 kohm vrep node, so the pair stays at 10/1.

## P_c in triode at high vc

A core revision that carried about 0.9 mA a side, instead of the planned 0.77 mA, put vc at 0.93 V at typical and 0.95 to 0.97 V at the ss corners. P_c then had 0.11 V of V_SD at ss_hot. With a 300/0.5 P_c the amplifier had to pull the gate down to 0.27 V, at the floor of its output range, and vrep fell 2.5 mV short. P_c is now 600/0.5, which needed 0.45 V on its gate in that case and still leaves the gate below 0.82 V at ff_cold. The loop kept working there, but its unity-gain frequency fell to about 1.4 MHz at ss_hot because P_c has little gain in triode. The fix for vc itself belongs in the core's currents and loads.
