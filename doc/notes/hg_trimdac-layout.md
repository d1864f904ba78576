# Drawn trim DACs (hg_trimdac)

Both trim DACs are drawn by `layout/hg_trimdac.py`, a klayout.db script that places IHP's PCells one at a time and wires them with its own straight metal, like the core. `make build/gds/hg_trimdac.gds` writes the GDS and `make doc/hg_trimdac_layout.png` the picture. The cell is 94.3 x 49.3 um (4,652.8 um², the lvs check's `hg_trimdac.area_um2`).

## Floorplan

A substrate tie runs across the middle of the cell and carries vss. The output DAC's array lies below it and the input DAC's above, each with its sources towards the rail and its drains away from it. Beyond each array come its collector tracks, then the switch row with its output buses, and at the outer edge the bit inverters with their n-well. The script draws one half and mirrors it for the other, so both DACs have the same structure.

| Array | Unit | Rows x columns | Column pitch | Dummies |
|---|---|---|---|---|
| output DAC | 1.25/4 um, half cell 0.625/4 um | 4 x 16 | 5.0 um | one 6.35/4 um device at each end |
| input DAC | 0.3/8 um, half cell 0.15/8 um | 8 x 8 | 9.0 um | one 5.55/8 um device at each end |

**Matching.** Every unit is its own PCell, all in one orientation, stacked in columns whose poly is one strip from the nbias bar through every row. A full column holds units of one bit only, so its centroid is on the array's middle row. The columns mirror about the array's centre, and the MSB's columns are spread over the whole row. From the left, the output array reads 5 4 5 3 5 4 5 M M 5 4 5 3 5 4 5 and the input array 5 4 5 M M 5 4 5, where M is one of the two middle columns. The middle columns hold the small bits, and every slot there has its image through the array's centre:

| Middle columns, rows from the rail out | Left column | Right column |
|---|---|---|
| output DAC | d2 d0 d2 d1 | d1 d2 dh d2 |
| input DAC | e3 e2 e3 e0 e3 e2 e3 e1 | e1 e3 e2 e3 eh e3 e2 e3 |

Every bit of two units or more therefore has its centroid exactly on the array's centre in both directions. The LSB and the half cell are the two slots next to the centre, on opposite sides (half a column and half a row off, 2.5 and 0.85 um in the output array, 4.5 and 0.38 um in the input array). The script refuses to build if a bit has the wrong count or an off-centre centroid.

**Dummies.** Each end of an array has one dummy device as tall as the column, with all four terminals on vss, so the outer columns see the same poly and active edge as the inner ones. One device a side was taken instead of one a slot, because the extraction simulates every device. The rail side and the far side get no dummy row. Every full column has exactly one unit in each end row, so an edge error there scales every large bit alike (a gain error of the DAC, which the search absorbs) and no step. In the middle columns the output DAC's bit 2 and the input DAC's bit 3 keep the same share of end-row units as a full column, and only the bits below them differ.

**Wiring.** A full column's drains join on its own Metal1 strip, which runs out to the bit's collector track on Metal3. In the middle columns each unit's drain goes by a short Metal1 stub to a Metal2 lane of its bit, and the lanes sit beside the drains. Each switch pair is one two-finger PCell that shares the cell's node in the middle, with its outer diffusions on the output buses (outp and outn, or dn and dp) and the cell's node climbing to Metal4 and dropping onto its track. The Metal4 drops cross the other tracks and the array's own verticals without meeting them. The seven switch pairs of each DAC sit at a 2.8 um pitch next to the array's centre, so the dp and dn buses are about 18 um long. The script refuses two drops onto one track closer than 0.65 um. The gate of each unit column is contacted once on the poly bar, and both bars' Metal2 lines meet at the left end, where nbias is labelled.

**Steering and ties.** Each switch's gates come out beyond the switch. The bit inverter sits under its switch, its input joined in poly with a contact head between N and P, and its output runs back to the second gate on Metal2. The bit line goes on to the cell's edge, where it is labelled. A substrate tie runs across each switch row and one n-well tie along each inverter well. The three substrate rails meet on Metal1 bars at both ends, and both n-well ties meet on a Metal2 line at the right end.

| Ports | Labelled on |
|---|---|
| vss | Metal1, middle rail |
| vdd | Metal1, input DAC's n-well tie |
| nbias | Metal2, left end |
| outp, outn | Metal2 buses under the output switches |
| dp, dn | Metal2 buses over the input switches |
| t0 to t5, ocal | Metal2 bit lines, bottom edge |
| i0 to i5, done | Metal2 bit lines, top edge |

The schematic was split to match: every unit of both DACs is its own instance (w=1.25u l=4u or w=0.3u l=8u, ng=1), because the kit draws its length and width mismatch once per instance. The wire estimates went, and no size changed.

## Results

DRC, LVS and the row come from `signoff run signoff/hg_trimdac.toml -j 2` on this tree (23 December, 23:45 to 23:46 UTC), which ended SIGNOFF PASS in 72 s of wall time on this 8-core machine, shared with other work (56 s in an earlier run on the same GDS). Its longest single bench run was one mismatch sample of the trim bench, about 10 s of one core by the run folder's file times.

| Check | Result |
|---|---|
| drc (KLayout's deck, one thread) | no errors; density and antenna rules are not run |
| lvs (Magic and netgen) | 184 devices and 21 ports match |
| pex | 252.0 fF of wiring, capacitance only |

The extraction holds 188 devices: 128 units, the 56 devices of the 14 steering cells and the 4 dummies. The schematic had 78 devices (11 cell instances a DAC and 56 in the steering cells) before the units were split.

In lvs, signoff reads hg_trimdac_steer from the cell's own schematic file, flattens each instance into the top cell with its wsw applied, and then merges parallel devices before netgen matches the two netlists (`netgen.schematic.spice` in the extract run's folder shows the flattened devices). A scratch copy of the schematic without the subcircuit failed with "the schematic of hg_trimdac has no .subckt hg_trimdac_steer", and one with wsw=3u on XS5 failed with "XS5/XSP is sg13_lv_nmos W=3 L=0.13 in the schematic and W=4 L=0.13 in the layout" (`signoff extract` on a scratch configuration, not kept).

| Figure, typ | Extracted hg_trimdac | Schematic hg_trimdac |
|---|---|---|
| trimdac_span: untrimmed offset over the output DAC's half range, sigma of 30 samples (at most 0.25) | 0.149 | 0.141 |
| untrimmed offset, sigma of 30 samples | 6.59 mV | 6.31 mV |
| output DAC's half range, nominal | 44.54 mV | 44.54 mV |
| offset at trim code 0, 32 and 63, nominal | 44.03, -1.23, -45.04 mV | 44.03, -1.23, -45.04 mV |

The extracted row is from the sign-off run above (0.1486) and again from `signoff sim signoff/hg_trimdac.toml trim --corner typ -j 2` (23:40 UTC, 0.1486). The schematic's is from `signoff sim signoff/hg_trimdac.toml trim --corner typ --schematic -j 2` (23:25 UTC). The nominal figures are from the same commands with `--samples 0`, and they agree to every printed digit because the extraction adds only capacitance. So the DAC spans 89.08 mV in steps of 1.414 mV at typical. In this configuration hg_core and the other blocks are schematics, so these figures differ from the whole amplifier's configuration, where the core is extracted. The trim bench does not move the input DAC, so it prints no input step.

The capacitances below were summed over the capacitors on each net of `build/extracted/hg_trimdac.spice`, as written by `signoff extract signoff/hg_trimdac.toml hg_trimdac` from the same GDS, with a few lines of Python that the project does not keep. The total includes coupling to other nets, and the device junctions are not in it (they are in the devices' ad and as).

| Net | Total (fF) | To vss (fF) |
|---|---|---|
| outp | 5.3 | 1.3 |
| outn | 6.3 | 1.5 |
| dp | 5.4 | 1.3 |
| dn | 4.4 | 1.0 |
| nbias | 125.7 | 112.1 |

The wiring of dp and dn alone is well under the 10 fF that the schematic estimated. Each cell's node reaches its diode node through a switch that is on, though, so the input DAC's collector tracks load dp or dn as well, as the code divides them. They carry 3.4 (eh) to 11.8 fF (e5) each, and the output DAC's tracks 3.4 (dh) to 19.0 fF (d5). Most of nbias is its two poly bars and the poly between the rows over the field. That adds to a bias node which the DACs' own 470 um² of gate already load.

**Bandwidth.** A scratch copy of `signoff/hammock_gain.toml` with hg_trimdac given its GDS and parasitics "c" beside hg_core's (build/scratch_trimdac.toml, not kept) ran with no complaint. `signoff sim build/scratch_trimdac.toml ac --corner ss_hot` gives 93.6 MHz with both blocks extracted. Against it, `signoff sim signoff/hammock_gain.toml ac --corner ss_hot` gives 94.2 MHz with the former schematic (wire estimates and multi-finger bits) and 94.9 MHz with the split schematic, which has no wire estimates. The drawn DACs therefore cost 0.6 MHz against the estimate.

## Failures met

**First DRC run.** 32 errors of two kinds. The Metal2 lines from the switch gates began 0.035 um past their via cut (M2.c1, 28 errors), so they now begin at the pad's edge. One output switch dropped onto track d1 0.5 um from the d1 lane's pad, which left a 0.1 um notch, and 0.2 um from the d0 lane's pad on the next track (M3.b, 4 errors). The tracks went from 0.6 to 0.7 um pitch, the switch order changed, and the script now refuses such a drop.

**Long stubs in the middle columns.** In the first cut the lanes sat next to the sources, so a drain reached its lane by a Metal1 stub of up to 7 um over the gate. The first extraction gave e3 16.2 fF, 5.9 fF of it to e2 and 4.5 fF to nbias, and the scratch ac check gave 93.5 MHz at ss_hot. With the lanes beside the drains, e3 fell to 7.9 fF and the check gave 93.6 MHz. The input switches had to be reordered, because the first order put e1's drop 0.5 um from its new lane.

## Things to know

- A layout script that stops on one of its checks leaves the previous GDS in build/gds, and a signoff run then judges that one. Look for the script's size line before reading a DRC or LVS result.
- The dummies stay in the simulated netlist (netgen drops them as shorted), so each costs a device evaluation in every whole-circuit run.
- The output tracks and bit lines are short, but wire resistance is not extracted (parasitics "c"), so no drop along them is in any figure.
