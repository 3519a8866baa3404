Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
were given only the requirements and the plan. They worked concrete cases through it with
difference-equation runs of the loop and the kit's model cards; no circuit was simulated in
the review. A second reading of the plan against the specification added case S1. The
first whole modulator on schematic transistors was then reviewed from its netlists, its
benches and one signoff run (D1 to D8), and the plan as changed after it was read once more
(P1 to P5). The version with every transistor row met and the first integrator drawn was
reviewed from its netlists, benches, ngspice's statistics and one CI run (C1 to C4), and the
plan as changed after that was read again (Q1 to Q5). The table gives each finding, its fix,
and the test or run that covers it. "Pending" means the part that carries the test is not
built yet and the item stands in the open list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a1 = 1/4 a full-scale test stimulus drives v1 to 1.0 to 1.2 vref and v2 to
       1.5 to 1.7 vref, past the OTA range at ss_cold; clipping drops test-mode SNDR from
       75 dB to 41 to 56 dB.
     - high
     - States scaled without changing a bit: a1 = 1/8 (Ci1 = 8 pF for Cs1 = 1 pF),
       b = 1/4, a2 = 1/3. Test mode then peaks at 0.66 vref (v1) and 0.54 vref (v2).
     - Capacitor values in switches1 and switches2. ``make peaks`` ran test mode at
       -6 dBFS at ss_cold once, outside CI, on the circuits of commit d4421d8 with the
       first integrator extracted: settled peaks 0.50 vref (v1) and 0.25 vref (v2), and
       single outputs leave vcm by up to 0.57 V (v1) and 0.22 V (v2) inside a cycle,
       kicks included. The same run tracks the stimulus within 0.024 % FSR. An earlier
       run, before the settling fixes of D1 and D2 and the comparator latch capacitors,
       read 0.62 and 0.72 vref and 1.42 % FSR. The model clips v1 and v2 at each corner's
       OTA range from the model bench (OTA1 0.64 V differential at ss_hot, 0.88 V at
       ss_cold, fast mode); a test-mode model record is pending with the self-test logic.
   * - R2
     - The sinc3 residue overstates THD+N by 1.8 to 4.2 dB, because shaped quantization
       noise near the band edge is weighed wrongly and the fit removes stimulus noise
       that the FFT counts.
     - high
     - Reference path from the resonator's multi-bit sine; residue power measured in the
       converter's band through a comb at 64 and a droop-compensating half-band filter;
       mean square weighted with the FFT's window.
     - Model bench, row selftest_error: 8 seeds a mode at every corner through the bit-true
       logic model: the self-test reads -0.24 to +0.04 dB from the FFT of the same record
       (signoff sim of the model bench at the four corners, commit 01a2f37).
       tests/test_selftest.py: white, second-order shaped and 1/f residues read within
       0.1 dB of their known in-band power as sparse tones and within 0.3 dB of the
       windowed FFT as dense noise (all within 0.03 dB on the 4096-sample window).
   * - R3
     - A fit of w2 and w3 on the one-bit sequences leaves most of the tone (w2 + w3 =
       0.70, self-test SNDR 8 dB with 1 mV offset).
     - medium
     - Fit w2, w3 and the offset on the decimated signals.
     - tests/test_selftest.py: on model records with noise and a 1 mV input offset, w2 + w3
       lies within 1e-3 of the stimulus gain (1 and 0.98), and the fitted offset within
       1e-4 of full scale.
   * - R4
     - A modulator with loop delay inside the resonator lets the amplitude run away;
       a delay-free error-feedback coder spreads noise around the tone (stimulus SQNR
       84 dB fast, 75 dB slow).
     - high
     - Lossless resonator in exact integer arithmetic (every update a shear by a
       rounded function of the other state, so the orbit closes), then a separate
       third-order one-bit CIFB modulator with an overload flag.
     - tests/test_stimulus_generator.py runs the RTL for 2^17 cycles with the fast and
       slow words: bit-exact against the Python model, drift under 0.01 dB, in-band
       SQNR at least 95 dB, flag clear; a start at 0.95 of full scale sets the flag.
   * - R5
     - Test-mode records are 5 to 7 dB noisier than analog ones, so one record cannot
       serve both the SNDR rows and the self-test row, and a threshold from 76 dB
       rejects good parts.
     - medium
     - Separate analog and test-mode records per mode and corner; threshold from
       test-mode records of a part at the SNDR limit.
     - Model bench: analog records for sndr_fast and sndr_slow, test-mode records for
       selftest_error, and the project row selftest_threshold: test-mode readings of a part at
       76 dB and of one at 73 dB (analog) lie 2.0 to 2.5 dB apart, and the midway threshold
       separates all 16 readings at every corner and mode but one (slow mode at ss_cold, where
       one record of the part at the limit reads 0.5 dB under it). Still open.
   * - R6
     - Switching C2s to the references as well as C2d makes b = 1.5 (SQNR 71.8 dB).
     - medium
     - C2s bottom plates go to vcm in phase 2; only C2d feeds back.
     - switches2 wiring; the tt run of benches/integrator2_step.sp, in which v1 = 0
       moves v2 by a2 b vref per cycle: -66.64 mV for y = 1 and +66.67 mV for y = 0,
       against 66.67 mV (signoff sim of integrator2_step at tt).
   * - R7
     - OTA loops checked in one phase only; OTA2 loses margin in phase 1 (beta 0.54 to
       0.91, load 0.71 to 0.34 pF).
     - medium
     - ota_ac measures the differential and common-mode loops of both OTAs in both
       phase networks; each row takes the worst.
     - ota_ac at every corner (rows ota_phase_margin and cmfb_phase_margin). The weakest
       case is OTA2 in its phase-1 network, 68.8 degrees at ss_cold.
   * - R8
     - In the frozen phase-2 network the OTA inputs see only capacitors and the CMFB
       node floats, so the operating point is singular.
     - medium
     - DC closed in the bench only; the CMFB node's level comes from a short clocked
       transient; loops broken with a probe.
     - ota_ac converges at every corner, with the output common mode within 5.5 mV of
       vcm (ff_hot, phase 1).
   * - R9
     - Input and reference switches at 1.1 to 1.3 V have too little gate drive at
       ss_cold as single lvt devices.
     - medium
     - Transmission gates on inp, inn, refp, refn and v1; single nfet_01v8_lvt only on
       vcm nodes.
     - benches/switch_ron.sp, run outside CI at every corner (signoff sim of switch_ron):
       the worst transmission gate over 0.5 to 1.3 V is 1338 ohm at ss_cold and 377 ohm at
       ff_hot, against 2 kohm. The agreement is measured in the post of every wake_fast
       run, at the five inputs from -0.7 to +0.7 V; outside CI it read 0.012 % FSR at tt
       (0.3 V), 0.061 % at ff_hot (-0.7 V), 0.037 % at ss_hot (+0.7 V) and 0 at ss_cold
       (-0.25 V).
   * - R10
     - A settle figure from kind models would come from an unchecked layout.
     - medium
     - integrator1 gets its own configuration of kind analog with DRC and LVS, and its
       layout key in nanotest.toml.
     - Pending with the drawn integrator1; until then settle runs on the schematic.
   * - R11
     - Without tmax a 110 us transient takes 170k steps and CI overruns.
     - medium
     - Every transient gives tstep and tmax; breakpoints carry the edges.
     - Every bench deck gives tstep and tmax. One wake_fast run at tt took 7 min 9 s of
       wall time beside other runs, against the plan's two minutes, so the plan's CI
       estimate was too low; the datasheet gives the revised count.
   * - S1
     - selftest_error could be computed in floating point while the logic stores w2 and
       w3 in a short format. With 12 fractional bits each weight is off by up to 2^-13,
       and with the taps nearly in phase at 1 kHz 2.4e-4 of the tone (-72 dBc) remains.
       Against -75 dBc of test-mode noise the logic reads 4.6 dB low while the
       floating-point row passes and the logic bench agrees with an equally coarse model.
     - high
     - selftest_error is computed by the same bit-true model that the logic bench checks,
       with the weights rounded to their stored format, and the rounding is part of the
       1 dB budget. The weights are stored with at least 16 fractional bits, so the
       rounding residue is below -95 dBc.
     - The model bench fits w2 and w3 on each record, rounds them to 18 bits with 16
       fractional bits and runs the bit-true model of the logic (nanotest/selftest.py),
       which the logic bench checks against the RTL bit for bit (row logic_bench).
   * - D1
     - The phase-2 top-plate switches in switches1 are single lvt NMOS with the gate at vdd.
       At ss_cold and 1.62 V their threshold near the summing-node level nearly equals the
       gate drive, so settling there takes 290 ns while a slew-plus-linear estimate gives
       about 126 ns.
     - high
     - Transmission gates on the top-plate switches of both networks. Most of the 290 ns
       turned out to come from the common-mode feedback, whose regular-Vt switches barely
       passed vbn at ss_cold; they are lvt now (design failures, "Settling at ss_cold held
       back by the common-mode loop").
     - settle at every corner on integrator1's extraction (rows settle, settle_test,
       settle_peak); switch_ron prints ron_sum_ohm and ron_sum2_ohm for the new gates over
       0.9 to 1.2 V (446 and 889 ohm at ss_cold against about 80 kohm for the NMOS alone).
   * - D2
     - The settling budget has no slewing, and the settle row's step is the smallest one
       the first integrator meets. A test-mode step (1.6 V differential on the bottom
       plates) or a -6 dBFS peak against the opposite bit needs about 183 and 155 ns at
       ss_cold by hand estimate.
     - high
     - ib1 doubled to 40 uA in fast mode (10 uA slow); the settle bench prints the
       test-mode and peak steps as well, held by the project's rows settle_test and
       settle_peak at 150 ns.
     - settle at every corner with all three steps. On the schematic at ss_cold: 88.7,
       114.9 and 101.8 ns (signoff sim of settle at ss_cold).
   * - D3
     - The wake-up error of the 8 mismatch samples at tt spreads from -9.5 to +13.6 mV
       (sigma 6.7 mV), about five times what OTA1's devices explain, and the path is not
       known.
     - high
     - Not a circuit path: the spread came from the solver tolerance of the system runs
       (design failures, "Hot-corner errors and offset spread that came from the solver").
       At trtol 3 the first integrator alone drifts by an input-referred offset of -2.5 to
       +2.7 mV over the 8 samples at tt (sigma 1.6 mV), which matches its devices.
     - wakeup_mismatch at tt in CI, and ``make mismatch`` once outside CI (datasheet,
       "Results"): sigma 0.96 to 1.55 mV in fast mode at ss_cold, ss_hot and ff_hot and
       1.63 to 1.67 mV in slow mode at tt and ss_hot, worst sample 0.153 % FSR.
   * - D4
     - ota_ac biases the OTAs from ideal 20 and 10 uA sources at every corner, never runs
       slow mode, and forces the CMFB's inner node from a bench source.
     - medium
     - ota_ac instantiates the bias cell in both modes, the OTA and both switch networks
       as built, and breaks the common-mode loop with a probe between the OTA's cmfb and
       cmgate pins.
     - ota_gain, ota_phase_margin and cmfb_phase_margin at every corner, both modes, both
       OTAs and both phase networks.
   * - D5
     - DC errors at the hot corners that neither an offset nor a gain error explains
       (convert_slow 1.15 % FSR at ss_hot with the y = 1 step 4.6 % too large; +7.9 mV at
       -0.4 V and -7.0 mV at +0.05 V at ff_hot).
     - high
     - Following the charge from one clk rise to the next showed single steps 2 to 80 mV
       off in some cycles only when the solver's truncation tolerance was loose; at trtol 1
       and 3 every step lay within 0.2 mV of its ideal value. The system runs now use
       trtol 3 from one include (design failures, "Hot-corner errors and offset spread
       that came from the solver"). No leakage path was found. The error left at ff_hot
       in slow mode (1.068 % FSR) came from the comparator's output latch, which the solver
       now and then flipped on a clk edge in phase 2, so that the DAC references swapped
       under the integrators; each latch node now carries a MIM capacitor (design failures,
       "Comparator output latch flipped by the solver in phase 2").
     - wakeup, convert_slow, wakeup_low and wakeup_high at every corner in CI, and the
       project rows bit_hold_fast and bit_hold_slow, which count bitout changes while clk
       is low and allow none. Before the CI run, convert_slow on commit d4421d8 read
       0.031, 0.006, 0.031 and 0.037 % FSR at tt, ss_cold, ss_hot and ff_hot (signoff sim
       of convert_slow at the four corners), with no change of bitout in phase 2; the CI run
       of commit 5c7a38c read 0.031, 0.006, 0.037 and 0.037 % FSR.
   * - D6
     - At enable both OTA outputs leave vcm for about 1.2 us, and with 0.9 FS at the input
       v2 sits at the rails for 30 us, so a wake-up window at 10 us reads wrong.
     - high
     - Precharge after enable (P1): the clock generator holds both integrators in reset for
       8 clk cycles after en, the OTAs hold their outputs at vcm and the CMFB sense node at
       vbn until then, and the release falls on a phase-2 boundary.
     - enable_start (rows enable_cm1 and enable_cm2, 50 mV) at every corner; wakeup_low
       and wakeup_high at -0.7 and +0.7 V at every corner.
   * - D7
     - The stimulus run could not finish, because any XSPICE instance makes ngspice take
       its truncation tolerance from xtrtol, whose default is far tighter than trtol.
     - medium
     - stimulus_tt sets xtrtol beside trtol (both 3 now, see D5).
     - stimulus_tt at tt in CI (row track_stimulus).
   * - D8
     - The planned self-test band measure (sinc3 at 64 and a low-pass with its transition
       at 9.5 to 10.5 kHz) reads up to 1.5 dB low, because 17 to 42 % of the in-band noise
       lies near the band edge and shaped noise folds through the sinc3 comb.
     - high
     - A fourth-order comb at 64, then a low-pass that decimates by 2 with its transition
       within 9.75 to 10.25 kHz and at least 60 dB of stopband.
     - Row selftest_error at every corner in both modes: worst 0.24 dB (model bench at the
       four corners, commit 01a2f37). The half-band has
       63 dB of stopband from 10.25 kHz and is flat within 1e-5 dB to 9.75 kHz with its
       coefficients as stored (tests/test_selftest.py).
   * - P1
     - Holding the CMFB and integrator charge through power-down cannot work: a floating
       node drifts about 1 V/ms at 85 C, the right level depends on the mode, and no bench
       starts from a held state.
     - high
     - Precharge after enable, released at a phase-2 boundary after 8 clk cycles, which
       covers the 1.2 to 2.2 us that the OTAs' own cascode and sink biases need.
     - enable_start at every corner (first enable after power-up). enable_again, outside
       CI: 1 ms of en low at ff_hot gave 35.1 and 17.5 mV; fast to slow while en is low
       gave 11.8 and 10.9 mV at tt and 1.4 and 1.5 mV at ss_cold (both OTAs, from the first
       phase 2). These three runs were made before the last change to the sense switch
       and at trtol 20.
   * - P2
     - Test-mode readings of a part at the SNDR limit and of one 3 dB below lie about
       1.2 dB apart, so a midway threshold tolerates only about 0.6 dB of self-test error.
     - high
     - The band measure is held to 0.5 dB for the threshold decision.
     - Project row selftest_threshold: the band measure puts no record on the other side
       of the threshold from its own FFT at any corner or mode; the one open case is the
       record's own scatter.
   * - P3
     - An eighth-order elliptic low-pass meets neither the transition nor the droop of the
       sinc4 comb (3.65 dB at 10 kHz), which reads about 2 dB high.
     - medium
     - A 5-tap droop-compensating FIR at 40 kHz, then a fifteenth-order elliptic half-band
       built as two all-pass branches at 20 kHz (seven coefficient multiplies per output
       sample).
     - tests/test_selftest.py: comb and FIR together flat within 0.05 dB to 10 kHz; the
       bit-true chain passes 5 and 9 kHz within 0.05 dB and stops 12 and 25 kHz by more than
       60 dB.
   * - P4
     - The CI budget had no basis in measured run times and no owner; 250 CPU-minutes does
       not fit a 2-core machine's 120 minutes.
     - medium
     - .ci/run prints its wall and CPU time, and the whole run is held under 200
       CPU-minutes.
     - .ci/run of this version (its last two lines).
   * - P5
     - Running settle on the drawn integrator1 with ideal bias sources would judge the
       layout at a current that the chip never gets (20 uA against 14 uA at ss_cold).
     - medium
     - integrator1's own configuration runs the same settle bench, with integrator1 from
       its extraction and the bias, clock generator and second integrator from their
       schematics.
     - signoff run of signoff/integrator1.toml (DRC, LVS, extraction, settle rows).
   * - C1
     - CI took 271 CPU-minutes on 8 cores, which a 2-core machine cannot finish within
       two hours. One fast cycle of the whole modulator cost 1.84 s of CPU at tt, and the
       agreement would have added 20 long runs.
     - high
     - integrator1 is simulated from the project's own extraction with parallel fingers
       merged and written as ``m=N mult=N`` (80 MOS instead of 173); the precharge count
       is three toggle stages of the project's own transistors, and every other logic gate
       of the clock generator and the comparator is drawn as transistors (497 MOS in the
       modulator instead of 559); ota_ac trims its holds before a short clocked run; the
       agreement is judged in the wake_fast runs themselves.
     - ``.ci/run`` of commit aee4cb6: 246 CPU-minutes and 36 min on 8 cores, still over 200 and open in
       signoff/pending with its attempts. A fast cycle costs about 1.0 s at tt against
       1.84 s; the datasheet gives the CPU of each bench.
   * - C2
     - An enable after 1 ms of en low read 42.7 and 55.5 mV of common-mode error at tt
       and 59.9 and 81.5 mV at ff_hot, against 50 mV.
     - high
     - The circuit was not the cause. From every node at 0 V and from every node at vdd,
       20 us of en low left each node of the modulator within 5 mV of the other start at
       tt, ss_cold, ss_hot and ff_hot, and the 1 ms record after release matched the
       20 us one. The deck's own measure drifted: ngspice keeps a meas result to seven
       significant digits, 1 ns at 1 ms, and the phase-end samples stepped from the
       measured clock period ran into the switching kicks. The enable benches now write
       their waveforms and nanotest.enable judges them at full precision.
     - enable_defined_cm1 and enable_defined_cm2 (every node from 0 V and from vdd) at
       every corner, and enable_after_off_cm1 and enable_after_off_cm2 (1 ms of en low in
       fast mode, and with slow mode selected while en is low) at ss_hot and ff_hot, all at
       most 14.4 mV in the ``.ci/run`` of commit aee4cb6.
   * - C3
     - The kit's logic cells in the clock generator and the comparator carry no junction
       areas or wire loads, and a 35 fF capacitor held the comparator's latch against the
       solver.
     - medium
     - Every gate of both cells is drawn as the project's own transistors with junction
       areas and an estimated 2 fF wire load between count stages. Without the latch
       capacitors convert_slow at ff_hot still gave 8 bit changes in phase 2 and
       0.861 % FSR (signoff sim, outside CI), so they stay.
     - bit_hold_fast and bit_hold_slow read 0 at every corner in the ``.ci/run`` of commit aee4cb6. The
       comparator bench at the four corners (signoff sim, outside CI) resolves 1 mV in
       1.27 to 3.12 ns with offset and hysteresis under 0.02 mV.
   * - C4
     - A fault aimed at the agreement would rerun 20 long runs.
     - medium
     - The circuit fault that moves a model figure is aimed at the model bench:
       ota1_mirror_one_finger sets the fast-mode mirror of OTA1's bias to one finger of
       twelve, so phase 2 slews (sndr_fast 60.1 dB at ss_cold in signoff sim).
     - The fault run of the ``.ci/run`` of commit aee4cb6 fails sndr_fast.
   * - Q1
     - The levers first named for C1 (the merged extraction at 0.68 of the cost, a count of
       three flip-flops) leave about 1.1 s a fast cycle, and the long runs alone would then
       take 226 CPU-minutes; a looser solver (reltol 3e-3) read 1.84 % FSR at ff_hot.
     - high
     - Every bench has its share of 200 CPU-minutes, the agreement is judged on the 28
       wake_fast runs themselves instead of 20 runs of its own, and the solver stays at
       reltol 1e-3 and trtol 3.
     - ``.ci/run`` of commit aee4cb6 prints its wall and CPU time last (246 CPU-minutes), and signoff/pending
       keeps the CPU item open with its five recorded attempts.
   * - Q2
     - An agreement bench that reran the model's whole extraction in each of its runs
       would add about 145 CPU-minutes.
     - high
     - The post of each wake_fast run takes only what a dc input depends on (the OTAs' dc
       gains, the first integrator's dc error from a run of a few cycles, the comparator's
       offset and hysteresis) from short block decks, through the model bench's own
       functions; a post takes about 35 s of CPU. The post skips mismatch samples, whose
       block decks would draw their own mismatch, not the modulator's.
     - agreement at five inputs and four corners in the ``.ci/run`` of commit aee4cb6: at most 0.061 % FSR
       (ss_cold, +0.7 V) against 0.5 %.
   * - Q3
     - Merged fingers written as mult alone simulate as one finger, since the kit's device
       subcircuits pass only m to the transistor.
     - high
     - Each merged device is written as ``m=N mult=N`` with the summed junctions of its
       fingers (layout/merge_fingers.py).
     - signoff run of signoff/integrator1.toml (LVS of the layout, the merged netlist taken
       through the extracted key). settle at tt and ss_cold on the merged and on Magic's
       netlist agree within 0.2 ns (signoff sim, outside CI). OTA1's offset over 24
       mismatch samples at tt (ota1_offset, three seeds of 8): sigma 1.38 mV on both
       netlists, and 3.80 mV with m and no mult.
   * - Q4
     - A cascode at minimum length cannot fail an SNDR row: the loop keeps 80.6 dB with
       OTA1 at 20 dB of gain.
     - medium
     - The slip was chosen with the model: the fast-mode mirror of OTA1's bias at one
       finger instead of twelve leaves phase 2 slew-limited (ota1_mirror_one_finger).
     - The fault run of the ``.ci/run`` of commit aee4cb6 fails sndr_fast; on a patched copy the model bench
       printed 60.1 dB at ss_cold and 81.2 dB at tt (signoff sim).
   * - Q5
     - 1 ms of en low at ss_cold moves a floating node about as far as 0.1 us does when
       hot, so a 1 ms run there cannot show an undefined node.
     - medium
     - enable_again starts every node of the modulator at 0 V in one run and at vdd in
       another, through uic and a bench ground held at -vdd, and releases after 5 us of en
       low; the 1 ms runs stay at ss_hot and ff_hot.
     - enable_defined_cm1 and enable_defined_cm2 in the ``.ci/run`` of commit aee4cb6: at most 14.4 and
       9.0 mV (ff_hot), and the 0 V and vdd starts differ by at most 1.9 mV.
