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

Every figure is from ngspice on the schematic (kit models, estimated wire loads); nothing is
drawn or extracted yet. track_stimulus comes from `signoff sim signoff/nanotest.toml stimulus_tt
--corner tt` of this version (9 min 35 s of wall time on one core). The other figures come from one
`signoff run signoff/nanotest.toml` in a fresh clone of commit f5487aa, whose cells and benches
are the same as here, apart from the stimulus_tt deck. Rows marked open stand in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| settle (ns) | 150 max | 100.2 | 290.3 | 129.9 | 71.3 | open: missed at ss_cold |
| ota_gain (dB), worst OTA | 60 min | 71.8 | 71.8 | 71.3 | 71.2 | met |
| ota_phase_margin (deg), worst case | 60 min | 69.2 | 68.8 | 70.4 | 69.7 | met |
| cmfb_phase_margin (deg), worst case | 45 min | 84.3 | 81.3 | 84.1 | 84.4 | met |
| bias_startup (us) | 5 max | 0.057 | 0.086 | 0.102 | 0.041 | met |
| wakeup (% FSR), 0.3 V in | 1 max | 0.092 | 0.079 | 0.110 | 0.641 | met |
| wakeup_mismatch (% FSR), worst of 8 samples at tt | 1 max | 0.848 | | | | met |
| power_fast (uW) | 500 max | 218.9 | | | | met |
| convert_slow (% FSR), -0.25 V in | 1 max | 0.244 | 0.146 | 1.154 | 0.006 | open: missed at ss_hot |
| power_slow (uW) | 160 max | 69.4 | | | | met |
| track_stimulus (% FSR) | 1 max | 0.262 | | | | met |
| powerdown_current (uA), stretch | 1 max | | | | 0.027 | met |
| sndr_fast, sndr_slow, selftest_error, agreement | | | | | | open: model not built |
| logic_bench, logic_reset, flow rows | | | | | | open: self-test logic not built |

Power at the other corners, for information: 134.6 uW (ss_cold), 193.8 uW (ss_hot) and
334.0 uW (ff_hot) in fast mode; 42.7, 62.1 and 108.1 uW in slow mode.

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
