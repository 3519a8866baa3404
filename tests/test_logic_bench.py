import dataclasses

import numpy as np
import pytest

from nanotest import logic_bench, selftest


@pytest.fixture(scope="module")
def binary():
    logic_bench.build()
    return logic_bench.BINARY


@pytest.fixture(scope="module")
def record():
    return logic_bench.make_record(logic_bench.CASES[0])


def test_summary_line():
    text = "logic bench: stim of cycle 3 is 0, model 1\nlogic bench: 1200 checks, 3 failed\n"
    assert logic_bench.failed_checks(text) == 3


@pytest.mark.parametrize("text", [
    "",
    "logic bench: 1200 checks\n",
    "logic bench: 0 checks, 0 failed\n",
    "logic bench: 10 checks, 0 failed\nlogic bench: 10 checks, 0 failed\n",
])
def test_summary_line_missing_or_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.failed_checks(text)


def test_record_length_and_cases(record):
    assert len(record.bits) == logic_bench.RECORD_CYCLES + logic_bench.EXTRA_CYCLES
    assert len(record.samples) == logic_bench.RECORD_CYCLES // selftest.OUTPUT_DECIMATION
    assert record.passes and not record.saturated
    assert record.threshold == 2 * record.power


def test_clean_record_has_no_failures(binary, record, tmp_path):
    logic_bench.write_record(tmp_path, record)
    failed, _ = logic_bench.replay(tmp_path, binary)
    assert failed == 0


def test_each_wrong_expectation_counts_once(binary, record, tmp_path):
    stim = record.stim.copy()
    stim[1000] ^= 1
    samples = np.array(record.samples)
    samples[500] += 1
    wrong = dataclasses.replace(record, stim=stim, samples=samples, power=record.power + 1)
    logic_bench.write_record(tmp_path, wrong)
    failed, _ = logic_bench.replay(tmp_path, binary)
    assert failed == 3


@pytest.mark.parametrize("name", ["settings.txt", "cycles.txt", "samples.txt"])
def test_missing_record_file_fails(binary, record, tmp_path, name):
    logic_bench.write_record(tmp_path, record)
    (tmp_path / name).unlink()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.replay(tmp_path, binary)


@pytest.mark.parametrize("name, text", [
    ("settings.txt", "6468 3417861835 65479\n"),
    ("cycles.txt", "1 0 0\n0 2 0\n"),
    ("samples.txt", "12\nlow\n"),
])
def test_garbled_record_file_fails(binary, record, tmp_path, name, text):
    logic_bench.write_record(tmp_path, record)
    (tmp_path / name).write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.replay(tmp_path, binary)


def test_missing_binary_fails(record, tmp_path):
    logic_bench.write_record(tmp_path, record)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.replay(tmp_path, tmp_path / "absent")


def test_poor_weights_saturate_and_low_threshold_fails():
    saturated = logic_bench.make_record(logic_bench.CASES[2])
    assert saturated.saturated
    failing = logic_bench.make_record(logic_bench.CASES[1])
    assert not failing.passes and failing.threshold == failing.power // 2
