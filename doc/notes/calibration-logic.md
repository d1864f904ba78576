# Calibration logic

The controller `rtl/hg_cal.sv` trims the offset in two searches, one for each part of it. Part B, from the output devices and the loads, is the same at every gain code, and the output DAC (trim) takes it out. Part A, from the pair, its tails and the diodes, reaches the outputs through every live finger, so it scales with the code's gain, and the input DAC (itrim) takes it out in the diode nodes. While ocal is high every output gate of the mirror array sits on V_base, the outputs show part B alone, and trim is searched. Then ocal falls, the array runs at the 10 dB code, and itrim is searched against what remains.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 50 MHz; the latch decides on its rising edge |
| rst_n | in | asynchronous reset, low active |
| en | in | a rising edge starts a calibration; it passes a two-flop synchroniser |
| cmp | in | the latch's decision, 1 when outp is above outn |
| cal | out | shorts the amplifier's inputs, selects every gain block and clocks the latch |
| ocal | out | null state: every output gate on V_base; the output half cell sits on outn while it is high |
| trim[5:0] | out | output DAC word (t5..t0) |
| itrim[5:0] | out | input DAC word (i5..i0) |
| done | out | calibration finished; moves the input half cell from dp to dn |

cal, ocal and done reset low, and both words reset to 100000.

## Sequence

A rising edge of en reaches the controller through the synchroniser, and on the next rising edge cal and ocal rise, both words load 100000 and done falls. Each search works as the single search did before. After four cycles of settling (the MSB trial is already set, so its own cycle is the last of the four) each bit from the MSB gets two cycles: the trial code settles for one, the latch decides on the next rising edge, and the controller samples cmp on the falling edge after it. A bit is kept when cmp is 1, that is when outp is still above outn.

| Cycle after cal rises | Event |
|---|---|
| 0 | cal and ocal rise, trim and itrim at 100000 |
| 4, 6, ... 14 | the latch decides trim's bits 5 to 0 |
| 15 | trim's bit 0 is written and ocal falls: the gain blocks and the unit rejoin the live nodes, and the output half cell moves to outp |
| 19, 21, ... 29 | the latch decides itrim's bits 5 to 0 |
| 30 | itrim's bit 0 is written, cal falls and done rises, and the input half cell moves to dn |

The input search's MSB decision comes four cycles (80 ns) after ocal falls, because every gate net of the array switches at that moment and the outputs must settle on the new state. Three cycles (60 ns) is the least that the array is given. With en raised 7.3 ns after a rising edge, done follows en by 652.7 ns, against 1 us in the specification.

Because the output half cell moves when ocal falls, the input search absorbs it, and only the input half cell moves at done. Trim, itrim and done then hold until rst_n or the next rising edge of en. The synchroniser's flops reset low, so if en is still high when rst_n is released, the controller sees a rising edge two cycles later and calibrates again. The testbench holds the controller to this rule.

## Testbench

`tb/hg_cal_tb.sv` puts hg_cal in a behavioural loop of amplifier, both DACs and latch, and runs in Icarus Verilog. The model reads the controller's pins. With s_o and s_i the two DACs' steps at the 10 dB code, and f_k the share of the 10 dB code's live fingers at code k, the differential output is

    ocal high (null state):       v = B - s_o (trim - 31.5) + s_o/4
    ocal low, cal high (10 dB):   v = A - s_i (itrim - 31.5) + s_i/4 + B - s_o (trim - 31.5) - s_o/4
    after done, at code k:        v_k = f_k (A - s_i (itrim - 31.5) - s_i/4) + B - s_o (trim - 31.5) - s_o/4

A bit at 1 in either word lowers outp - outn. A positive part (outp above outn) therefore needs a larger code, and a search pins at 63 beyond the top of its range and at 0 beyond the bottom. The latch decides on every rising edge while cal is high and reads the pins as they stood before the controller's update at that edge. Its own offset and a seeded normal noise draw (`$dist_normal`) shift each decision. For 60 ns after ocal falls the latch still sees the null-state output, which stands in for the array's settling: a controller that decided the input MSB earlier would read the wrong part.

| Model value | Setting | Where it comes from |
|---|---|---|
| s_o, output DAC step | 1.41 mV a code | 1.414 mV, both in the null state and at 10 dB (steps run below) |
| s_i, input DAC step at 10 dB | 1.48 mV a code | 1.475 mV (steps run) |
| f_0 to f_5 | 46/146, 58/146, 73/146, 92/146, 116/146, 1 | the unit's 46 fingers and the blocks' 12, 15, 19, 24, 30; the steps run gives 0.315, 0.397, 0.500, 0.630, 0.795, 1 |
| latch offset | 0.9 mV | near the latch's 0.91 mV sigma (latch bench, 20 samples) |
| latch noise | 0.506 mV rms, seed 20250 | the decision noise estimated from .noise at ss_hot on the schematic, latch and amplifier together (latch note) |
| decision time | 4 ns after the rising edge | the StrongARM at the slow corner (latch note) |
| settling after ocal falls | 60 ns | the least time given to the array once every gate net has switched |
| clock | 50 MHz, en raised 7.3 ns after a rising edge | |

The steps run is an operating-point deck on the whole amplifier (hg_core from its schematic, typ, inputs shorted) that sets trim to 0 and 63 in the null state and at 10 dB, and itrim to 0 and 63 at every gain code with done high, through `signoff sim` on a scratch configuration, 2026-12-23. The deck is not part of the repository. The testbench models the typical steps only, and the steps at the other corners were not run.

### Ideal codes and tolerance

The ideal code of a search is the one that leaves the smallest residual once its half cell has moved, round(x / s + 31.25) clipped to 0 and 63, where x is what that search sees. The output search sees x = B. The input search sees x = A + b, where b = B - s_o (trim - 31.25) is what the output search actually left, so itrim is judged against the trim that was reached and not against the ideal trim.

The latch's offset and noise move a search's threshold. We take T = 0.9 + 4 x 0.506 = 2.92 mV (offset plus four sigma of noise) and accept every code that is ideal for some x within T of the true one. With these numbers a search usually ends one code below the ideal one, because the latch's offset moves its threshold up by 0.9 mV.

For the residual after done, write the 10 dB residual as d = A + b - s_i (itrim - 31.25). Then v_k = f_k d + (1 - f_k) b. An accepted code leaves its own residual within the larger of its ideal residual and half a step, plus T. So the bound at code k is

    |v_k| <= f_k R_i + (1 - f_k) R_o,   R_o = max(|b_ideal|, s_o/2) + T,   R_i = max(|d_ideal|, s_i/2) + T

and the check compares the largest |v_k| of the six codes with the largest bound. With both searches in range, R_o = 3.63 mV, R_i = 3.66 mV and the limit is 3.66 mV, inside the specification's 6 mV. A pinned search carries its ideal residual into the limit. For example, A = 0 and B = 71.9 mV pins trim at 63 with b = 27.1 mV, the input search takes b out at 10 dB, and code 0 keeps (1 - 46/146) b = 18.6 mV.

### Checks

Every check prints a PASS or FAIL line, and the testbench ends with `checks = N` and `failures = N`. A failing case stays in the count.

| Check | Cases |
|---|---|
| trim within the tolerance of its ideal code | every calibration |
| itrim within the tolerance of its ideal code after the trim reached | every calibration |
| largest \|v_k\| over the six codes within the bound above | every calibration |
| done within 1000 ns of en | every calibration |
| cal rises within three cycles of en, ocal rises with it and stays high 15 cycles, done 15 cycles after ocal falls, cal falls on done's rising edge | every calibration |
| itrim still while ocal is high, trim still once ocal has fallen, neither word moving outside cal, done low while cal is high, ocal high only with cal | every calibration |
| the grid: A in -75.2, -46.3, -28.6, -11.9, -2.4, 0, 3.1, 13.7, 29.5, 46.9, 74.4 mV against B in -73.7, -44.1, -27.3, -9.8, -1.6, 0, 2.2, 10.6, 31.4, 44.7, 71.9 mV | 121 calibrations, which put each part at each end of its range (B = -44.1 and 44.7 mV, A = -46.3 and 46.9 mV), beyond it, at both signs and against the other part's opposite sign |
| B from -70.3 to +69.4 mV in 1.1 mV steps with A = -6.6 mV, and A over the same values with B = 4.4 mV | 256 calibrations |
| far out: (A, B) = (+-250, 0), (0, +-250), (250, -250), (-250, 250) mV, and no offset | 7 calibrations |
| trim, itrim, done, cal and ocal hold for 50 cycles after en falls, with both parts moved and cmp toggled every cycle | once |
| a new rising edge of en drops done, raises cal and ocal, reloads itrim and calibrates again | once |
| en falling in mid-search lets the calibration finish | once in each search |
| rst_n in mid-search clears cal, ocal, done and both words at once, and with en held high the calibration restarts | once in each search |
| rst_n in mid-search with en low by release leaves the controller idle at 100000 | once in each search |
| cmp is right only from 4 ns to 15 ns after the latch's edge, and the complement outside | three calibrations |
| the latch decides 9 ns after the edge, just before the falling edge | three calibrations |

The windowed cmp is the direct check of the sampling edge. A controller that sampled on the rising edge, or on any edge but the falling one, would read the complement and miss the code.

We checked the testbench against a few edits of a scratch copy of the RTL, none of them kept (`tb/sar.sh` on each copy, 2026-12-23):

| Edit | Failures |
|---|---|
| cmp sampled on the rising edge | 807 |
| no settling after ocal falls (the input MSB decided 20 ns later) | 761 |
| three cycles of settling after ocal falls | 394, all of them the sequence check |
| itrim started from trim's word when ocal falls | 312 |
| itrim not reloaded at a new rising edge of en | 551 |
| an input bit kept on the wrong sense of cmp | 790 |
| ocal never falls | 1840 |

Three cycles of settling is within what the array is given, so the model's codes pass, and only the exact cycle counts reject it.

## Reset test

`tb/hg_cal_reset_tb.sv` starts with every input unknown (clk, rst_n, en and cmp at x). It then drives rst_n from x to 0 with the clock stopped at x, starts the clock with en and cmp still unknown, releases rst_n for three cycles, asserts it again while the clock runs, and stops the clock low and then at x. After each step and after every clock edge under reset it fails on any unknown bit of cal, ocal, trim, itrim or done, 25 checks in all. It ends with `reset_failures = N`.

Icarus 13 reports a concatenation of known bits such as `{cal, trim, done}` as unknown to `$isunknown`, so the test asks about each output alone.

## The sar command bench

`tb/sar.sh` compiles both testbenches with `iverilog -g2012` into `$SIGNOFF_DIR` (build/sar outside sign-off), runs them with vvp and passes both logs to `python3 -m hgmeas sar`. That reader insists that each log ends with its count line, that the FAIL lines add up to it and that every other line is a PASS, a FAIL or the checks line. It prints `failures`, the sum of both counts, which the row logic holds at zero. A compile error, a crash, a time-out (the testbench stops itself after 5 ms of simulated time without its last line) or a garbled log exits non-zero, so the row fails.

| Figure | Value | Run |
|---|---|---|
| failures | 0 | `signoff sim signoff/hammock_gain.toml sar --corner typ`, 2026-12-23, RTL in Icarus |
| checks | 2403 (2378 testbench, 25 reset) | same run |
| done after en | 652.7 ns in every calibration | same run, behavioural model, not transistors |
| largest \|v_k\| with both searches in range | 2.34 mV (A = 3.1, B = -9.8 mV, at code 5), against 3.66 mV | same run, 258 calibrations |
| trim against its ideal code, unpinned | 152 equal, 141 one below, 5 two below, 1 one above | same run |
| itrim against its ideal code, unpinned | 130 equal, 176 one below, 2 two below, 2 one above | same run |

The run takes about a second.

## Flow

`flow/run.sh` runs hg_cal through the kit's stock OpenROAD flow (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/hg_cal/config.mk`) with WORK_HOME under build/, so nothing is written into the flow's own tree or the sources. Synthesis reads the SystemVerilog with Yosys's built-in read_slang. The settings that depart from the platform's defaults:

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | |
| DIE_AREA | 114.24 x 115.92 um | |
| CORE_AREA | 20.16 22.68 94.08 94.5 | leaves room for the TopMetal power ring, on the row grid |
| PLACE_DENSITY | 0.6 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 applies to the clock tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap fill breaks the rules |
| OR_SEED | 1 | fixed detailed-routing seed |
| NUM_CORES | 2 unless set | |

The constraints (`flow/hg_cal/constraint.sdc`) put a 20 ns clock on clk with 0.2 ns setup and 0.05 ns hold uncertainty and 5% early and late derates. cmp gets 6 ns of input delay against the rising edge, since the controller takes it on the falling edge. rst_n gets 4 ns. en is asynchronous, so it has a 10 ns max delay into the synchroniser and no hold check. The outputs get 4 ns, which leaves the DACs and the select drivers most of the cycle. Each input is driven by an sg13g2_buf_4, and each output has a 10 fF load.

The block synthesises to 131 cells (27 flops, 2293 um2). After placement, buffering and the clock tree (five buffers, two levels) it has 159 cells in 2506 um2, 47% of the 73.9 x 71.8 um core. The route has 3697 um of wire.

## The flow command bench

`flow/bench.sh` reruns the flow from scratch in `$SIGNOFF_DIR/flow`, then opens the routed database with the flow's SPEF in one OpenROAD session for each library corner (slow 1.08 V 125 C, fast 1.32 V -40 C), sets 5% early and late derates, and reports the worst setup and hold slack. It also runs check_antennas and the kit's own KLayout DRC deck on the final GDS with one thread. `python3 -m hgmeas flow` reads these reports and prints `slack_ns`, the worst of the four slacks, and `violations`, the sum of:

- the detailed router's DRC markers (`5_route_drc.rpt`),
- nets that break the antenna rules in OpenROAD's check_antennas,
- markers of the kit's KLayout deck (`run_drc.py`, every table but density).

The density rules are left out because a block of this size has no metal fill, and the kit's own antenna deck (`--antenna`) is not run, so antennas are counted by OpenROAD alone. Both corners are timed on the flow's one nominal extraction, not on separate minimum and maximum RC.

| Figure | Value | Run |
|---|---|---|
| setup slack, slow | 3.8311 ns | `signoff sim signoff/hammock_gain.toml flow --corner typ`, 2026-12-23, routed layout |
| hold slack, slow | 0.3401 ns | same run |
| setup slack, fast | 3.8219 ns | same run |
| hold slack, fast | 0.1149 ns | same run |
| slack_ns | 0.1149 ns | same run |
| router DRC, antenna nets, KLayout DRC | 0, 0, 0 | same run |
| violations | 0 | same run |

The worst setup path is cmp into the falling-edge flop, which is set by the 6 ns input delay. The worst hold path is between two state flops at the fast corner. The bench took 1 min 45 s of wall time on two cores.

## On transistors

The cal bench runs this RTL in ngspice through d_cosim (`bench/common/hg_cal_cosim.spice`). The wrapper has one input vector (clk, rst_n, en, cmp) and one output vector in the module's port order (cal, ocal, trim MSB first, itrim MSB first, done), sets every XSPICE delay, and drives each output pin through an sg13g2_buf_2.

We checked the wrapper on transistors with a scratch copy of the cal deck in which en falls at 900 ns, after done, and the transient runs to 1 us. The offset is averaged from 900 to 1000 ns and both words are read at 1000 ns. It ran through `signoff sim` on a scratch configuration that includes `signoff/hammock_gain.toml`, with `--corner typ --schematic`, on 2026-12-23 (3 min 3 s of one core). hg_core came from its schematic, because the drawn core in this tree does not yet have the unit's select switches.

| Figure | Value |
|---|---|
| ocal falls after en | 355.2 ns |
| done after en | 655.2 ns |
| trim, itrim | 31, 32 |
| offset at the 10 dB code after done | 0.64 mV |
| done after en falls | held |

After ocal fell, the differential output moved from 1.08 mV (null state) to 0.21 mV and was within 0.01 mV of that level about 9 ns later, apart from the latch's kick-back at each clock edge, so the 80 ns before the input MSB decision has a wide margin at typ. The other corners and the drawn core were not run.

## Planted faults

`tests/faults/cmp_rising_edge.patch` moves the cmp sampling flop to the rising edge. The controller then keeps or drops each bit on the latch's decision of the cycle before, made before the trial code reached the output. On a scratch copy of this tree, `tb/sar.sh` gives 807 failures in 2403 checks.

`tests/faults/input_settle_skipped.patch` sends the controller straight from trim's last bit to itrim's MSB trial when ocal falls, with no settling. The latch then decides the input MSB 20 ns after every gate net of the array has switched, inside the 60 ns that the array is given, and the input search takes 12 cycles in place of 15. On a scratch copy, `tb/sar.sh` gives 761 failures: the sequence check in each of the 394 calibrations that have one, 186 itrim checks and 181 residual checks, from decisions made on the null state.

Both are listed as `[[fault]]` entries of the row logic in `signoff/hammock_gain.toml`.

## What failed and how it was mended

The first run of the testbench failed every case after the first, because it waited for done to be high and done was still high from the previous calibration. It now waits for done's rising edge.

The first flow bench read the KLayout report from the deck's main table file, which the deck replaces with a merged `_full` report once every table has run. The reader failed on the missing file, as it should, and the bench now reads the merged report.

The two-search controller first went through the flow on the single search's floorplan (a 60.5 x 56.7 um core). It met timing and routed clean (slack 0.1141 ns, no violations, `signoff sim signoff/hammock_gain.toml flow --corner typ`, 2026-12-23), but at 73% utilisation the placer raised its target density from 0.6 to 0.75 on its own (GPL-0302). The core was enlarged to 73.9 x 71.8 um, which brings it back to about half full.
