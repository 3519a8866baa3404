"""Run time of each bench in a signoff output folder, from its run folders.

Each run folder holds run.log.cmd (command.log.cmd for a command bench), written as the
run starts, run.log (command.log), which the simulator writes until it ends, and for a deck
with a post post.log, which the post writes last. A run is one single-threaded process,
so on a machine with a core for each run its wall time is its CPU time.
"""

import argparse
import os
import sys
from collections import defaultdict


class RunTimeError(ValueError):
    pass


def run_seconds(folder, log="run.log"):
    try:
        start = os.stat(os.path.join(folder, f"{log}.cmd")).st_mtime
        end = os.stat(os.path.join(folder, log)).st_mtime
        post = os.path.join(folder, "post.log")
        if os.path.exists(post):
            end = max(end, os.stat(post).st_mtime)
    except OSError as error:
        raise RunTimeError(f"{folder}: {error.strerror}: {error.filename}") from None
    if end < start:
        raise RunTimeError(f"{folder}: {log} is older than {log}.cmd")
    return end - start


def bench_times(spec_folder):
    """Runs, seconds and the longest run's seconds of each bench below spec_folder (spec/BENCH/RUN/)."""
    if not os.path.isdir(spec_folder):
        raise RunTimeError(f"{spec_folder} is not a folder")
    times = defaultdict(lambda: [0, 0.0, 0.0])
    for root, _, files in os.walk(spec_folder):
        logs = [log for log in ("run.log", "command.log") if f"{log}.cmd" in files]
        if not logs:
            continue
        bench = os.path.relpath(root, spec_folder).split(os.sep)[0]
        seconds = run_seconds(root, logs[0])
        times[bench][0] += 1
        times[bench][1] += seconds
        times[bench][2] = max(times[bench][2], seconds)
    if not times:
        raise RunTimeError(f"no run folders below {spec_folder}")
    return dict(times)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folders", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        tables = [(folder, bench_times(folder)) for folder in arguments.spec_folders]
    except RunTimeError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print(f"{'folder':40s} {'bench':18s} {'runs':>5s} {'minutes':>8s} {'longest':>8s}")
    total = 0.0
    for folder, times in tables:
        for bench, (runs, seconds, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
            print(f"{folder:40s} {bench:18s} {runs:5d} {seconds / 60:8.1f} {longest / 60:8.1f}")
            total += seconds
    print(f"sum of run times: {total / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
