nanotest-adc datasheet
======================

nanotest-adc is a fully differential second-order switched-capacitor sigma-delta modulator
with a one-bit output, for SKY130 with 1.8 V devices. It runs at an oversampling ratio of
128 in a fast mode (2.56 MHz clock, 10 kHz band) and a slow mode (640 kHz clock, 2.5 kHz band,
a quarter of every bias current). A test pin lets the first integrator take a one-bit
stimulus in place of the analog input, so the converter can be tested from digital signals
alone.

Every figure below is from a transistor-level simulation in ngspice with the kit's models,
and names the run that made it. The first integrator is drawn, and every bench simulates it
from the project's own Magic extraction (capacitance only, parallel fingers merged); the other
cells are simulated from their schematics with junction areas, the second integrator with
estimated wire loads. The SNDR rows come from a behavioural model whose parameters are
simulated on those blocks at each corner.

Operation
---------

The loop is the Boser-Wooley form with two delaying integrators:

.. code-block:: text

   v1[k+1] = v1[k] + a1 (x[k] - y[k])
   v2[k+1] = v2[k] + a2 (v1[k] - b y[k])
   y[k]    = sign(v2[k])

with a1 = 1/8, b = 1/4 and a2 = 1/3 in units of vref, so y = z^-2 x + (1 - z^-1)^2 e. The
first integrator samples the input on Cs1 = 1 pF (four 250 fF MIM units a side) in phase 1
and moves the bottom plates to refp or refn by the bit in phase 2, into Ci1 = 8 pF. In test
mode the phase-1 bottom plates go to refp or refn by the stimulus bit instead of the input.
In the second integrator C2s = 0.5 pF samples v1 and returns to vcm in phase 2, and only
C2d = 0.125 pF switches to the references, into Ci2 = 1.5 pF.

Phase 1 lies inside clk high and phase 2 inside clk low. The comparator decides on the
rising edge of the early phase 1, and its SR latch holds the bit until the next decision, so
bitout is valid from 30 ns after a clk rise until the next clk rise. The host captures
bitout on the falling edge of clk. A stimulus bit launched on a clk rise appears in the bit
captured two cycles later.

Enable low stops the clock phases, shorts both integrating capacitors, resets the SR latch
(bitout low), clears the precharge count and turns every bias current off, so nothing is
held through power-down: from every node at 0 V and from every node at vdd, the modulator
comes out of 5 us of power-down in the same state within a few millivolts. After enable
rises, the clock generator keeps both integrators shorted for 8 clk cycles while the OTAs
hold their outputs at vcm and their common-mode sense node at the selected mode's reference.
The OTAs' own cascode and sink biases need 1.2 to 2.2 us after enable in fast mode, which
the count covers in either mode. The integrators are released about 1 ns after the eighth
phase 2 ends (2.91 us after enable in fast mode, 11.5 us in slow mode), so the first phase 2
after release starts from vcm. An enable after a long power-down behaves as the first one. Mode may change only while enable is low. Wake-up is specified
for DC inputs within plus or minus 0.7 V (0.875 of full scale).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - analog input around vcm, full scale plus or minus vref differential
   * - refp, refn, vcm
     - input
     - reference from the host: 1.3, 0.5 and 0.9 V (vref = 0.8 V differential)
   * - clk
     - input
     - 2.56 MHz in fast mode, 640 kHz in slow mode, 50% duty
   * - en
     - input
     - high to convert, low to power down
   * - fast
     - input
     - high for fast mode, low for slow mode
   * - test
     - input
     - high selects the stimulus branch
   * - stim
     - input
     - stimulus bit, 1 charges Cs1 to +vref
   * - bitout
     - output
     - modulator bit, 1 for positive

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias
     - beta multiplier (5 uA core, res_high_po), start-up, enable switches, output mirrors of
       40 uA (ib1) and 10 uA (ib2) with three of four fingers switched off in slow mode
   * - ota
     - folded cascode with an nfet_01v8_lvt input pair (80 um^2 each), switched-capacitor
       common-mode feedback with lvt switches, precharge switches that hold the outputs at
       vcm and the sense node at vbn until release, 3.5 times its reference current from
       the supply
   * - comparator
     - StrongARM, clock gate, buffers and NAND SR latch, every gate drawn as transistors
       with junction areas; the latch's two nodes carry 4 x 4 um MIM capacitors
   * - clockgen
     - non-overlapping phases from two cross-coupled NOR gates with transistor delay stages,
       drivers as single transistors with fingers (hvt PMOS where the output is low in
       power-down), the 8-cycle precharge count (three static toggle stages that count the
       ends of phase 2 and stop at release), decoding of the input, stimulus and feedback
       switches; every gate drawn as transistors with junction areas
   * - switches1, switches2
     - transmission-gate switches on the input, reference, v1 and phase-2 top-plate paths,
       single lvt NMOS on vcm nodes, cap_mim_m3_1 arrays

Self-test logic
---------------

The self-test logic (top module ``selftest`` in rtl/) runs on clk beside the modulator. With
test high, its stimulus generator drives stim, and the logic takes bitout back on every
falling edge of clk. A lossless resonator in exact integer arithmetic (a12 = 2^-6, a21 from
the tone select, amplitude from the start value) makes a 24-bit sine, and a third-order
one-bit modulator encodes it as stim with an in-band SQNR of at least 95 dB. Each a21 word is
a sum of four or fewer signed powers of two, so the resonator needs adders and no multiplier.
The stim bit of cycle k is launched on rising edge k, and the bit captured on the falling edge
inside cycle k carries the stimulus of cycle k - 2. rst_n low loads the start value and clears
every register, and the first rising edge of clk with run high is cycle 0 of the record.

The bit drives four integrators of 26 bits. The first three, sampled every 128 cycles and
followed by three combs, give the converter's output (sinc3 at 128, 20 kHz in fast mode),
and the fourth feeds a sinc4 comb at 64 (40 kHz). The resonator's sine, rounded to a full
scale of 2^16, drives four integrators of 42 bits, read after inputs 60 and 61 of every 64
by two more sinc4 combs, so the reference lies exactly z^-2 and z^-3 behind the bit. Every
comb is one subtractor that steps through its stages in turn. After each output of the
bit's sinc4 comb, a sequencer runs one frame of 42 or 43 steps on a shared 42 by 9 bit
multiplier with a 60-bit accumulator: the residue (the bit's comb less w2 and w3 times the
reference combs, saturated to 24 bits), the 5-tap droop compensation over the five residues
before the present one, one all-pass branch of the half-band filter and, every second frame,
the half-band output, the window weight and the two weighted sums. The compensation flattens
the sinc4 droop (3.65 dB at 10 kHz) to within 0.05 dB. The half-band, a fifteenth-order
elliptic built as two branches of first-order all-pass sections at 20 kHz, decimates by 2
with its transition from 9.75 to 10.25 kHz and 63 dB of stopband. The band-limited residue
is weighted with (1 - u)^20, where u = ((2i + 1 - N)/N)^2 over the N samples of the window,
which lies within 0.02 of the FFT's seven-term Blackman-Harris window squared. After 32
warm-up samples and the 4096 window samples at 20 kHz (2^19 cycles), a restoring divider by
the fixed window sum gives the mean square and then the mean, and power is the mean square
less the square of the mean, so the offset is removed. All of it scales with clk, so slow
mode measures its own 2.5 kHz band.

.. list-table::
   :header-rows: 1

   * - Steps
     - Frame of an even residue
     - Frame of an odd residue
   * - 0 to 6
     - residue
     - residue
   * - 7 to 16
     - droop compensation
     - droop compensation
   * - 17 to 29
     - second all-pass branch, three sections
     - first all-pass branch, four sections, to step 33 with the half-band output
   * - 30 to 41
     - window weight of the coming band sample
     - weighted sums of the band sample and its square, steps 34 to 42

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the modulator's clock, 2.56 MHz in fast mode, 640 kHz in slow mode
   * - rst_n
     - input
     - asynchronous reset, active low
   * - run
     - input
     - high while the test runs
   * - tone[1:0]
     - input
     - resonator word a21: 0 for 1 kHz at 2.56 MHz (6464), 1 for 1 kHz at 640 kHz (103424),
       2 for a period of 511.9 cycles (161792)
   * - start[39:0]
     - input
     - start value of the resonator's quadrature state, which sets the amplitude; its low
       34 bits are loaded
   * - weight2[17:0], weight3[17:0]
     - input
     - stored weights, signed, 16 fractional bits
   * - threshold[39:0]
     - input
     - THD+N power limit, in the units of power
   * - bitout
     - input
     - the modulator's bit, 1 for positive
   * - stim
     - output
     - stimulus bit
   * - overload
     - output
     - the stimulus modulator overloaded, sticky
   * - sample[22:0], sample_valid
     - output
     - sinc3 output, signed, full scale 2^21, valid for one cycle in every 128
   * - power[39:0]
     - output
     - THD+N power in units of 2^-48 of full scale squared, valid with done
   * - pass
     - output
     - power at most threshold, valid with done
   * - saturated
     - output
     - the residue or the half-band output clipped, sticky
   * - done
     - output
     - high from the end of the measurement until reset

done rises at cycle 528,566 (206.5 ms in fast mode, 825.9 ms in slow mode). The residue
path keeps running after done, so saturated also covers the residue and half-band samples
that follow the window.

Weights and threshold
~~~~~~~~~~~~~~~~~~~~~

The weights are fitted per part by least squares on decimated signals. A first test
records the sinc3 output over the window, and nanotest.selftest.fit fits w2, w3 and an
offset to the sinc3 of the two delayed sines, which the bit-true model of the stimulus
generator computes from the tone select and start value. The weights are stored as 18-bit
numbers with 16 fractional bits, and a second test with them gives the THD+N power. The
self-test SNDR is the power of the fitted sine over the THD+N power, and the threshold pin
holds the power that a part at the threshold SNDR reads (nanotest.selftest.threshold_pin),
so pass means a THD+N power at or below it.

The threshold comes from the model bench. A part at the SNDR limit (76 dB with an analog
input at -6 dBFS) and one 3 dB below it read about 2 to 2.5 dB apart in test mode, since
test mode is 5 to 7 dB noisier than an analog input, and the threshold lies midway between
their mean readings. Test-mode records of 2^17 cycles scattered by about 1 dB from one noise
seed to the next, mostly through the OTA's 1/f noise, so the window holds 2^19 cycles.

Self-test against the FFT
~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs, per mode and corner, eight test-mode records of the model (the
stimulus generator's bit-true model at -6 dBFS, 1 kHz, 2^19 + 4352 cycles, each with its own
noise seed), fits the weights on each record, rounds them to their stored format and runs the
logic's bit-true model. The self-test SNDR is compared with the windowed FFT SNDR of the same
cycles. The threshold check runs eight records each of a part whose noise is scaled until its
analog SNDR reads 76 dB and of one at 73 dB. The figures come from ``signoff sim`` of the model
bench at each corner on commit 01a2f37.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - self-test less FFT (dB), 8 seeds
     - FFT SNDR (dB)
     - threshold (dB)
     - lowest reading at the limit, highest 3 dB below (dB)
     - readings on the wrong side
   * - tt, fast
     - -0.21 to -0.01
     - 77.4 to 78.8
     - 72.59
     - 73.58, 71.71
     - 0
   * - tt, slow
     - -0.14 to -0.03
     - 75.1 to 75.9
     - 71.72
     - 72.40, 70.92
     - 0
   * - ss_cold, fast
     - -0.13 to +0.03
     - 75.1 to 75.9
     - 71.63
     - 72.32, 70.79
     - 0
   * - ss_cold, slow
     - -0.14 to -0.02
     - 75.0 to 75.6
     - 71.25
     - 70.74, 70.80
     - 1 (open)
   * - ss_hot, fast
     - -0.17 to +0.04
     - 77.5 to 78.5
     - 72.54
     - 73.50, 71.66
     - 0
   * - ss_hot, slow
     - -0.15 to 0.00
     - 75.0 to 75.7
     - 71.68
     - 72.31, 70.97
     - 0
   * - ff_hot, fast
     - -0.24 to +0.01
     - 77.1 to 77.8
     - 72.69
     - 73.53, 72.01
     - 0
   * - ff_hot, slow
     - -0.10 to +0.01
     - 74.8 to 75.5
     - 71.74
     - 72.69, 70.98
     - 0

The worst self-test error is 0.24 dB (ff_hot, fast mode) against the specification's 1.0 dB.
The self-test reads slightly low on average because it counts the noise in the tone's and
the DC's window lobes, which the FFT leaves out. In slow mode at ss_cold one reading of the
part at the limit falls 0.5 dB below the threshold, while its own FFT falls there too, so the
band measure flips no decision at any corner. That record's 1/f noise sets it, and the row
stays open (signoff/pending).

.. figure:: plots/selftest_tt.png

   Self-test SNDR against the FFT SNDR of the same record, eight seeds in each mode at tt,
   with lines at 0 and plus or minus 1 dB. Made by nanotest/plots.py (``make model-plots``)
   from the records of the model bench run at tt on commit 01a2f37.

Implementation
~~~~~~~~~~~~~~

The stock OpenROAD flow for sky130hd (``make flow``, flow/config.mk) places and routes the
logic at 20 % core utilization, with both Liberty corners repaired and timed. In a run with
these settings on the RTL of commit 01a2f37 it holds 19,898 cells and 176,961 um^2 of cell
area (fill and tap cells left out; antenna diodes, clock tree and repair buffers counted),
in a core of about 0.79 mm^2. Detailed routing ends with no violation. With the 5 % derate
the setup and hold slack are 166.1 and 0.597 ns at the slow corner (ss, -40 C, 1.60 V) and
165.7 and 0.179 ns at the fast corner (ff, -40 C, 1.95 V). The antenna repair after detailed
routing is left out to save CPU time, and 13 nets still break the antenna rule; the flow
bench prints that count. The run took 33 CPU-minutes and 18.5 minutes on two threads,
23 CPU-minutes of it in detailed routing. Yosys with the typical Liberty (synth -flatten
-noabc -booth, dfflibmap, abc -liberty) maps the logic to 13,385 cells and 118,246 um^2 with
1,862 flip-flops, of which the stimulus generator takes 2,752 cells.

The plan's budget of 8,000 cells is not met. The widths that the bit-true arithmetic needs
keep 1,862 flip-flops, most of them loading under an enable, and the reference path alone
holds four 42-bit integrators, two taps and two four-stage comb chains, because the sinc4 of
a full-scale sine reaches 2^40. The item stands in signoff/pending.

.. figure:: plots/selftest_layout.png

   The self-test logic as routed by the stock flow. Made by flow/layout_plot.py
   (``make flow_plot``) from the GDS of the flow run above.

Results
-------

The rows of the specification at the four corners (tt; ss_cold 1.62 V -40 C; ss_hot
1.62 V 85 C; ff_hot 1.98 V 85 C) are in the README, from one ``.ci/run`` of commit
aee4cb6. Figures that no row holds:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - supply power, fast mode
     - 345.5 uW tt, 212.1 uW ss_cold, 305.6 uW ss_hot, 527.3 uW ff_hot
     - wake_fast, 0.3 V in, in ``.ci/run``
   * - supply power, slow mode
     - 101.5 uW tt, 61.9 uW ss_cold, 89.8 uW ss_hot, 156.9 uW ff_hot
     - convert_slow, -0.25 V in, in ``.ci/run``
   * - power-down current (stretch row, met)
     - 0.009 uA at ff_hot
     - powerdown, in ``.ci/run``
   * - bias outputs ib1 and ib2, fast mode
     - 40.1 and 10.1 uA tt, 27.9 and 7.0 uA ss_cold, 39.8 and 10.0 uA ss_hot, 55.0 and
       13.8 uA ff_hot; a quarter of each in slow mode
     - startup, in ``.ci/run``
   * - wake-up error over the 8 mismatch samples at tt, signed
     - -0.88 to +1.46 mV, sigma 0.79 mV
     - wakeup_mismatch, in ``.ci/run``
   * - on-resistance of the phase-2 top-plate transmission gates, 0.9 to 1.2 V
     - first integrator 192 ohm tt, 446 ohm ss_cold, 114 ohm ff_hot; second integrator
       383, 889 and 229 ohm
     - switch_ron, signoff sim on earlier circuits with the same switches
   * - worst input transmission-gate on-resistance, 0.5 to 1.3 V
     - 1338 ohm ss_cold
     - switch_ron
   * - comparator resolution time, 1 mV input
     - 1.74 ns tt, 3.12 ns ss_cold, 2.76 ns ss_hot, 1.27 ns ff_hot, with the latch
       capacitors; offset 0.008 to 0.015 mV and hysteresis 0.001 to 0.002 mV
     - comparator, signoff sim at the four corners on the circuits of this version
   * - gaps between the clock phases (p2p off to p1e on at clk rise, p1 off to p2 on at
       clk fall)
     - 3.0 and 3.9 ns tt, 4.9 and 6.4 ns ss_cold, 4.4 and 5.8 ns ss_hot, 2.2 and 3.0 ns
       ff_hot
     - clockgen_timing, signoff sim at the four corners on the circuits of this version
   * - release of the integrators after en
     - 2.91 us in fast mode and 11.5 us in slow mode at every corner
     - enable_start and enable_again, in ``.ci/run``

The corners that cross the locked ones were run once with ``make crossings`` on commit
d4421d8's circuits, before the clock generator and comparator gates were drawn as
transistors and before the merged extraction, and were not rerun on this version, with the first integrator from its extracted layout in settle and from
its schematic in ota_ac; the comparator column comes from a rerun of the comparator bench
after its latch capacitors went in. Every block works at each of them and every figure meets
the limit that the same row has at the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing corner
     - settle / test / peak (ns), extracted
     - OTA gain (dB), phase margin, CM phase margin (deg), worst case
     - bias_startup (us), ib1 fast (uA)
     - comparator resolve (ns), offset (mV)
     - worst input switch (ohm)
   * - ss, 1.62 V, -40 C, typical passives
     - 94.4 / 112.3 / 102.8
     - 71.6, 66.6, 83.5
     - 0.107, 32.0
     - 2.67, 0.014
     - 1338
   * - ff, 1.62 V, 85 C, low passives
     - 55.6 / 67.7 / 61.6
     - 68.2, 67.6, 83.6
     - 0.087, 52.6
     - 1.49, 0.009
     - 558
   * - ss, 1.62 V, -40 C, low passives
     - 79.0 / 90.4 / 84.4
     - 71.6, 66.0, 83.8
     - 0.107, 37.9
     - 2.48, 0.013
     - 1338
   * - ff, 1.98 V, 85 C, high passives
     - 79.3 / 99.0 / 88.8
     - 71.2, 68.9, 81.9
     - 0.052, 40.8
     - 1.35, -0.034
     - 377

``make mismatch`` ran the 8 locked mismatch samples once, outside CI, on earlier circuits
with Magic's unmerged extraction of the first integrator (not rerun on this version): fast mode at ss_cold on commit d4421d8, and fast mode at ss_hot and
ff_hot and slow mode at tt and ss_hot on commit e5414d0 (the two differ only in the clock
generator's power-down leakage). In the slow-mode runs the bench's post-processing stopped
because ``make mismatch`` did not pass vin_dc to the samples; the simulations ran at the
deck's -0.25 V, and the figures below come from running the same post-processing on their
records with vin_dc = -0.25 V by hand. Signed errors; sigma is the sample standard deviation.

.. list-table::
   :header-rows: 1

   * - Mode, corner, DC input
     - error range (mV)
     - sigma (mV)
     - worst (% FSR)
   * - fast, ss_cold, 0.3 V
     - -1.86 to +0.98
     - 0.96
     - 0.116
   * - fast, ss_hot, 0.3 V
     - -1.95 to +2.05
     - 1.49
     - 0.128
   * - fast, ff_hot, 0.3 V
     - -2.44 to +1.76
     - 1.55
     - 0.153
   * - slow, tt, -0.25 V
     - -2.05 to +2.34
     - 1.67
     - 0.146
   * - slow, ss_hot, -0.25 V
     - -2.05 to +2.25
     - 1.63
     - 0.140

No sample changed bitout while clk was low.

CPU time
--------

The ``.ci/run`` of commit aee4cb6 took 36 min of wall time (2168 s) and 246 CPU-minutes
(14786 s) on 8 cores, over the 200 CPU-minutes that a 2-core machine needs to finish within
two hours; the item stays open in signoff/pending. A second clean-clone run of the same
circuits and benches (commit b0b372d, which changes only documents) took 43 min and 295
CPU-minutes, with every bench slower by about a fifth, so the machine's own speed moves the
figure by that much between runs. CI prints the time of each run from its
run folder; a run is one single-threaded ngspice with its post, so on 8 busy cores its wall
time stands for its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run (min)
   * - wake_fast (wake-up, mismatch, agreement in its post)
     - 28
     - 160.4
     - 6.5
   * - convert_slow
     - 4
     - 22.2
     - 6.0
   * - stimulus_tt
     - 1
     - 21.6
     - 21.6
   * - enable_again
     - 12
     - 13.9
     - 2.7
   * - settle (nanotest and integrator1)
     - 8
     - 12.4
     - 1.7
   * - ota_ac
     - 4
     - 3.9
     - 1.1
   * - model
     - 4
     - 3.5
     - 1.0
   * - enable_start, powerdown, startup
     - 9
     - 2.1
     - 0.4
   * - faults, build, Python tests
     -
     - about 6
     -

A fast cycle of the whole modulator costs about 1.0 s of CPU at tt on a lightly loaded
machine (a 0.3 V wake_fast run with its post took 315 s, signoff sim on this version; the
post takes about 35 s) and 1.1 s in the CI run above, against 1.84 s before the merged
extraction and the transistor-level gates. Side by side on a 20 us wake_fast run at tt the
merged extraction took 58 to 63 s against 68 to 77 s on Magic's unmerged netlist, and the
gates drawn as transistors 64.0 s against 74.7 s. The agreement post skips mismatch samples.

Simulation notes
----------------

The whole-modulator benches (wake_fast, convert_slow, stimulus_tt, powerdown, enable_start,
enable_again) run at ngspice's default relative tolerance with a truncation-error tolerance of 3. At 7 and
above, trapezoidal steps across the clock edges left up to about 0.1 pC of false charge on
the first integrator's summing nodes in some cycles, which showed as DC errors of up to
1.2 % FSR at the hot corners and as a spread of the mismatch samples several times what the
devices explain. At trtol 3 every step of the first integrator agreed with a run at trtol 1
within 0.2 mV. The block benches keep reltol = 1e-4.

An XSPICE instance anywhere in a deck (d_cosim and its bridges in stimulus_tt) makes ngspice
take the truncation-error tolerance from xtrtol instead of trtol, and its default cut every
clock edge into steps of 20 to 30 ps. stimulus_tt therefore sets xtrtol beside trtol.
Before that, its first 5 us took 7165 accepted and 3360 rejected time points through d_cosim
against 865 and 58 with a plain stimulus source, and the whole run did not finish in 60
minutes.

ngspice keeps a meas result to seven significant digits, which is 1 ns at 1 ms. The enable
benches therefore write their waveforms and nanotest.enable judges them at full precision;
a measure inside the deck had drifted into the switching kicks after 1 ms of power-down and
read 42.7 mV where the waveform gives 8.0 mV.

ngspice's devices make no noise in a transient, so no transistor figure here includes
thermal or flicker noise. The model takes the OTA's input-referred noise from .noise at the
operating point, which is an estimate, since ngspice has no periodic noise analysis.

The two plots below were made by nanotest/plots.py, the generator behind ``make plots``,
from the tables that the ``.ci/run`` of commit aee4cb6 wrote;
the generator was run on those tables by hand, not through ``make plots``, which would run
both benches again.

.. figure:: plots/wake_fast_tt.png

   Fast-mode wake-up at tt with 0.3 V in: a 63-tap triangular mean of bitout after en
   rises. Run: wake_fast at tt in the ``.ci/run`` of commit aee4cb6.

.. figure:: plots/stimulus_tt.png

   Test mode at tt: the 255-tap triangular mean of bitout against that of the stimulus
   bits two cycles earlier, and their difference. Windows that start before en + 10 us are
   drawn too, so the first part of the lower trace lies outside the window that
   track_stimulus judges (0.061 % FSR). Run: stimulus_tt at tt in the ``.ci/run`` of
   commit aee4cb6.

Behavioural model
-----------------

The SNDR rows are judged on a cycle-by-cycle model of the loop (nanotest/model.py) whose
parameters come from short block simulations at the same corner (the model bench,
nanotest/model_bench.py, with its decks in benches/model/). The first integrator comes from
its extraction and the other cells from their schematics. Each integrator has the leak and
gain error of its OTA's dc gain and clips at the differential output where that OTA's
incremental gain has fallen to a tenth of its dc value. The first integrator's phase 2 slews
at an effective rate and then settles with one time constant, fitted so that the model
reproduces the settling times of the three bottom-plate steps of the settle bench (0.1 %,
from a first integrator held in phase 2); the phase leaves half a cycle less 10 ns. The
input carries the kT/C noise of Cs1 (4kT/Cs1 a cycle), OTA1's white noise sampled through
the phase-2 loop (S/(4 tau)) and its 1/f noise, the comparator has its offset and
hysteresis, and the dc error of the first integrator (OTA1's offset and the charge on the
summing nodes) is an input offset. ngspice has no periodic noise analysis, so the OTA noise
is an estimate from .noise at the operating point. Each mode runs 2^17 cycles of a -6 dBFS
sine at 1 kHz with four noise seeds, and the worst SNDR is printed.

.. list-table::
   :header-rows: 1

   * - Parameter, fast mode unless marked
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Cs1, Ci1 (pF)
     - 1.000, 8.00
     - 1.134, 9.07
     - 1.134, 9.07
     - 0.875, 7.00
   * - OTA1, OTA2 dc gain (dB)
     - 72.3, 71.8
     - 72.4, 71.6
     - 70.2, 71.6
     - 71.4, 71.3
   * - OTA1, OTA2 output range (V differential)
     - 1.00, 1.24
     - 0.88, 1.08
     - 0.64, 0.92
     - 1.00, 1.32
   * - OTA1 white noise (nV/rtHz), flicker K (V^2)
     - 20.6, 1.33e-11
     - 19.1, 1.22e-11
     - 24.2, 1.45e-11
     - 21.4, 1.44e-11
   * - settling of the 1.6, 0.8 and 1.2 V steps (ns)
     - 90.1, 71.2, 80.1
     - 138.3, 109.6, 127.6
     - 113.2, 94.2, 103.6
     - 66.6, 54.5, 59.2
   * - effective slew rate (V/us), time constant (ns)
     - 3.94, 9.29
     - 2.57, 14.58
     - 3.57, 12.91
     - 5.94, 7.37
   * - slow mode: slew rate (V/us), time constant (ns)
     - 1.02, 27.8
     - 0.62, 38.2
     - 0.89, 33.8
     - 1.54, 21.3
   * - dc error at the input (mV), charge on the summing nodes (fC)
     - 0.198, 0.198
     - 0.033, 0.037
     - 0.328, 0.372
     - 0.349, 0.305
   * - comparator offset, hysteresis (mV)
     - 0.018, 0.002
     - 0.029, 0.003
     - 0.026, 0.003
     - 0.015, 0.002
   * - stimulus charge over feedback charge
     - 0.9992
     - 1.0057
     - 1.0003
     - 0.9986
   * - sndr_fast, sndr_slow (dB)
     - 81.9, 81.9
     - 82.3, 82.0
     - 81.6, 81.5
     - 80.7, 80.3

The figures are those that the model bench printed in the ``.ci/run`` of commit aee4cb6.
The settle bench reads 69.9, 87.8 and 78.2 ns at tt in the same run for the same steps, and
the model bench's short steps lie within 4.5 ns of it at every corner. OTA1's offset is below
1 nV at the nominal corners, where the dc error is the charge on the summing nodes. The slow
mode has the same parameters with its own gains, settling and noise. The model bench takes
about a minute of CPU a corner.

.. figure:: plots/model_spectrum_tt.png

   Output spectrum of the model at tt in both modes: -6 dBFS at 1 kHz, 2^17 cycles, seven-term
   Blackman-Harris window, noise seed 1, band edges dashed. Made by nanotest/plots.py
   (``make model-plots``) from the records of the model bench run at tt on commit 01a2f37.

The agreement with the transistors is measured in the post of every nominal wake_fast run:
short block simulations at the run's corner give the OTA gains, the dc error and the
comparator's offset and hysteresis, and the model, noise off, starts from a zero state at
the run's release of the integrators. The five runs at a corner share these block simulations: the first
run's post simulates them and keeps the figures under a key made of the corner's header, the
cells and the decks, and the others read them. In the ``.ci/run`` of commit aee4cb6 the worst over
the five inputs (-0.7, -0.25, 0, 0.3 and 0.7 V) is 0.031 % FSR at tt, 0.061 % at ss_cold,
0.012 % at ss_hot and 0.049 % at ff_hot (limit 0.5 %). The post takes about 35 s of CPU a
run. A mismatch sample's block simulations would draw their own mismatch, not the
modulator's, so the post measures no agreement in the mismatch samples.

Area
----

The first integrator (OTA1, switches1 and the 72 capacitor units with their ring of 38
dummies) is drawn by layout/integrator1.tcl in 222.8 um by 300.3 um (0.067 mm^2). Cs1 and
Ci1 of both sides share one common-centroid array of eight rows and nine columns, with Cs1 in
the centre column; the input pair is placed as M1 M2 M2 M1, and the folding sources and
output sinks are interdigitated. Every transistor unit has its own guard ring. The layout
passes the kit's KLayout DRC deck and Magic's full rules, and matches its schematic in LVS
(signoff run of signoff/integrator1.toml). The other cells are not drawn yet.

.. figure:: plots/integrator1_layout.png

   The first integrator as drawn by layout/integrator1.tcl: transistor rows at the top, the
   capacitor array below. Made by layout/plot_layout.py from the GDS of ``make layout``.
