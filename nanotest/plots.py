"""Datasheet plots from the tables that the system benches and the model bench write.

python3 -m nanotest.plots WAKE_TABLE STIMULUS_TABLE OUTPUT_FOLDER
python3 -m nanotest.plots --model MODEL_RECORDS OUTPUT_FOLDER
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nanotest import bitstream, model, spectrum

VDD = 1.8
VREF = 0.8


def wake_up(table_path, output):
    table = bitstream.read_table(table_path)
    start = bitstream.enable_time(table, VDD)
    rises, _, bits = bitstream.cycle_bits(table, VDD, start, 0)
    # a short triangular window shows the settling that the bench's 255 taps would smear
    short = bitstream.sinc2_window(63)
    filtered = np.convolve(2.0 * bits - 1, short, mode="valid") * VREF
    centre = rises[short.size // 2:][:filtered.size]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((centre - start) * 1e6, filtered, lw=1.2, label="63-tap triangular mean of bitout")
    axis.axhline(0.3, color="grey", ls="--", lw=0.8, label="input, 0.3 V")
    axis.axvline(10 + 128 * np.mean(np.diff(rises)) * 1e6, color="tab:red", lw=0.8, label="centre of the judged window")
    axis.set_xlabel("time after en rises (us)")
    axis.set_ylabel("output (V differential)")
    axis.set_ylim(0.0, 0.6)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "wake_fast_tt.png")


def tracking(table_path, output):
    table = bitstream.read_table(table_path)
    start = bitstream.enable_time(table, VDD)
    rises, _, bits = bitstream.cycle_bits(table, VDD, start, 0)
    _, _, stimulus = bitstream.cycle_bits(table, VDD, start, 0, name="stim")
    out = bitstream.sinc2_filter(bits[2:]) * VREF
    reference = bitstream.sinc2_filter(stimulus[:-2]) * VREF
    time = (rises[2 + bitstream.WINDOW_TAPS // 2:][:out.size] - start) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(time, out, lw=1.2, label="sinc2 of bitout")
    top.plot(time, reference, lw=0.8, ls="--", label="sinc2 of stim, two cycles earlier")
    top.set_ylabel("V differential")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, (out - reference) / 1.6 * 100, lw=1)
    bottom.set_ylabel("difference (% FSR)")
    bottom.set_xlabel("time after en rises (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "stimulus_tt.png")


def output_spectrum(records, output):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for mode, period in (("fast", model.FAST_PERIOD), ("slow", model.SLOW_PERIOD)):
        bits = records[f"{mode}_bits"].astype(float)
        window = spectrum.window(bits.size)
        level = 20 * np.log10(np.maximum(2 * np.abs(np.fft.rfft(bits * window)) / window.sum(), 1e-12))
        frequency = np.fft.rfftfreq(bits.size, period)
        # the largest bin of each group of 16 keeps the tone and the noise floor readable
        groups = level[1:1 + 16 * ((level.size - 1) // 16)].reshape(-1, 16)
        centres = frequency[1:1 + 16 * groups.shape[0]].reshape(-1, 16).mean(axis=1)
        sndr = spectrum.sndr(bits, 1 / (2 * model.OVERSAMPLING))
        axis.semilogx(centres, groups.max(axis=1), lw=0.7, label=f"{mode} mode, SNDR {sndr:.1f} dB")
        axis.axvline(1 / (2 * model.OVERSAMPLING * period), lw=0.6, ls="--",
                     color="tab:blue" if mode == "fast" else "tab:orange")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (largest bin of 16)")
    axis.set_ylim(-160, 5)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "model_spectrum_tt.png")


def selftest_readings(records, output):
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=100)
    for mode, marker in (("fast", "o"), ("slow", "s")):
        readings = records[f"{mode}_selftest"]
        axis.plot(readings[:, 1], readings[:, 0], marker, ms=5, fillstyle="none", label=f"{mode} mode, 8 seeds")
    low = min(records[f"{mode}_selftest"].min() for mode in ("fast", "slow")) - 0.5
    high = max(records[f"{mode}_selftest"].max() for mode in ("fast", "slow")) + 0.5
    line = np.array([low, high])
    axis.plot(line, line, color="grey", lw=0.8)
    for offset in (-1, 1):
        axis.plot(line, line + offset, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("FFT SNDR of the record (dB)")
    axis.set_ylabel("self-test SNDR (dB)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "selftest_tt.png")


def main(argv):
    if len(argv) == 3 and argv[0] == "--model":
        output = Path(argv[2])
        output.mkdir(parents=True, exist_ok=True)
        with np.load(argv[1]) as records:
            output_spectrum(records, output)
            selftest_readings(records, output)
        return 0
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    output = Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    wake_up(argv[0], output)
    tracking(argv[1], output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
