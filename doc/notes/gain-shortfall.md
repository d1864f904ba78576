# Code 0 at -2.1 dB

With the planned 25 : 46 diode-to-unit ratio a scratch ac deck of hg_pair and hg_core, with vc held by a source (not kept), read -2.1 dB at code 0 and 7.9 dB at code 5 at typical. Two losses were missing from the plan's K = 1 + 2/(gm*Rd). The array's own output conductance (146 fingers of L = 0.8 um, about 260 uS) sits across RL and costs 1.2 dB at every code, and the pair's gm at 125 uA came out at 2.0 mS, so 1/gm was as large as Rd/2.

Because every block carries its full current at every code, the conductance loss is the same at every code and the steps stay at 2.00 to 2.02 dB. We therefore recover the absolute gain rather than the steps. The pair went to 200/0.3 (gm/I near 19.5 /V at 100 uA) and the diode to 19 fingers (K = 2.42). With the tail at 100 uA and Rd at 1 kohm (see the note on P_c headroom), code 0 reads -0.03 dB and code 5 10.01 dB at typical in the sign-off run's gain bench.

Longer fingers (L = 1 um) would halve the conductance loss but cost a quarter of the bandwidth at the 10 dB code, so we kept L = 0.8 um.
