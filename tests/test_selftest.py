import math

import numpy as np
import pytest

from nanotest import model, selftest, spectrum, stimulus

CYCLES = selftest.RECORD_CYCLES
BAND_EDGE = 1 / 256
UNIT = -(1 << selftest.WEIGHT_FRACTION)


def sinc4_droop(frequency):
    """sinc4 at 64 at a frequency in units of the 40 kHz rate."""
    x = np.pi * np.asarray(frequency, dtype=float) / 64
    safe = np.where(x == 0, 1.0, x)
    return np.where(x == 0, 1.0, np.sin(64 * safe) / (64 * np.sin(safe))) ** 4


def halfband_response(frequency):
    z = np.exp(2j * np.pi * np.asarray(frequency))
    betas = np.array(selftest.HALFBAND) / 2 ** selftest.HALFBAND_SHIFT

    def branch(coefficients):
        return np.prod([(beta + z ** -2) / (1 + beta * z ** -2) for beta in coefficients], axis=0)

    return 0.5 * (branch(betas[0::2]) + z ** -1 * branch(betas[1::2]))


def measured(residue):
    """THD+N power in full scale squared of a multi-bit residue, fed through the reference path."""
    sine = np.round(np.asarray(residue) * 2 ** 16).astype(np.int64)
    thd_power, clipped, _ = selftest.band_measure(np.zeros(sine.size, dtype=np.int64), sine, UNIT, 0)
    assert not clipped
    return thd_power * 2.0 ** -48


def sparse_record(shape, seed):
    """Tones 32 bins of the window's record apart, amplitudes from shape(f).

    Returns the record and its in-band power, which the windowed measure must read exactly,
    since the tones lie well outside each other's window lobes.
    """
    generator = np.random.default_rng(seed)
    length = 2 * selftest.RECORD
    frequency = np.fft.rfftfreq(length)
    amplitude = np.zeros(frequency.size)
    tones = np.arange(32, frequency.size - 1, 64)
    amplitude[tones] = shape(frequency[tones])
    bins = amplitude * np.exp(2j * np.pi * generator.random(frequency.size)) * length / 2
    record = np.fft.irfft(bins, length)[:CYCLES]
    return record, float(np.sum(amplitude[frequency <= BAND_EDGE] ** 2) / 2)


def dense_record(shape, seed):
    """Random-phase noise of every bin, and its in-band power from the windowed FFT of the window's cycles."""
    generator = np.random.default_rng(seed)
    length = 2 * selftest.RECORD
    frequency = np.fft.rfftfreq(length)
    amplitude = np.zeros(frequency.size)
    amplitude[1:-1] = shape(frequency[1:-1])
    bins = amplitude * np.exp(2j * np.pi * generator.random(frequency.size)) * length / 2
    record = np.fft.irfft(bins, length)[:CYCLES]
    start = selftest.WARMUP_SAMPLES * selftest.OUTPUT_DECIMATION
    span = record[start:start + selftest.RECORD]
    window = spectrum.window(span.size)
    power = np.abs(np.fft.rfft(span * window)) ** 2
    last = int(BAND_EDGE * span.size)
    return record, float(2 * np.sum(power[spectrum.LOBE:last + 1]) / (span.size * np.sum(window ** 2)))


# residue levels near the test-mode residue of the modulator (about 1e-9 of full scale squared
# in the band), far above the 2^-16 grid that feeds them in
SPARSE_SHAPES = [
    ("white", lambda f: np.full(f.size, 2e-5)),
    ("flicker", lambda f: 1.4e-4 / np.sqrt(f * selftest.RECORD / 4)),
]
DENSE_SHAPES = [
    ("white", lambda f: np.full(f.size, 1e-5)),
    ("second-order shaped", lambda f: 1e-3 * (2 * np.sin(np.pi * f)) ** 2),
    ("flicker", lambda f: np.where(f >= 64 / 2 ** 20, 1e-5 / np.sqrt(f * 2 ** 18), 0.0)),
]


def test_compensation_flattens_sinc4_droop_to_the_band_edge():
    frequency = np.linspace(0, 0.25, 500)
    taps = np.array(selftest.COMPENSATION) / 2 ** selftest.COMPENSATION_SHIFT
    response = np.abs(np.polyval(taps[::-1], np.exp(-2j * np.pi * frequency))) * sinc4_droop(frequency)
    assert np.max(np.abs(20 * np.log10(response))) < 0.05
    assert sinc4_droop(0.25) == pytest.approx(10 ** (-3.65 / 20), abs=2e-3)


def test_halfband_transition_and_stopband():
    passband = np.abs(halfband_response(np.linspace(0, 9.75 / 40, 400)))
    stopband = np.abs(halfband_response(np.linspace(10.25 / 40, 0.5, 800)))
    assert np.max(np.abs(20 * np.log10(passband))) < 0.01
    assert 20 * np.log10(np.max(stopband)) < -60
    assert 20 * np.log10(abs(halfband_response(0.25))) == pytest.approx(-3.01, abs=0.05)


@pytest.mark.parametrize("frequency, gain_db", [(5e3, 0.0), (9e3, 0.0), (12e3, -60.0), (25e3, -60.0)])
def test_bit_true_chain_passes_the_band_and_stops_above(frequency, gain_db):
    amplitude = 1e-3
    tone = amplitude * np.sin(2 * np.pi * frequency / 2.56e6 * np.arange(CYCLES))
    reading_db = 10 * math.log10(max(measured(tone), 1e-30) / (amplitude ** 2 / 2))
    if gain_db == 0.0:
        assert reading_db == pytest.approx(0.0, abs=0.05)
    else:
        assert reading_db < gain_db


@pytest.mark.parametrize("name, shape", SPARSE_SHAPES)
def test_band_measure_reads_known_inband_power(name, shape):
    record, inband = sparse_record(shape, 1)
    assert abs(10 * math.log10(measured(record) / inband)) < 0.1


@pytest.mark.parametrize("name, shape", DENSE_SHAPES)
@pytest.mark.parametrize("seed", [1, 2])
def test_band_measure_tracks_the_windowed_fft(name, shape, seed):
    record, inband = dense_record(shape, seed)
    assert abs(10 * math.log10(measured(record) / inband)) < 0.3


def test_offset_is_removed():
    record, inband = sparse_record(lambda f: np.full(f.size, 2e-5), 3)
    assert measured(record + 2e-3) == pytest.approx(measured(record), rel=0.01)
    assert measured(record) == pytest.approx(inband, rel=0.02)


def test_output_samples_known_levels():
    assert np.all(selftest.output_samples(np.ones(4096, dtype=int))[3:] == 1 << 21)
    assert np.all(selftest.output_samples(np.tile([1, 0], 2048))[3:] == 0)
    assert np.all(selftest.output_samples(np.tile([1, 1, 1, 0], 1024))[3:] == 1 << 20)


def model_record(stimulus_gain=1.0, seed=1, input_error=1e-3):
    word = stimulus.TONES["fast"]
    stim, tone, _ = stimulus.generate(word, stimulus.start_value(0.5, word), CYCLES)
    loop = model.Loop(white_noise=1.8e-4, flicker=1.3e-11, input_error=input_error,
                      stimulus_gain=stimulus_gain, seed=seed)
    return (model.run(loop, 2.0 * stim - 1, test=True) > 0).astype(int), tone


@pytest.fixture(scope="module")
def record():
    return model_record()


@pytest.mark.parametrize("gain", [1.0, 0.98])
def test_fit_recovers_the_signal_transfer_gain_and_offset(gain):
    bits, tone = model_record(stimulus_gain=gain)
    weight2, weight3, offset = selftest.fit(bits, tone)
    assert weight2 + weight3 == pytest.approx(gain, abs=1e-3)
    assert abs(weight3) < 0.01
    assert offset == pytest.approx(1e-3 / 0.8 * gain, abs=1e-4)


def test_fit_follows_the_tap_of_the_delay(record):
    bits, tone = record
    late = np.concatenate([[0], tone[:-1]])
    weight2, weight3, _ = selftest.fit(bits, late)
    assert weight2 == pytest.approx(0.0, abs=0.01) or weight3 < 0.5
    early = np.concatenate([tone[1:], [0]])
    weight2, weight3, _ = selftest.fit(bits, early)
    assert weight3 == pytest.approx(1.0, abs=0.01)


def test_selftest_tracks_the_fft_and_a_wrong_weight_reads_low(record):
    bits, tone = record
    error, reading, fft, result = selftest.error_db(bits, tone)
    assert abs(error) < 0.5
    assert not result.saturated
    weight2, weight3, _ = selftest.fit(bits, tone)
    # a 1 % weight error leaves the tone at -46 dB under the signal in the residue
    off = selftest.run(bits, tone, selftest.quantize_weight(weight2 * 1.01), selftest.quantize_weight(weight3))
    assert selftest.sndr_db(tone, selftest.quantize_weight(weight2), selftest.quantize_weight(weight3),
                            off.power) < 47
    assert result.passes(result.power) and not result.passes(result.power - 1)


def test_threshold_pin_matches_the_reading(record):
    bits, tone = record
    weight2, weight3, _ = selftest.fit(bits, tone)
    stored = selftest.quantize_weight(weight2), selftest.quantize_weight(weight3)
    result = selftest.run(bits, tone, *stored)
    reading = selftest.sndr_db(tone, *stored, result.power)
    assert result.passes(selftest.threshold_pin(tone, *stored, reading - 0.01))
    assert not result.passes(selftest.threshold_pin(tone, *stored, reading + 0.01))
    # a -6 dBFS tone with unit weights: 0.125 of full scale squared
    assert selftest.threshold_pin(tone, 1 << 16, 0, 70.0) == pytest.approx(0.125 * 2 ** 48 / 1e7, rel=5e-3)


def test_garbled_records_fail(record):
    bits, tone = record
    with pytest.raises(selftest.SelftestError):
        selftest.run(bits[:CYCLES - 1], tone[:CYCLES - 1], 1 << 16, 0)
    with pytest.raises(selftest.SelftestError):
        selftest.run(bits, tone[:-1], 1 << 16, 0)
    with pytest.raises(selftest.SelftestError):
        selftest.run(2 * bits - 1, tone, 1 << 16, 0)
    with pytest.raises(selftest.SelftestError):
        selftest.run(bits, tone, 1 << 17, 0)
    with pytest.raises(selftest.SelftestError):
        selftest.quantize_weight(2.5)
    with pytest.raises(selftest.SelftestError):
        selftest.sndr_db(tone, 1 << 16, 0, 0)
