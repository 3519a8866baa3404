"""Bit-true model of the self-test logic past the stimulus generator, and the weight fit.

rtl/selftest_*.sv compute exactly these integers. bits[k] is the modulator bit captured on
the falling edge of cycle k (1 for +vref), and tone[k] is the stimulus generator's sine
(full scale 2^20) from which the stim bit of cycle k was decided, so bits[k] carries
tone[k - 2]. Shifts to the right floor, as the logic's arithmetic shifts do.
"""

import dataclasses
import math

import numpy as np

from nanotest import spectrum

# word widths of the logic
CHAIN_BITS = 26          # integrators and combs of the bit
REFERENCE_BITS = 42      # integrators and combs of the reference
REFERENCE_SHIFT = 4      # sine full scale 2^20 down to 2^16
WEIGHT_BITS = 18         # signed, 16 fractional bits
WEIGHT_FRACTION = 16
RESIDUE_SHIFT = 28       # residue in units of 2^-28 of full scale
RESIDUE_BITS = 24
# half-band states, two's complement: the branches' L1 norms (4.35 and 3.68) hold every
# node of a saturated residue below 2^26.4
FILTER_BITS = 28
POWER_BITS = 40          # THD+N power in units of 2^-48 of full scale squared
SQUARE_SHIFT = 8
OUTPUT_BITS = 23         # sinc3 sample

# sinc3 decimation for the output, sinc4 for the residue band measure
OUTPUT_DECIMATION = 128
COMB_DECIMATION = 64

# droop compensation of sinc4 at 64 up to the band edge, 2^-12 units: the least-squares fit
# to the inverse droop over 0 to 10 kHz, flat within 0.046 dB. The output of residue n
# is taken from residues n - 1 to n - 5, a delay of three that keeps the half-band's
# decimation phase where the self-test figures were set.
COMPENSATION = (225, -1498, 6651, -1498, 225)
COMPENSATION_SHIFT = 12
COMPENSATION_DELAY = 1

# elliptic half-band of order 15 as two all-pass branches in z^2, 2^-16 units: transition
# 9.75 to 10.25 kHz at the 40 kHz rate (fast mode), 63 dB of stopband
HALFBAND = (5858, 19756, 34831, 46834, 55008, 60289, 63944)
HALFBAND_SHIFT = 16

# analysis window over the 20 kHz residue: (1 - u)^20 with u = (2 i + 1 - N)^2 / N^2,
# within 0.02 of the FFT's seven-term Blackman-Harris squared. 2^19 cycles, since the
# test-mode SNDR of 2^17 cycles scatters by about 1 dB from record to record.
WINDOW_SAMPLES = 4096
WARMUP_SAMPLES = 32
WINDOW_FRACTION = 16

RECORD = WINDOW_SAMPLES * OUTPUT_DECIMATION
RECORD_CYCLES = (WARMUP_SAMPLES + WINDOW_SAMPLES + 2) * OUTPUT_DECIMATION
FULL_SCALE = 1 << 20


class SelftestError(ValueError):
    pass


def wrap(values, bits):
    """Two's complement of `bits` bits."""
    half = 1 << (bits - 1)
    return ((np.asarray(values, dtype=np.int64) + half) & ((1 << bits) - 1)) - half


def wrap_int(value, bits):
    half = 1 << (bits - 1)
    return ((value + half) & ((1 << bits) - 1)) - half


def saturate(value, bits):
    limit = (1 << (bits - 1)) - 1
    return max(-limit, min(limit, value))


def integrate(values, order, bits):
    """Integrator chain of `order` stages, every stage wrapping at `bits`."""
    states = [wrap(values, bits)]
    for _ in range(order):
        states.append(wrap(np.cumsum(states[-1]), bits))
    return states[1:]


def comb(samples, order, bits):
    for _ in range(order):
        samples = wrap(np.diff(samples, prepend=0), bits)
    return samples


def check_record(bits, tone):
    bits = np.asarray(bits)
    tone = np.asarray(tone)
    if bits.ndim != 1 or tone.shape != bits.shape:
        raise SelftestError(f"bits {bits.shape} and tone {tone.shape} are not one record of equal length")
    if bits.size < RECORD_CYCLES:
        raise SelftestError(f"record of {bits.size} cycles is shorter than warm-up and window")
    if not np.all((bits == 0) | (bits == 1)):
        raise SelftestError("bits must be 0 or 1")
    if np.any(np.abs(tone) >= 1 << 23):
        raise SelftestError("tone exceeds the sine's 24 bits")
    return bits.astype(np.int64), tone.astype(np.int64)


def reference(tone):
    """The sine on the reference grid, full scale 2^16, rounded."""
    return (np.asarray(tone, dtype=np.int64) + (1 << (REFERENCE_SHIFT - 1))) >> REFERENCE_SHIFT


def output_samples(bits):
    """sinc3 at 128 of the bit, full scale 2^21: the converter's output at 20 kHz."""
    level = 2 * np.asarray(bits, dtype=np.int64) - 1
    third = integrate(level, 3, CHAIN_BITS)[2]
    return comb(third[OUTPUT_DECIMATION - 1::OUTPUT_DECIMATION], 3, CHAIN_BITS)


def residue(level, sine, weight2, weight3):
    """sinc4 at 64 of level - w2 sine[k-2] - w3 sine[k-3], units of 2^-28, saturated.

    level is the bit as +1 or -1 (any integer in the model's own tests) and sine is on the
    reference grid. The two delays are taps of the last reference integrator.
    """
    bit_sum = integrate(level, 4, CHAIN_BITS)[3]
    reference_sum = integrate(sine, 4, REFERENCE_BITS)[3]
    strobes = np.arange(COMB_DECIMATION - 1, len(level), COMB_DECIMATION)
    bit_comb = comb(bit_sum[strobes], 4, CHAIN_BITS)
    second = comb(reference_sum[strobes - 2], 4, REFERENCE_BITS)
    third = comb(reference_sum[strobes - 3], 4, REFERENCE_BITS)
    scaled = (bit_comb << (2 * WEIGHT_FRACTION)) - weight2 * second - weight3 * third
    limit = (1 << (RESIDUE_BITS - 1)) - 1
    shifted = scaled >> RESIDUE_SHIFT
    return np.clip(shifted, -limit, limit), bool(np.any(np.abs(shifted) > limit))


def compensate(samples):
    taps = len(COMPENSATION)
    padded = np.concatenate([np.zeros(taps - 1 + COMPENSATION_DELAY, dtype=np.int64),
                             samples[:len(samples) - COMPENSATION_DELAY]])
    total = sum(coefficient * padded[taps - 1 - i:taps - 1 - i + len(samples)]
                for i, coefficient in enumerate(COMPENSATION))
    return total >> COMPENSATION_SHIFT


def allpass_cascade(samples, coefficients):
    """First-order all-pass sections in series, out[n] = in[n-1] + beta (in[n] - out[n-1])."""
    delayed = [0] * (len(coefficients) + 1)
    out = []
    for value in samples:
        for i, beta in enumerate(coefficients):
            result = wrap_int(delayed[i] + ((beta * (value - delayed[i + 1])) >> HALFBAND_SHIFT), FILTER_BITS)
            delayed[i] = value
            value = result
        delayed[-1] = value
        out.append(value)
    return out


def halfband(samples):
    """Half-band low-pass decimating by 2: the first branch takes odd samples, the second even."""
    pairs = len(samples) // 2
    odd = [int(v) for v in samples[1:2 * pairs:2]]
    even = [int(v) for v in samples[0:2 * pairs:2]]
    first = allpass_cascade(odd, HALFBAND[0::2])
    second = allpass_cascade(even, HALFBAND[1::2])
    out, clipped = [], False
    for a, b in zip(first, second):
        value = (a + b) >> 1
        clipped = clipped or abs(value) > (1 << (RESIDUE_BITS - 1)) - 1
        out.append(saturate(value, RESIDUE_BITS))
    return out, clipped


def window_weights():
    """(1 - u)^20 in 2^-16 units by four squarings and a product, each floored."""
    weights = []
    for i in range(WINDOW_SAMPLES):
        distance = 2 * i + 1 - WINDOW_SAMPLES
        first = ((WINDOW_SAMPLES * WINDOW_SAMPLES) - distance * distance) >> (
            2 * int(math.log2(WINDOW_SAMPLES)) - WINDOW_FRACTION)
        second = (first * first) >> WINDOW_FRACTION
        fourth = (second * second) >> WINDOW_FRACTION
        eighth = (fourth * fourth) >> WINDOW_FRACTION
        sixteenth = (eighth * eighth) >> WINDOW_FRACTION
        weights.append((sixteenth * fourth) >> WINDOW_FRACTION)
    return weights


def power(band):
    """Window-weighted variance of the band-limited residue, units of 2^-48 of full scale squared."""
    samples = band[WARMUP_SAMPLES:WARMUP_SAMPLES + WINDOW_SAMPLES]
    if len(samples) < WINDOW_SAMPLES:
        raise SelftestError(f"{len(samples)} band samples after warm-up, need {WINDOW_SAMPLES}")
    total = first = second = 0
    for weight, value in zip(window_weights(), samples):
        total += weight
        first += weight * value
        second += (weight * ((value * value) >> SQUARE_SHIFT)) >> WINDOW_FRACTION
    mean = abs(first) // total
    mean_square = (second << WINDOW_FRACTION) // total
    return min(max(mean_square - ((mean * mean) >> SQUARE_SHIFT), 0), (1 << POWER_BITS) - 1)


@dataclasses.dataclass(frozen=True)
class Result:
    power: int
    saturated: bool
    samples: np.ndarray
    band: list

    def passes(self, threshold):
        return self.power <= threshold


def band_measure(level, sine, weight2, weight3):
    """THD+N power, clipping and the band-limited residue of level against the weighted sine."""
    for weight in (weight2, weight3):
        if not -(1 << (WEIGHT_BITS - 1)) <= weight < 1 << (WEIGHT_BITS - 1):
            raise SelftestError(f"weight {weight} does not fit {WEIGHT_BITS} bits")
    rough, clipped = residue(level, sine, weight2, weight3)
    band, band_clipped = halfband(compensate(rough))
    return power(band), clipped or band_clipped, band


def run(bits, tone, weight2, weight3):
    """The logic on one record: THD+N power, saturation flag and the sinc3 output."""
    bits, tone = check_record(bits, tone)
    thd_power, clipped, band = band_measure(2 * bits - 1, reference(tone), weight2, weight3)
    return Result(thd_power, clipped, output_samples(bits), band)


def quantize_weight(weight):
    value = round(weight * (1 << WEIGHT_FRACTION))
    limit = 1 << (WEIGHT_BITS - 1)
    if not -limit <= value < limit:
        raise SelftestError(f"weight {weight} is outside the stored range")
    return value


def fit(bits, tone):
    """Least-squares w2, w3 and offset of the sinc3 output against the delayed sine, decimated alike.

    Fitted over the window's samples. Returns floats in units of full scale.
    """
    bits, tone = check_record(bits, tone)
    output = output_samples(bits) / float(OUTPUT_DECIMATION ** 3)
    sine = reference(tone)
    delayed = [np.concatenate([np.zeros(d, dtype=np.int64), sine[:-d]]) for d in (2, 3)]
    columns = []
    for signal in delayed:
        third = integrate(signal, 3, REFERENCE_BITS)[2]
        columns.append(comb(third[OUTPUT_DECIMATION - 1::OUTPUT_DECIMATION], 3, REFERENCE_BITS)
                       / float(OUTPUT_DECIMATION ** 3 << (20 - REFERENCE_SHIFT)))
    span = slice(WARMUP_SAMPLES, WARMUP_SAMPLES + WINDOW_SAMPLES)
    basis = np.column_stack([columns[0][span], columns[1][span], np.ones(WINDOW_SAMPLES)])
    (weight2, weight3, offset), *_ = np.linalg.lstsq(basis, output[span], rcond=None)
    return float(weight2), float(weight3), float(offset)


def signal_power(tone, weight2, weight3):
    """Mean square of the fitted reference over the window's cycles, full scale squared."""
    sine = np.asarray(tone, dtype=float) / FULL_SCALE
    start = WARMUP_SAMPLES * OUTPUT_DECIMATION
    cycles = np.arange(start, start + RECORD)
    fitted = weight2 * sine[cycles - 2] + weight3 * sine[cycles - 3]
    return float(np.mean(fitted ** 2))


def sndr_db(tone, weight2, weight3, thd_power):
    """Self-test SNDR from the stored weights and the logic's THD+N power."""
    if thd_power <= 0:
        raise SelftestError("THD+N power is zero")
    residue_power = thd_power * 2.0 ** -48
    return 10 * math.log10(signal_power(tone, weight2 / (1 << WEIGHT_FRACTION),
                                        weight3 / (1 << WEIGHT_FRACTION)) / residue_power)


def threshold_pin(tone, weight2, weight3, threshold_db):
    """Value of the threshold pin for a self-test SNDR limit, with the stored weights."""
    reference_power = signal_power(tone, weight2 / (1 << WEIGHT_FRACTION), weight3 / (1 << WEIGHT_FRACTION))
    return min(round(reference_power * 2.0 ** 48 / 10 ** (threshold_db / 10)), (1 << POWER_BITS) - 1)


def fft_sndr_db(bits):
    """FFT SNDR of the same record's window cycles, in the band to fs / 256."""
    start = WARMUP_SAMPLES * OUTPUT_DECIMATION
    level = 2.0 * np.asarray(bits[start:start + RECORD], dtype=float) - 1
    return spectrum.sndr(level, 1 / (2 * OUTPUT_DECIMATION))


def error_db(bits, tone):
    """Self-test SNDR with the weights fitted on the record and rounded, against its FFT SNDR."""
    weight2, weight3, _ = fit(bits, tone)
    stored2, stored3 = quantize_weight(weight2), quantize_weight(weight3)
    result = run(bits, tone, stored2, stored3)
    selftest = sndr_db(tone, stored2, stored3, result.power)
    fft = fft_sndr_db(bits)
    return selftest - fft, selftest, fft, result
