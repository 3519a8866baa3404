Design failures
===============

Each failure met while building the design, with its cause and its fix.

Bias start-up stuck or late
---------------------------

The first start-up circuit injected its kick current from the p1 node into n1. At ss_cold it
did not start until the supply reached about 1.6 V, and a stronger pull-up locked the core
in a false state at 1.3 uA. The kick now pulls p1 low through a small NMOS while a weak,
n1-starved pull-up holds the kick node high, and a copy of the core diode releases it once
the core runs. The cell starts within 0.1 us at every corner.

Comparator offset that followed the latch state
-----------------------------------------------

With the NAND SR latch driven straight from the StrongARM outputs, the latch's input
capacitance and its state loaded the two regeneration nodes unequally, which showed as
about 4 mV of offset and a hysteresis that depended on the previous decision. Two buf_1
cells now isolate the StrongARM from the latch, and offset and hysteresis fell below
0.1 mV at the nominal corners.

Feedback charge on the bottom plates at the end of phase 2
----------------------------------------------------------

When the feedback switches (p2p, p2n) opened together with the top-plate switch, part of
their channel charge reached the integrating capacitor and the output drifted by 1.3 mV
after phase 2. The feedback switches now open about 1 ns after phase 2, so their charge
lands on a bottom plate that is already floating, and the drift is 0.015 mV for either bit.

Clock generator too costly to simulate
--------------------------------------

The first clock generator drove the phase-2 switches with an inv_16 behind a nand3_4 and
the top plates with a buf_8, and used 24 delay buffers. ngspice evaluates each finger of a
kit cell as its own transistor, so the cell held about two thirds of the modulator's
circuit equations, and a 3 us run of the modulator took 88 s. The drivers then became inv_4
and buf_4 and the non-overlap chains 8 clkdlybuf4s50_1 each, which still left 330 kit
transistors, and once the system runs moved to trtol 3 (see below) a wake_fast run took
25 minutes at tt and did not finish in 30 at ff_hot. Each non-overlap delay is now two
slow inverters into 2 um by 2 um NMOS gate capacitors and two squaring inverters, each late
phase one inverter with a long PMOS (1.5 and 3 um) and an output inverter, and every driver
and output gate is one device per input with the kit's widths in fingers. The clock
generator went from 458 kit transistors (with the precharge count) to 234 devices, and
wake_fast at tt took 7 min 4 s against 24 min 56 s with the same error to one count of the
bit mean. The gaps between phases are 2.9 and 3.7 ns at tt, 4.7 and 6.0 ns at ss_cold and
2.2 and 2.8 ns at ff_hot (clockgen_timing).

Kit delay gates refused by the simulator
----------------------------------------

dlygate4sd3_1 stops ngspice with a fatal BSIM4 parameter check (negative Dsub on its
thick-oxide PMOS) in the clock generator's test at tt and at ss -40 C. The delay chains use
clkdlybuf4s50_1 instead.

Stimulus run that never finished
--------------------------------

With the stimulus logic driven through d_cosim, stimulus_tt did not finish in 60 minutes,
while the same deck with a plain pulse source for stim ran at the speed of the other system
benches. ngspice takes the truncation-error tolerance from xtrtol, not trtol, as soon as a
deck holds an XSPICE instance, and that default cut every clock edge into steps of 20 to
30 ps. A hysteresis band on the input bridge changed nothing. The deck then set xtrtol = 20
beside trtol = 20, and the run took 9 min 35 s at tt; both are 3 now (see below).

Hot-corner errors and offset spread that came from the solver
-------------------------------------------------------------

convert_slow read 1.15 % FSR at ss_hot, wake-up at ff_hot read 0.64 % FSR with errors that
changed sign with the input, and the 8 mismatch samples at tt spread from -9.5 to +13.6 mV.
Following the first integrator's output from one clk rise to the next showed single steps
2 to 15 mV off, and once 55 mV, mostly in the cycle after the bit changed, with the output
jumping inside one 0.7 ns step that straddled the clock edge. The same 24-cycle runs at
trtol 1 gave every step within 0.2 mV of a1 (x - y vref) at tt, ss_hot and ff_hot. The
system decks had run trapezoidal integration at trtol 20, which lets each step across an
edge leave up to about 0.1 pC of false charge on the summing nodes; trtol 7, trtol 10,
Gear integration at trtol 7 and 20, and chgtol 1e-16 at trtol 7 still left errors of 2 to
80 mV in some cycles. The system decks now run at trtol 3 (one include for all of them),
which matched trtol 1 within 0.2 mV a step and within 0.006 % FSR on the whole wake-up run
at ff_hot (0.024 against 0.031 %). At trtol 3 convert_slow at ss_hot reads 0.006 % FSR, and
the first integrator alone shows 1.6 mV sigma of offset over the 8 samples at tt.

Settling at ss_cold held back by the common-mode loop
-----------------------------------------------------

With transmission gates on the phase-2 top-plate switches and ib1 at 40 uA, settling at
ss_cold still took 296 ns (599 ns for the test-mode step), while tt took 59 ns. A tail of
0.2 to 0.5 mV lasted 200 to 300 ns after each step and followed a 100 mV excursion of the
output common mode, which the switched-capacitor CMFB removed slowly: its switches were
regular-Vt NMOS that pass about 0.72 V with 1.62 V on the gate and so barely conducted at
ss_cold. A 5 pF capacitor on vbp, four times the folding bias current, and a longer
warm-up each changed the figure by less than 10 %. The six CMFB switches are now
nfet_01v8_lvt, L = 0.35 um, which brings ss_cold to 91, 118 and 104 ns for the three steps.
The transmission gate on its own had made the test-mode figure worse (431 to 599 ns),
because it passes the summing-node kick at once and so enlarges the common-mode excursion.

Precharge count built from kit flip-flops
-----------------------------------------

The first precharge count used dfrtp_1 and dfrbp_1 flip-flops. At trtol 20 a chain of them
miscounted or reset by itself, in isolation too, and in the modulator at ff_hot it never
released the integrators; only reltol 1e-4 with trtol 1 counted right. The count then became
a chain of 16 static o21a_1 set stages, clocked alternately by p2 and p1e, which releases the
integrators at the eighth p1e rise after en. At trtol 20 that chain also set a stage one
phase early now and then, when a time step spanned the gap between p2 and p1e; at trtol 3
it released at the eighth cycle (2.93 us) in enable_start at tt.

Precharge count that cost a quarter of every run
------------------------------------------------

The 16 o21a_1 stages held 128 of the modulator's 559 transistors, and a 20 us wake_fast run
at tt took 85.6 s with them against 61.2 s with the count replaced by an ideal source.
Clocking the stages through two and2 gates, so that they stopped switching after release,
saved nothing, because ngspice evaluates every transistor in every Newton iteration whether
it switches or not. A count of 4 cycles released at 1.37 us and left the second integrator's
output common mode 502 mV from vcm at ss_cold, where the inner bias of OTA2 takes about
1.5 us to slew, so the count keeps its 8 cycles.

The count is now three static toggle stages of the project's own transistors, which count
the falling edges of p2 while rst is high, and a latch (upper) that is set when the third
stage first rises. ready rises when the third stage falls again, at the end of the eighth
phase 2 after en, and rst falls with it. The stages' clock is p2 gated by rst, so it stays
low after release and the count stops. rst now falls about 1 ns after p2 instead of 0.5 ns
after p1e, in the gap between the phases of the same cycle (release 2.93 us after en at tt,
as before). With the remaining kit gates of the clock generator and the comparator also
drawn as transistors, the two cells went from 281 to 219 transistors and the modulator from
3354 to 3016 circuit equations. A 20 us wake_fast run at tt took 64.0 s of analysis against
74.7 s for the previous netlist, with the two run side by side.

Comparator output latch flipped by the solver in phase 2
--------------------------------------------------------

convert_slow at ff_hot read 1.068 % FSR on the extracted first integrator (0.629 % on its
schematic). A 160 us run that saved the first integrator's nodes showed no leak: between the
end of one phase 2 and the next, the output differential held to 0.23 mV in most cycles, but
in two cycles, 100 us apart, it jumped by about 80 mV at the end of phase 2. In those cycles
bitout changed about 2 ns before p2 fell, while p1e was still low, so the DAC switches swapped
refp and refn under the closed top-plate switches and the integrators took a full reversed
DAC charge. The output latch of the comparator (two kit nand3_1 cells) had moved from one
state to the other inside one 0.27 ns time step that started on a clk edge, with setb and
resetb both high and still to within 40 mV. The kit cells carry no junction or wire
capacitance, so nothing held the latch nodes against the solver's step. The same 49 us
stretch at trtol 1 had no such change, nor did it with 10 fF on the latch nodes; over the
whole 444 us run 10 fF left 5 such changes (0.513 % FSR), 10 fF on the latch and buffer
nodes left 3 (0.488 %), and 30 fF left none (0.037 %). Each latch node now carries a 4 x 4 um
MIM capacitor (about 35 fF), and the conversion figures count the changes of bitout while
clk is low (phase2_bit_changes), which should be 0. Once the latch and its buffers were drawn
as transistors with junction areas, convert_slow at ff_hot without the two capacitors still
gave 8 such changes and 0.861 % FSR, so they stay.

Power-down current of the transistor clock generator
----------------------------------------------------

powerdown at ff_hot rose from 0.027 uA to 1.475 uA when the clock generator went from kit
cells to its own transistors. With a separate source on each block's supply, 1.47 uA of it
was the clock generator's, and 1.45 uA stayed with clk stopped, so it was leakage, not
switching. An operating point with en low showed where: every phase output is low while en
is low, and the off regular-Vt PMOS of the output drivers of p1, p2, p1e and rstb leaked
194 nA each, those of p1i, p1sp, p1sn, p2p and p2n 99 nA each, and four delay-stage PMOS 37 to
52 nA each. These 13 PMOS are now pfet_01v8_hvt, as in the kit's cells, and powerdown at
ff_hot reads 0.027 uA again. clockgen_timing moved each phase gap by less than 0.13 ns at
every corner (at ff_hot the gap from p2p off to p1e on grew from 2.17 to 2.22 ns).

Enable after a long power-down misread by the bench
---------------------------------------------------

enable_again with 1 ms of en low read 42.7 and 55.5 mV of common-mode error (first and
second integrator) at tt, against 8.0 and 6.7 mV after 20 us or 200 us of en low. The
records after release were the same in all three runs: the same peaks (52.6 and 77.0 mV,
the switching kicks) at the same times. Every node of the modulator starts from one state
too: from every node at 0 V and from every node at vdd, 20 us of en low left each node
within 5 mV of the other start at tt, ss_cold, ss_hot and ff_hot. The error was the deck's
own measure. ngspice keeps a meas result to seven significant digits, which at 1 ms is
1 ns, so the clock period taken from two measured clk edges was off by up to a nanosecond
and the phase-end samples stepped from it drifted by several nanoseconds over the window,
into the kicks after the clk edges. The enable benches now write their waveforms and
nanotest.enable judges them at full precision (9.2 and 6.5 mV for enable_start at tt as
before, 8.0 and 6.9 mV after 1 ms at tt). The enable after a long power-down is held at
ss_hot and ff_hot, in fast mode and with slow mode selected while en is low, and every
corner starts an enable from every node at 0 V and at vdd.

The 1 ms of en low had cost about 6 CPU-minutes a run, mostly because the first clock source
kept running behind a behavioural switch and set a breakpoint at every edge. The first clock
is now a pulse source that stops after the first enable, which brings a 1 ms run to about
2.5 minutes at the 20 ns step limit. Letting the step grow to 1 us as well cut a run to under
a minute and read the same in fast mode, but in slow mode it released the integrators after
three cycles instead of eight at ss_hot and ff_hot (cm2 86 mV at ss_hot), because steps of
hundreds of nanoseconds inside the 780 ns halves of a slow cycle upset the precharge count.
With 20 ns steps the same run releases after eight cycles (11.5 us) and reads 5.8 and
5.2 mV, so the bench keeps the 20 ns limit throughout.

Merged fingers that kept the junctions of one finger
----------------------------------------------------

Magic's own merge (``ext2spice merge aggressive``) writes each merged device with the junction
areas and perimeters of its first finger, and M multiplies them. Where fingers share their
diffusion this is wrong: the 8-finger diode of OTA1's tail mirror got a drain of 11.6 um²
and 84.6 um of perimeter against 7.25 um² and 52.9 um drawn, and the phase-2 top-plate
switches lost a third of their junction on one side. Magic also writes the ports of the
flattened cell in its own order. The extraction now keeps one device a finger, and
layout/merge_fingers.py merges the parallel fingers, sums each net's junction over them,
writes the count as m=N mult=N and orders the ports as the schematic does.

ota_ac too costly to run at every corner
----------------------------------------

The bench's clocked run (48 fast and 12 slow cycles, tmax 5 ns) took 80 % of its 147 CPU
seconds at tt and 192 at ss_cold. It started from the tied operating point with each hold
at the OTA's reference vbn, where the common-mode gain from cmgate left the outputs 0.13 to
0.35 V above vcm in the first cycle, and the sense node needed dozens of cycles to settle. Each hold is now
trimmed first, so that the tied outputs sit at vcm, and the clocked run is 2 slow cycles
(8 fast ones) at tmax 10 ns. The holds are trimmed afterwards to 0.1 mV of the transient's
output common mode: a target of 1 uV lies below the accuracy of one operating point, and the
secant steps diverged once the bench stopped at convergence. The bench now takes 51 CPU
seconds at tt and 68 at ss_cold, and every figure moved by less than 0.01 dB and 0.02
degrees at both corners.

Operating point of the OTA block simulation for the model
---------------------------------------------------------

The first deck for the model's OTA figures held open-loop copies of both OTAs beside the
closed-loop ones, with the common-mode gate at a fixed 0.6 V. The operating point of the
whole deck failed (gmin and source stepping, then "timestep too small"), and a later dc
sweep that started with the outputs in saturation took 33 s for 320 points. Each OTA now
has one copy with its outputs tied back through inductors at dc, the common-mode gate is
trimmed by secant steps until the output common mode sits at vcm, and the output range
comes from sweeps that start at the operating point and walk outwards, with an injection
source and its mirror on both inputs so that the input common mode follows the output's.
The deck takes 12 to 16 s.

Kit cells missing from the wake-up run's netlist
------------------------------------------------

The first deck for the charge per cycle formed the loop bit with an a21o_1. In the post of
wake_fast the deck stopped with "unknown subckt", because signoff gives a deck bench only
the kit cells that its own deck and cells use. The bit is now formed by a source on the
host side and driven through the host's buf_2, and the block decks use no kit cell that the
modulator and its host do not use.

Flicker noise at twice its density
----------------------------------

The model shaped its 1/f noise in frequency with a complex normal draw whose two parts each
had the full scale of the density, so its power was twice the density from .noise. A test
that integrates the record's spectrum over 1 to 10 kHz against K ln 10 caught it, and the
scale is now the square root of S N / (4 T).

Slow-mode settling fit held at the edge of its range
----------------------------------------------------

The first search for the model's slew rate and time constant started at 1 V/us. In slow mode
at ss_cold the best pair lies at 0.62 V/us, so the search stopped at its lower edge and the
model's settling times missed the block's by up to 44 ns (420 against 464 ns for the
test-mode step). The search now runs from 0.1 V/us and from 0.2 ns to 1 us, and the model
reproduces the three steps within 3.4 ns at every corner in both modes.

Power-down current from the clock input
---------------------------------------

With the kit gates of the clock generator drawn as transistors with junction areas, powerdown
at ff_hot rose from 0.027 uA to 0.036 uA. clk keeps running while en is low, and the
inverter that made clkb swung its output, now with its junction capacitance, from the supply
every cycle. clkb is now a nand2 of clk and en, which holds it high in power-down, and
powerdown at ff_hot reads 0.009 uA. clk drives the transistor next to ground, so the node
between the two NMOS is pulled low at every clk high and keeps no charge from before. The
phase gaps moved by less than 0.01 ns.

Self-test threshold decided on records that scatter
---------------------------------------------------

The first self-test window held 1024 samples of the 20 kHz residue (2^17 cycles). The model
bench's threshold check at ss_cold put 1 of 16 readings in fast mode and 3 of 16 in slow mode
on the wrong side of the midway threshold, although every self-test reading lay within
0.3 dB of the FFT of its own record. The cause was the test-mode record, not the band
measure: a part's test-mode SNDR over 2^17 cycles scattered by about 1 dB from one noise
seed to the next (1.08 dB standard deviation at the limit in slow mode), against about 2.4 dB
between the two parts. The window now holds 4096 samples (2^19 cycles), which brought the
scatter to 0.49 and 0.30 dB in slow mode and to 0.16 and 0.20 dB in fast mode at ss_cold, with
no reading on the wrong side. The SNDR rows keep their 2^17-cycle analog records.

Band-measure test below the grid it is fed on
---------------------------------------------

The estimator's first tests with second-order shaped and 1/f residues read 1.2 to 2.2 dB
high and 6.5 dB low. Their in-band power was about 1e-13 of full scale squared, as small as
the in-band part of the 2^-16 rounding that feeds a multi-bit residue into the reference
path, and the sparse 1/f tones lay below one step of that grid. At about 1e-9 of full scale
squared in the band, the level of the modulator's own test-mode residue, every case reads
within 0.03 dB.

Resonator left at zero in the logic testbench
---------------------------------------------

The first logic testbench held rst_n low from time zero. Verilator sees no falling edge
there, so the asynchronous reset never ran, the resonator kept a zero quadrature state in
place of the start value, and the stim bits left the model's from cycle 12 on. The testbench
now starts with rst_n high and pulses it low before run rises.

Enumerated selects refused by Icarus
------------------------------------

Icarus stopped with "This assignment requires an explicit cast" wherever the measurement's
sequencer set an enumerated base or operand select from a conditional expression. The
selects are now 4-bit codes named by local parameters, and the one enumerated assignment
left, the choice of an even or odd frame, is an if statement.

Power from the wrong window sum
-------------------------------

The first measurement divided by 52,205,968, the sum of the weights of a 4096-sample window,
while the model in this tree sums a 1024-sample window to 13,050,818. Every residue, band
sample, weight and weighted sum matched the model, and only the mean, the mean square and
the power differed. The divider's constant is now the sum that a constant function computes
from WINDOW_SAMPLES at elaboration, so the window length is one parameter of the RTL.

Self-test logic over its cell budget
------------------------------------

The self-test logic was to stay well under 8,000 sky130_fd_sc_hd cells. The first complete
logic mapped to 15,342 cells with 2,166 flip-flops. Most of the flip-flops load under an
enable, which costs a multiplexer each because the library has no flip-flop with both reset
and enable. The stimulus generator took 3,957 cells, the reference path 3,206, the bit's
decimator 1,723 and the measurement with its divider 6,423.

selftest now maps to 13,385 cells with 1,862 flip-flops, and the budget is still not met.
The stimulus generator takes 2,752 cells. Its resonator forms a21 times the quadrature as
three adds of shifted states and a choice of shift, and its quadrature and sine states are
34 and 31 bits. The modulator's states are 24 bits, and its coefficient products are
shift-adds. In the measurement the half-band states are 28 bits, the multiplier's operand is
42 bits, its accumulator 60 bits and the weighted sums 48 and 46 bits, the widths that the
window total allows. The mean square, the mean and the power are kept in registers that are
no longer needed by then, and the reference path integrates the sine without a capture
register. The model's widths changed with the logic. Its integers stay as they were, apart
from the stimulus bits that follow an overload, and the logic bench checks the logic against
them.

The droop compensation now has five taps in place of seven. The first five-tap design read
the residues up to the present one, a delay of two, and moved the slow-mode self-test error
of one seed by 0.09 dB, because the half-band then pairs other residues. The taps now read
the five residues before the present one, which keeps the delay of three, and the self-test
errors stay within 0.01 dB of the seven-tap figures.

The rest is set by the widths that the modular arithmetic needs. The reference path (3,026
cells) holds four integrators and two four-stage combs of 42 bits, because the sinc4 output
of a full-scale sine reaches 2^40. Forming the weighted reference ahead of one shared comb
needs integrators as wide as the weighted residue (60 bits). By a count of its words it
would save about 20 flip-flops, and it was not built. The measurement takes 5,461 cells and
the bit's decimator 1,723. Small changes move the count by up to about 150 cells either way,
because abc maps the flattened design afresh. Narrowing the modulator's first two states to
19 and 22 bits saved 131 cells in the modulator alone but added 36 to selftest, so it was
left out. A much smaller design would take a coarser reference grid or a reference path of
another kind, and both change the model.

Cell counts that took minutes
-----------------------------

Yosys's synth spent about 5 minutes on the stimulus generator alone in the generic abc pass
(&fraig on the multiplier). The count now runs synth with -noabc and -booth, then dfflibmap
and abc with the typical Liberty, and takes 27 s for the whole of selftest.

Stock SystemVerilog reader refused the stimulus generator
---------------------------------------------------------

The flow's default reader (Yosys read_verilog -sv) stops with a syntax error at the first
function that declares a typed return value and typed arguments (clamp in the resonator).
The flow reads the RTL with Yosys's built-in read_slang instead (SYNTH_HDL_FRONTEND = slang).

Synthesis stalled in the generic ABC pass
-----------------------------------------

The stock synthesis maps the design to generic gates with Yosys's default ABC script before
it maps to the library. On the stimulus generator (21,677 AND nodes, mostly the resonator's
40 by 24 multiplier) its &fraig -x step ran for more than 4 CPU-minutes without finishing.
The generic pass is skipped (SYNTH_ARGS = -noabc), the library mapping does the work, and
synthesis takes 19 s.

Resonator registers loaded from a port under reset
--------------------------------------------------

The resonator loads its quadrature register from the start port while rst_n is low, so
synthesis infers 40 flip-flops with asynchronous load ($_ALDFFE_PNP_). sky130_fd_sc_hd has no
such cell, and the stock synthesis stopped at its final check with 40 unmapped cells. The
flow's register map turns each into a set/reset flip-flop (dfbbp_1) whose set and reset come
from rst_n and the start bit through two gates. Both stay inactive while rst_n is high, and
start is held during a test, so the register behaves as written. Loading start synchronously
in the RTL would avoid the 40 large flip-flops and the gated set and reset.

Flow run above its CPU budget
-----------------------------

The first complete run of the stimulus generator (7,221 cells, 2 threads) took 20.5
CPU-minutes and 11.4 minutes of wall time. Detailed routing's pin access alone costs about
2.5 CPU-minutes (135 s on one thread) and runs once in global routing and once in detailed
routing, and the antenna repair after detailed routing added a third pin access and a second
routing pass, about 6.5 CPU-minutes. The flow now skips that repair (the diodes inserted
after global routing stay, and the count of nets that still break the antenna rule is
printed as antenna_violations), places without the timing- and routability-driven passes and
runs no IR-drop analysis. A run of 7,432 cells takes 16.3 CPU-minutes and 9.1 minutes of
wall time on 2 threads, of which 3.2 and 11.1 CPU-minutes are global and detailed routing,
so it stays above the 5 CPU-minutes aimed at for 5,000 cells. One thread took as much CPU
time (16.9 minutes) and twice the wall time, and a denser floorplan (50 % utilization,
placement density 0.65) made the first routing pass slower (3,241 violations and 3.2
CPU-minutes, against 2,714 and 2.2).
