Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
were given only the requirements and the plan. They worked concrete cases through it with
difference-equation runs of the loop and the kit's model cards; no circuit was simulated in
the review. A second reading of the plan against the specification added case S1. The
table gives each finding, its fix, and the test or run that covers it. "Pending" means the
part that carries the test is not built yet and the item stands in the open list
(signoff/pending).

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
     - Capacitor values in switches1 and switches2. The model's clipping at each
       corner's OTA range is pending with the model; the test-mode transistor run at
       ss_cold that prints the integrator peaks is pending.
   * - R2
     - The sinc3 residue overstates THD+N by 1.8 to 4.2 dB, because shaped quantization
       noise near the band edge is weighed wrongly and the fit removes stimulus noise
       that the FFT counts.
     - high
     - Reference path from the resonator's multi-bit sine; residue power measured in the
       converter's band through a comb at 64 and a droop-compensating half-band filter;
       mean square weighted with the FFT's window.
     - Pending with the self-test logic and the model: selftest_error over at least
       8 seeds; estimator tests with white, second-order shaped and 1/f residues.
   * - R3
     - A fit of w2 and w3 on the one-bit sequences leaves most of the tone (w2 + w3 =
       0.70, self-test SNDR 8 dB with 1 mV offset).
     - medium
     - Fit w2, w3 and the offset on the decimated signals.
     - Pending with the self-test logic: w2 + w3 within 1e-3 of the signal transfer
       gain on a model record with noise and offset.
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
     - Pending with the model and the self-test logic.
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
       ff_hot, against 2 kohm. The agreement bench at -0.5 and +0.45 V is pending with
       the model.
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
     - Pending with the self-test logic and the model.
