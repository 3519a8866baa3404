import math

import numpy as np
import pytest

from nanotest import spectrum

LENGTH = 2 ** 16
BAND = 1 / 64


def tone_with_noise(amplitude, sigma, seed=7, frequency=101.3 / LENGTH):
    rng = np.random.default_rng(seed)
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * frequency * n + 0.3) + rng.normal(0, sigma, LENGTH)


def expected_db(amplitude, sigma, band=BAND):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band))


def test_known_snr():
    measured = spectrum.sndr(tone_with_noise(0.5, 1e-3), BAND)
    assert measured == pytest.approx(expected_db(0.5, 1e-3), abs=0.3)


def test_noise_doubled_is_six_db_lower():
    low = spectrum.sndr(tone_with_noise(0.5, 1e-3), BAND)
    high = spectrum.sndr(tone_with_noise(0.5, 2e-3), BAND)
    assert low - high == pytest.approx(6.02, abs=0.3)


def test_noise_outside_band_is_ignored():
    n = np.arange(LENGTH)
    record = tone_with_noise(0.5, 1e-4) + 0.1 * np.sin(2 * np.pi * 0.3 * n)
    assert spectrum.sndr(record, BAND) == pytest.approx(expected_db(0.5, 1e-4), abs=0.3)


def test_harmonic_counts_as_distortion():
    n = np.arange(LENGTH)
    frequency = 101.3 / LENGTH
    record = 0.5 * np.sin(2 * np.pi * frequency * n) + 0.5e-3 * np.sin(2 * np.pi * 3 * frequency * n)
    assert spectrum.sndr(record, BAND) == pytest.approx(60.0, abs=0.1)


def test_offset_is_not_noise():
    assert spectrum.sndr(tone_with_noise(0.5, 1e-3) + 0.2, BAND) == pytest.approx(expected_db(0.5, 1e-3), abs=0.3)


def test_worst_in_both_orders():
    assert spectrum.worst([80.0, 76.0]) == 76.0
    assert spectrum.worst([76.0, 80.0]) == 76.0
    assert spectrum.worst([0.2, 0.9], larger_is_better=False) == 0.9
    assert spectrum.worst([0.9, 0.2], larger_is_better=False) == 0.9


def test_tone_amplitude_and_frequency():
    n = np.arange(LENGTH)
    record = 0.37 * np.sin(2 * np.pi * 0.01234 * n + 1.0) + 0.05
    assert spectrum.estimate_frequency(record) == pytest.approx(0.01234, rel=1e-6)
    assert spectrum.tone_amplitude(record, 0.01234) == pytest.approx(0.37, rel=1e-6)


@pytest.mark.parametrize("record", [None, "0101", [1.0] * 100, np.zeros((2, 4096)), [float("nan")] * 4096, ["a"] * 4096])
def test_garbled_record_fails(record):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(record, BAND)


def test_silent_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(np.zeros(LENGTH), BAND)


@pytest.mark.parametrize("values", [[], [76.0, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.worst(values)
