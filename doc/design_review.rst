Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and working concrete cases through it by hand. Each finding below names the failing case, how bad it was, what the design does about it, and the test or run that covers it. R10 to R12 came from a second reading of the plan, R13 to R15 from the review of the first cut, R16 to R20 from the review of the layout plan, and R21 to R29 from runs on copies of the signed-off stage and a reading of the plan beyond it. Results are from the `make corners` run in `doc/corners.md` or from `signoff run signoff/hammock_gain.toml` on the same tree, unless a row says otherwise. Rows R1 to R25 and R28 to R29 were closed with hg_core extracted from its layout and the other blocks as schematics with estimated wire loads. Since hg_pair, hg_latch and hg_trimdac were drawn, those three and the core are extracted in every run of the whole circuit, and hg_cmfb and hg_select stay schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A 62-finger diode against a 46-finger unit gives K = 0.74, so the codes run from -6.4 to +3.6 dB and no row is measured at 10 dB.
     - blocks the 0 to 10 dB function
     - K set by the diode count. The first cut at 25 fingers still read -2.1 dB at code 0 because of the array's output conductance; the diode is now 19 fingers (K = 2.42).
     - gain bench prints codes 0 and 5: -0.21 and 9.82 dB at typ, -0.60 and 9.43 dB at ss_hot, 0.40 and 10.45 dB at ss_cold, 0.07 and 10.10 dB at ff_cold. The 0.6 um fingers cost 0.2 dB of absolute gain against the first cut, and the steps stay at 2.00 to 2.02 dB.
   * - R2
     - With wcs rppd at 1.08 V, vc reaches 0.93 V and P_c runs in triode, so the common-mode loop gain moves 5 to 10 times over the corners.
     - blocks common-mode control at ss
     - I_t*Rd/2 lowered to 50 mV (I_t 100 uA, Rd 1 kohm, RL 500 ohm); P_c is 600/0.5 so it keeps gain at 0.19 V of V_SD.
     - loop bench: vc 0.853, 0.872, 0.885, 0.824 V and phase margin 71.6, 75.3, 79.5, 68.3 deg at typ, ss_cold, ss_hot, ff_cold. vc stays above the plan's 0.87 V at both ss corners, and the loop holds there.
   * - R3
     - The trim DAC's 30 uA a side is missing from the common-mode replica, so the outputs sit 20 mV low and the start-up row can never settle.
     - blocks the startup row
     - The sense replica carries half the DAC current over M, and the V_base replica runs at the live diode's density.
     - startup bench: settled error -3.0, 2.7, -2.4, -3.4 mV at typ, ss_cold, ss_hot, ff_cold (own row cm_error, 10 mV). The spread under mismatch was 8.3 mV sigma on the first cut (startup bench, 20 samples at typ, `signoff sim` outside CI) and was not run again; no row bounds it.
   * - R4
     - A PMOS StrongARM resets its outputs low, which forces a NAND latch's outputs high at every reset, so every trial reads positive and the search ends at 111111.
     - blocks offset and calibration
     - NOR SR latch, behind two inverters a side; evaluate on the rising edge, sample on the falling edge.
     - cal bench ends at code 31 at every corner with offsets of 0.31 to 0.49 mV. In the search bench's 20 samples at most two of the six decisions disagree with the sign of the DC output, which the latch's offset explains; a latch that read every trial as positive would end at code 63.
   * - R5
     - The DAC's levels leave the search 0 to 1.27 mV above threshold, and with the latch at 3.5 sigma the worst sample reaches 5.5 mV.
     - eats the offset margin
     - Half-unit cell that changes side when done rises; latch budgeted at 1.0 mV sigma.
     - search bench, 20 samples at typ: residual before the move at most 4.20 mV, after it at most 3.49 mV (offset_mismatch row). The larger figures against the first cut come from the trim DAC's unit, a quarter larger. Latch offset 0.91 mV sigma over 20 samples (latch bench, own row latch_offset, see R15). The decision noise estimated from .noise is 486 uV rms at typ on the schematic (`signoff sim signoff/datasheet/datasheet.toml latchnoise --corner typ --schematic`), 218 uV from the latch alone and 434 uV from the amplifier's own output noise in calibration. The same command gives 463 uV at ss_cold, 506 uV at ss_hot and 466 uV at ff_cold. With the core extracted (the same command without `--schematic`) it is 448 uV at typ and 472 uV at ss_hot. The calibration logic's testbench now assumes 506 uV and still reports 0 failures (`signoff sim signoff/hammock_gain.toml sar --corner typ`). The cal and search benches are transients, in which the devices are silent, so their residuals carry none of this noise. A decision within about 1 mV of the threshold can flip and cost the last code, so we add four sigma of it (about 2 mV) to the worst search residual of 3.49 mV, which gives 5.5 mV against the 6 mV limit.
   * - R6
     - At ss_hot with 50 mV DC the low side's pair loses 34 mV of V_SD, and no single vicm fits both slow corners.
     - eats overshoot and gain margin at ss
     - Lower I_t*Rd/2 frees headroom; vicm stated at 0.30 V.
     - step bench, pair's least V_SD: 0.203, 0.210, 0.168, 0.226 V at typ, ss_cold, ss_hot, ff_cold, and overshoot at most 0.022 mV. Full scale at code 0 (fullscale bench, `make crossings`, ±75 mV on each gate) compresses by 0.58 dB at ss_cold and 0.65 dB at ss_hot, with the pair's least V_SD at 0.146 and 0.105 V and the tails' at 0.275 and 0.342 V. No row bounds it (note on the crossings).
   * - R7
     - 84 calibration transients and a 4.8 us whole run need about 417 core-minutes, over 200 minutes on 2 cores.
     - blocks CI
     - Full calibration at the four nominal corners only; the mismatch offset row is a trim-search bench; the whole run is about 3.5 us.
     - The sign-off runs the calibration transient at the four corners only. With the core extracted, `signoff run signoff/hammock_gain.toml` took 16 min 25 s of wall time (96 core-minutes) on 8 cores, before the latch was resized, and `signoff run signoff/hg_core.toml` about 17 s (see R18).
   * - R8
     - With wcs Rd at 85 C, flicker at 10 MHz, the switches and the source, the noise estimate was 13.2 to 13.8 nV/rtHz against 15.
     - eats the noise margin
     - Pair 200/0.3, tails 90/1 at L = 1 um, target 13 nV/rtHz at ss_hot.
     - noise bench: 11.42 nV/rtHz at ss_hot and 9.72 at typ with the core extracted. The split at ss_hot, from the same bench on the schematic (`signoff sim ... noise --corner ss_hot --schematic`, 11.42 nV/rtHz): diodes 31%, pair 25%, Rd 17%, tails 13%.
   * - R9
     - The first step's sigma was 0.046 dB once the unit block and the beta, dW and dL terms are counted, so four sigma plus rounding is 0.197 dB.
     - eats the step margin
     - One finger size for the whole array, smallest block 12 fingers. The finger is now 0.56/0.6 um (R20).
     - gain_step row, 30 samples at typ: worst 0.059 dB with the 0.56/0.6 um finger (0.040 dB with 0.74/0.8 um).
   * - R10
     - Nothing forces the 10 dB code during calibration, so a search made at 0 dB leaves about 5 mV sigma at 10 dB.
     - breaks the offset row in use
     - Each gain bit is ORed with cal at its select driver (hg_select).
     - trim, search and cal benches hold the gain pins at 0 dB while cal is high and measure the offset at 10 dB: offset_mismatch 3.49 mV worst, offset 0.49 mV worst. The OR now sits in hg_select.
   * - R11
     - A user may raise en as soon as the supply is up; the search then runs while vc and the outputs are still settling.
     - breaks calibration at start-up
     - en may rise no earlier than 2 us after vdd, ibias and the references are valid (README).
     - run bench raises en exactly 2 us after its supply ramp: done after 345 ns, step error 0.031 dB (function_typ).
   * - R12
     - What en falling after done does is undefined, and a level-enable reading clears the trim while in use.
     - breaks the offset row in use
     - Trim and done hold when en falls; only rst_n or a new rising edge of en restarts.
     - cal bench drops en after done and measures the offset after that: done still high at every corner (own row trim_hold). The sar bench checks the same rule in Icarus, with a new rising edge of en and rst_n in mid-search restarting the search (own row logic, 0 failures, `signoff sim signoff/hammock_gain.toml sar --corner typ`).
   * - R13
     - With 50 mV DC at the input, a one-step gain change moved V_base by 46 to 86 mV and the output common mode by 41 to 52 mV for a few ns, with a 5 mV tail for about 20 ns. The differential overshoot was only 0.35 mV, so no row caught it.
     - a column ADC sees the spike
     - Half-size dummy switches on V_base driven by baseb (XSD) and on the live nodes driven by base (XSE), a MIM on V_base, and a select driver with crossing edges. Own row cm_step, at most 10 mV at every corner.
     - step bench prints cm_step_mv and against_mv. With the live-node dummies as well (XSE, see the note on the gain-change common mode) cm_step_mv is 4.9, 5.1, 4.5 and 4.6 mV at typ, ss_cold, ss_hot and ff_cold with the core extracted (own row cm_step), against_mv at most 0.54 mV and overshoot at most 0.022 mV. Without XSE it was 16 to 39 mV.
   * - R14
     - In the whole run rst_n starts low with no edge and the clock starts 2 us later, so the controller's flops stay unknown in Icarus and the DAC sees trim 000000 until en: 35.9 mV at code 0 before calibration, against 0.3 mV at the reset code.
     - hides pre-calibration behaviour
     - rst_n rises with the supply and pulses low at 120 ns, before the clock starts.
     - run bench prints trim_before_en: 32 at typ (own row trim_reset). done_ns and the six gains are unchanged.
   * - R15
     - The latch's 0.97 mV sigma, on which the offset margin rests, came from a scratch bench that was not kept.
     - the offset margin is unverifiable
     - Latch offset bench kept: hg_latch fed through the load segments, clocked through kit buffers, cmp into a kit flop, thresholds by bisection after a high and after a low decision.
     - latch bench, 20 samples at typ (own row latch_offset): 1.15 mV sigma as first kept, 0.91 mV after the tail went to 1 um and the input pair to 4 x 8/0.625 um (latch note). Hysteresis within 16 uV in every sample. Drawn and extracted, the 8 um cell read 1.11 and then 1.21 mV over the same seeds, about half of it from Magic's device order giving other draws, so the input pair went to 4 x 12/0.625 um: 0.719 mV on the extracted latch (`signoff run signoff/hg_latch.toml`, where the row now sits beside the locked 6 mV row on the same 20 samples) and 0.803 mV over 60 samples (note on the drawn latch).
   * - R16
     - Block 5's gate floats through a 340 ps dead time and takes about 8 fC from its switches, so the 4 to 5 step lifts the output common mode by 25 to 30 mV.
     - blocks the 10 mV target
     - No interlock in hg_select. The switches conduct only well above vdd/2, so crossing edges leave the gap, and the dead time is now set by the final inverters' skew.
     - Shortest gap at the level where a switch reaches 10 kohm, with the live-node dummies: 26 ps at typ, 79 ps at ss_hot, 109 ps at ss_cold and 5 ps at ff_cold (scratch runs of the step deck, not kept). The first cut's gap was 0.37 to 0.73 ns at vdd/2. cm_step as in R13.
   * - R17
     - At codes 0 and 1 about 90 unselected fingers a side turn a V_base step into 3.3 times as much output common mode, and 10 mV would need about 2.4 pF.
     - eats the 10 mV target
     - Half-size dummies on V_base (XSD) with baseb rising ahead of base, and the 20 x 20 um MIM (about 0.6 pF).
     - V_base moves at most 8 mV on any step with the live-node dummies (scratch runs of the step deck). The cm_step row covers the 1 to 0 step with the others, as in R13.
   * - R18
     - Once the core is extracted, the whole circuit grows from about 290 to about 720 devices and every transient costs about 2.5 times as much, so about 95 core-minutes of sign-off become about 240.
     - eats the CI aim
     - The whole run no longer forces a 50 ps step (200 ps at most, the clock's edges are breakpoints of its source), and the start-up transient is 1 us instead of 3 us.
     - Each transient bench timed once at typ with the core extracted, `signoff sim ... -j 1` while other runs shared the machine: run 409 s, cal 263 s, step 124 s, startup 67 s, power 12 s, latch 36 s a sample (latch alone). On the schematic before the change the run took 347 s and startup 56 s, after it 158 s and 28 s, with the run's gains moved by at most 0.0001 dB. The whole sign-off as in R7.
   * - R19
     - The tuned replica resistor is 9.14 kohm (18.25 RL). Nine units give 9.0 kohm and move the settled common mode by about 6 mV (ff_cold about 9 mV off), and ten give about +37 mV.
     - eats the cm_error margin
     - Every resistor is the one 2 x 7.45 um rppd unit. RL is two in parallel, Rd one, the replica nine in series with seven in parallel (9.14 kohm). The sense replica's DAC share (XCT, 1.8/4 um) re-centres what is left over the corners.
     - startup bench, cm_error row: -3.0, 2.7, -2.4 and -3.4 mV at typ, ss_cold, ss_hot, ff_cold with the core extracted. The unit segments pass lvs as drawn.
   * - R20
     - The gate nets gp1..gp5, gn1..gn5 had no wire estimate. With 60 fF on each, the first cut's bandwidth at ss_hot fell from 105.1 to 84.1 MHz, and wider switches made it worse (78.3 MHz at twice the width).
     - blocks the bandwidth row on the extracted core
     - Fingers 0.56/0.6 um instead of 0.74/0.8 um at the same density, switches kept at 0.5 um a finger, trim DAC unit a quarter larger for the higher untrimmed offset. Gate buses fed at each group's centre in the layout, MIM off the array.
     - ac bench with 60 fF on each gate net, schematic: 105.6 MHz at ss_hot and 105.4 at ss_cold (note on gate nets and bandwidth). Extracted gate nets 28.5 to 55.6 fF (design note on the drawn core). ac with the core extracted: 123.1, 110.8, 104.1 and 139.6 MHz at typ, ss_cold, ss_hot, ff_cold (bandwidth and core_bandwidth rows). Since the unit got its own switches (R21) the same rows read 110.5, 103.4, 94.2 and 124.7 MHz.
   * - R21
     - After a calibration at 10 dB, 20 samples at typ read 1.18, 2.78, 4.63, 6.12, 7.29 and 8.22 mV worst at codes 5 to 0. The trim sits at the outputs, while the pair, tail and diode part of the offset scales with the code.
     - a user at any code but 10 dB gets an uncalibrated part
     - Two-part trim: a second 6-bit DAC into the diode nodes for the part that scales, the output DAC for the rest. The output DAC is searched in a null state with every output gate on V_base (the unit now has select switches like a gain block), then the input DAC at 10 dB. A short between the diode nodes was tried for the null state and dropped, because the switch barely conducts at ss_cold (note on the two-part trim).
     - search bench, own row offset_every_code, 20 samples at typ: 3.33 mV worst over the six codes (sample 10, code 0), 1.2 to 1.3 mV sigma at each code. offset_mismatch at 10 dB: 3.09 mV. cal bench: codes 31 and 32 and 0.16 to 0.90 mV at the four corners, done 655 ns after en.
   * - R22
     - Start-up bench, 20 samples at typ: the settled output common mode had 10.5 mV sigma and one sample settled 21.4 mV off vocm, never inside the start-up row's window. The two replicas gave most of it.
     - a column ADC's input range, and the start-up row under mismatch
     - Both replicas grown to four times their area at the same W/L and current, as series pairs of the array's own finger (a longer finger put V_base 35 mV under the live node). Tail copy and XCT re-centred (note on the output common mode under mismatch).
     - cm bench, an operating point at 10 dB, own row cm_mismatch, 20 samples at typ: worst -15.9 mV (sample 4), 7.0 mV sigma. cm_error on the startup bench: -2.8 to -0.2 mV at the four corners.
   * - R23
     - The latch's 0.45 to 0.5 mV rms decision noise was absent from the search's transients and added to the offset margin only on paper.
     - the offset row was judged without a known error
     - The search bench adds a seeded random current between the outputs at each of its twelve decisions, sized from the latchnoise estimate of the corner (440, 428, 465 and 419 uV rms with the core extracted). The seed follows the mismatch sample.
     - offset_mismatch and offset_every_code with the noise, as in R21.
   * - R24
     - Two clean clones' CI took 34 and 40 minutes on an 8-core review machine, about twice the development machine's time. The calibration transient at ss_hot alone took 21 to 24 minutes of one core there.
     - eats the CI aim, worse with each drawn block
     - ss_hot's cost was not its step count (22020 time points against 22449 at typ) but the sparse solver's pivot order: 30641 fill-ins against 2511 at typ. With pivrel=1e-6 ss_hot runs as fast as typ. The transients leave their step to error control (a ceiling of 0.2 to 2 ns instead of 20 to 200 ps), the operating-point benches move pins with alter and go straight to source stepping, and the whole run's tone starts after done (note on the cost of the transients).
     - `signoff run signoff/hammock_gain.toml` alone: 11 min 49 s, against 24 min 58 s before these changes on the same circuit; longest bench run the whole run, 6.6 minutes of one core. `bash .ci/run` on a clean clone: 17 min 36 s in a first run with every bench about a third slower (the whole run 8.9 minutes of one core), then, with the whole run's clock stopped after done and the two configurations signed off side by side, 14 min 36 s, passed, longest bench runs the calibration transient (5.6 minutes of one core) and the whole run (5.5 minutes). The margin to 15 minutes is thin and this machine's speed varies by a third (note on what the benches cost). With four blocks drawn, three clean-clone runs took 15 min 33 s to 17 min 44 s. The simulated extractions now write each set of parallel fingers as one instance with the kit's multiplier m (the same nominal figures, about a third of the time, and slightly more current-factor spread in the mismatch samples), the calibration transient uses the trapezoidal rule, and the block configurations run at a lower priority: `bash .ci/run` on a clean clone of commit 3412815 took 11 min 39 s and passed, longest bench runs the whole run (3.4 minutes of one core) and the calibration transients (2.0 to 2.3 minutes).
   * - R25
     - If both half cells moved at done, the output DAC's half code would be counted twice at 10 dB (0.70 mV at typ), and a sample at 3.49 mV would read 4.19 mV.
     - eats the offset margin past 6 mV
     - The output DAC's half cell is steered by ocal and moves when its search ends, so the input search takes it in. Only the input DAC's half cell moves at done.
     - search bench, residual_before_mv and offset_code5_mv in each sample; the logic testbench's ideal codes model both half cells (calibration logic note).
   * - R26
     - A drawn latch's systematic offset (about 2 mV from 2.5 fF more clock coupling to one integrating node) passes both a sigma row and a 6 mV row.
     - eats the offset margin unseen
     - Belongs to the drawn latch: an own row on its nominal offset, at most 0.3 mV at every corner. The latch is drawn mirror-symmetric about its input pair, and clkb reaches dp, dn, lp and ln only through the reset switches, 0.082, 0.082, 0.083 and 0.083 fF. The first cut read 51 to 90 uV, because the Metal3 hop where dp and dn cross on the axis gave dn 0.032 fF more to the supplies than dp. Short Metal2 spurs on dp, sized against the extraction, balance them to 0.9 aF.
     - own row latch_nominal in `hammock_gain.toml`: offset_abs_mv at most 3.9 uV, the bench's resolution, at all four corners on the extracted latch (`signoff sim signoff/hg_latch.toml latch --corner typ,ss_cold,ss_hot,ff_cold --samples 0`, note on the drawn latch; the sign-off run's figure is in the README).
   * - R27
     - The drawn latch's row on the whole amplifier would cost about 77 core-minutes.
     - eats the CI aim
     - Belongs to the drawn latch: its own configuration runs the latch-alone bench.
     - `signoff/hg_latch.toml` runs the latch-alone bench on the extracted latch. Its 20 samples at typ serve both the locked 6 mV row and the 1.0 mV sigma row, which moved there from `hammock_gain.toml`, and `hammock_gain.toml` runs the bench only with nominal devices at the four corners for latch_nominal. The bench searches the threshold after a low decision among the 16 cells around the first threshold, which took one extracted run from 33.2 s (22 transients) to 23.5 s (15) with the same 40 thresholds over the 20 samples. The CI time is in the README.
   * - R28
     - The three-stage plan rested on the two-part trim, but each stage still ends at its latch's threshold plus half a code, about 31 mV sigma behind a 30 dB stage.
     - misdirects the later work
     - The cascade's trims are searched at the chain's output, or the stages get offset cancellation between them. The cascade gets its own plan and review.
     - none yet; no row depends on it (cascade in signoff/pending).
   * - R29
     - The THD row fixes the output swing and names no code, but the model judged it at 10 dB only. At code 0 each gate sees up to 75 mV against 50 mV of degeneration.
     - a stretch row shown as met that is missed
     - The model's thd_dbc is the worst of the six codes. The gm-boosted pair of the reference design is planned for it.
     - model bench in the sign-off run: -31.2 dBc at code 0 (ff_cold) against -46 dBc, and -57.3 to -55.2 dBc at 10 dB. Codes 0 to 2 miss at every corner. The stretch row stands in signoff/pending.
