# Output common mode on a gain change

Each gain block has two select switches a side in hg_core: the live switch (XSL) between the live diode node (dp or dn) and the block's gate, and the base switch (XSB) between V_base and the gate. Beside each base switch sits a half-size dummy (XSD) with both ends on V_base, and beside each live switch one (XSE) with both ends on the live node. One hg_select per block drives the three gate nets: live, base (also the XSE dummies' gate) and baseb (the XSD dummies' gate). V_base carries a 20 x 20 um MIM (XCB, about 0.6 pF).

hg_select drives live and base with crossing edges. There is no interlock, because a switch only conducts with its gate well above vdd/2 and that already gives the gap. At ff_cold, with the live node at 0.39 V, the block 5 switch reaches 10 kohm with its gate at 0.76 V, against vdd/2 = 0.66 V (DC sweep of one 15/0.13 um switch at each corner, scratch deck not kept). The final inverters pull down a little harder than they pull up, which moves the crossing below vdd/2 and lets the off-going switch lead. baseb rises from selb, ahead of base, and falls with live. We do this because the base switch gives up its charge early in base's fall and the dummy takes it back late in its own rise.

## What moves the common mode

A switch turning on takes its channel charge and its overlap charge from both of its ends, and gives them back when it turns off. On a select, the base switch turns off and the live switch turns on. The sum is as follows.

| Node | Charge in on a select | Cancelled by |
|---|---|---|
| V_base | half the base switch | the dummy XSD turning on |
| gate (gp, gn) | half the base switch out, half the live switch in | each other, if the edges coincide |
| live node (dp, dn) | half the live switch | the dummy XSE turning off |

On a deselect every sign flips. Without XSE, the live switch's half charge, about 5 fC a side for block 5 at typical by estimate, lands on dp and dn alike. These are low-impedance nodes, but the whole live array mirrors them, so the common-mode current at the outputs carries K·F times the charge (up to 7.7 at the 10 dB code), and vc has no fast path to take it. The CMFB removes it over about 20 ns. Without XSE the output common mode moved 16 to 39 mV within a nanosecond, the most on the 4 to 5 step. The gate that floats through the dead time adds a second kick. With the first cut's dead time (up to 0.7 ns), block 5's gate fell 90 mV on the 5 to 4 step, and that was the largest term.

V_base itself is no longer the main term. With the present driver it moves at most 11 mV (ff_cold), and it feeds at most 100 fingers a side.

## Results

Half-size dummies on dp and dn, one per live switch and gated by that block's base net (XSE), take back the live switch's half charge on both edges. Base is already the complement of live, so hg_select and its ports stay as they are. With them the common-mode row is met at every corner. Figures are from `signoff sim signoff/hammock_gain.toml step --corner C`, first on the schematic with estimated wire loads and then with the core extracted.

| Corner | cm_step_mv | against_mv | overshoot_mv | pair_vsd_min_v | netlist |
|---|---|---|---|---|---|
| typ | 5.49 | 0.246 | 0.011 | 0.203 | schematic |
| ss_hot | 5.85 | 0.127 | 0.002 | 0.167 | schematic |
| ss_cold | 6.85 | 0.208 | 0.009 | 0.209 | schematic |
| ff_cold | 5.34 | 0.538 | 0.024 | 0.226 | schematic |
| typ | 4.97 | 0.185 | 0.007 | 0.203 | core extracted |

The live-node dummies sit on dp and dn, and they cost bandwidth. The core's own ac bench on the extracted core went from 113.5 to 104.4 MHz at ss_hot when they were drawn (`signoff run signoff/hg_core.toml`). The walk steps every 20 ns, because the differential output settles to within 0.05 mV in 16 ns and the common-mode figure is taken from the level just before each change. The step bench takes 37 s at ss_hot on the schematic and 112 s at typical with the core extracted.

The dead time is measured between the off-going gate falling and the on-going gate rising through the level at which the p-side switch reaches 10 kohm (about 0.83, 0.89, 0.99 and 0.76 V at typ, ss_hot, ss_cold and ff_cold). With the live-node dummies the shortest gap over blocks 1, 4 and 5 is 26 ps at typ, 79 ps at ss_hot, 109 ps at ss_cold and 5 ps at ff_cold (block 1, deselect), from scratch decks that are not kept.

## Attempts

Every attempt ran the step bench's walk with 50 mV DC at the input, in ngspice on the deck that `signoff sim` writes, with the named change. Rows 1 to 9 used the first walk (a step every 30 ns), the rest the 20 ns walk. The figure is the largest cm_step_mv at typical unless a corner is named.

| # | Change | cm_step_mv | What we saw |
|---|---|---|---|
| 1 | first cut: cross-coupled NORs, L = 0.4 um delay stages | 59.5 | dead time 0.37 to 0.73 ns, block 5's gate falls 90 mV on 5 to 4 |
| 2 | crossing edges, baseb timed with live | 25.8 | V_base moves 17 mV on 4 to 5, live node rises 14 mV |
| 3 | as 2, baseb from selb (earlier) | 29.4 | V_base 8 mV on selects but 20 mV on deselects |
| 4 | as 2, live path slowed | 25.6 | live overlaps base by 50 ps at vdd/2 on deselects |
| 5 | baseb = nand(selb, la), final stages skewed to fast falls | 27.5 | dead time 75 to 94 ps on selects |
| 6 | as 5, balanced final stages | 30.4 typ, 19.2 ss_hot, 16.5 ss_cold, 40.7 ff_cold | the live node's charge is left; `signoff sim` at each corner |
| 7 | as 2, with the live-node dummies | 10.2 typ, 10.1 ff_cold | the live node's kick is gone |
| 8 | as 5, with the live-node dummies | 16.2 typ, 16.7 ff_cold | a long dead time spoils the cancellation |
| 9 | as 6, with the live-node dummies | 4.2 typ, 1.9 ss_hot, 3.0 ss_cold, 6.3 ff_cold | gap at the 10 kohm level -6 to 3 ps on deselects at ff_cold |
| 10 | as 9, final stages 3/3 um | 9.6 typ, 9.8 ff_cold | gap 17 to 44 ps at ff_cold |
| 11 | as 9, stronger driver (kept), with the live-node dummies | 5.5 typ, 5.9 ss_hot, 6.8 ss_cold, 5.3 ff_cold | gap at least 5 ps at ff_cold |
| 12 | kept driver, core without live-node dummies | 28.7 typ, 18.2 ss_hot, 16.4 ss_cold, 38.9 ff_cold | `signoff sim` at each corner |
| 13 | as 11, slower pass gate (0.8/1.6 um) | 8.5 ff_cold | gap 11 to 31 ps, deselects worse |
| 14 | as 12, slower pass gate (0.8/1.6 um) | 38.8 ff_cold | gap 15 to 20 ps at ff_cold |

The MIM stayed at 20 x 20 um and the XSD dummies at half their base switch in every run. We did not vary the MIM, because with the live-node dummies V_base moves at most 8 mV and the figure is set by the live nodes.
