# Drawn core (hg_core)

The core is drawn by `layout/hg_core.py`, a klayout.db script that places IHP's PCells one at a time and wires them with its own straight metal. `make layout` writes `build/gds/hg_core.gds`, and `make layout-png` draws `doc/hg_core_layout.png` from it. The cell is 144.0 x 122.5 um (17,651 um², the lvs check's `hg_core.area_um2`).

## Floorplan

From the bottom up, the core holds a substrate rail, the resistor row with the V_base tail copy on its left and the MIM on its right, the mirror array, a channel of Metal4 runs, and the select switches with their control lines on top.

**Mirror array.** Every NMOS finger is the same 0.56/0.6 um PCell, 1.5 um apart. There are six rows of 94 fingers: four data rows between a dummy row at the top and one at the bottom, and a dummy finger at each end of every row. Each group takes a band of columns on both sides of the centre, from the centre outwards:

| Group | Fingers a side | Columns a half-row | Dummies in the band |
|---|---|---|---|
| V_base replica diode (XRD1) and CMFB sense replica (XCR) | 10 and 8 | 3 | 6 |
| diode (XDP, XDN) | 19 | 5 | 2 |
| unit (XUP, XUN) | 46 | 12 | 4 |
| gain blocks XB1 to XB5 | 12, 15, 19, 24, 30 | 3, 4, 5, 6, 8 | 0, 2, 2, 0, 4 |

Inside a band p and n fingers alternate along the row and mirror about the centre column (ABBA). The rows mirror about the middle of the array as well, so the p and n centroids of every group with an even count sit exactly on the array's centre in both directions. A group with an odd count (the diode, XB2 and XB3) has one spare slot a side. The script drops them on opposite sides of the centre, so in XB2 p sits 2.45 um right of the centre and n 2.35 um left (0.36 and 0.28 um for the diode). A linear gradient then moves the two sides' gains in opposite directions, and their average, which is the differential gain, sees a centroid within 0.05 um of the centre. Every dummy has all four terminals on vss, and netgen drops them as shorted.

Each data row carries six Metal2 tracks over its fingers: the p gate, a vss shield, the n gate, the p drain, a second shield and the n drain. Alternate rows swap the p and n tracks, so both sides see the same neighbours. Gate tracks are cut at each band's edge, so a gain block's tracks carry only its own gate net. A finger's gate strip rises midway between its own drain and its neighbour's, which keeps the Miller-multiplied coupling to its own drain low. Metal3 straps join the rows. Each gain block's gate bus is fed by one strap a side at the centre of its band, and the two sides meet on a Metal4 run in the channel above the array. The runs are 1.6 um apart, and the p runs (gp5 to gp1, dp) are kept 4.6 um from the n runs (dn, gn1 to gn5), because a p run next to an n run adds its coupling twice to each gate net in differential operation.

**Switches.** The select switches sit over the middle of the channel, with the p side mirrored left of the centre and the n side right. Each block side is one two-finger PCell (live switch and base switch sharing the gate-net diffusion in the middle) and two half-size dummy switches beside it, the V_base dummy (XSD) and the live-node dummy (XSE), at a pitch of 4.2 um a block. XSE's gate joins its block's base control line. The gate net leaves the shared diffusion through a short Metal3 stub down to its run. Metal2 buses under the switches carry dp (left), dn (right) and vbase. The 15 control nets (live1..5, base1..5, baseb1..5) run on Metal3 over the switches and are labelled there. Substrate ties on both sides of the switches, and a narrow one at the centre between the two inner blocks, are joined to the array's top rail.

**Resistors.** The 21 unit rppd segments (2 x 7.45 um) and a dummy segment at each end stand in one row under the array. Rd is in the middle, with RLP1, RLN1 and RLN2, RLP2 around it, so RL and Rd share a centroid. The replica resistor's nine series segments sit on both sides next to the loads, and its seven parallel segments at the outer ends. Neighbouring segments of the series string are joined head to head in Metal1. Metal2 tracks over the row carry outn, outp and rr9, and tracks under it carry vc, rr4, vrep and vbase.

**Tail copy, sink and MIM.** XRT (46.6/1 um, 10 fingers) has its gates joined by a poly bar, its drains on a Metal2 bar that continues as the vbase track, and an n-well tie to vdd inside the same well. XCT (1.8/4 um) sits next to it. The 20 x 20 um MIM XCB sits off the array on the right. Its top plate reaches vbase through a TopVia1 onto an island of Metal5 and a via stack down to the vbase track, and its bottom plate goes to the substrate rail.

## Results

DRC, LVS and the bandwidth row come from `signoff run signoff/hg_core.toml` on this tree, which ends SIGNOFF PASS in about 17 s of wall time on this 8-core machine.

| Check | Result |
|---|---|
| drc (KLayout's deck, one thread) | no errors; density and antenna rules are not run |
| lvs (Magic and netgen) | every device and the 27 ports match |
| faults | the sense replica fault fails lvs |

| Corner | core_bandwidth, extracted core (limit 80 MHz) |
|---|---|
| typ | 123.1 MHz |
| ss_cold | 110.8 MHz |
| ss_hot | 104.1 MHz |
| ff_cold | 139.6 MHz |

The capacitances below were summed over the capacitors on each net of `build/extracted/hg_core.spice`, as written by `signoff extract signoff/hg_core.toml hg_core` from the same GDS, with a few lines of Python that the project does not keep. The total includes coupling to other nets, and the last column is the part to vss. The schematic margin was set with 60 fF on each gate net, and the largest gate net is 55.6 fF.

| Net | Total (fF) | To vss (fF) | Net | Total (fF) | To vss (fF) |
|---|---|---|---|---|---|
| gp1 | 28.5 | 11.6 | gn1 | 28.7 | 11.5 |
| gp2 | 33.9 | 13.1 | gn2 | 33.9 | 13.7 |
| gp3 | 40.0 | 16.0 | gn3 | 40.0 | 16.6 |
| gp4 | 46.3 | 19.2 | gn4 | 47.3 | 20.7 |
| gp5 | 54.9 | 27.9 | gn5 | 55.6 | 29.0 |
| dp | 98.3 | 53.5 | dn | 99.1 | 53.3 |
| outp | 209.2 | 113.7 | outn | 206.2 | 111.9 |
| vbase | 73.1 | 31.0 | vc | 3.8 | 2.0 |

The outputs carry about five times the 40 fF that the schematic estimated, mostly the drain tracks along the rows, and dp and dn about three times their 30 fF. Note that vc is only the track under the resistor row here, because P_c sits in hg_cmfb.

The live-node dummies came after the first drawn cut, which gave 133.9, 117.6, 113.5 and 150.8 MHz at typ, ss_cold, ss_hot and ff_cold. Their diffusion and overlap sit on dp and dn, and ss_hot fell to 104.4 MHz. The larger latch input pair then took it to 104.1 MHz. The dummies are needed for the common-mode row on a gain change (design note on the gain-change common mode).

The schematic needed no change of form for LVS. Only its wire-estimate capacitors went, because an ideal capacitor fails lvs.

**Inner switches too far from a tie.** Spreading the switch clusters to 4.2 um for the live-node dummies put the inner blocks' diffusion more than 20 um from the ties at the ends (LU.b, two errors). A 0.5 um tie at the centre mends it.

## Failures met

**First DRC run.** 193 errors of three kinds. The 0.26 x 0.3 um Metal1 pads on the switch gates were under the 0.09 um² minimum area (M1.d), the Metal3 control lines ended too close to their Via2 (M3.c1), and 0.4 um Metal2 via pads on the tracks left 0.09 um notches where a diode's gate and drain vias, or a strap's via and a drain via, came close (M2.b). We now draw pads only where the track or strap does not already enclose the cut, made the gate pads 0.3 x 0.32 um and extended the line ends.

**Gate nets over 60 fF.** The first extraction gave gn5 62.8 fF and gp5 56.7 fF, and outp and outn 63 fF of coupling to each other. The p and n gate tracks were neighbours in every row, and so were the drain tracks, the gp and gn runs alternated in the channel, and the n tracks sat next to the row above. The attempts, each extracted with `signoff extract signoff/hg_core.toml hg_core` and run with `signoff sim signoff/hg_core.toml ac`:

| Change | gp5 / gn5 (fF) | ac at typ / ss_hot (MHz) |
|---|---|---|
| first cut | 56.7 / 62.8 | 115.9 / 97.5 |
| vss shields between the gate tracks and the drain tracks, rows alternate p and n, p runs apart from n runs | 60.0 / 60.2 | 125.7 / 106.7 |
| runs at 1.6 um pitch and 0.2 um wide | 56.6 / 57.3 | not run |
| runs on Metal5 instead (not kept, 0.6 fF less) | 56.0 / 57.0 | not run |
| gate strip moved midway between drains | 54.9 / 55.6 | 134.3 / 113.8 |

The shields took outp-outn coupling from 63 to 22 fF. Moving the gate strip cut the coupling from each gate net to its own drain (Miller-multiplied by about six) and added coupling to the other side's drain, which partly cancels it. A taller row pitch (7.2 um instead of 6.6) took 7 fF off each output and moved the bandwidth by 0.1 MHz, so it was not kept.

**Odd groups off centre in y.** With a plain checkerboard, a band three or five columns wide put more p fingers in rows 1 and 3 than in rows 2 and 4. In XB1 the p and n centroids were 2.2 um apart vertically, as a scratch centroid check on the script's slot table (not kept) showed. Folding the pattern about the middle row put every even group exactly on the centre. The odd groups' spare slots were then chosen in pairs, as described above.

## Things to know

- Magic attributes the whole vbase diffusion (57 um² of area and 680 um of perimeter) to one dummy base switch as its source junction. The node is decoupled by the MIM, so the extra junction capacitance only adds to that, but the figure is not that switch's own.
- The output tracks are long and narrow. Wire resistance is not extracted (parasitics "c"), so the drop along them is not in any figure.
- The script refuses to place two Metal3 straps closer than 0.65 um where they share the array or the run channel, so a clash stops the build rather than shorting two nets.
