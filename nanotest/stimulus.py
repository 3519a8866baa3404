"""Bit-true model of the stimulus generator in rtl/stimulus_generator.sv."""

import math

import numpy as np

FULL_SCALE_BITS = 20
# the modulator's states reach 2^20.2 at half scale, and x3 must be able to pass the
# overload limit by the sine's 2^20
STATE_BITS = 24
GUARD_BITS = 10
# the quadrature peaks near 2^32.6 at 0.95 of full scale (fast tone), the sine state at 2^30
QUADRATURE_BITS = 34
RESONATOR_BITS = 31
FREQUENCY_BITS = 24
RESONATOR_SHIFT = 6
COEFFICIENT_BITS = 8
COEFFICIENTS = (12, 74, 205)
OVERLOAD_LIMIT = 4 << FULL_SCALE_BITS

# a21 words that the resonator's tone select offers, each four or fewer signed powers of two:
# 1 kHz in fast mode, 1 kHz in slow mode, and a period near 512 cycles in fast mode
TONES = {"fast": 6464, "slow": 103424, "track": 161792}
TONE_SELECT = {"fast": 0, "slow": 1, "track": 2}


def frequency_word(frequency, sample_rate):
    """Word a21 for a tone at frequency, with a12 = 2^-6."""
    product = 4 * math.sin(math.pi * frequency / sample_rate) ** 2
    return round(product * 2 ** (RESONATOR_SHIFT + FREQUENCY_BITS))


def start_value(amplitude, word):
    """Initial quadrature state for a sine of amplitude (share of full scale) starting at zero."""
    e, f = 2.0 ** -RESONATOR_SHIFT, word / 2 ** FREQUENCY_BITS
    return round(amplitude * 2 ** (FULL_SCALE_BITS + GUARD_BITS) * math.sqrt(e * (1 - e * f / 4) / f))


def _clamp(value, bits=STATE_BITS):
    limit = (1 << (bits - 1)) - 1
    return max(-limit, min(limit, value))


def _wrap(value, bits):
    half = 1 << (bits - 1)
    return ((value + half) & ((1 << bits) - 1)) - half


def _round_shift(value, shift):
    return (value + (1 << (shift - 1))) >> shift


def generate(word, start, cycles):
    """Stimulus bits (0/1), the multi-bit sine and the overload flag after each cycle."""
    quadrature, state = _wrap(start, QUADRATURE_BITS), 0
    x1 = x2 = x3 = 0
    overload = False
    bits = np.zeros(cycles, dtype=np.int8)
    tone = np.zeros(cycles, dtype=np.int64)
    flags = np.zeros(cycles, dtype=bool)
    a1, a2, a3 = COEFFICIENTS
    full = 1 << FULL_SCALE_BITS
    for cycle in range(cycles):
        sine = _round_shift(state, GUARD_BITS)

        # modulator on the present sine
        quantizer = x3 + sine
        bit = quantizer >= 0
        error = sine - (full if bit else -full)
        overload = overload or abs(quantizer) > OVERLOAD_LIMIT
        x1, x2, x3 = (_clamp(x1 + (a1 * error >> COEFFICIENT_BITS)),
                      _clamp(x2 + x1 + (a2 * error >> COEFFICIENT_BITS)),
                      _clamp(x3 + x2 + (a3 * error >> COEFFICIENT_BITS)))
        bits[cycle], tone[cycle], flags[cycle] = bit, sine, overload

        # lossless resonator
        quadrature = _clamp(quadrature - _round_shift(state, RESONATOR_SHIFT), QUADRATURE_BITS)
        state = _clamp(state + _round_shift(word * quadrature, FREQUENCY_BITS), RESONATOR_BITS)
    return bits, tone, flags


def tone_frequency(word):
    """Resonator frequency in cycles a sample for word a21."""
    product = word / 2 ** (FREQUENCY_BITS + RESONATOR_SHIFT)
    return math.asin(math.sqrt(product) / 2) / math.pi
