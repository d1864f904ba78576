# vc too high for P_c

After K was raised to make up the gain (see the note on the gain shortfall), the startup bench, run with a behavioural stand-in for hg_cmfb that was never committed, settled vc at 0.935 V at typical with the plan's I_t*Rd/2 of 65 mV (I_t 125 uA, Rd 1.04 kohm). With wcs rppd at ss_hot that extrapolates to about 0.97 V, which leaves P_c 0.11 V at 1.08 V.

The drop on RL is 3.17*K*I_t*RL, and K*RL has to match Rd/2 + 1/gm, so the drop is about 3.17*(I_t*Rd/2 + I_t/gm) times the conductance loss. We lowered I_t*Rd/2 to 50 mV with I_t = 100 uA, Rd = 1 kohm and RL = 500 ohm. That also lowers the mirror current to 768 uA a side and the power. The differential input range shrinks to about 100 mV, which must still hold the step bench's 50 mV DC; the step bench prints the pair's least V_SD for that.
