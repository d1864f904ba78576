# Latch

The figures in the first two sections come from scratch benches around the block (a stand-in load, or the whole circuit with `signoff sim`), which the project does not keep. The offset bench in the last section is kept as `bench/latch.spice`, and its figures are from the schematic.

## Hysteresis from the SR latch

The first hg_latch drove the NOR SR latch straight from the regenerating nodes lp and ln. With nominal devices the threshold moved by 0.46 mV towards the opposite decision of the one before, so the input offset depended on the previous result by 0.92 mV in all. The NOR gates' input devices see different drain voltages in the two stored states, and their gate charge lands on lp and ln while those are still small and regenerating.

Two inverters per side now sit between lp, ln and the NOR latch. The first inverter's output is high in every reset whatever the stored state, so lp and ln see the same load every time. The bisection testbench (threshold found after a high and after a low decision) now gives 2 µV of difference, its own resolution.

## Offset four times the budget

The first sizing (a 16 µm tail, one multi-finger device for each matched transistor, regenerating pairs of 1 to 2 µm² at L = 0.5 µm) gave 4.0 mV sigma over 20 mismatch samples, against 1.0 mV for the whole latch. Two causes were found by turning the kit's mismatch off one group at a time (its `mm_ok` instance parameter) and by putting a 1 mV source in series with one gate of each pair.

The wide tail let the pair run at about 0.3 V of overdrive at typical, so its gm/I and the gain ahead of regeneration were low. A 1 mV step on an NMOS regenerating gate moved the threshold by 0.5 mV. A 1.5 µm tail starves the pair, and the same step now moves it by 0.1 mV at typical. The cost is speed, and a 1 mV decision takes 4.3 ns at ss_hot.

The kit draws its length and width mismatch (2 nm and 4 nm) once per instance, whatever the width or the number of fingers. On a 0.5 µm long device that alone is 0.4% of β, which dominated the regenerating pairs. Every matched device is now four instances, one per layout finger, so the draws average as they do along a real finger. The same applies to any matched multi-finger device in the other blocks.

With both changes the cell gives 0.87 mV sigma over 20 samples and 0.97 mV over 40 at typical. The input pair alone accounts for about 0.8 mV, so there is little margin left.

## Offset bench

The latch bench drives hg_latch alone from what it sees in the amplifier: each input is fed through the two load segments (1 kohm rppd units in parallel, as RL) from a common mode of 0.45 V, with 0.5 pF of column ADC on each side. The clock and cal come through kit buffers at 50 MHz, and cmp drives a kit flop clocked on the falling edge, as the controller samples it. Each trial is one decision on a preset input of 20 mV of one sign, which sets the SR latch's state, and then a decision on the trial input. The bisection halves a 16 mV range 11 times (8 uV), once after a high and once after a low decision. It prints both thresholds, their mean as `offset_mv` and their difference as `hysteresis_mv`. One sample costs 22 transients of 32 ns, about 31 s of one core.

The own row latch_offset holds the sigma of `offset_mv` over 20 samples at typical to the plan's 1.0 mV for the whole latch. With the cell as first kept it was missed (`signoff sim signoff/hammock_gain.toml latch --corner typ --samples 20`, schematic):

| Figure | Value |
|---|---|
| offset sigma, 20 samples | 1.15 mV |
| largest offset | -3.11 mV (sample 8) |
| offset sigma without sample 8 | 0.94 mV |
| hysteresis, every sample | within 16 uV (two bisection steps) |
| nominal threshold | 4 uV |

The same 20 samples with the source segments shrunk to a few ohms (a scratch copy of the bench, not kept) give 1.12 mV, so kickback through the real source adds little and the spread is the cell's own. The 0.87 mV and 0.97 mV of the scratch bench came from other draws. Twenty samples only pin a sigma to about 16 %, so this run does not show that the cell is above budget, but it does not show that it is within it either. The input pair was the first lever, because it accounts for about 0.8 mV. The next section resizes the cell.

## Offset brought within budget

Each attempt below is one run of `signoff sim signoff/hammock_gain.toml latch --corner typ --samples 20` on the schematic, the same 20 seeds every time.

| Attempt | Offset sigma |
|---|---|
| as built: tail 1.5 um, input pair 4 x 6/0.625 um a side | 1.15 mV |
| regenerating NMOS 2/2 um instead of 1/1 um | 1.33 mV |
| regenerating PMOS 2/1 um instead of 1/0.5 um | 2.29 mV |
| tail 1 um | 1.04 mV |
| tail 1 um, input pair 4 x 7/0.625 um | 0.97 mV |
| tail 1 um, input pair 4 x 8/0.625 um | 0.91 mV |

Larger regenerating devices made it worse. Their own matching improves, but their capacitance on the pair's drains cuts the gain that the input pair builds up before regeneration, so more of every other mismatch reaches the input. The narrower tail does the opposite. We kept the last row. The input pair's extra 0.06 pF a side costs 0.3 MHz of bandwidth at ss_hot (ac bench, 105.3 MHz), and the cal bench at ss_cold still ends at code 31 with 0.49 mV and done after 355 ns. The worst sample sits at -2.46 mV.

