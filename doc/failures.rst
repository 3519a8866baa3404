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
circuit equations, and a 3 us run of the modulator took 88 s, so a 110 us wake-up run
could not finish within 30 minutes. The drivers are now inv_4 and buf_4 with 1 ns edges
on the 0.5 pF phase-2 load, and the non-overlap chains hold 8 delay buffers each, which
gives 2.3 and 3.1 ns of non-overlap at tt, 3.9 and 5.1 ns at ss_cold and 1.8 and 2.4 ns at
ff_hot.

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
30 ps. A hysteresis band on the input bridge changed nothing. The deck now sets xtrtol = 20
beside trtol = 20, and the run takes 9 min 35 s at tt.
