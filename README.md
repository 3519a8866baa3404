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

The first integrator is drawn in Magic and every bench simulates it from the project's own
extraction (capacitance only, parallel fingers merged); the other cells are simulated from
their schematics, and the SNDR rows from the behavioural model with its parameters from block
simulations at each corner. The transistor rows come from one `.ci/run` in a fresh clone of
commit aee4cb6 (36 min of wall time and 246 CPU-minutes on 8 cores, SIGNOFF PASS for
integrator1 and SIGNOFF OPEN for nanotest), whose circuits are unchanged since. The model,
self-test, logic and flow rows come from `signoff sim` runs on commit 01a2f37, with the flow
as configured since. Rows marked open stand in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| settle (ns), extracted | 150 max | 69.9 | 111.7 | 92.5 | 52.8 | met |
| settle_test (ns), extracted, project row | 150 max | 87.8 | 136.4 | 111.5 | 63.9 | met |
| settle_peak (ns), extracted, project row | 150 max | 78.2 | 123.1 | 101.8 | 57.5 | met |
| ota_gain (dB), worst OTA and mode | 60 min | 71.6 | 71.6 | 70.1 | 71.1 | met |
| ota_phase_margin (deg), worst case | 60 min | 67.7 | 67.1 | 68.8 | 68.0 | met |
| cmfb_phase_margin (deg), worst case | 45 min | 83.2 | 82.8 | 82.6 | 83.5 | met |
| bias_startup (us) | 5 max | 0.073 | 0.106 | 0.127 | 0.052 | met |
| wakeup (% FSR), 0.3 V in | 1 max | 0.000 | 0.006 | 0.024 | 0.006 | met |
| wakeup_mismatch (% FSR), worst of 8 samples at tt | 1 max | 0.092 | | | | met |
| wakeup_low (% FSR), -0.7 V in, project row | 1 max | 0.067 | 0.031 | 0.055 | 0.061 | met |
| wakeup_high (% FSR), +0.7 V in, project row | 1 max | 0.018 | 0.055 | 0.018 | 0.043 | met |
| agreement (% FSR), worst of -0.7, -0.25, 0, 0.3, 0.7 V | 0.5 max | 0.031 | 0.061 | 0.012 | 0.049 | met |
| bit_hold_fast (count), 0.3 V in, project row | 0 max | 0 | 0 | 0 | 0 | met |
| bit_hold_slow (count), -0.25 V in, project row | 0 max | 0 | 0 | 0 | 0 | met |
| enable_cm1 (mV), project row | 50 max | 8.1 | 4.7 | 9.5 | 14.2 | met |
| enable_cm2 (mV), project row | 50 max | 5.6 | 1.2 | 4.2 | 8.9 | met |
| enable_defined_cm1 (mV), every node from 0 V / vdd, project row | 50 max | 6.9 / 8.2 | 2.8 / 4.8 | 9.5 / 9.5 | 14.4 / 14.4 | met |
| enable_defined_cm2 (mV), every node from 0 V / vdd, project row | 50 max | 5.6 / 6.0 | 1.7 / 1.6 | 4.3 / 4.2 | 9.0 / 9.0 | met |
| enable_after_off_cm1 (mV), 1 ms off, fast / slow, project row | 50 max | | | 9.5 / 5.8 | 14.2 / 9.0 | met |
| enable_after_off_cm2 (mV), 1 ms off, fast / slow, project row | 50 max | | | 4.1 / 5.2 | 9.1 / 9.2 | met |
| power_fast (uW) | 500 max | 345.5 | | | | met |
| convert_slow (% FSR), -0.25 V in | 1 max | 0.031 | 0.006 | 0.037 | 0.031 | met |
| power_slow (uW) | 160 max | 101.5 | | | | met |
| track_stimulus (% FSR) | 1 max | 0.061 | | | | met |
| powerdown_current (uA), stretch | 1 max | | | | 0.009 | met |
| sndr_fast (dB), model | 76 min | 81.9 | 82.3 | 81.6 | 80.7 | met |
| sndr_slow (dB), model | 76 min | 81.9 | 82.0 | 81.5 | 80.3 | met |
| sndr_fast_stretch, sndr_slow_stretch (dB), model | 80 min | | | | | met at every corner |
| selftest_error (dB), model, worst of 8 seeds, fast / slow | 1 max | 0.21 / 0.14 | 0.13 / 0.14 | 0.17 / 0.15 | 0.24 / 0.10 | met |
| selftest_threshold (count), model, 16 readings, fast / slow, project row | 0 max | 0 / 0 | 0 / 1 | 0 / 0 | 0 / 0 | open at ss_cold, slow |
| logic_bench (count), 5 records | 0 max | 0 | | | | met |
| logic_reset (count) | 0 max | 0 | | | | met |
| flow_routed (count) | 0 max | 0 | | | | met |
| flow_setup_slow, flow_setup_fast (ns), 5 % derate | 0 min | 166.1, 165.7 | | | | met |
| flow_hold_slow, flow_hold_fast (ns), 5 % derate | 0 min | 0.597, 0.179 | | | | met |

The 8 mismatch samples of wakeup_mismatch read signed errors of -0.88 to +1.46 mV (sigma
0.79 mV). integrator1 passes the kit's DRC decks and LVS, and its layout fault (one Ci1 unit
left off the p side) is caught by LVS. The model fault (the fast-mode mirror of OTA1's bias
at one finger of twelve) fails sndr_fast, and the bias mode fault fails bias_startup. Power
at the other corners, for information: 212.1 uW (ss_cold), 305.6 uW (ss_hot) and 527.3 uW
(ff_hot) in fast mode; 61.9, 89.8 and 156.9 uW in slow mode. The bit_hold rows count changes
of bitout while clk is low, which would swap the DAC references in phase 2. CI prints the run
time of each bench after the sign-off runs and its own wall and CPU time last; the CPU time
is still over the 200 CPU-minutes that a 2-core machine needs (see signoff/pending).

## Commands

```
make            # netlists from the xschem cells, the stimulus logic for the tests and for d_cosim,
                # and the self-test logic's Verilator bench and Icarus reset test
make test       # Python tests, signoff run on every configuration in signoff/, the open list
```

`python3 -m nanotest.logic_bench` replays test-mode records of the model through the self-test
logic in Verilator, and `make logic-reset` runs the logic's reset test in Icarus.

`make main` runs the whole modulator at tt once for each system bench and prints one table of
the rows at tt, each with the bench that printed it. `make layout` draws the first integrator
in Magic (build/layout/integrator1.gds, never committed); `make` runs it too. Outside CI,
`make peaks` runs test mode at ss_cold and prints the integrators' peaks, `make crossings`
runs each block's shortest bench at corners that cross the locked ones, `make mismatch` runs
the 8 mismatch samples at the extreme corners and in slow mode, and `make plots` draws the
datasheet's plots. `make flow` takes the logic (LOGIC_TOP and LOGIC_RTL in the Makefile)
through the stock OpenROAD flow for sky130hd in build/flow, rebuilding only when its inputs
change, and prints the figures of the flow bench. `make flow_plot` draws the routed block into
doc/plots from the flow's GDS.

The project needs `signoff`, the sign-off command of this machine, together with xschem,
ngspice 45, Verilator, Icarus Verilog, Magic, netgen, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy,
Matplotlib and pytest, and for the logic's layout OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout's
Python module in `$PYTHON_EXE`. `.ci/run` installs the Python packages and the Debian packages it uses. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in signoff/pending, which `make test` prints.
