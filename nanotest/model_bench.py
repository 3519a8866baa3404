"""Model parameters from block simulations at the corner in force, and the SNDR of each mode.

Run by signoff as a command bench. Every parameter and figure is printed as name = value.
"""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from nanotest import blocks, model, selftest, spectrum, stimulus

SEEDS = (1, 2, 3, 4)
SELFTEST_SEEDS = tuple(range(1, 9))
GAP = 10e-9

# a part at the SNDR limit and one 3 dB below, for the self-test threshold
SNDR_LIMIT_DB = 76.0
THRESHOLD_STEP_DB = 3.0


def decks(work, header, netlist):
    made = {}
    for fast, mode in ((True, "fast"), (False, "slow")):
        made[f"ota_{mode}"] = blocks.write_deck("ota", work / f"ota_{mode}", header, netlist, {"fast_mode": int(fast)})
        made[f"step_{mode}"] = blocks.write_deck("step", work / f"step_{mode}", header, netlist,
                                                 {"fast_mode": int(fast), "window": f"{blocks.STEP_WINDOW[fast] * 1e9:g}n"})
    made["cycles"] = blocks.write_deck("cycles", work / "cycles", header, netlist)
    made["comparator"] = blocks.write_deck("comparator", work / "comparator", header, netlist)
    made["capacitors"] = blocks.write_deck("capacitors", work / "capacitors", header, netlist)
    return made


def parameters(work, vref):
    """Every block figure, by name."""
    found = {}
    found.update(blocks.capacitors(work / "capacitors"))
    for fast, mode in ((True, "fast"), (False, "slow")):
        for name, value in blocks.ota(work / f"ota_{mode}").items():
            found[f"{mode}_{name}"] = value
        sizes, times = blocks.step_times(work / f"step_{mode}", fast)
        for label, size, time in zip(("test", "half", "peak"), sizes, times):
            found[f"{mode}_step_{label}_v"] = size
            found[f"{mode}_step_{label}_ns"] = time * 1e9
        slew_rate, time_constant = model.fit_settling(sizes, times)
        found[f"{mode}_slew_v_per_us"] = slew_rate * 1e-6
        found[f"{mode}_time_constant_ns"] = time_constant * 1e9
        for label, size in zip(("test", "half", "peak"), sizes):
            found[f"{mode}_model_{label}_ns"] = model.settling_ns(size, slew_rate, time_constant)
    cycle = blocks.cycles(work / "cycles", vref)
    found["a1"] = cycle["a1"]
    found["input_error_mv"] = cycle["input_error_v"] * 1e3
    found["summing_charge_fc"] = (cycle["input_error_v"] - found["fast_ota1_offset_mv"] * 1e-3) * found["cs1_pf"] * 1e3
    found["stimulus_gain"] = cycle["stimulus_gain"]
    comparator = blocks.comparator(work / "comparator")
    found["comparator_offset_mv"] = comparator["offset_mv"]
    found["comparator_hysteresis_mv"] = comparator["hysteresis_mv"]
    return found


def loop(found, fast, vref, temperature, seed=1):
    mode = "fast" if fast else "slow"
    period = model.FAST_PERIOD if fast else model.SLOW_PERIOD
    time_constant = found[f"{mode}_time_constant_ns"] * 1e-9
    thermal = model.sampled_ota_noise((found[f"{mode}_ota1_white_nv"] * 1e-9) ** 2, time_constant)
    sampling = model.kt_over_c_noise(found["cs1_pf"] * 1e-12, temperature)
    return model.Loop(
        vref=vref,
        period=period,
        gain1=10 ** (found[f"{mode}_ota1_gain_db"] / 20),
        gain2=10 ** (found[f"{mode}_ota2_gain_db"] / 20),
        range1=found[f"{mode}_ota1_range_v"],
        range2=found[f"{mode}_ota2_range_v"],
        slew_rate=found[f"{mode}_slew_v_per_us"] * 1e6,
        time_constant=time_constant,
        settling_time=period / 2 - GAP,
        input_error=found["input_error_mv"] * 1e-3,
        comparator_offset=found["comparator_offset_mv"] * 1e-3,
        hysteresis=max(found["comparator_hysteresis_mv"], 0.0) * 1e-3,
        stimulus_gain=found["stimulus_gain"] if math.isfinite(found["stimulus_gain"]) else 1.0,
        white_noise=math.hypot(thermal, sampling),
        flicker=found[f"{mode}_ota1_flicker_v2"],
        seed=seed,
    )


def stimulus_record(fast, amplitude=0.5):
    word = stimulus.TONES["fast" if fast else "slow"]
    bits, tone, overload = stimulus.generate(word, stimulus.start_value(amplitude, word), selftest.RECORD_CYCLES)
    if overload[-1]:
        raise ValueError("the stimulus modulator overloads at the self-test level")
    return 2 * bits.astype(float) - 1, tone


def selftest_reading(loop, stim, tone):
    """Test-mode record of one seed through the logic's bit-true model: error, self-test and FFT SNDR."""
    bits = (model.run(loop, stim, test=True) > 0).astype(int)
    error, reading, fft, result = selftest.error_db(bits, tone)
    return error, reading, fft, result


def noisier(loop, factor):
    return dataclasses.replace(loop, white_noise=loop.white_noise * factor, flicker=loop.flicker * factor ** 2)


def part_at(loop, target_db):
    """The loop with its noise scaled until the analog SNDR of seed 1 reads target_db."""
    low, high = 0.0, 6.0
    for _ in range(14):
        middle = (low + high) / 2
        if model.sndr_db(noisier(loop, 2 ** middle)) > target_db:
            low = middle
        else:
            high = middle
    return noisier(loop, 2 ** ((low + high) / 2))


def threshold_misses(loop, stim, tone):
    """Readings of a part at the limit and one 3 dB below on the wrong side of the midway threshold."""
    readings, ffts = {}, {}
    for label, target in (("limit", SNDR_LIMIT_DB), ("below", SNDR_LIMIT_DB - THRESHOLD_STEP_DB)):
        part = part_at(loop, target)
        measured = [selftest_reading(dataclasses.replace(part, seed=seed), stim, tone) for seed in SELFTEST_SEEDS]
        readings[label] = [reading for _, reading, _, _ in measured]
        ffts[label] = [fft for _, _, fft, _ in measured]
    threshold = (sum(readings["limit"]) / len(readings["limit"]) + sum(readings["below"]) / len(readings["below"])) / 2
    misses = sum(reading < threshold for reading in readings["limit"]) + sum(reading > threshold for reading in readings["below"])

    # records whose self-test and FFT fall on different sides: the band measure's own share
    flips = sum((reading > threshold) != (fft > threshold)
                for label in readings for reading, fft in zip(readings[label], ffts[label]))
    return threshold, readings, misses, flips


def main():
    try:
        vref = blocks.environment("vref")
        temperature = blocks.environment("temp")
        work = Path(os.environ.get("SIGNOFF_DIR", ".")) / "blocks"
        made = decks(work, blocks.header_text(), blocks.netlist_path())
        blocks.simulate_all(made.values())
        found = parameters(work, vref)
    except (blocks.SimulationError, blocks.ParseError, ValueError, OSError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    kept = {}
    for fast, mode in ((True, "fast"), (False, "slow")):
        base = loop(found, fast, vref, temperature)
        print(f"{mode}_white_noise_uv = {base.white_noise * 1e6:.6g}")
        figures = [model.sndr_db(loop(found, fast, vref, temperature, seed)) for seed in SEEDS]
        print(f"sndr_{mode}_db = {spectrum.worst(figures):.6g}")
        kept[f"{mode}_bits"] = model.run(base, model.sine(base)).astype(np.int8)

    # self-test: test-mode records through the stimulus generator's and the logic's bit-true models
    for fast, mode in ((True, "fast"), (False, "slow")):
        stim, tone = stimulus_record(fast)
        errors, readings = [], []
        for seed in SELFTEST_SEEDS:
            error, reading, fft, result = selftest_reading(loop(found, fast, vref, temperature, seed), stim, tone)
            readings.append((reading, fft))
            print(f"selftest_{mode}_seed{seed}: self-test {reading:.3f} dB, FFT {fft:.3f} dB, "
                  f"power {result.power}, saturated {int(result.saturated)}")
            errors.append(abs(error))
        print(f"selftest_error_{mode}_db = {spectrum.worst(errors, larger_is_better=False):.4g}")
        print(f"selftest_error_db = {spectrum.worst(errors, larger_is_better=False):.4g}")

        threshold, parts, misses, flips = threshold_misses(loop(found, fast, vref, temperature), stim, tone)
        for label, values in parts.items():
            print(f"threshold_{mode}_{label}_readings_db: " + " ".join(f"{value:.2f}" for value in values))
        print(f"threshold_{mode}_db = {threshold:.4g}")
        print(f"threshold_{mode}_pin = {selftest.threshold_pin(tone, 1 << selftest.WEIGHT_FRACTION, 0, threshold)}")
        print(f"threshold_misses = {misses}")
        print(f"threshold_{mode}_decision_flips = {flips}")
        kept[f"{mode}_selftest"] = np.array(readings)
        kept[f"{mode}_threshold"] = np.array([threshold])
        kept[f"{mode}_limit_readings"] = np.array(parts["limit"])
        kept[f"{mode}_below_readings"] = np.array(parts["below"])
    # records for the datasheet plots
    np.savez_compressed(Path(os.environ.get("SIGNOFF_DIR", ".")) / "model_records.npz", **kept)
    return 0


if __name__ == "__main__":
    sys.exit(main())
