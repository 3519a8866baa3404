import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nanotest import spectrum, stimulus

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 2 ** 17
BAND = 1 / 256


@pytest.fixture(scope="module")
def checker():
    subprocess.run(["make", "-s", "build/logic/check/check"], cwd=ROOT, check=True)
    return ROOT / "build/logic/check/check"


def run_rtl(checker, tmp_path, tone, start, cycles=CYCLES):
    out = tmp_path / f"rtl_{tone}_{start}.txt"
    subprocess.run([str(checker), f"+tone={stimulus.TONE_SELECT[tone]}", f"+start={start}", f"+cycles={cycles}",
                    f"+out={out}"],
                   check=True, capture_output=True)
    return np.loadtxt(out, dtype=np.int64)


def drift_db(tone):
    frequency = spectrum.estimate_frequency(tone)
    quarter = tone.size // 4
    return 20 * math.log10(spectrum.tone_amplitude(tone[-quarter:], frequency)
                           / spectrum.tone_amplitude(tone[:quarter], frequency))


@pytest.mark.parametrize("select, sample_rate", [("fast", 2.56e6), ("slow", 640e3), ("track", 2.56e6)])
def test_generator_tone_and_bits(checker, tmp_path, select, sample_rate):
    word = stimulus.TONES[select]
    start = stimulus.start_value(0.5, word)
    rtl = run_rtl(checker, tmp_path, select, start)
    bits, tone, flags = stimulus.generate(word, start, CYCLES + 1)

    assert np.array_equal(rtl[:, 0], bits[:-1])
    assert np.array_equal(rtl[:, 1], tone[1:])
    assert np.array_equal(rtl[:, 2], flags[:-1])

    frequency = stimulus.tone_frequency(word) * sample_rate
    assert frequency == pytest.approx(1000 if select != "track" else sample_rate / 512, rel=1e-3)
    assert abs(drift_db(rtl[:, 1])) < 0.01
    assert spectrum.sndr(2.0 * rtl[:, 0] - 1, BAND) >= 95
    assert not rtl[:, 2].any()


def test_overload_flag_at_095(checker, tmp_path):
    rtl = run_rtl(checker, tmp_path, "fast", stimulus.start_value(0.95, stimulus.TONES["fast"]), cycles=20000)
    assert rtl[-1, 2] == 1
