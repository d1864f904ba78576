# Calibration logic

The controller `rtl/hg_cal.sv` runs the offset search. A rising edge of en, taken through a two-flop synchroniser, raises cal and loads trim with 100000. After four cycles of settling each bit from the MSB gets two cycles: the trial code settles for one, the latch decides on the next rising edge, and the controller samples cmp on the falling edge after it. A bit is kept when outp is still above outn. After bit 0, cal falls and done rises on the same edge, 15 cycles after cal rose. Trim and done then hold until rst_n or the next rising edge of en.

Note that the synchroniser's flops reset low. If en is still high when rst_n is released, the controller sees a rising edge two cycles later and searches again. This is the rule in the README's calibration paragraph (only rst_n or a new rising edge of en restarts the search), and the testbench holds the controller to it.

## Testbench

`tb/hg_cal_tb.sv` puts hg_cal in a behavioural loop of amplifier, trim DAC and latch, and runs in Icarus Verilog. The model follows the DAC as built. A trim bit at 1 steers its cell to outp, which lowers outp, and the half-unit cell sits on outn until done rises and then moves to outp. So the differential output is

    v = offset - step * (trim - 31.5) + step / 4    (done low)
    v = offset - step * (trim - 31.5) - step / 4    (done high)

and the ideal code, the one that leaves the smallest residual after done, is round(offset / step + 31.25), clipped to 0 and 63. A positive offset (outp above outn) therefore needs a larger code, and the search pins at 63 for an offset beyond the top of the range and at 0 beyond the bottom.

The latch decides on every rising edge while cal is high (its clock is gated by cal) and drives cmp, 1 when outp is above outn, a while after the edge. It reads trim as it stood before the controller's update at that edge, because the output has settled on the old code. Its own offset and input-referred noise shift the decision. The noise is drawn with `$dist_normal` from a fixed seed, so every run is the same.

| Model value | Setting | Where it comes from |
|---|---|---|
| trim step | 1.40 mV a code | 44.2 mV half range over 63 codes, trim bench at typ (`make corners`) |
| latch offset | 0.9 mV | near the latch's 0.91 mV sigma (latch bench, 20 samples) |
| latch noise | 0.506 mV rms, seed 20250 | the decision noise estimated from .noise at ss_hot on the schematic, latch and amplifier together (latch note) |
| decision time | 4 ns after the rising edge | the StrongARM at the slow corner (latch note) |
| clock | 50 MHz, en raised 7.3 ns after a rising edge | |
| code tolerance | the ideal codes for every offset within 0.9 + 4 x 0.506 = 2.9 mV | latch offset plus four sigma of noise |

With these numbers the search usually ends one code below the ideal one, because the latch's offset moves its threshold up by 0.9 mV. That is what the part will do, and it is why the latch is sized to its own budget.

Every check prints a PASS or FAIL line, and the bench ends with `checks = N` and `failures = N`. A failing case stays in the count.

| Check | Cases |
|---|---|
| final code within the tolerance of the ideal code | 128 offsets from -70.3 to +69.4 mV in 1.1 mV steps, which covers the 44 mV half range and goes 26 mV beyond it on each side, then -250, +250 and 0 mV |
| done within 1000 ns of en | every calibration (352.7 ns in each) |
| cal rises within three cycles of en, stays high 15 cycles, falls on done's rising edge, done low while cal is high, trim still outside a search | every calibration |
| trim, done and cal hold for 50 cycles after en falls, with the offset moved to -33 mV and cmp toggled every cycle | once |
| a new rising edge of en drops done, raises cal and searches again | once, at -33 mV |
| en falling in mid-search lets the search finish | once, at 21.7 mV |
| rst_n in mid-search clears cal, done and trim at once, and the search restarts with en held high | once, -8.4 then 27.3 mV |
| rst_n in mid-search with en low by release clears them too and leaves the controller idle at 100000 | once |
| cmp is right only from 4 ns to 15 ns after the latch's edge, and the complement outside | -20.3, 0.5 and 17.9 mV |
| the latch decides 9 ns after the edge, just before the falling edge | -20.3, 0.5 and 17.9 mV |

The windowed cmp is the direct check of the sampling edge. A controller that sampled on the rising edge, or on any edge but the falling one, would read the complement and miss the code.

We checked the bench against a few edits of a scratch copy of the RTL, none of them kept, with the first noise setting of 0.25 mV rms. Sampling cmp on the rising edge gave 72 failures, keeping a bit on the wrong sense of cmp 141, restarting on either edge of en 137, a shorter settle 138, and a reset code of 000000 71. A synchroniser whose last flop resets high passed, because the controller still sees en rise two cycles after release.

## Reset test

`tb/hg_cal_reset_tb.sv` starts with every input unknown (clk, rst_n, en and cmp at x). It then drives rst_n from x to 0 with the clock stopped at x, starts the clock with en and cmp still unknown, releases rst_n for three cycles, asserts it again while the clock runs, and stops the clock low and then at x. After each step and after every clock edge under reset it fails on any unknown bit of cal, trim or done, 25 checks in all. It ends with `reset_failures = N`.

Icarus 13 reports a concatenation of known bits such as `{cal, trim, done}` as unknown to `$isunknown`, so the test asks about each output alone.

## The sar command bench

`tb/sar.sh` compiles both testbenches with `iverilog -g2012` into `$SIGNOFF_DIR` (build/sar outside sign-off), runs them with vvp and passes both logs to `python3 -m hgmeas sar`. That reader insists that each log ends with its count line, that the FAIL lines add up to it and that every other line is a PASS, a FAIL or the checks line. It prints `failures`, the sum of both counts, which the row logic holds at zero. A compile error, a crash, a time-out (the bench stops itself after 5 ms of simulated time without its last line) or a garbled log exits non-zero, so the row fails.

| Figure | Value | Run |
|---|---|---|
| failures | 0 | `signoff sim signoff/hammock_gain.toml sar --corner typ`, 2026-12-23, RTL in Icarus |
| checks | 451 (426 testbench, 25 reset) | same run |
| done after en | 352.7 ns | same run, behavioural model, not transistors |

The run takes under a second.

## Flow

`flow/run.sh` runs hg_cal through the kit's stock OpenROAD flow (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/hg_cal/config.mk`) with WORK_HOME under build/, so nothing is written into the flow's own tree or the sources. Synthesis reads the SystemVerilog with Yosys's built-in read_slang. The settings that depart from the platform's defaults:

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | |
| DIE_AREA | 100.8 x 100.8 um | |
| CORE_AREA | 20.16 22.68 80.64 79.38 | leaves room for the TopMetal power ring, on the row grid |
| PLACE_DENSITY | 0.6 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 applies to the clock tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap fill breaks the rules |
| OR_SEED | 1 | fixed detailed-routing seed |
| NUM_CORES | 2 unless set | |

The constraints (`flow/hg_cal/constraint.sdc`) put a 20 ns clock on clk with 0.2 ns setup and 0.05 ns hold uncertainty and 5% early and late derates. cmp gets 6 ns of input delay against the rising edge, since the controller takes it on the falling edge. rst_n gets 4 ns. en is asynchronous, so it has a 10 ns max delay into the synchroniser and no hold check. The outputs get 4 ns, which leaves the trim DAC and the select drivers most of the cycle. Each input is driven by an sg13g2_buf_4, and each output has a 10 fF load.

The block synthesises to 79 cells (20 flops, 1530 um2). After placement, buffering and the clock tree (five buffers, two levels) it takes 1706 um2, 50% of the 60.5 x 56.7 um core. The route has 2136 um of wire.

## The flow command bench

`flow/bench.sh` reruns the flow from scratch in `$SIGNOFF_DIR/flow`, then opens the routed database with the flow's SPEF in one OpenROAD session for each library corner (slow 1.08 V 125 C, fast 1.32 V -40 C), sets 5% early and late derates, and reports the worst setup and hold slack. It also runs check_antennas and the kit's own KLayout DRC deck on the final GDS with one thread. `python3 -m hgmeas flow` reads these reports and prints `slack_ns`, the worst of the four slacks, and `violations`, the sum of:

- the detailed router's DRC markers (`5_route_drc.rpt`),
- nets that break the antenna rules in OpenROAD's check_antennas,
- markers of the kit's KLayout deck (`run_drc.py`, every table but density).

The density rules are left out because a block of this size has no metal fill, and the kit's own antenna deck (`--antenna`) is not run, so antennas are counted by OpenROAD alone. Both corners are timed on the flow's one nominal extraction, not on separate minimum and maximum RC.

| Figure | Value | Run |
|---|---|---|
| setup slack, slow | 3.8656 ns | `signoff sim signoff/hammock_gain.toml flow --corner typ`, 2026-12-23, routed layout |
| hold slack, slow | 0.3283 ns | same run |
| setup slack, fast | 3.8333 ns | same run |
| hold slack, fast | 0.1104 ns | same run |
| slack_ns | 0.1104 ns | same run |
| router DRC, antenna nets, KLayout DRC | 0, 0, 0 | same run |
| violations | 0 | same run |

The worst setup path is cmp into the falling-edge flop, which is set by the 6 ns input delay. The worst hold path is between two state flops at the fast corner. The bench took 1 min 39 s of wall time on two cores, of which the KLayout deck took about 47 s.

## Planted fault

`tests/faults/cmp_rising_edge.patch` moves the cmp sampling flop to the rising edge. The controller then keeps or drops each bit on the latch's decision of the cycle before, made before the trial code reached the output. The row logic catches it. With the first noise setting of 0.25 mV rms it gave 72 failures, both in `signoff run signoff/hammock_gain.toml -j 2` and in a run with `--only faults` on a copy of the configuration that lists this fault alone (116 s). With the noise estimate of 0.506 mV rms, the whole `signoff run signoff/hammock_gain.toml` of the merged tree (2026-12-23, SIGNOFF PASS) gave 65 failures on the patched copy and 0 failures in 451 checks on the clean one. The tolerance follows the noise setting, so the wider band accepts more codes on the patched copy too. The rows logic, slack and route passed in the same whole run with the figures above.

## What failed and how it was mended

The first run of the testbench failed every case after the first, because it waited for done to be high and done was still high from the previous calibration. It now waits for done's rising edge.

The first flow bench read the KLayout report from the deck's main table file, which the deck replaces with a merged `_full` report once every table has run. The reader failed on the missing file, as it should, and the bench now reads the merged report.
