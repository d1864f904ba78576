# The Python model

The model in `hgmodel/` predicts the gain at each code, the bandwidth at 10 dB, the step sigmas, the two parts of the untrimmed offset, the input noise and the distortion at each code from small simulations of the blocks at one corner. Every parameter comes from those simulations, which the model bench makes afresh at each corner. Nothing is typed in except the finger sizes that the netlist gives and the kit's mismatch coefficients, which are read from the PDK's model files.

The bench (`signoff sim signoff/hammock_gain.toml model --corner typ`) runs these decks in `$SIGNOFF_DIR`:

| Deck | What it holds | What the model takes from it |
|---|---|---|
| reference | the whole amplifier in the gain bench's fixture | port voltages at each code's operating point, and the transistors' gain at 1 MHz at each code |
| pair | hg_pair with every port held at the operating point | gm, g_ds, the tail's conductance and gm, input capacitance |
| core | hg_core with its six hg_select drivers (the unit's with its gain bit tied high, as in hg_pga), ports held, at each code | diode node conductance, mirror transconductance, output conductance, Rd, RL, capacitances, the gate-net delays of the unit and the gain blocks |
| loads | hg_trimdac (both DACs), hg_latch and the 0.5 pF loads, outputs and diode nodes held | their conductance and capacitance at the outputs, and the input DAC's at the diode nodes |
| pair_mirror_sweep, load_sweep | DC transfers at each code, the pair's and the mirror's on one sweep | the static transfer for linearity and THD |
| pair_noise, core_noise, loads_noise | .noise of each block with its ports held | device noise currents at 10 MHz |

A port is held by a voltage source at the reference run's operating point, and small-signal figures are currents through those sources with a differential ac drive (+0.5 V on one side, -0.5 V on the other). hg_core is the extraction in the sign-off, so we never name a device inside it. Only the noise split looks at its instances, and it sorts them by what they connect to in `$SIGNOFF_NETLIST`.

## Gain

Per side, with v_g half the differential input:

    Av = K · F · R_out / (R_s + 1/gm + (g_ds/gm)(R_s + 1/g_dp))

| Term | Meaning | From |
|---|---|---|
| gm | the pair's transconductance with source and drain held | pair, gate drive |
| R_s | Rd/2 in parallel with the tail's output resistance | core, source drive (Rd); pair, source drive (tail) |
| g_ds | the pair's own output conductance | pair, drain drive |
| g_dp | conductance into hg_core and the input trim DAC at the diode node | core and loads, diode drive |
| K | unit output's transconductance over g_dp | core, diode drive at code 0 |
| F | mirror transconductance at the code over that at code 0 | core, diode drive at each code |
| R_out | RL in parallel with the array, trim DAC and latch | core and loads, output drive |

This is the architecture's Av = K·F·RL/(Rd/2 + 1/gm) with the parts that the transistors add. Without the g_ds term the model read 0.185 dB low at every code at typ. The pair's g_ds is 2 % of its gm, and the diode node moves almost as much as the gate, so g_ds feeds back through R_s. With it the model meets the whole amplifier within 0.001 dB at typ and ss_cold.

## Bandwidth

The model's response at 10 dB has these poles: the output pole from R_out and the output node's capacitance, the mirror pole from g_dp and the diode node's capacitance, and one gate-net pole behind each select switch, the unit's included. The unit's gate has had its own switch since the two-part trim, and its delay comes from the phase of its transconductance at code 0. The capacitances are the imaginary parts of the held-port admittances at 50 MHz. A block's gate-net delay comes from the phase of the transconductance it adds when it is selected. The source's 25 ohm against the pair's input capacitance adds one more pole. The -3 dB point is found on the full expression, not from the dominant pole alone.

## Mismatch

Each step of the gain depends only on the gain blocks' transconductances, because the diode and the loads are common to both codes. Each group's relative gm sigma uses the kit's per-instance terms (V_T, mobility, dW, dL), with the V_T term weighted by d ln(gm)/dV_GS. The core deck measures that slope at code 0 with both diode nodes raised by 5 mV. An extracted core has one instance a finger, so the kit draws dW and dL once a finger, and the model follows whichever netlist is simulated.

The untrimmed offset has two parts, and the model gives each from the kit's coefficients by device group. The input part comes from the pair, its tails and the diodes. It moves the diode nodes apart, so it reaches the outputs through every live finger and scales with the code's K·F·R_out. The output part comes from the output devices' own mismatch and from RL. Every block carries its DC current at every code, so this part changes only with R_out. The groups add in power within each part, and the current terms use the diode's gm/I. The model gives both parts at every code, and the total at 10 dB is their sum in power. Rd carries no DC current, so its mismatch adds no offset. Neither trim DAC's own mismatch is in the model.

The two parts are what the calibration trims apart. The output DAC is searched in the null state, with every output gate on V_base, where the outputs show the output part alone. The input DAC's step at the output scales with the code as the input part does, and it is searched at 10 dB. The trim bench takes the output part in the null state and the input part as the total at 10 dB less the output part, and `make model` puts the sigma of each beside the model's.

## Noise

Each block's noise comes from its own .noise run with its ports held, as currents through the holding sources. The output of each run is one combination of these currents: the drain current that reaches the diode node once the source nodes are free (a source-node current reaches it with the weight -Y_ds/(Y_ss + 2/Rd)), and the output currents referred back to the diode node through the mirror. Dividing by the pair's transconductance refers the result to the input. The source's two 25 ohm resistors are added as thermal noise at the corner's temperature. Every group is reported alone, with its flicker part.

## Distortion

The THD at each code comes from three DC transfers at that code: the pair's differential drain current against differential input (with the core's Rd between its sources), the core's output current into held outputs against a differential current into its diodes, and the current that the core, trim DAC and latch draw at the outputs against the output voltage with the mirror gates held. The model composes them into one static transfer and takes the spectrum of a sine through it. The THD is memoryless. It says nothing about distortion that the poles add at 10 MHz.

The specification's THD row names no code, so it holds at every code. The output swing is fixed at 300 mVppd, so the input grows as the code falls, and `thd_dbc` is the worst of the six codes (`thd_code` names it, and `model.json` keeps every code's figure). The linearity sweep, the THD against swing and the spectrum stay at the 10 dB code.

## Results

### With the two-part trim

The figures below come from `make model` on the merged tree (23 December, 177 s with `CORES=8`), with hg_core extracted (capacitance only) and the other blocks as schematics. `doc/model.md` holds the full tables from the same run.

| Corner | Largest gain difference | Model bandwidth | ac bench | Model noise | noise bench | THD at code 0 | THD at 10 dB | Offset, input part at 10 dB | Offset, output part |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0003 dB | 117.3 MHz | 110.5 MHz | 9.72 nV/rtHz | 9.70 nV/rtHz | -32.8 dBc | -55.9 dBc | 6.94 mV | 3.07 mV |
| ss_cold | 0.0003 dB | 119.3 MHz | 103.4 MHz | 9.83 nV/rtHz | 9.79 nV/rtHz | -34.6 dBc | -57.3 dBc | 7.96 mV | 3.42 mV |
| ss_hot | 0.0004 dB | 101.3 MHz | 94.2 MHz | 11.43 nV/rtHz | 11.41 nV/rtHz | -33.9 dBc | -56.1 dBc | 6.51 mV | 3.05 mV |
| ff_cold | 0.0002 dB | 132.5 MHz | 124.7 MHz | 8.39 nV/rtHz | 8.38 nV/rtHz | -31.2 dBc | -55.2 dBc | 7.22 mV | 3.07 mV |

The offsets are sigmas. The same run sampled the trim bench 30 times at typ: 5.94 mV for the total at 10 dB against the model's 7.59 mV, 5.55 mV for the input part against 6.94 mV and 2.75 mV for the output part against 3.07 mV. The model reads 12 to 28 % high on each part, as it read 11 % high on the total before the change (7.87 against 7.08 mV). The input part follows the gain from code 0 to code 5 and the output part stays put, which is what the two DACs assume. The model's bandwidth is 6 to 15 % above the ac bench's, as before. The THD by code at typ is in `doc/model.md`, and codes 0 to 2 miss the stretch row's -46 dBc at every corner (see "THD at the low codes" below).

### Before the two-part trim

The figures below come from `make model` (`signoff sim signoff/hammock_gain.toml model ac noise --corner typ,ss_cold,ss_hot,ff_cold --samples 0`), with hg_core extracted (capacitance only) and the other blocks as schematics. `doc/model.md` holds the full tables from the same run.

| Corner | Largest gain difference | Model bandwidth | ac bench | Model noise | noise bench | Model THD at 300 mVppd |
|---|---|---|---|---|---|---|
| typ | 0.0003 dB | 131.8 MHz | 123.1 MHz | 9.73 nV/rtHz | 9.72 nV/rtHz | -55.6 dBc |
| ss_cold | 0.0009 dB | 128.4 MHz | 110.8 MHz | 9.83 nV/rtHz | 9.79 nV/rtHz | -57.1 dBc |
| ss_hot | 0.0004 dB | 112.8 MHz | 104.1 MHz | 11.44 nV/rtHz | 11.42 nV/rtHz | -55.8 dBc |
| ff_cold | 0.0002 dB | 149.8 MHz | 139.6 MHz | 8.41 nV/rtHz | 8.40 nV/rtHz | -54.8 dBc |

The gain meets the transistors well within the specification's 0.15 dB at every corner, and the noise within 0.5 %. The model's bandwidth reads 7 % (typ) to 16 % (ss_cold) above the ac bench. It takes its capacitances at 50 MHz and gives each gate net one pole, and at ss_cold the select switches are barely on, so the gate nets behave as distributed RC lines that one pole does not describe. No row judges the model's bandwidth, and the bandwidth row itself is judged on the ac bench.

At typ the same `make model` run also sampled the gain and trim benches (`signoff sim signoff/hammock_gain.toml gain trim --corner typ`, 30 samples each, extracted core). The model's step sigmas are 0.010 to 0.016 dB against 0.011 to 0.017 dB from the gain bench's samples, and the step that the model and the samples both rank first is 0 to 1. The model puts the untrimmed offset at 7.87 mV sigma, against 7.08 mV from the trim bench. Thirty samples give a sigma to about 13 % (one standard error), so both agree within what the samples can tell. The diodes take most of the offset (6.9 mV of the 7.9 mV), because all five blocks and the unit follow one 19-finger diode at 10 dB.

The whole of `make model` took 852 s with `CORES=2`, and 15 min 22 s with `CORES=3` while a whole sign-off ran beside it.

## THD at the low codes

The model's THD is the worst code's since the two-part trim, and code 0 misses the stretch row by 11.4 to 14.8 dB (-31.2 dBc at ff_cold is the worst). At code 0 the 300 mVppd output needs a differential input peak of 149 to 167 mV, about ±75 to ±83 mV on each gate, against I_t·Rd/2 = 50 mV of degeneration. With gm·Rd/2 near 1 the pair's own square law then sets a third harmonic that the degeneration does not hold down. HD3 alone is within 0.02 dB of the THD at every code and corner. No change to the model can cure this, because the model reads the circuit's transfer. The remedy planned in the architecture's section "The gm-boosted pair" closes a local loop around each input device. Until then the row is a stretch row and gates nothing, and the figure is reported as it stands.

## Attempts

| Attempt | Figure | Run |
|---|---|---|
| Av = K·F·R_out/(R_s + 1/gm), pair g_ds added to the diode node | 0.1855 dB at every code, model low | `signoff sim signoff/hammock_gain.toml model --corner typ` |
| g_ds fed back through R_s and 1/g_dp | 0.0003 dB | same |
| operating point solved at codes 0 and 5 only, required to agree within 1 mV | ss_cold stopped the bench: outp moves 3.1 mV between codes | `signoff run` of the planted fault, ss_cold |
| operating point solved at every code | 0.0009 dB at ss_cold | `signoff sim signoff/hammock_gain.toml model --corner ss_cold` |

## Planted fault

`tests/faults/select_bit_copied.patch` wires gain block 4's driver to g3, as if its line in hg_pga had been copied from block 3's. The whole amplifier then gains 2 dB more at code 3, while the model composes the blocks with their own drivers, so `gain_error_db` reads 2.013 to 2.015 dB at the four corners against the 0.15 dB limit. In the whole `signoff run signoff/hammock_gain.toml` of the merged tree (2026-12-23) the fault check passed on all three planted faults. On this fault's patched copy model_gain failed at all four corners, 2.013 to 2.015 dB, worst at ss_cold.

The two-part trim gave every hg_select an ocal port, so the patch was brought to the new select lines. On a copy of the tree with the patch applied, `signoff sim signoff/hammock_gain.toml model --corner typ --schematic` read 2.013 dB, so the fault is still caught. That run had hg_core from its schematic. With the bench's reworked decks and hg_core extracted, the patched copy read 2.013 dB at typ (`signoff sim signoff/hammock_gain.toml model --corner typ`). In the whole `signoff run signoff/hammock_gain.toml` of the merged tree (23 December, 17:14 UTC) the fault check passed on all four planted faults.

## Run time

With hg_core extracted the bench takes 84 s of one core at typ and 87 s at ss_hot, against 213 s and 197 s before its decks were reworked, each pair run side by side with `signoff sim signoff/hammock_gain.toml model --corner CORNER` under `/usr/bin/time`. The reference deck moves the gain bits with alter instead of a reset, every operating point goes straight to source stepping and comes from the ac run that solves it, and the eighteen sweeps run in two decks. The pair shares the mirror's sweep because it meets the core only at Rd, which the bench checks in the netlist. The sweeps still take two thirds of the time, nearly all of it in the transistor models. Gain, noise, bandwidth and the sigmas did not move beyond 0.00001 dB, 0.00001 nV/rtHz, 0.0001 MHz and 0.001 %, but THD moved by up to 0.009 dB at the high codes. That is the pair sweep's Newton tolerance (reltol 1e-4), because with the pair swept at reltol 1e-6, alone or beside the mirror, code 5 reads -55.865 dBc at typ. The sweeps then went from 301 to 151 points: at typ the THD of every code stayed within 0.01 dB and the bench took 64 s of one core (`signoff sim signoff/hammock_gain.toml model --corner typ`).
