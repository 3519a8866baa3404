"""Agreement of the model with a transistor wake-up run on the sinc2 mean of 256 cycles.

Run as the post of wake_fast, after its own figures. The model takes only what a dc input
depends on, from short block simulations at the run's corner and sample, has its noise off,
and starts from a zero state at the transistors' release.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from nanotest import bitstream, blocks, model


DECKS = (("ota", {"fast_mode": 1, "full": 0}), ("cycles", {"analog_cycles": 17, "test_cycles": 0}),
         ("comparator", {"cycles": 16}))


def dc_parameters(work, header, netlist):
    """OTA gains, the input-referred dc error and the comparator's offset and hysteresis, fast mode."""
    made = [blocks.write_deck(name, work / name, header, netlist, parameters) for name, parameters in DECKS]
    blocks.simulate_all(made)
    gains = blocks.ota(work / "ota")
    cycle = blocks.cycles(work / "cycles", blocks.environment("vref"))
    comparator = blocks.comparator(work / "comparator")
    return {
        "gain1": 10 ** (gains["ota1_gain_db"] / 20),
        "gain2": 10 ** (gains["ota2_gain_db"] / 20),
        "offset": gains["ota1_offset_mv"] * 1e-3,
        "input_error": cycle["input_error_v"],
        "comparator_offset": comparator["offset_mv"] * 1e-3,
        "hysteresis": max(comparator["hysteresis_mv"], 0.0) * 1e-3,
    }


def release_index(table, logic_high, captures):
    """Cycle of each capture counted from the first bit decided after release (cycle 0)."""
    time, clock = bitstream.column(table, "time"), bitstream.column(table, "clk")
    start = bitstream.enable_time(table, logic_high)
    releases = bitstream.crossings(time, bitstream.column(table, "xdut.rst"), logic_high / 2, False)
    releases = releases[releases > start]
    if releases.size != 1:
        raise bitstream.BenchDataError(f"rst falls {releases.size} times after en; once is expected")

    # the first phase 2 after release uses the bit captured at the clk fall that ends it
    falls = bitstream.crossings(time, clock, logic_high / 2, False)
    falls = falls[falls > releases[0]]
    period = float(np.median(np.diff(falls)))
    index = np.rint((np.asarray(captures) - falls[0]) / period).astype(int)
    if np.any(index < 0) or np.any(np.abs(captures - falls[0] - index * period) > period / 4):
        raise bitstream.BenchDataError("the captured bits do not fall on the clock after release")
    return index


def agreement(table, logic_high, vref, vin_dc, settle, loop):
    """Transistor and model sinc2 means (V) over the same 256 cycles, and their difference in % FSR."""
    start = bitstream.enable_time(table, logic_high) + settle
    _, captures, bits = bitstream.cycle_bits(table, logic_high, start, bitstream.WINDOW_TAPS + 1)
    index = release_index(table, logic_high, captures)
    predicted = model.run(loop, np.full(int(index[-1]) + 1, vin_dc), noise=False)
    transistors = bitstream.sinc2_mean(bits) * vref
    behaviour = bitstream.sinc2_mean(predicted[index] > 0) * vref
    return transistors, behaviour, 100 * abs(transistors - behaviour) / bitstream.FULL_SCALE_RANGE


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--settle-us", type=float, required=True)
    arguments = parser.parse_args(argv)

    # A mismatch sample's block decks would draw their own mismatch, not the modulator's, so
    # their parameters would not be the sample's. The agreement is measured on nominal runs.
    if os.environ.get("SIGNOFF_SEED", "").strip():
        print("agreement not measured in a mismatch sample", file=sys.stderr)
        return 0

    try:
        vdd = blocks.environment("vdd")
        vref = blocks.environment("vref")
        vin_dc = blocks.environment("vin_dc")
        table = bitstream.read_table(arguments.table)
        work = Path(os.environ.get("SIGNOFF_DIR", ".")) / "agreement"
        header, netlist = blocks.header_text(Path(arguments.table).parent), blocks.netlist_path()

        # the five inputs at a corner share one set of block simulations
        inputs = [header, netlist.read_text()] + [(blocks.DECKS / f"{name}.sp").read_text() + repr(parameters)
                                                  for name, parameters in DECKS]
        found, reused = blocks.shared(inputs, lambda: dc_parameters(work, header, netlist))
        if reused:
            print("agreement: block figures from an earlier run with the same corner, cells and decks",
                  file=sys.stderr)
        loop = model.Loop(vref=vref, gain1=found["gain1"], gain2=found["gain2"], input_error=found["input_error"],
                          comparator_offset=found["comparator_offset"], hysteresis=found["hysteresis"])
        transistors, behaviour, difference = agreement(table, vdd, vref, vin_dc, arguments.settle_us * 1e-6, loop)
    except (bitstream.BenchDataError, blocks.SimulationError, blocks.ParseError, OSError) as failure:
        # the run's own figures are already printed and stay valid, so the agreement row alone
        # goes unmeasured, which fails it
        print(f"agreement not measured: {failure}", file=sys.stderr)
        return 0

    print(f"model_input_error_mv = {found['input_error'] * 1e3:.6g}")
    print(f"model_ota1_offset_mv = {found['offset'] * 1e3:.6g}")
    print(f"model_ota1_gain_db = {20 * math.log10(found['gain1']):.6g}")
    print(f"model_ota2_gain_db = {20 * math.log10(found['gain2']):.6g}")
    print(f"model_comparator_offset_mv = {found['comparator_offset'] * 1e3:.6g}")
    print(f"model_comparator_hysteresis_mv = {found['hysteresis'] * 1e3:.6g}")
    print(f"transistor_mean_mv = {transistors * 1e3:.6g}")
    print(f"model_mean_mv = {behaviour * 1e3:.6g}")
    print(f"agreement_pct = {difference:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
