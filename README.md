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

The first integrator is drawn in Magic and every bench simulates it from its extraction
(capacitance only); the other cells are simulated from their schematics. The figures come
from one `.ci/run` in a fresh clone of commit 5c7a38c, whose circuits and benches are those
of this version (52 min of wall time and 276 CPU-minutes on 8 cores, SIGNOFF PASS for
integrator1 and SIGNOFF OPEN for nanotest): the settle rows of signoff/integrator1.toml and
of signoff/nanotest.toml gave the same figures. Rows marked open stand in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| settle (ns), extracted | 150 max | 69.8 | 111.6 | 92.4 | 52.7 | met |
| settle_test (ns), extracted, project row | 150 max | 87.6 | 136.4 | 111.4 | 63.6 | met |
| settle_peak (ns), extracted, project row | 150 max | 78.3 | 123.1 | 101.6 | 57.6 | met |
| ota_gain (dB), worst OTA and mode | 60 min | 71.6 | 71.6 | 70.1 | 71.1 | met |
| ota_phase_margin (deg), worst case | 60 min | 67.7 | 67.1 | 68.8 | 68.0 | met |
| cmfb_phase_margin (deg), worst case | 45 min | 83.2 | 82.8 | 82.6 | 83.5 | met |
| bias_startup (us) | 5 max | 0.073 | 0.106 | 0.127 | 0.052 | met |
| wakeup (% FSR), 0.3 V in | 1 max | 0.006 | 0.006 | 0.024 | 0.000 | met |
| wakeup_mismatch (% FSR), worst of 8 samples at tt | 1 max | 0.146 | | | | met |
| wakeup_low (% FSR), -0.7 V in, project row | 1 max | 0.055 | 0.018 | 0.031 | 0.085 | met |
| wakeup_high (% FSR), +0.7 V in, project row | 1 max | 0.031 | 0.018 | 0.012 | 0.031 | met |
| bit_hold_fast (count), 0.3 V in, project row | 0 max | 0 | 0 | 0 | 0 | met |
| bit_hold_slow (count), -0.25 V in, project row | 0 max | 0 | 0 | 0 | 0 | met |
| enable_cm1 (mV), project row | 50 max | 9.2 | 2.6 | 9.2 | 16.2 | met |
| enable_cm2 (mV), project row | 50 max | 6.5 | 0.8 | 3.7 | 10.4 | met |
| power_fast (uW) | 500 max | 345.6 | | | | met |
| convert_slow (% FSR), -0.25 V in | 1 max | 0.031 | 0.006 | 0.037 | 0.037 | met |
| power_slow (uW) | 160 max | 101.5 | | | | met |
| track_stimulus (% FSR) | 1 max | 0.049 | | | | met |
| powerdown_current (uA), stretch | 1 max | | | | 0.027 | met |
| sndr_fast, sndr_slow, selftest_error, agreement | | | | | | open: model not built |
| logic_bench, logic_reset, flow rows | | | | | | open: self-test logic not built |

The 8 mismatch samples of wakeup_mismatch read signed errors of -2.34 to +1.66 mV (sigma
1.52 mV). integrator1 passes the kit's DRC decks and LVS, and its layout fault (one Ci1 unit
left off the p side) is caught by LVS. Power at the other corners, for information: 212.2 uW
(ss_cold), 305.6 uW (ss_hot) and 527.5 uW (ff_hot) in fast mode; 61.9, 89.8 and 157.0 uW in
slow mode. The bit_hold rows count changes of bitout while clk is low; such a change swaps
the DAC references in phase 2, and before the comparator's latch nodes carried capacitors the
solver made 13 of them in the slow-mode run at ff_hot (1.068 % FSR).

## Commands

```
make            # netlists from the xschem cells, the stimulus logic for the tests and for d_cosim
make test       # Python tests, signoff run on every configuration in signoff/, the open list
```

`make main` runs the whole modulator at tt once for each system bench and prints one table of
the rows at tt, each with the bench that printed it. `make layout` draws the first integrator
in Magic (build/layout/integrator1.gds, never committed); `make` runs it too. Outside CI,
`make peaks` runs test mode at ss_cold and prints the integrators' peaks, `make crossings`
runs each block's shortest bench at corners that cross the locked ones, `make mismatch` runs
the 8 mismatch samples at the extreme corners and in slow mode, and `make plots` draws the
datasheet's plots.

The project needs `signoff`, the sign-off command of this machine, together with xschem,
ngspice 45, Verilator, Icarus Verilog, Magic, netgen, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy,
Matplotlib and pytest. `.ci/run` installs the Python packages and the Debian packages it uses. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in signoff/pending, which `make test` prints.
