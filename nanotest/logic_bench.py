"""Self-checking bench of the self-test logic against its bit-true model.

Test-mode records of the model loop, with the weights that selftest fits on them, are
written into the run folder; the Verilator testbench replays each one through selftest and
counts the checks that differ from the model. Run by signoff as a command bench, it prints
failures = N.
"""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nanotest import model, selftest, stimulus

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build/logic/selftest/selftest_bench"

# cycles after the record before the final check; the next residue frame after a record of
# whole 20 kHz samples starts 69 cycles after its end and must not count in the flag
EXTRA_CYCLES = 60
RECORD_CYCLES = selftest.RECORD_CYCLES

SUMMARY = re.compile(r"^logic bench: (\d+) checks, (\d+) failed$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    seed: int
    threshold_above: bool
    poor_weights: bool = False
    fast: bool = True
    amplitude: float = 0.5
    stored: tuple = None


CASES = (
    Case("fast_seed1_pass", 1, True),
    Case("fast_seed2_fail", 2, False),
    Case("fast_seed3_saturated", 3, True, poor_weights=True),
    Case("slow_seed4_pass", 4, True, fast=False),
    # a stimulus at 0.95 of full scale overloads the loop, so no fit; w2 = 1, w3 = 0
    Case("fast_seed5_overload", 5, False, amplitude=0.95, stored=(1 << selftest.WEIGHT_FRACTION, 0)),
)


@dataclasses.dataclass(frozen=True)
class Record:
    tone: int
    start: int
    weight2: int
    weight3: int
    threshold: int
    bits: np.ndarray
    stim: np.ndarray
    overload: np.ndarray
    samples: np.ndarray
    power: int
    passes: bool
    saturated: bool


def mode_loop(seed, fast=True):
    """Finite gains, a slewing first integrator, noise and a 1 mV input error."""
    period = model.FAST_PERIOD if fast else model.SLOW_PERIOD
    return model.Loop(
        period=period, gain1=10 ** (72 / 20), gain2=10 ** (71.8 / 20), range1=1.0, range2=1.24,
        slew_rate=3.94e6, time_constant=9.29e-9, settling_time=period / 2 - 10e-9,
        input_error=1e-3, comparator_offset=18e-6, hysteresis=2e-6,
        white_noise=1.77e-4, flicker=1.33e-11, seed=seed,
    )


def make_record(case, cycles=RECORD_CYCLES, extra=EXTRA_CYCLES):
    select = "fast" if case.fast else "slow"
    word = stimulus.TONES[select]
    start = stimulus.start_value(case.amplitude, word)
    stim, tone, overload = stimulus.generate(word, start, cycles + extra)
    output = model.run(mode_loop(case.seed, case.fast), 2.0 * stim - 1, test=True)
    bits = (np.asarray(output) > 0).astype(np.int64)

    if case.stored:
        weight2, weight3 = case.stored
    else:
        weight2, weight3, _ = selftest.fit(bits[:cycles], tone[:cycles])
        weight2, weight3 = selftest.quantize_weight(weight2), selftest.quantize_weight(weight3)
    if case.poor_weights:
        weight2, weight3 = -weight2, -weight3
    result = selftest.run(bits[:cycles], tone[:cycles], weight2, weight3)
    threshold = 2 * result.power if case.threshold_above else result.power // 2
    return Record(stimulus.TONE_SELECT[select], start, weight2, weight3, threshold, bits, stim.astype(np.int64),
                  overload.astype(np.int64), result.samples, result.power,
                  result.passes(threshold), result.saturated)


def write_record(folder, record):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = (record.tone, record.start, record.weight2, record.weight3, record.threshold,
                len(record.bits), len(record.samples), record.power, int(record.passes),
                int(record.saturated))
    (folder / "settings.txt").write_text(" ".join(str(int(v)) for v in settings) + "\n")
    rows = np.column_stack([record.bits, record.stim, record.overload])
    np.savetxt(folder / "cycles.txt", rows, fmt="%d")
    np.savetxt(folder / "samples.txt", np.asarray(record.samples, dtype=np.int64), fmt="%d")


def failed_checks(text):
    """Failed checks from the testbench's summary line."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError("no summary line from the logic testbench")
    checks, failed = (int(v) for v in found[0])
    if checks == 0:
        raise BenchError("the logic testbench made no checks")
    return failed


def replay(folder, binary=BINARY, timeout=600):
    if not Path(binary).is_file():
        raise BenchError(f"{binary} is missing")
    done = subprocess.run([str(binary), f"+record={folder}"], capture_output=True, text=True,
                          timeout=timeout)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"logic testbench exited with {done.returncode}: {text.strip()[-400:]}")
    return failed_checks(text), text


def build():
    done = subprocess.run(["make", "-s", "logic-bench"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"build of {BINARY} failed: {(done.stdout + done.stderr).strip()[-800:]}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build")) / "logic_records"
    total = 0
    try:
        build()
        for case in CASES:
            record = make_record(case)
            folder = work / case.name
            write_record(folder, record)
            failed, text = replay(folder)
            for line in text.splitlines():
                if line.startswith("logic bench: ") and not SUMMARY.match(line):
                    print(f"{case.name}: {line[len('logic bench: '):]}")
            print(f"{case.name}: {failed} failed checks, power {record.power}, threshold "
                  f"{record.threshold}, pass {int(record.passes)}, saturated {int(record.saturated)}, "
                  f"overload {int(record.overload[-1])}")
            total += failed
    except (BenchError, selftest.SelftestError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"logic bench: {failure}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
