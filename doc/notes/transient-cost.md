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

The operating-point benches (gain, trim, cm, search) ran a `reset` before each point, which parses the 140,000-line deck again (about 2.5 s), and each point failed direct Newton and went through dynamic gmin stepping, about 800 iterations. They now move the pins with `alter` and set `option noopiter gminsteps=0`, so each point goes straight to source stepping, about 245 iterations to the same solution. The search bench went from 4 min 26 s to 52 s a sample at typ, and the gain, trim and cm benches together from about a minute to 11 s at typ, with every printed figure the same.

Once the pair, the latch and the trim DACs were extracted as well, the gain bench and the model's reference deck at ss_cold stopped converging this way. Source stepping from a cold start failed at the first operating point, ngspice fell back to a transient operating point, and that stopped with its step too small (trouble with node ibias), so the function and model_gain rows had no value at ss_cold and the two planted faults that use them could catch nothing (sign-off run of 24 December, 01:05 UTC). On copies of the failed gain run, `option gminsteps=0` alone, which lets direct Newton try first, converged through source stepping at every point in 23 s, and the default options in 43 s, with the same gains within 2 udB. The gain bench and the model's operating points now use `option gminsteps=0`. That alone still failed in the same bench under the planted faults swapped_select and select_bit_copied (sign-off run of 24 December, 01:22 UTC), where the default options converged through gmin stepping in 42 s. A node guess for the bias diode (`.nodeset v(ibias)=0.6` in bench/common/supply.spice) lets source stepping converge there too, in 20 s, with the same gains, so every operating-point bench (gain, trim, cm, search and the model) now has the guess and `option gminsteps=0`. The trim and cm benches at ss_cold and the gain and trim benches at the ss_cold_bcs crossing still fall to the transient operating point with this setting (`signoff sim ... --corner ss_cold` and `make crossings`, 24 December). Their sign-off rows run at typ, and the crossing stands in signoff/pending.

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
