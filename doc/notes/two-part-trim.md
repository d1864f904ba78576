# Offset trimmed in two parts

The untrimmed output offset has two parts. Part A comes from everything ahead of the mirror outputs (the pair, its tails and the diodes). It moves dp and dn apart, so it reaches the outputs through every live finger and scales with the code's gain K·F. Part B comes from the output devices' own mismatch and RL's. Every block carries its DC current at every code, so part B is the same at every code. A single trim at the outputs cancels A + B at the code where it was searched and leaves about A·(1 − F/3.162) at the others. With the first cut's calibration at 10 dB, 20 samples at typ read up to 8.2 mV at code 0.

We now trim the two parts apart:

| DAC | Into | Unit | Step at the output (typ) | Cancels |
|---|---|---|---|---|
| output DAC, t5..t0 | outp (bit 1) or outn | 1.25/4 um, 1.56 uA | 1.41 mV at every code | part B |
| input DAC, i5..i0 | dn (bit 1) or dp | 0.3/8 um, 0.19 uA | 1.48 mV at 10 dB, 0.47 mV at 0 dB | part A |

A bit at 1 lowers outp − outn in both DACs, so the controller keeps one decision rule. The input DAC's cells always draw their current (about 12 uA in all) from the two diode nodes, half from each on average, so the V_base replica diode gives up the same share of its current through XIR (10/19 of half the DAC) and V_base stays on the live node. The input DAC's step scales with the code's gain exactly as part A does.

## Finding the two codes

Three ways were open. We took the null state.

| Way | How | What it costs |
|---|---|---|
| null state (built) | While ocal is high every output gate, the unit's too, sits on V_base, so the outputs show part B alone and the output DAC is searched against it. Then the array goes live at 10 dB and the input DAC is searched against what is left. | The unit needs select switches like a gain block, with their gate pole and their junctions on dp and dn. |
| alternate searches | Output DAC at code 0 and input DAC at 10 dB, repeated, with the unit always live. | The residual shrinks by F(0)/F(5) = 0.316 a search: 0.216·A at code 0 after two searches and 0.068·A after four. With A at 7.0 mV sigma that is still about 1.9 mV at four sigma after four searches, and four searches of 15 cycles each take about 1.26 us at 50 MHz, past the 1 us limit, unless each bit gets one cycle. |
| computed | Output DAC searched at code 0 and at 10 dB, the input DAC's code computed from the difference by the ratio of the two DACs' steps. | The ratio of the input step to the output step was 1.04, 0.89, 0.93 and 1.21 at typ, ss_cold, ss_hot and ff_cold (an operating-point deck on the schematic, not kept), because it carries K and the mirror's own ratio. A fixed ratio in the controller would miss by up to about 17% of A, about 5 mV at four sigma. |

We also tried a cheaper null state, an NMOS switch (20/0.13 um) that shorts dp to dn during the first search, with the unit left live. What the short leaves of part A goes to every code afterwards. That residual was −4% of part A at typ, 11% at ss_hot and 55% at ss_cold (an operating-point deck with 5 mV on the inputs, schematic, not kept). At 1.08 V and −20 C the switch's source sits about 0.52 V above its body, so it barely conducts, and no switch of a sensible size fixes that. The short was taken out.

The unit's switches are the gain blocks' (0.5 um a finger, 23 um live and base switches with half-size dummies), driven by a sixth hg_select whose gain bit is tied high. In hg_select the select is now (g or cal) and not ocal. The unit's gate pole costs bandwidth: on the schematic at ss_hot the ac bench gave 134.9 MHz without the switches and 122.2 MHz with them, and on the extracted core 104.1 MHz before and 94.2 MHz now (`signoff run signoff/hg_core.toml`, design note on the drawn core).

## Half cells

Each search ends between 0 and one code above the latch's threshold, and a half-unit cell then moves the output by half a code so the residual is centred. The output DAC's half cell moves when ocal falls, at the end of its search, so the input search that follows takes it in. Only the input DAC's half cell moves at done. Moving both at done would count the output half code twice at 10 dB. After both searches the quantisation left at code k is within half of f_k·s_i + (1 − f_k)·s_o, about 0.7 mV at every code.

## Decision noise in the search bench

ngspice's devices are silent in a transient, so the latch's decision noise is added in the search bench as a seeded random current between the outputs at each of the twelve decisions. Its size is the latchnoise estimate of that corner with the core extracted: 440, 428, 465 and 419 uV rms at typ, ss_cold, ss_hot and ff_cold (`signoff sim signoff/datasheet/datasheet.toml latchnoise --corner typ,ss_cold,ss_hot,ff_cold`). The bench converts it to a current by the output's own transfer, measured with 1 uA at the start of the run. All twelve draws are made before the first analysis, because ngspice restarts its generator from the seed, which follows the mismatch sample.

## Results

The figures are from `signoff run signoff/hammock_gain.toml` on the merged tree (23 December, SIGNOFF PASS, ended 14:03 UTC and again at 17:14 UTC after the benches were made cheaper, with the same figures), with hg_core extracted and the other blocks as schematics.

| Figure | Bench | Value |
|---|---|---|
| offset at every code, worst of 20 samples at typ (own row offset_every_code, at most 6 mV) | search | 3.33 mV (sample 10, code 0) |
| offset at 10 dB, worst of 20 samples (offset_mismatch) | search | 3.09 mV (sample 10) |
| offset at codes 0 to 5, sigma of 20 samples | search | 1.34, 1.31, 1.28, 1.25, 1.22, 1.21 mV |
| output DAC code, 20 samples | search | 28 to 37 |
| input DAC code, 20 samples | search | 27 to 40 |
| decisions against the sign of the DC output, all 240 | search | 25 |
| untrimmed offset at 10 dB, sigma of 30 samples | trim | 5.94 mV |
| its output part (null state), sigma | trim | 2.75 mV |
| its input part, sigma | trim | 5.55 mV |
| offset after the calibration transient, nominal devices | cal | 0.64, 0.16, 0.32, 0.90 mV at typ, ss_cold, ss_hot, ff_cold |
| calibration time from en | cal | 655.2 to 655.3 ns |
| codes after the calibration transient | cal | 31 and 32 at every corner |

The review's runs on the previous circuit (an ideal sign search at 10 dB, then an operating point at each code) gave up to 8.2 mV at code 0 in 20 samples. Now the offset hardly changes with the code, because what is left reaches every code alike: the latch's own threshold, the decision noise and the half-code quantisation. In sample 10, four of the twelve decisions went against the sign of the DC output at the latch (noise current included), and 3.9 mV were left at 10 dB before the input half cell moved.

With both DACs drawn and extracted (every other block a schematic), `signoff run signoff/hg_trimdac.toml -j 2` (23 December, SIGNOFF PASS) gives the untrimmed offset over the output DAC's half range at 0.149 sigma in 30 samples at typ, against its limit of 0.25, and the schematic gives 0.141 on the same bench (`--schematic`). The output DAC spans 89.1 mV in steps of 1.41 mV at typ there. The design note on the drawn trim DACs gives the layout and its figures.
