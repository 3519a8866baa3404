"""Bits and supply power from a transient of the modulator, as the benches define them.

Reads the table that a bench writes with wrdata (one time column, named vectors) and
prints its figures as name = value lines.
"""

import argparse
import math
import os
import sys
import warnings

import numpy as np

FULL_SCALE_RANGE = 1.6
WINDOW_TAPS = 255


class BenchDataError(ValueError):
    pass


def read_table(path):
    """Columns of a wrdata table by vector name."""
    try:
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("error")
            names = handle.readline().split()
            values = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise BenchDataError(f"{path}: {error}") from None
    if not names or values.size == 0 or values.shape[1] != len(names):
        raise BenchDataError(f"{path}: header names {len(names)} columns, rows have {values.shape[1] if values.size else 0}")
    if not np.all(np.isfinite(values)):
        raise BenchDataError(f"{path}: a value is not finite")
    table = {name.lower(): values[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(table[names[0].lower()]) < 0):
        raise BenchDataError(f"{path}: time runs backwards")
    return table


def column(table, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise BenchDataError(f"no vector {name} in the table; it has {', '.join(table)}")


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, at):
    return np.interp(at, time, signal)


def sinc2_window(taps=WINDOW_TAPS):
    half = (taps + 1) // 2
    weights = half - np.abs(np.arange(taps) - (half - 1))
    return weights / weights.sum()


def sinc2_mean(bits):
    """Weighted mean of 0/1 bits as a share of vref, with the 255-tap triangular window over the first 255 bits of 256."""
    bits = np.asarray(bits)
    if bits.size != WINDOW_TAPS + 1:
        raise BenchDataError(f"the window takes {WINDOW_TAPS + 1} bits, got {bits.size}")
    return float(np.dot(sinc2_window(), 2.0 * bits[:WINDOW_TAPS] - 1))


def sinc2_filter(bits):
    """Sliding sinc2 mean of 0/1 bits as a share of vref, one value per full window."""
    return np.convolve(2.0 * np.asarray(bits) - 1, sinc2_window(), mode="valid")


def cycle_bits(table, logic_high, start, count, name="bitout"):
    """Bits captured at clk fall in the cycles from the first clk rise after start, count of them or all."""
    time, clock = column(table, "time"), column(table, "clk")
    level = logic_high / 2
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    rises = rises[rises >= start]
    following = np.searchsorted(falls, rises)
    rises = rises[following < falls.size]
    captures = falls[following[following < falls.size]]
    if rises.size < max(count, 2):
        raise BenchDataError(f"only {rises.size} whole cycles after {start * 1e6:.3f} us, {count} needed")
    if count:
        rises, captures = rises[:count], captures[:count]
    return rises, captures, sample(time, column(table, name), captures) > level


def enable_time(table, logic_high):
    times = crossings(column(table, "time"), column(table, "en"), logic_high / 2, True)
    if times.size != 1:
        raise BenchDataError(f"en rises {times.size} times; exactly one is expected")
    return float(times[0])


def supply_power_uw(table, vdd, start, stop):
    """Average power from the vdd source between start and stop, from its branch current."""
    time = column(table, "time")
    current = column(table, "i(vsupply)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return -charge / (stop - start) * vdd * 1e6


def phase2_bit_changes(table, logic_high, start, stop):
    """Changes of bitout between start and stop while clk is low.

    The comparator decides at the p1e rise, a few ns after each clk rise, so bitout moves
    only while clk is high. A change while clk is low swaps the DAC references in the middle
    of phase 2, which the integrators take as a full reversed DAC charge.
    """
    time, clock = column(table, "time"), column(table, "clk")
    level = logic_high / 2
    bits = column(table, "bitout")
    changes = np.concatenate([crossings(time, bits, level, True), crossings(time, bits, level, False)])
    changes = changes[(changes >= start) & (changes <= stop)]
    return int(np.count_nonzero(sample(time, clock, changes) < level))


def conversion(table, vdd, vref, vin_dc, settle):
    """Signed error in V and power in uW over the 256 cycles from en + settle."""
    start = enable_time(table, vdd) + settle
    rises, _, bits = cycle_bits(table, vdd, start, WINDOW_TAPS + 1)
    period = float(np.mean(np.diff(rises)))
    error = sinc2_mean(bits) * vref - vin_dc
    return error, supply_power_uw(table, vdd, rises[0], rises[-1] + period)


def tracking(table, vdd, settle, delay=2):
    """Largest difference in % of full-scale range between sinc2 of bitout and of stim delayed by delay cycles."""
    if np.max(column(table, "overload")) > vdd / 2:
        raise BenchDataError("the stimulus generator flagged overload, so the record is void")
    start = enable_time(table, vdd) + settle
    _, _, bits = cycle_bits(table, vdd, start, 0)
    _, _, stimulus = cycle_bits(table, vdd, start, 0, name="stim")
    if bits.size < 4 * (WINDOW_TAPS + 1):
        raise BenchDataError(f"{bits.size} cycles after the settling time; at least 1024 are needed")
    output = sinc2_filter(bits[delay:])
    reference = sinc2_filter(stimulus[:-delay])
    return float(np.max(np.abs(output - reference))) * 100 / 2


def integrator_peaks(table, vdd, vref, vcm, settle):
    """Settled peaks of v1 and v2 at the clk rises, in vref, and the largest excursion of one output from vcm, in V."""
    start = enable_time(table, vdd) + settle
    time = column(table, "time")
    rises = crossings(time, column(table, "clk"), vdd / 2, True)
    rises = rises[rises >= start]
    if rises.size < 2:
        raise BenchDataError(f"only {rises.size} clk rises after {start * 1e6:.3f} us")
    after = time >= start
    peaks = {}
    for stage in ("v1", "v2"):
        positive, negative = column(table, f"xdut.{stage}p"), column(table, f"xdut.{stage}n")
        settled = sample(time, positive - negative, rises)
        peaks[f"{stage}_peak_vref"] = float(np.max(np.abs(settled))) / vref
        peaks[f"{stage}_swing_v"] = float(max(np.max(np.abs(positive[after] - vcm)), np.max(np.abs(negative[after] - vcm))))
    return peaks


def environment(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise BenchDataError(f"SIGNOFF_{name.upper()} is not set to a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["conversion", "tracking", "peaks"])
    parser.add_argument("table")
    parser.add_argument("--settle-us", type=float, required=True)
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)
    try:
        vdd = environment("vdd")
        table = read_table(arguments.table)
        if arguments.kind == "conversion":
            error, power = conversion(table, vdd, environment("vref"), environment("vin_dc"), arguments.settle_us * 1e-6)
            print(f"{arguments.prefix}error_pct = {100 * abs(error) / FULL_SCALE_RANGE:.6g}")
            print(f"{arguments.prefix}error_mv = {1e3 * error:.6g}")
            print(f"{arguments.prefix}power_uw = {power:.6g}")
            start = enable_time(table, vdd)
            stop = float(column(table, "time")[-1])
            print(f"{arguments.prefix}phase2_bit_changes = {phase2_bit_changes(table, vdd, start, stop)}")
        elif arguments.kind == "peaks":
            peaks = integrator_peaks(table, vdd, environment("vref"), environment("vcm"), arguments.settle_us * 1e-6)
            for name, value in peaks.items():
                print(f"{arguments.prefix}{name} = {value:.6g}")
        else:
            print(f"{arguments.prefix}track_error_pct = {tracking(table, vdd, arguments.settle_us * 1e-6):.6g}")
    except BenchDataError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
