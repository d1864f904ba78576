# Latch

The figures in the first two sections come from scratch benches around the block (a stand-in load, or the whole circuit with `signoff sim`), which the project does not keep. The offset bench in the later sections is kept as `bench/latch.spice`, and its figures are from the schematic unless they say otherwise.

## Hysteresis from the SR latch

The first hg_latch drove the NOR SR latch straight from the regenerating nodes lp and ln. With nominal devices the threshold moved by 0.46 mV towards the opposite decision of the one before, so the input offset depended on the previous result by 0.92 mV in all. The NOR gates' input devices see different drain voltages in the two stored states, and their gate charge lands on lp and ln while those are still small and regenerating.

Two inverters per side now sit between lp, ln and the NOR latch. The first inverter's output is high in every reset whatever the stored state, so lp and ln see the same load every time. The bisection testbench (threshold found after a high and after a low decision) now gives 2 µV of difference, its own resolution.

## Offset four times the budget

The first sizing (a 16 µm tail, one multi-finger device for each matched transistor, regenerating pairs of 1 to 2 µm² at L = 0.5 µm) gave 4.0 mV sigma over 20 mismatch samples, against 1.0 mV for the whole latch. Two causes were found by turning the kit's mismatch off one group at a time (its `mm_ok` instance parameter) and by putting a 1 mV source in series with one gate of each pair.

The wide tail let the pair run at about 0.3 V of overdrive at typical, so its gm/I and the gain ahead of regeneration were low. A 1 mV step on an NMOS regenerating gate moved the threshold by 0.5 mV. A 1.5 µm tail starves the pair, and the same step now moves it by 0.1 mV at typical. The cost is speed, and a 1 mV decision takes 4.3 ns at ss_hot.

The kit draws its length and width mismatch (2 nm and 4 nm) once per instance, whatever the width or the number of fingers. On a 0.5 µm long device that alone is 0.4% of β, which dominated the regenerating pairs. Every matched device is now four instances, one per layout finger, so the draws average as they do along a real finger. The same applies to any matched multi-finger device in the other blocks.

With both changes the cell gives 0.87 mV sigma over 20 samples and 0.97 mV over 40 at typical. The input pair alone accounts for about 0.8 mV, so there is little margin left.

## Offset bench

The latch bench drives hg_latch alone from what it sees in the amplifier: each input is fed through the two load segments (1 kohm rppd units in parallel, as RL) from a common mode of 0.45 V, with 0.5 pF of column ADC on each side. The clock and cal come through kit buffers at 50 MHz, and cmp drives a kit flop clocked on the falling edge, as the controller samples it. Each trial is one decision on a preset input of 20 mV of one sign, which sets the SR latch's state, and then a decision on the trial input. The threshold after a high decision is found by halving ±8 mV 11 times (7.8 uV). The threshold after a low decision lies within a few cells of it, so its search starts on the 16 cells of the same grid around the first one and falls back to the whole range when that window does not hold it. The bench prints both thresholds, their mean as `offset_mv`, its magnitude as `offset_abs_mv` and their difference as `hysteresis_mv`. One sample costs 15 transients of 32 ns, about 23 s of one core on the schematic and 25 s on the drawn latch. With the full second search it cost 22 transients and about 31 s on the schematic.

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
| tail 1 um, input pair 4 x 12/0.625 um (drawn latch) | 0.77 mV |

Larger regenerating devices made it worse. Their own matching improves, but their capacitance on the pair's drains cuts the gain that the input pair builds up before regeneration, so more of every other mismatch reaches the input. The narrower tail does the opposite. We kept the 8 um row at first. The input pair's extra 0.06 pF a side costs 0.3 MHz of bandwidth at ss_hot (ac bench, 105.3 MHz), and the cal bench at ss_cold still ends at code 31 with 0.49 mV and done after 355 ns. The worst sample sits at -2.46 mV.

## Drawn latch

Once drawn, the 8 um cell read 1.11 mV sigma over the same 20 seeds on its extraction, and 1.21 mV after a later cut. About half of the rise is the kit's draw order, because Magic lists the devices in another order than the schematic and a seed then gives other parts. The rest was 5.8 fF of coupling between lp and ln, which the layout now holds to 3.1 fF. A cell this close to 1.0 mV can read either side of it from one cut to the next, so the input pair was widened to 4 x 12/0.625 um a side, the last row above (`signoff sim signoff/hg_latch.toml latch --corner typ --samples 20 -j 2 --schematic`, which runs the same deck on the same seeds and also reads 0.908 mV with 8 um fingers). On the drawn latch the same command without `--schematic` gives 0.719 mV, with 1.48 mV as the largest magnitude. The wider pair costs 0.45 MHz of amplifier bandwidth at ss_hot and 0.5 ns more to decide 1 mV at the slow corners, and lowers the decision noise (runs named in the note on the drawn latch). The nominal offset of the drawn latch is within the bench's 3.9 uV floor at all four corners. The layout, the extracted figures at each corner and each attempt are in the note on the drawn latch.


## Decision noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the latch's decision noise is an estimate from .noise. The latchnoise bench of the datasheet configuration (`bench/datasheet/latchnoise.spice`) makes it, outside CI.

We take the usual integrate-then-regenerate view of a StrongARM. After the clock edge the input pair charges dp and dn, and the difference that builds up there is what regeneration later amplifies. Until the regenerating pair starts to conduct, the decision therefore follows the input averaged over that window, and white noise of one-sided density S_v averaged over a window T_int has the variance

    sigma^2 = S_v / (2 T_int)

This rests on four assumptions. The density is white over the band up to 1/(2 T_int), the pair's gm holds through the window, the decision weighs every instant of the window equally, and noise that enters after regeneration starts is small once divided by the gain built up before it. The bench checks the first one and fails when the latch's power density moves by more than 25 % between 10 MHz and 1/(2 T_int). It moves by 3 to 19 % over the four corners (9.7 % at typ, 18.5 % at ff_cold). The other three are not checked. In the transient the pair's current ramps up while the tail node charges and falls off as dp and dn near the tail, so the real weighting is not flat.

The bench works in three steps, with hg_latch fed as in the offset bench:

1. A transient of one 1 mV decision gives T_int, from clkb falling through vdd/2 (the tail turning on) to the common mode of lp and ln rising through 50 mV (the regenerating PMOS conducting). It also gives dp, dn, lp and ln halfway through that window.
2. Pins hold those four nodes at those voltages, with the clock high and no input. They are noiseless 1 mohm resistors, open (1e15 ohm) in the transient. The deck connects them to the latch's inner nodes by their flattened names (xlatch.dp), which ngspice accepts, so the cell itself is unchanged. The tail node is left free, and the run fails if its held voltage is more than 50 mV from the transient's. A one-point .noise at 100 MHz gives the differential current noise into the dp and dn pins by device, and an .ac gives the transconductance from the latch's pins to that current. The latch's own devices over that transconductance give S_v. The feed's rppd segments are left out because the amplifier's part below counts them.
3. A .noise of the whole amplifier in calibration (cal high, inputs shorted to vicm, 10 dB code, trim 100000, latch clock low) gives its output noise density at outp and outn. The latch averages this noise over the same window, so we weight the density by sinc^2(f T_int) and integrate it from 1 MHz. Slower noise hardly changes during one 360 ns search, so it moves the trimmed result rather than single decisions.

The two parts add in power. We chose this method over a transient of many decisions with a seeded noise source, because that source would be sized from the same .noise density and then needs hundreds of decisions at each input step to pin a probit slope, while this run takes 16 s of one core and shows where the noise comes from.

The window ends where regeneration starts, not where lp or ln crosses the next inverter's threshold. The full decision time is printed as `t_decide_ns` (2.93 ns at typ against 1.07 ns). With it the latch's part would fall by the square root of the ratio, to about 108 uV at typ, so the figure below is on the high side.

| Corner | T_int (ns) | gm at the pins (mS) | S_v (nV/rtHz) | Latch (uV rms) | Amplifier (uV rms) | Decision noise (uV rms) |
|---|---|---|---|---|---|---|
| typ | 1.07 | 0.669 | 8.25 | 178 | 411 | 448 |
| ss_cold | 2.10 | 0.439 | 9.13 | 141 | 409 | 433 |
| ss_hot | 1.83 | 0.376 | 11.8 | 194 | 426 | 468 |
| ff_cold | 0.64 | 1.084 | 6.08 | 170 | 396 | 431 |

Each row is one run of `signoff sim signoff/datasheet/datasheet.toml latchnoise --corner CORNER --schematic` (schematic throughout, the amplifier included), rerun on 24 December with the 12 um input pair. With 8 um fingers the four rows read 486, 463, 506 and 466 uV. Without `--schematic` the amplifier's core is its extracted layout (capacitance only), as in `make datasheet`. Its extra capacitance narrows the amplifier's noise band, and the amplifier's part falls to 375 uV at typ and 392 uV at ss_hot, for 416 and 438 uV in all (406 uV at ss_cold and 397 uV at ff_cold). The schematic figures are therefore the ones we carry. The amplifier's output noise dominates. At 10 dB its output density is about 30 nV/rtHz up to its bandwidth, well inside the latch's window, so the latch sees nearly all of it. In the latch's own run at typ with 8 um fingers the input pair gave 84 % of the output noise power and the feed's rppd segments nearly all the rest, so S_v is the pair's. That share was not worked out again for 12 um fingers.

The calibration logic's testbench had assumed 0.25 mV rms. It now takes 506 uV (`NOISE_UV`), the ss_hot figure of the 8 um pair, above every figure of the 12 um pair, and still reports 0 failures in 451 checks (`signoff sim signoff/hammock_gain.toml sar --corner typ`). Note that the cal and search benches are transients, so their residuals include none of this noise. A decision within about a millivolt of the threshold can go either way, which can cost the last code of a search.
