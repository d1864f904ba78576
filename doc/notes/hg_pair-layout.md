# Drawn input pair (hg_pair)

The input pair is drawn by `layout/hg_pair.py`, a klayout.db script that places IHP's PCells one at a time and wires them with its own straight metal, in the same way as the core. `make build/gds/hg_pair.gds` writes the GDS and `make doc/hg_pair_layout.png` draws its picture. The cell is 85.4 x 22.7 um (1,938 um², the lvs check's `hg_pair.area_um2`).

## Floorplan

From left to right the block holds the cal inverter, the calibration switches, the input pair in four n-wells and the tails in one n-well. A channel along the block's horizontal axis carries the Metal4 runs, with the p side's runs above the axis and the n side's below. Every row in the lower half is the upper row mirrored about the axis with p and n exchanged, so each p net has an n twin of the same shape.

**Input pair.** Each side of the pair is split into two halves of 100/0.3 um (XMP1, XMP2 and XMN1, XMN2), and each half has its own n-well, because its body is its source. The halves are cross-coupled: XMP1 sits top left, XMN1 top right, XMN2 bottom left and XMP2 bottom right, so both sides' centroids fall on the centre of the four wells. A half is one 22-finger PCell with 5 um fingers. The 20 inner fingers are the device, and the two end fingers share its diffusion as dummies, with gate, source and drain on the well's own source. An n-well tie runs along the outer edge of each well and the source strips run down to it in Metal1, so the tie carries both the sources and the body. The gate bar (poly, contacted on every finger) is on the inner edge, facing the channel, and the drains meet on a Metal2 bar across the fingers. The wells are 2 um apart.

**Runs and straps.** Metal3 straps join each device to its runs: one from the gate bar, two from the drain bar and two from the tie. The runs sit 0.8 um (gp, gn), 2.0 um (sp, sn) and 3.2 um (dp, dn) from the axis, so each source run lies between its gate run and its drain run and gp never runs next to dp. The straps of the right-hand column cross the axis to reach the other side's runs, and a strap mirrored onto the lower row would land on the same x. The lower row's straps are therefore 0.75 um to the right of the upper row's. This makes the twins differ only by that shift along runs and bars of uniform section.

**Tails.** XTP and XTN are split the same way, into halves of 45/1 um with 10 fingers, and the four halves form the same cross-coupled quad in one n-well at vdd. Each half is a 12-finger PCell with a dummy finger at each end, gated to vdd. The tie rails on the well's outer edges carry the sources and are joined by Metal1 bars at both ends of the well. The gates go down to the pbias run on the axis, and the drains go to the sp and sn runs, which continue from the pair.

**Switches and inverter.** XSP (20/0.13 um, 4 fingers) has inp on its three outer strips and gp on the inner two, and XCP sits to its left, sharing the gp bar. XSN and XCN are the mirror image below the axis. The gates face outwards, so the gate lines stay clear of the gp and gn straps. calb leaves the series switches' gate bars in Metal1 and drops to the inverter on a Metal2 column, and cal reaches the shorting switches and the inverter on a Metal3 column. vicm crosses the axis in Metal3 between the two shorting switches. The inverter sits on the axis at the left end, with XIP in a small n-well and its tie. Substrate tie rails along the switches' outer edges, and the inverter's own tie, are joined by a Metal1 column at the left end. vdd runs along the axis in Metal1 from XIP to the tails' well.

| Port | Metal | Where |
|---|---|---|
| vdd | Metal1 | axis line between the inverter and the tails |
| vss | Metal1 | column at the left end |
| inp, inn | Metal2 | input bar of XSP, XSN |
| vicm, cal | Metal3 | columns across the axis at the switches |
| pbias, sp, sn, dp, dn | Metal4 | their runs |

The schematic follows the drawing: the pair and tails are split into the halves above (XMP1, XMP2, XMN1, XMN2, XTP1, XTP2, XTN1, XTN2), because the kit draws its width and length mismatch once per instance. The sizes are unchanged. The wire-estimate capacitors left the schematic.

## Results

DRC, LVS, the noise row and the fault come from `signoff run signoff/hg_pair.toml -j 2` on this tree (23 December), which ends SIGNOFF PASS in 22 to 25 s of wall time on this 8-core machine (two runs). Its longest single noise run took 8 to 9 s (ss_cold in one run, ff_cold in the other).

| Check | Result |
|---|---|
| drc (KLayout's deck, one thread) | no errors; density and antenna rules are not run |
| lvs (Magic and netgen) | every device and the 11 ports match; 148 devices in the extraction, dummies included |
| faults | the uncrossed-drain fault fails lvs (dp and dn each gain a drain from the wrong side) |

The noise row is the whole amplifier's noise bench with hg_pair extracted and every other block as its schematic (`bench/pair_noise.spice`). The schematic column is `signoff sim signoff/hg_pair.toml noise --corner typ,ss_cold,ss_hot,ff_cold -j 2 --schematic` on the same day.

| Corner | pair_noise, extracted pair (limit 15 nV/rtHz) | schematic |
|---|---|---|
| typ | 9.70 | 9.70 |
| ss_cold | 9.79 | 9.79 |
| ss_hot | 11.41 | 11.41 |
| ff_cold | 8.38 | 8.38 |

The pair's wiring does not move the noise at 10 MHz. The whole amplifier's own noise bench, `signoff sim signoff/hammock_gain.toml noise` with the core extracted and the pair as its schematic, reads 9.70, 9.79, 11.41 and 8.38 nV/rtHz at the four corners both before and after its body moved to `bench/common/noise.spice`.

The capacitances below were summed over the capacitors on each net of `build/extracted/hg_pair.spice`, as written by `signoff extract signoff/hg_pair.toml hg_pair` from the same GDS, with a few lines of Python that the project does not keep. The total includes coupling to other nets, and the last column is the part to vss.

| Net | Total (fF) | To vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| gp | 26.3 | 3.8 | sp 12.8, dp 4.4, inp 2.5 |
| gn | 26.2 | 3.8 | sn 12.8, dn 4.4, inn 2.5 |
| sp | 45.5 | 0.7 | dp 17.8, gp 12.8, vdd 5.6, pbias 5.3 |
| sn | 45.3 | 0.7 | dn 17.7, gn 12.8, vdd 5.6, pbias 5.3 |
| dp | 25.8 | 1.4 | sp 17.8, gp 4.4, dn 1.5 |
| dn | 25.6 | 1.4 | sn 17.7, gn 4.4, dp 1.5 |

Most of dp's load is its coupling to sp, where the drain and source strips alternate along each finger row. The twins agree within 0.2 fF.

**Whole amplifier with the pair drawn.** A copy of `signoff/hammock_gain.toml` with a layout key for hg_pair (`parasitics = "c"`), so that both the core and the pair are extracted, gives 93.5 MHz with `signoff sim ... ac --corner ss_hot` and 11.41 nV/rtHz with `... noise --corner ss_hot`. With only the core extracted, `signoff sim signoff/hammock_gain.toml ac --corner ss_hot` on this tree gives 94.2 MHz, and its noise bench 11.41 nV/rtHz.

## Failures met

**First DRC run.** Two kinds of error. The outer gate contacts of each series switch sat 0.015 um beyond the ends of its poly bar (Cnt.g, four errors), so the bar was lengthened. Straps placed at fractions of a device's width fell off the 5 nm grid (off-grid errors on Metal1 to Metal4 and Via1 to Via3), so strap and label positions are now snapped to the grid.

## Things to know

- The pair's n-wells sit on sp and sn, and their junction to the substrate is not in the extraction (Magic gives no well diode). Each side carries two wells of 113 um² and 46 um of edge, which the kit's n-well diode (ddnwpsub, typical corner) puts at 35 fF each at zero bias and 27 fF at the 0.71 V that sp sits at (ss_hot operating point of the same run). With those diodes added by hand to a copy of the ss_hot deck of the two-block ac run above, run in ngspice, the bandwidth reads 93.47 MHz instead of 93.54.
- Magic puts a lump of diffusion on one dummy whose source and drain are the same node, as in the core: 43.2 um² and 476 um on an sp dummy, the same on sn, and 92.1 um² on a vdd dummy of the tails. Every terminal of those dummies is on the one net, so the lump adds no capacitance between nets.
- The model bench looks up the pair and tail as one instance each (drain dp and gate gp, drain sp and gate pbias). With the halves, `signoff sim signoff/hammock_gain.toml model --corner typ` stops with "hgmodel: 2 sg13_lv_pmos instances with drain dp and gate gp, expected 1", so its rows are not measured until that look-up takes the halves. The noise bench's split by device group finds the pair and tails by the instance names xmp, xmn, xtp and xtn, so it now counts the halves in "other" (at ss_hot the old schematic gave 5.7 nV/rtHz from the pair and 4.2 from the tails). The total is unchanged.
- The whole amplifier's mismatch rows now draw one sample per half, so their figures will move. They were not rerun here.
