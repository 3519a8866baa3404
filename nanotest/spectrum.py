"""Windowed FFT measurement of SNDR in a band."""

import math

import numpy as np

# seven-term Blackman-Harris: sidelobes near -180 dB, main lobe 8 bins wide each side
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE = len(WINDOW_TERMS)


class MeasurementError(ValueError):
    pass


def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** k * term * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))


def samples_of(record):
    """A finite one-dimensional record of at least 1024 samples, as floats."""
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"record is not numeric: {error}") from None
    if values.ndim != 1 or values.size < 1024:
        raise MeasurementError(f"record needs at least 1024 samples in one dimension, has shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds a value that is not finite")
    return values


def power_spectrum(record):
    values = samples_of(record)
    return np.abs(np.fft.rfft(values * window(values.size))) ** 2


def sndr(record, band_edge):
    """SNDR in dB of the largest tone below band_edge (a share of the sample rate).

    The tone's main lobe is the signal. Everything else from the first bin above the
    DC lobe up to band_edge is noise and distortion.
    """
    values = samples_of(record)
    if not 0 < band_edge <= 0.5:
        raise MeasurementError(f"band edge {band_edge} is not a share of the sample rate in (0, 0.5]")
    spectrum = power_spectrum(values)
    last = int(math.floor(band_edge * values.size))
    if last <= 3 * LOBE:
        raise MeasurementError(f"band of {last} bins is too narrow for the window")
    inband = spectrum[LOBE:last + 1]
    peak = LOBE + int(np.argmax(inband))
    low, high = max(LOBE, peak - LOBE + 1), min(last, peak + LOBE - 1)
    signal = spectrum[low:high + 1].sum()
    noise = inband.sum() - signal
    if noise <= 0 or signal <= 0:
        raise MeasurementError("record has no noise or no signal in the band")
    return 10 * math.log10(signal / noise)


def worst(values, larger_is_better=True):
    """The worst of several figures, each from its own record."""
    numbers = [float(value) for value in values]
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise MeasurementError(f"no finite figures to choose from: {values!r}")
    return min(numbers) if larger_is_better else max(numbers)


def tone_amplitude(record, frequency):
    """Least-squares amplitude of a sine of known frequency (cycles a sample) with offset."""
    values = samples_of(record)
    phase = 2 * np.pi * frequency * np.arange(values.size)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(values.size)])
    (a, b, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b)


def estimate_frequency(record):
    """Frequency in cycles a sample of a clean multi-bit tone, from its rising zero crossings."""
    values = samples_of(record)
    centred = values - values.mean()
    rising = np.flatnonzero((centred[:-1] < 0) & (centred[1:] >= 0))
    if rising.size < 3:
        raise MeasurementError("record holds fewer than three rising zero crossings")
    crossings = rising + centred[rising] / (centred[rising] - centred[rising + 1])
    return (crossings.size - 1) / (crossings[-1] - crossings[0])
