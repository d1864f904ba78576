# Drawn core (hg_core)

The core is drawn by `layout/hg_core.py`, a klayout.db script that places IHP's PCells one at a time and wires them with its own straight metal. `make layout` writes `build/gds/hg_core.gds`, and `make layout-png` draws `doc/hg_core_layout.png` from it. The cell is 162.0 x 135.5 um (21,963 um², the lvs check's `hg_core.area_um2`).

## Floorplan

From the bottom up, the core holds a substrate rail, the resistor row with the V_base tail copy on its left and the MIM on its right, the mirror array, a channel of Metal4 runs, and the select switches with their control lines on top.

**Mirror array.** Every NMOS finger is the same 0.56/0.6 um PCell, 1.5 um apart. There are six rows of 106 fingers: four data rows between a dummy row at the top and one at the bottom, and a dummy finger at each end of every row. Each group takes a band of columns on both sides of the centre, from the centre outwards:

| Group | Fingers | Columns a half-row | Dummies in the band |
|---|---|---|---|
| V_base replica stack (XRD1 on XRD2) and CMFB sense replica stack (XCR on XCR2) | 20 and 20, 16 and 16 | 9 | 0 |
| diode (XDP, XDN) | 19 a side | 5 | 2 |
| unit (XUP, XUN) | 46 a side | 12 | 4 |
| gain blocks XB1 to XB5 | 12, 15, 19, 24, 30 a side | 3, 4, 5, 6, 8 | 0, 2, 2, 0, 4 |

Inside a band p and n fingers alternate along the row and mirror about the centre column (ABBA). The rows mirror about the middle of the array as well, so the p and n centroids of every group with an even count sit exactly on the array's centre in both directions. A group with an odd count (the diode, XB2 and XB3) has one spare slot a side. The script drops them on opposite sides of the centre, so in XB2 p sits 3.05 um right of the centre and n 2.95 um left (0.83 and 0.75 um for the diode, 2.72 and 2.64 um for XB3). A linear gradient then moves the two sides' gains in opposite directions, and their average, which is the differential gain, sees a centroid within 0.05 um of the centre. Every dummy has all four terminals on vss, and netgen drops them as shorted.

The replica band sits at the centre, beside the live diodes, so V_base tracks their V_GS. Its 72 fingers fill the band's 72 slots. Seen in the folded frame (one half-row pair, mirrored about the centre and about the middle row), the V_base stack takes the even columns and the sense stack the odd ones, and upper and lower devices alternate within each. The outer rows read A C B D A C B D A from the centre outwards, and the inner rows B D A C B D A C B, where A is XRD1, B XRD2, C XCR and D XCR2. Every slot has three mirror images, so each of the four devices sits exactly on the array's centre. The script checks the finger count of each device and refuses to build if the pattern and the counts part.

Each data row carries six Metal2 tracks over its fingers: the p gate, a vss shield, the n gate, the p drain, a second shield and the n drain. Alternate rows swap the p and n tracks, so both sides see the same neighbours. Gate tracks are cut at each band's edge, so the diode's tracks carry dp and dn, the unit's gpu and gnu, and a gain block's only its own gate net. Over the replica band the four tracks run across the centre and carry vbase, vrep, vbm and vcm. An upper finger of a stack (XRD1, XCR) takes its source up to the vbm or vcm track instead of down to the rail, and its gate strip moves right to clear the source strip. XRD1 joins gate and drain at the finger. A finger's gate strip rises midway between its own drain and its neighbour's, which keeps the Miller-multiplied coupling to its own drain low. Metal3 straps join the rows. The unit's and each gain block's gate bus is fed by one strap a side at the centre of its band, and the two sides meet on a Metal4 run in the channel above the array. The runs are 1.6 um apart, and the p runs (gp5 to gp1, gpu, dp) are kept 4.6 um from the n runs (dn, gnu, gn1 to gn5), because a p run next to an n run adds its coupling twice to each gate net in differential operation. gpu and gnu run next to dp and dn, which carry nearly the same signal. A run spans both straps of its net, so its length is set by the band's place in the array, not by its switch. vbm and vcm only join their own rows.

**Switches.** The select switches sit over the middle of the channel, with the p side mirrored left of the centre and the n side right. Each cluster side is one two-finger PCell (live switch and base switch sharing the gate-net diffusion in the middle) and two half-size dummy switches beside it, the V_base dummy (XSD) and the live-node dummy (XSE), at a pitch of 4.2 um. The unit's cluster (23 um switches, 11.5 um dummies) is innermost, then blocks 1 to 5. Its switches stand 8 um taller than block 5's, which sets the height of the switch row. XSE's gate joins its cluster's base control line. The gate net leaves the shared diffusion through a short Metal3 stub down to its run. Metal2 buses under the switches carry dp (left), dn (right) and vbase. The 18 control nets (liveu, baseu, basebu, live1..5, base1..5, baseb1..5) run on Metal3 over the switches and are labelled there. Substrate ties on both sides of the switches, and a narrow one at the centre between the two unit clusters, are joined to the array's top rail.

**Resistors.** The 21 unit rppd segments (2 x 7.45 um) and a dummy segment at each end stand in one row under the array. Rd is in the middle, with RLP1, RLN1 and RLN2, RLP2 around it, so RL and Rd share a centroid. The replica resistor's nine series segments sit on both sides next to the loads, and its seven parallel segments at the outer ends. Neighbouring segments of the series string are joined head to head in Metal1. Metal2 tracks over the row carry outn, outp and rr9, and tracks under it carry vc, rr4, vrep and vbase.

**Tail copy, sinks and MIM.** XRT (45.3/1 um, 10 fingers) has its gates joined by a poly bar, its drains on a Metal2 bar that continues as the vbase track, and an n-well tie to vdd inside the same well. The two nbias sinks sit next to it, XCT (2.8/4 um, drain to the vrep track) over XIR (5/8 um, drain to the vbase track). They share their vss strip, and their gate contacts face each other across a 1.2 um gap and meet on one Metal1 bar, which carries the nbias label. Each width is one constant in the script. The 20 x 20 um MIM XCB sits off the array on the right. Its top plate reaches vbase through a TopVia1 onto an island of Metal5 and a via stack down to the vbase track, and its bottom plate goes to the substrate rail.

## Results

DRC, LVS, the bandwidth row and the fault come from `signoff run signoff/hg_core.toml -j 2` on this tree, which ends SIGNOFF PASS in 37 s of wall time on this 8-core machine.

| Check | Result |
|---|---|
| drc (KLayout's deck, one thread) | no errors; density and antenna rules are not run |
| lvs (Magic and netgen) | every device and the 30 ports match |
| faults | the sense replica fault fails lvs (vrep lacks one drain) |

| Corner | core_bandwidth, extracted core (limit 80 MHz) |
|---|---|
| typ | 110.5 MHz |
| ss_cold | 103.4 MHz |
| ss_hot | 94.2 MHz |
| ff_cold | 124.7 MHz |

The whole amplifier's ac bench, `signoff sim signoff/hammock_gain.toml ac --corner CORNER` with the core extracted, gives the same four figures, because it is the same deck. On the schematic, `signoff sim signoff/hg_core.toml ac --corner ss_hot --schematic` gives 122.2 MHz.

The capacitances below were summed over the capacitors on each net of `build/extracted/hg_core.spice`, as written by `signoff extract signoff/hg_core.toml hg_core` from the same GDS, with a few lines of Python that the project does not keep. The total includes coupling to other nets, and the last column is the part to vss. The schematic margin was set with 60 fF on each gate net. The largest block gate net is gn5 at 57.4 fF, and the unit's gnu is 73.7 fF, which is 1.6 fF a finger against 1.9 fF for gn5. Of gpu's 73.3 fF, 14.8 fF couple to outn and 8.8 fF to outp, where the gate tracks sit next to the drain tracks in the unit band.

| Net | Total (fF) | To vss (fF) | Net | Total (fF) | To vss (fF) |
|---|---|---|---|---|---|
| gp1 | 30.6 | 11.9 | gn1 | 30.9 | 12.0 |
| gp2 | 35.5 | 13.6 | gn2 | 35.8 | 14.1 |
| gp3 | 41.5 | 16.3 | gn3 | 41.7 | 17.1 |
| gp4 | 48.5 | 19.2 | gn4 | 49.3 | 21.2 |
| gp5 | 56.6 | 28.5 | gn5 | 57.4 | 30.0 |
| gpu | 73.3 | 32.7 | gnu | 73.7 | 32.9 |
| dp | 53.6 | 27.0 | dn | 53.9 | 27.1 |
| outp | 212.9 | 114.1 | outn | 209.9 | 112.2 |
| vbase | 132.3 | 53.5 | vc | 3.8 | 2.0 |
| vrep | 48.7 | 20.1 | vbm, vcm | 53.7, 49.8 | 25.0, 21.9 |

The outputs carry about five times the 40 fF that the schematic estimated, mostly the drain tracks along the rows. Note that vc is only the track under the resistor row here, because P_c sits in hg_cmfb.

**Switched unit and stacked replicas.** Before the unit got its own switch, the unit's gate tracks were dp and dn, and the replica band was 3 columns wide. On that circuit `signoff sim signoff/hg_core.toml ac --corner ss_hot` gives 104.1 MHz on its extraction and 140.3 MHz with `--schematic`, and its sign-off run gave 123.1, 110.8 and 139.6 MHz at typ, ss_cold and ff_cold, with dp at 98.3 fF and gp5 at 54.9 fF. The unit's tracks now carry gpu and gnu, so dp and dn fell to about 54 fF. The replica band grew to 9 columns, which pushed every other band 9 um outwards on each side and made every gate run 18 um longer. gp5 rose by 1.7 fF from that alone. The extracted core now keeps 77% of its schematic's bandwidth at ss_hot, against 74% before.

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

- Magic attributes a lump of diffusion to one dummy switch whose source and drain are the same node, while every other switch on that node keeps its own. On vbase one XSD gets 100 um² of area and 1146 um of perimeter, and on dp and dn one XSE each gets 48.4 um² and 521 um. The only drawn diffusion on dp that no other device carries is the second side of each XSE, about 12.4 um² (0.34 um times each width), so the lump counts about 36 um² too much. vbase is decoupled by the MIM, but dp and dn are signal nodes. With those two lumps set to zero in a copy of the ss_hot deck of `signoff sim signoff/hammock_gain.toml ac`, run by hand in ngspice, the bandwidth reads 97.7 MHz instead of 94.2, so the extracted figures are on the safe side by about 3.5 MHz. The circuit before the unit switch had the same lumps (61.7 um² on dp).
- The output tracks are long and narrow. Wire resistance is not extracted (parasitics "c"), so the drop along them is not in any figure.
- The script refuses to place two Metal3 straps closer than 0.65 um where they share the array or the run channel, so a clash stops the build rather than shorting two nets.
