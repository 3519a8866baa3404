"""Output common modes of both OTAs after an enable, as the enable benches define them.

Reads the table that enable_start or enable_again writes and prints cm1_error_mv and
cm2_error_mv (the worst settled value, 3 ns before every clk edge from the first phase 2
after release), the peaks over the same stretch and the release time.
"""

import argparse
import sys

import numpy as np

from nanotest.bitstream import BenchDataError, column, crossings, environment, read_table, sample

SETTLED_BEFORE_EDGE = 3e-9


def level(table, name):
    """A node voltage against the bench ground g where the table holds it, else against node 0."""
    voltage = column(table, name)
    return voltage - column(table, "g") if "v(g)" in table or "g" in table else voltage


def last_enable(table, logic_high):
    times = crossings(column(table, "time"), level(table, "en"), logic_high / 2, True)
    if times.size == 0:
        raise BenchDataError("en never rises")
    return float(times[-1])


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise BenchDataError(f"no {what} after {start * 1e6:.4f} us")
    return float(later[0])


def common_mode_errors(table, logic_high):
    """Worst settled and peak common-mode error of each integrator in V, and the release delay in s."""
    time = column(table, "time")
    half = logic_high / 2
    enabled = last_enable(table, logic_high)
    released = first_after(crossings(time, level(table, "xdut.rst"), half, False), enabled, "release")
    first_phase2 = first_after(crossings(time, level(table, "xdut.p2"), half, True), released, "phase 2 after release")

    clock = level(table, "clk")
    rises = crossings(time, clock, half, True)
    edges = np.sort(np.concatenate([rises, crossings(time, clock, half, False)]))
    start = first_after(rises, first_phase2, "clk rise after the first phase 2")
    settled = edges[edges >= start] - SETTLED_BEFORE_EDGE
    settled = settled[settled < time[-1]]
    if settled.size < 4:
        raise BenchDataError(f"only {settled.size} phase ends after the first phase 2")

    vcm = column(table, "vcm")
    after = time >= first_phase2
    figures = {}
    for stage in ("1", "2"):
        common = np.abs((column(table, f"xdut.v{stage}p") + column(table, f"xdut.v{stage}n")) / 2 - vcm)
        figures[f"cm{stage}_error"] = float(np.max(sample(time, common, settled)))
        figures[f"cm{stage}_peak"] = float(np.max(common[after]))
    figures["release"] = released - enabled
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    arguments = parser.parse_args(argv)
    try:
        figures = common_mode_errors(read_table(arguments.table), environment("vdd"))
    except BenchDataError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    for stage in ("1", "2"):
        print(f"cm{stage}_error_mv = {1e3 * figures[f'cm{stage}_error']:.6g}")
        print(f"cm{stage}_peak_mv = {1e3 * figures[f'cm{stage}_peak']:.6g}")
    print(f"release_us = {1e6 * figures['release']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
