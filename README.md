# nanotest-adc

nanotest-adc is a fully differential second-order switched-capacitor sigma-delta modulator
for SKY130 with a one-bit output, built for a microcontroller that wakes its sensor ADC,
converts and powers it down again. Its first integrator can take a one-bit stimulus in place
of the analog input, so the whole converter can be tested with digital signals alone: on-chip
logic drives a resonator bitstream into the stimulus pin, fits the output to the stimulus and
reports the THD+N power. The target is 76 dB SNDR in a 10 kHz band at -6 dBFS and 1 kHz, at
an oversampling ratio of 128, in a fast mode (2.56 MHz clock) and a slow mode (640 kHz clock,
a quarter of every bias current), on 1.62 to 1.98 V and -40 to 85 C with 1.8 V devices only.

```
            test ─────────────┐
   stim ──►┌──────────┐       ▼
           │ stimulus │   ┌───────────┐   ┌───────────┐   ┌────────────┐
           │  logic   │   │integrator1│──►│integrator2│──►│ comparator │──┬──► bitout
           └──────────┘   │ a1 = 1/8  │   │ a2 = 1/3  │   │ StrongARM  │  │
   inp/inn ──────────────►│ Cs1, Ci1  │   │ C2s, C2d  │   │ + SR latch │  │
                          └─────▲─────┘   └─────▲─────┘   └────────────┘  │
   refp/refn/vcm ───────────────┴── DAC ────────┴──────────── y ◄─────────┘
   clk, en, fast ──► clockgen (non-overlapping phases)   bias (1x / 0.25x)
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = 1/8, b = 1/4 and
a2 = 1/3 in units of vref (0.8 V differential), so the signal reaches the output exactly two
cycles later.

## Results

RESULTS_TABLE

## Commands

```
make            # netlists from the xschem cells, the stimulus logic for the tests and for d_cosim
make test       # Python tests, signoff run on every configuration in signoff/, the open list
```

`make main` runs the whole modulator at tt once for each system bench and prints its figures.

The project needs `signoff`, the sign-off command of this machine, together with xschem,
ngspice 45, Verilator, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and
pytest. `.ci/run` installs the Python packages and the Debian packages it uses. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in signoff/pending, which `make test` prints.
