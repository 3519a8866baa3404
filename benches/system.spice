* solver options of the whole-modulator runs

* At trtol 7 and above, trapezoidal steps across the clock edges put up to 0.1 pC of false
* charge on the first integrator's summing nodes, mostly in the cycle after the bit changes,
* so single steps came out 2 to 80 mV wrong and the sinc2 means several mV off. At trtol 3
* the steps agree with trtol 1 within 0.2 mV at ff_hot and ss_hot.
.option reltol=1e-3 trtol=3 klu
