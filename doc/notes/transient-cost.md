# What the benches cost

With the core extracted the whole amplifier is about 3,600 circuit equations, and each Newton iteration costs a few milliseconds, nearly all of it device evaluation. The sign-off's time is therefore the number of iterations, and most of them came from three places: step ceilings that forced far more time points than the waveforms need, operating points that fell back to gmin stepping, and a bad pivot order at ss_hot.

## ss_hot's sparse matrix

On the review machine the calibration transient at ss_hot took twice as long as at the other corners. The step count was not the cause. With `rusage all` after the old 800 ns calibration transient, ss_hot took 22,020 time points and 56,492 iterations, typ 22,449 and 57,449, but ss_hot took 659 s against 281 s. A 60 ns slice of the same deck showed why: ngspice's sparse solver chose a pivot order at ss_hot that left 30,641 fill-ins, against 2,511 at typ, and factoring took 26 s of the 50 s. Only the slow process at 85 C did it; typ at 85 C and ss at 27 C were normal. With `pivrel=1e-6` (the solver may take a smaller pivot to keep the matrix sparse) the fill-in at ss_hot is 2,083 and the slice runs as fast as at typ. KLU also avoided the fill-in, but it needed twice the iterations, and it breaks .noise. `pivrel=1e-6` is now in the configuration's spice options, so every bench has it.

## Step ceilings

A transient's largest step defaults to its print step, so `tran 50p 820n` never stepped more than 50 ps. Each transient bench now names its ceiling, and the error control picks the steps below it. The clock, the pins and the controller's events are breakpoints, so every edge is still met.

| Bench | Ceiling before | Now | Check at the change |
|---|---|---|---|
| cal | 50 ps | 2 ns | same codes and offset at typ and ss_hot, 307 s against 509 s at typ with a 0.5 ns ceiling, and 10% less again at 2 ns |
| step | 20 ps | 0.2 ns | same figures at ss_hot to 0.03 mV of cm_step, 38 s against 152 s |
| startup | 0.2 ns | 2 ns | same settling time and error at ss_hot, 13 s against 79 s |
| search, each decision | 20 ps | 0.2 ns | same codes and offsets at typ |
| run | 200 ps | 2 ns | the tone starts after done and the clock stops after 40 cycles; 326 s alone at typ, with 11,510 time points, three quarters of them in the calibration, and a step error of 0.037 dB against 0.036 dB at a 1 ns ceiling with the clock running |

These were single runs with `signoff sim ... --out` on scratch copies of the decks while other runs shared the machine, so the times are rough.

## Operating points

The operating-point benches (gain, trim, cm, search) ran a `reset` before each point, which parses the 140,000-line deck again (about 2.5 s), and each point failed direct Newton and went through dynamic gmin stepping, about 800 iterations. They were changed to move the pins with `alter` (as they still do) and to set `option noopiter gminsteps=0`, so each point goes straight to source stepping, about 245 iterations to the same solution. The search bench went from 4 min 26 s to 52 s a sample at typ, and the gain, trim and cm benches together from about a minute to 11 s at typ, with every printed figure the same.

Once the pair, the latch and the trim DACs were extracted as well, the gain bench and the model's reference deck at ss_cold stopped converging this way. Source stepping from a cold start failed at the first operating point, ngspice fell back to a transient operating point, and that stopped with its step too small (trouble with node ibias), so the function and model_gain rows had no value at ss_cold and the two planted faults that use them could catch nothing (sign-off run of 24 December, 01:05 UTC). On copies of the failed gain run, `option gminsteps=0` alone, which lets direct Newton try first, converged through source stepping at every point in 23 s, and the default options in 43 s, with the same gains within 2 udB. The gain bench and the model's operating points then used `option gminsteps=0`. That alone still failed in the same bench under the planted faults swapped_select and select_bit_copied (sign-off run of 24 December, 01:22 UTC), where the default options converged through gmin stepping in 42 s. A node guess for the bias diode (`.nodeset v(ibias)=0.6` in bench/common/supply.spice) lets source stepping converge there too, in 20 s, with the same gains, so every operating-point bench (gain, trim, cm, search and the model) then had the guess and `option gminsteps=0`. The trim and cm benches at ss_cold and the gain and trim benches at the ss_cold_bcs crossing still fall to the transient operating point with this setting (`signoff sim ... --corner ss_cold` and `make crossings`, 24 December). Their sign-off rows run at typ, and the crossing stood in signoff/pending until the change below.

Each of these settings held one case and broke another, so the operating points now take ngspice's own order again: direct Newton, then gmin stepping, then source stepping. With the parallel fingers joined (below), `option gminsteps=0` failed once more, in the model's reference deck at ss_cold under the planted select_bit_copied fault (`signoff run`, 24 December, 05:30 UTC), and then in the search bench at ss_cold (`signoff sim signoff/hammock_gain.toml trim cm search --corner ss_cold --samples 0`). On a copy of the failed reference deck with the fault applied, the default order converged through gmin stepping in 10 s, with gains of 0.47 to 10.51 dB that show the fault. The transient operating point with a supply ramp (`optran 1 0 1 10n 2u 1u`, and a 1 ns step) also ended, in 7 to 8 s, but on a wrong state, with the outputs near 0 V and gains of -16 to -171 dB, so it is not used. With the default order, gain, trim, cm, search and the model converge at all four corners, and the trim and cm benches at ss_cold, which fell to the transient fallback before, now give values. It costs the search about half again (51 s against 33 s for one sample at typ, the same words and offsets to 6 nV). `.nodeset v(ibias)=0.6` stays in bench/common/supply.spice.

## The sign-off run

`signoff run signoff/hammock_gain.toml` alone on this 8-core machine (23 December, 17:03 to 17:14 UTC, SIGNOFF PASS) took 11 min 49 s: 575 s for the rows and 133 s for the four planted faults. The first run of the two-part trim, before these changes, took 24 min 58 s (1,074 s and 422 s). The table gives each bench's runs in that last run, taken from the file times in its run folders, with eight runs sharing the eight cores.

| Bench | Runs | One-core minutes in all | Longest run, minutes |
|---|---|---|---|
| search | 20 | 19.5 | 1.1 |
| cal | 4 | 17.5 | 4.6 |
| latch | 20 | 10.2 | 0.5 |
| run | 1 | 6.6 | 6.6 |
| gain | 34 | 5.8 | 0.5 |
| model | 4 | 4.6 | 1.4 |
| trim | 30 | 2.7 | 0.1 |
| step | 4 | 2.3 | 0.6 |
| flow | 1 | 1.9 | 1.9 |
| loop, cm, startup, ac, noise, power, sar | 38 | 3.9 | 0.3 |

The whole run is the longest single run at 6.6 minutes, most of it the calibration inside it, where the latch regenerates every cycle. The latch bench was left at its 50 ps ceiling, because a 0.5 ns ceiling moved its thresholds by up to 23 uV, three steps of its bisection, for a third of its time.

`bash .ci/run` on a clean clone (commit 6ba9301, empty HOME) took 14 min 36 s and passed: pytest, then both configurations side by side, hammock_gain with 674 s for the rows and 185 s for the faults. Its longest bench runs were the calibration transient at 5.6 minutes of one core and the whole run at 5.5 minutes. A clean-clone run an hour earlier, with the configurations one after the other and the whole run's clock still running, took 17 min 36 s, and every bench in it ran about a third slower than in the sign-off run alone, so this machine's speed varies by that much. The 15 minutes that CI should keep here is therefore held with little margin. What is left is mostly the calibration transients (four corners at about 5 minutes each), the search's 20 samples and the latch's 20 bisections.


## Devices tied to one net

Magic extracts every dummy finger as a transistor, and ngspice evaluates each one at every Newton iteration although all four of its terminals sit on one net, so it carries no current and no charge in any analysis. The drawn core has 234 of them (the dummy rows at the top and bottom of the array, the row ends and the spare slots), the pair 16 and the trim DACs 4. On a copy of the calibration transient at ss_hot with only the core extracted, leaving the core's 234 out of the netlist took the run from 269 s to 200 s, with the same done time (655.262 ns), the same codes and the same offset (0.322241 mV). The two copies ran side by side on this machine.

The whole circuit therefore simulates each drawn block from its own extraction less these devices. `make build` runs `signoff extract` through the block's own configuration, which writes `build/extracted/CELL.spice` from Magic, and `tools/sim_netlist.py` writes `build/extracted/CELL.sim.spice` from it without the instances whose nets are all one net. `signoff/hammock_gain.toml` names that file as each drawn cell's `extracted` netlist, so signoff matches it against the schematic before it simulates it, and heads it "extracted by the project". Each block's own configuration still simulates Magic's netlist as it stands. With the core, the pair and the trim DACs extracted this way, the calibration transient at ss_hot took 4 min 15 s and the whole run at typ 4 min 52 s (`signoff sim signoff/hammock_gain.toml cal --corner ss_hot` and `... run --corner typ`, side by side, 24 December). With the pair extracted and every dummy still in, the same two took up to 5.3 and 6.4 minutes in a sign-off run with four jobs.

## Parallel fingers as one instance

Magic writes every finger of a drawn device as an instance of its own: 462 in the core, 132 in the pair, 184 in the trim DACs and 56 in the latch, against 73, 14, 132 and about 30 instances in their schematics. ngspice evaluates the PSP model once an instance, so the extracted blocks made every Newton iteration about three times as dear as the schematics. `tools/sim_netlist.py` now writes the fingers that share all four nets, their model, their width and their length as one instance with the kit's multiplier m, and the mean of their diffusion areas and perimeters: the core becomes 63 instances, the pair 10, the trim DACs 70 and the latch 37. Every parasitic capacitor stays as extracted, and signoff still matches the netlist against the schematic before it simulates it.

- **Nominal figures are the same.** For four 0.56/0.6 um fingers against one instance with m=4, ngspice gives the same drain current (60.51 uA) and the same drain and gate capacitance at 100 MHz (1.962 fF and 11.543 fF) to ten digits. The kit's multi-finger form (ng=4 with the total width) does not: it gives 1.631 fF and 10.883 fF, and with it the whole amplifier's bandwidth at ss_hot read 100.7 MHz against 92.8 MHz (sign-off run of 24 December, 05:18 UTC), so ng is not used. With m, every nominal row of the sign-off run of 05:42 UTC equals that of the run with every finger (clean-clone CI of 04:53 UTC): bandwidth 92.7986 MHz at ss_hot, offset 0.900446 mV at ff_cold, noise 11.407 nV/rtHz, power 2.2218 mW, calibration 655.27 ns, cm_error -2.7909 mV, latch_nominal 0.0039 mV; cm_step moved from 5.5063 to 5.5161 mV.
- **Mismatch is drawn once an instance.** The kit draws V_T and the mobility factor with a sigma over the instance's whole area (sqrt(m*w*l)), which is what m independent fingers give, but it draws the width and length offsets once for all m, where separate fingers average them. A joined instance's current therefore spreads a little more: over 40 seeds at 0.6 V, one finger spread 4.67 %, 32 separate fingers 0.67 % and one instance with m=32 0.92 % (a throwaway deck, 24 December). Every mismatch row therefore sees the current-factor part of the mismatch a little larger than the layout has it. The model keeps counting each finger as its own (hgmodel/netlist.py reads an instance with m as m fingers).
- **Sampled figures moved with the new draws.** On the same 20 or 30 seeds, which now fall on other devices: offset_mismatch 1.84 to 2.05 mV, offset_every_code 2.41 to 2.12 mV, cm_mismatch -14.2 to -16.2 mV, gain_step 0.049 to 0.054 dB, and the untrimmed offset sigma 8.10 to 5.82 mV (input part 7.37 to 5.25 mV, output part 2.26 to 2.66 mV). The model's estimate for that sigma is 7.43 mV. It read 7.57 mV with every finger on its own, because it then counted only the pair fingers written with their drain first, half of them, and so put the pair's V_T spread too high by the square root of two (see the next point). The ratio of the two sample variances, 1.94 on 29 and 29 degrees of freedom, lies at about the 8 % level of an F test, and the device check above says the joined form can only add spread, so the fall is taken as the draw of the seeds, not as a change of the circuit. The trim DAC's span row (sigma over half range) reads 0.133 against 0.187 with it.
- **A fault found on the way.** Magic writes about half of the pair's fingers with drain and source the other way round, and the model read each extracted finger by its drain. Its noise split by group (doc/model.md) put those fingers under the pair's switches (3.39 and 3.79 nV/rtHz at typ for the pair and its switches), and its offset estimate left them out of the pair's mismatch (20 of 40 fingers a side). Cause: the model's readers took the first net as the drain. Fix: the joined instances are written with drain and source in a fixed order, and the readers (noise groups, pair and tail instances, mirror groups) now take a finger either way round, with tests. The split now reads 4.80 and 1.69 nV/rtHz and the estimate 7.43 mV (`make model`, 24 December, 06:12 UTC; the model bench at typ gave the same figures after the readers' fix). The total input noise did not change.
- **Time.** One search sample at typ took 91 s with every finger and 33 s joined; one gain run 18.9 s and 6.2 s. `signoff run signoff/hammock_gain.toml` alone took 475 s with SIGNOFF PASS (413 s for the rows, with two `signoff sim` runs beside it, and 60 s for the faults; 24 December, 05:42 UTC), against 906 s in the clean-clone CI of 03:22 UTC.

## Other changes for the CI time, kept and left out

Kept, each with the same figures: the calibration transient by the trapezoidal rule in place of gear (the same codes and done time at all four corners and offsets within 5 nV, about 0.8 of the time); the gain bench reading the supply from its source (`@vdd[dc]`) in place of a first operating point (the same gains within 10 udB); the model bench running its independent decks side by side, three at a time (the same printed figures at typ, 56 s against about 70 s); and `make test` running the block configurations at nice 10 beside the whole circuit's.

Left out:
- The search by the trapezoidal rule: 10 % faster, but sample 11 of 20, whose decisions sit at the latch's noise (three disagreements), ended on other words (33 and 36 against 32 and 37) and an offset over the codes of 1.88 mV against 2.41 mV. A row's figure should not move with the integration method, so the search keeps gear.
- The flow bench's KLayout deck with two processes (`--mp=2`): the kit's script then runs each rule table as a process of its own, and the deck took 87 s against 49 s.
- A 1 ns or 0.5 ns step ceiling for the search's decisions: 72 s and 77 s against 76 s a sample, within the machine's spread.
- More direct Newton iterations (`itl1=400`): every point still went to source stepping, and the sample took 113 s. Neither `itl1` in the options line nor in the control block changed the iteration count.
- Node guesses for every node: from a converged operating point, all 275 node voltages as `.nodeset` let direct Newton converge in 5 iterations, but the set taken at code 0 failed at code 5, because the select logic then starts on the wrong side. The benches move the pins with `alter`, which does not move a node guess.
- Classic source stepping (`srcsteps` of 4, 8 and 16) and the transient operating point alone both failed.

The machine's speed varies more than these changes: the same search deck took 75.7 s alone at 04:00 UTC and 97.6 s alone at 05:10 UTC on 24 December, and the clean-clone CI runs with every finger simulated took 933 s (03:22 UTC), 1010 s (04:28 UTC, with the first three changes above) and 1064 s (04:53 UTC, with the block configurations at nice 10), each passing. The joined fingers are what brought CI inside 15 minutes.
