# Drawn latch (hg_latch)

The latch is drawn by `layout/hg_latch.py`, a klayout.db script that places IHP's PCells one at a time and wires them with its own straight metal, like the core. `make build/gds/hg_latch.gds` writes the GDS and `make doc/hg_latch_layout.png` its picture. The cell is 36.0 x 43.6 um (1,568 um², the lvs check's `hg_latch.area_um2`).

Everything that carries the decision is mirror-symmetric about the vertical axis through the input pair. The p side (outp, dp, lp) is on the left and the n side on the right, and every device, strip and track of one half is the exact mirror image of its twin in the other. The only places where the two halves differ are the three track crossings on the axis, the clock gate, the NOR latch's cross connections and the output inverter.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | labelled on the top vdd and vss rails |
| outp, outn | in | the amplifier's outputs, labelled on the input tracks over the pair |
| clk, cal | in | clock and calibration enable, labelled on the clock gate's first two gates |
| cmp | out | decision, labelled on the output inverter's drain |

## Floorplan

From the top down the cell holds the vss rail, the clock gate, the vdd rail, the clkb track, the tail, the tail track, a vdd shield, the two input tracks, the input pair, the two drain tracks, the regenerating PMOS, the lp and ln channel, the regenerating NMOS, a second vss rail, the NOR latch and the bottom vdd rail. The reset switches sit in an outer column on each side, outside the n-well.

**Input pair.** The eight 12/0.625 um fingers stand in one row, A B B A | B A A B from left to right, with a dummy finger at each end. Seen from the axis, each side's own fingers take slots 0 and 3 and the other side's fingers slots 1 and 2, so both centroids lie on the axis and every finger has a mirror twin of the other input. Each side's fingers point their drains towards the axis, so A and B each have two fingers of either orientation. The script sums the gate positions of each input and refuses to build if a centroid leaves the axis. Gates are contacted at the top, sources go up to the tail track and drains down to the drain tracks. The dummies have every terminal on vdd and share the n-well tie at each end of the row. Schematic instances XIPA to XIPD and XINA to XIND are the eight fingers one for one.

**Crossings.** Both inputs and both drains reach both halves, and so do lp and ln through the cross-coupled gates. Each of these pairs runs on two tracks that swap rows on the axis. One net jogs across in Metal2 and the other hops over it in Metal3 (the `twist` function). A crossing cannot be its own mirror image, because the net on top would have to map onto the net below. The hop carries two via stacks and more metal than the jog, so the jogging net gets a short Metal2 spur on each side. The spur lengths (0.35 um for the drains and 0.2 um for lp and ln) were set against the extraction and bring dp and dn within 1 aF of each other in their capacitance to the supplies.

**Tail and clock.** The tail device is turned on its side on the axis, so its drain and source strips run across the axis and its gate is contacted at both ends. clkb comes down the axis from the clock gate onto a Metal2 track that spans the cell, feeds the tail's two gate contacts and drops at each end onto a Metal3 run down the outer column to the two reset switches of that side. The clkb track and runs are mirror images, and clkb reaches dp, dn, lp and ln only through the reset switches and equally (table below). A vdd shield runs between the input tracks and the tail track, because the tail swings by most of the supply at every decision.

**Regenerating pairs.** Each of the four slots a side is one cross-coupled inverter finger, XRP over XNP on the left. The drain line runs straight through the channel to the lp track and the gate bar to the ln track. Odd slots are flipped, so drains face drains and gates face gates across the slot boundaries, and each gate is contacted over its own source end, away from the drain. These steps and a 0.76 um gap between the channel tracks took the lp to ln coupling from 5.8 to 3.1 fF (see below).

**Buffers, switches and NOR latch.** The first buffer (XBP1, on lp) and the second (XBP2) take slots 4 and 5 of the same rows, mirrored on the right, so lp and ln see the same buffer load and lpb and lnb the same wiring. The reset switches of dp and lp sit in the outer column with their own substrate tie. The NOR latch's two gates are mirrored under the vss rail, with reset and set dropping straight from the second buffers. The output inverter sits beside the right gate, so q and qb are loaded differently, three stages behind lp and ln. The clock gate sits left of the axis over the vdd rail with its last inverter on the axis.

**Wells and ties.** One n-well holds the pair, the tail, the regenerating PMOS, the buffers' PMOS and the clock gate's PMOS, tied by the vdd rail and by an ntap column at each end of the pair row. The NOR latch's PMOS have their own n-well on the bottom rail, which Metal2 bars at both sides join to the top vdd rail. One ptap rail runs above the clock gate's NMOS and one between the regenerating NMOS and the NOR latch, with vss bars joining them at both sides, and a ptap beside each dp reset switch.

## Results

DRC, LVS, extraction and the locked row come from `signoff run signoff/hg_latch.toml -j 2` on this tree (24 December), which ends SIGNOFF PASS in 3 min 45 s of wall time on the shared 8-core machine (4 min 3 s in an earlier run of the same GDS).

| Check | Result |
|---|---|
| drc (KLayout's deck, one thread) | no errors; density and antenna rules are not run |
| lvs (Magic and netgen) | all 55 devices and the 7 ports match (the dummies drop as shorted, and the clock driver's two PMOS fingers merge) |
| pex | 58 device lines and 120 capacitors in `build/extracted/hg_latch.spice`, 93.1 fF of wiring |
| latch_offset_max (at most 6 mV, 20 samples at typ) | 1.48 mV, sample 16 |

The nominal figures below come from `signoff sim signoff/hg_latch.toml latch --corner typ,ss_cold,ss_hot,ff_cold --samples 0 -j 2` on the extracted latch and the same command with `--schematic` (24 December). A threshold is the middle of its final 7.8 uV cell, so ±3.9 uV is the bench's floor.

| Corner | offset_mv, extracted | hysteresis_mv, extracted | offset_mv, schematic | hysteresis_mv, schematic |
|---|---|---|---|---|
| typ | -0.0039 | 0 | 0.0039 | 0 |
| ss_cold | -0.0039 | 0 | 0 | -0.0078 |
| ss_hot | -0.0039 | 0 | 0 | -0.0078 |
| ff_cold | -0.0039 | 0 | 0.0039 | 0 |

offset_abs_mv is the magnitude of offset_mv, 0.0039 mV or less at every corner on both, against the 0.3 mV that the drawn latch's nominal row will allow.

Mismatch, 20 samples at typ, `signoff sim signoff/hg_latch.toml latch --corner typ --samples 20 -j 2` (24 December):

| Figure | Extracted | Schematic (`--schematic`) |
|---|---|---|
| sigma of offset_mv | 0.719 mV | 0.772 mV |
| largest offset_abs_mv | 1.48 mV (sample 16) | 2.05 mV (sample 8) |
| hysteresis, every sample | within 7.8 uV | within 7.8 uV |

The two columns are not the same 20 parts. The kit draws each instance's mismatch in netlist order, and Magic lists the devices in another order than the schematic, so a seed gives the extracted latch other draws. The section on failures shows how much that alone moves a 20-sample sigma. Over 60 samples (`--samples 60`, whose first 20 are the parts above) the extracted latch gives 0.803 mV sigma, with 2.10 mV as the largest magnitude (sample 43). That puts the cell near 0.8 mV against the 1.0 mV budget. A 20-sample sigma scatters by about 16 % (one standard deviation), so another cut of this cell, with its devices in another order, should still read under 1.0 mV, though not with certainty.

One extracted latch bench run at typ takes 23.5 s of one core (`signoff sim signoff/hg_latch.toml latch --corner typ --samples 0`). The 20-sample run above took 4 min 9 s of wall time with two jobs and the 60-sample run 12 min 15 s.

## Capacitance on the sensitive nets

Summed over the capacitors on each net of `build/extracted/hg_latch.spice`, as written by `signoff extract signoff/hg_latch.toml hg_latch` from the same GDS, with a few lines of Python that the project does not keep. The total includes coupling to other nets. Magic reports the n-well as vdd, so metal over the well shows up as capacitance to vdd rather than to vss.

| Net | Total (fF) | To vss (fF) | Net | Total (fF) | To vss (fF) |
|---|---|---|---|---|---|
| dp | 9.84 | 0.41 | dn | 9.84 | 0.42 |
| lp | 9.69 | 3.74 | ln | 9.70 | 3.74 |
| outp | 10.12 | 0.09 | outn | 10.10 | 0.12 |
| clkb | 9.86 | 4.61 | | | |

| Coupling from clkb to | dp | dn | lp | ln |
|---|---|---|---|---|
| fF | 0.082 | 0.082 | 0.083 | 0.083 |

The larger couplings are the tail to dp and to dn (3.36 fF each), lp to ln (3.11 fF), dp to dn (1.64 fF) and each input to its own drain node (1.10 fF). dp has 2.461 fF to vdd against dn's 2.450 fF and 0.408 fF to vss against 0.419 fF, so their capacitance to the supplies differs by 0.9 aF. outp carries 0.07 fF more to vdd than outn, from the input crossing under the shield, which the low-impedance source takes up. The schematic's estimates were 3 fF on dp and dn, 2 fF on lp and ln, 15 fF on each input and 5 fF on clkb.

## Failures met

**First DRC run.** Contacts and vias on the input pair's gates were off the 5 nm grid, because a 0.625 um gate has its centre on a 2.5 nm step. The Metal3 of the first crossings had pads that left notches under 0.21 um, and Metal2 line ends stopped at their via (M2.c1). Pad centres are now snapped to the grid alike on both sides of the axis, the hop is plain 0.2 um Metal3 and every line runs 0.15 um past its last via. Flipping the odd regenerating slots later put two pSD edges 0.16 um apart (pSD.b), and one pSD now covers the row.

**Nominal offset from the crossings.** The first extraction read 82 uV at typ and 51 to 90 uV over the corners (`signoff sim signoff/hg_latch.toml latch --corner typ,ss_cold,ss_hot,ff_cold --samples 0 -j 2`, 23 December). dn had 0.032 fF more than dp to the supplies, from its Metal3 hop. In a copy of the typ deck run by hand in ngspice, with that difference added to dp as two capacitors, the offset fell to 4 uV, and equalizing the inputs' capacitance instead left it at 82 uV. Swapping which net hops moved the 0.018 fF to vss to the other net, so the crossing was the cause, and no change of the hop's reach removed it. Spurs on the jogging net were tried against the extraction. Two extra via stacks with minimum-area Metal3 overshot by about 0.016 fF, so the spurs are plain Metal2. The tail's coupling to the inputs differed by 0.10 fF at the input crossing as well. Equalizing it by hand moved the offset by only 8 uV, but the vdd shield removed it. With both changes the offset is at the bench's floor at every corner.

**Mismatch over budget.** With 8 um fingers the first extraction gave 1.11 mV sigma over 20 samples against 0.91 mV on the schematic. The causes were separated with the extracted netlist's own device order. Each row is one run of `signoff sim signoff/hg_latch.toml latch --corner typ --samples 20 -j 2`, with `--schematic` where the row says so (23 and 24 December).

| Run (20 samples at typ, same seeds) | Sigma |
|---|---|
| schematic, 8 um fingers | 0.908 mV |
| extracted devices without their capacitors, run as a schematic in a scratch copy | 1.02 mV |
| extracted, lp to ln 5.8 fF | 1.11 mV |
| sample 7 alone: extracted 2.27 mV, 1.95 mV with the lp to ln capacitor deleted from a copy of its deck run by hand in ngspice, 1.99 mV with every capacitor gone (the scratch copy above) | |
| extracted after the channel changes (lp to ln 3.1 fF, devices in a new order) | 1.21 mV |
| schematic, 12 um fingers | 0.772 mV |
| extracted, 12 um fingers | 0.719 mV |

So about 0.1 mV of the first figure was the new draw order and about 0.1 mV the lp to ln coupling, which regeneration sees twice. Magic's device order changes whenever the geometry changes, so a 20-sample sigma of a cell near 1.0 mV moves by a fifth between cuts with no change of matching, as the 1.21 mV shows. The coupling was cut as described above, and the input pair was widened from 8 to 12 um a finger, which the schematic's own seeds put at 15 % less offset. The cost is 0.45 MHz of amplifier bandwidth at ss_hot (`signoff sim signoff/hammock_gain.toml ac --corner ss_hot`, 93.92 against 94.37 MHz with the schematic latch) and 0.5 ns more to decide 1 mV (`signoff sim signoff/datasheet/datasheet.toml latchnoise --corner ss_hot --schematic`, 4.46 against 4.03 ns at ss_hot and 4.41 against 3.90 ns at ss_cold). The same runs give less decision noise, 468 against 505 uV at ss_hot.

## Bench time

The latch bench searches the threshold after a high decision over ±8 mV in 11 halvings. The one after a low decision now starts on the 16 cells of the same grid around the first threshold, in 4 halvings, and falls back to the whole range when that window does not hold it. Each trial is still a preset decision and then the trial decision, with the same 50 ps step ceiling, so the thresholds are the same cells. A threshold that lands outside the window costs 11 transients more. On the drawn latch at typ a run takes 33.2 s with 22 transients and 23.5 s with 15, and both read the same thresholds. Over the 20 mismatch samples both benches put all 40 thresholds in the same cells (they differ by at most 2 nV, the rounding of the window edges), and the 20 samples took 11 min 10 s of one core with 22 transients against 8 min 12 s with 15. The step ceiling was left at 50 ps, because whether a larger one moves any threshold by a cell was not tried.

## Things to know

- The offset figures are only as good as the extraction's symmetry. A change near any of the three crossings or to the clkb runs needs the dp and dn capacitance compared again, and the spur lengths set again if they part by more than about 0.01 fF. 0.03 fF read as 80 uV.
- Magic gives one dummy the whole lump of vdd diffusion (95 um² of source area, the n-well ties' included). Every terminal of a dummy is on vdd, so the lump changes no figure.
