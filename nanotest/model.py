"""Cycle-by-cycle model of the second-order loop with the circuit's own imperfections.

    v1[k+1] = v1[k] + a1 (x[k] - y[k])
    v2[k+1] = v2[k] + a2 (v1[k] - b y[k])
    y[k]    = sign(v2[k])

Signals are differential volts, with y[k] standing for plus or minus vref.
"""

import dataclasses
import math

import numpy as np

from nanotest import spectrum

BOLTZMANN = 1.380649e-23
FAST_PERIOD = 1 / 2.56e6
SLOW_PERIOD = 1 / 640e3
OVERSAMPLING = 128
RECORD = 2 ** 17


@dataclasses.dataclass(frozen=True)
class Loop:
    a1: float = 1 / 8
    b: float = 1 / 4
    a2: float = 1 / 3
    vref: float = 0.8
    period: float = FAST_PERIOD

    # OTA dc gains, V/V
    gain1: float = math.inf
    gain2: float = math.inf

    # largest differential output of each integrator, V
    range1: float = math.inf
    range2: float = math.inf

    # first integrator's phase 2: slew rate of the differential output (V/s), linear time
    # constant (s) and the time that the phase leaves for settling (s)
    slew_rate: float = math.inf
    time_constant: float = 0.0
    settling_time: float = math.inf

    # dc error referred to the input (OTA1 offset and the charge on the summing nodes), V
    input_error: float = 0.0

    # comparator threshold and the full width of its hysteresis, V at v2
    comparator_offset: float = 0.0
    hysteresis: float = 0.0

    # charge of the stimulus branch over that of the feedback path
    stimulus_gain: float = 1.0

    # input-referred noise: white rms per cycle (V) and flicker coefficient K of K/f (V^2)
    white_noise: float = 0.0
    flicker: float = 0.0
    seed: int = 1


def integrator_leak(ratio, gain):
    """Pole and gain of a switched-capacitor integrator of capacitor ratio `ratio` around an OTA of finite gain."""
    if math.isinf(gain):
        return 1.0, 1.0
    if gain <= 0:
        raise ValueError(f"OTA gain {gain} is not positive")
    scale = 1 + (1 + ratio) / gain
    return (1 + 1 / gain) / scale, 1 / scale


def settled(step, slew_rate, time_constant, time):
    """How far the output gets towards `step` in `time`: a slew at slew_rate, then a single pole."""
    size = abs(step)
    if size == 0 or math.isinf(time):
        return step
    knee = slew_rate * time_constant
    if size <= knee:
        left = size * math.exp(-time / time_constant) if time_constant > 0 else 0.0
    else:
        slewing = (size - knee) / slew_rate
        if slewing >= time:
            return math.copysign(slew_rate * time, step)
        left = knee * math.exp(-(time - slewing) / time_constant) if time_constant > 0 else 0.0
    return math.copysign(size - left, step)


def settling_ns(step, slew_rate, time_constant, tolerance=1e-3):
    """Time for the model's phase 2 to come within tolerance of a step, ns."""
    size = abs(step)
    knee = slew_rate * time_constant
    if size <= knee:
        return 1e9 * time_constant * math.log(1 / tolerance)
    return 1e9 * ((size - knee) / slew_rate + time_constant * math.log(knee / (tolerance * size)))


def fit_settling(steps, times, tolerance=1e-3):
    """Slew rate (V/s) and time constant (s) whose model settling times best match measured ones (s)."""
    steps = np.abs(np.asarray(steps, dtype=float))
    times = np.asarray(times, dtype=float)
    if steps.size < 2 or steps.size != times.size or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise ValueError(f"settling times {times} do not fit steps {steps}")
    slew_rate, time_constant = np.meshgrid(np.geomspace(1e5, 1e10, 700), np.geomspace(0.2e-9, 1e-6, 700))
    slew_rate, time_constant = slew_rate[..., None], time_constant[..., None]
    knee = slew_rate * time_constant
    slewing = np.maximum(steps - knee, 0) / slew_rate
    linear = time_constant * np.log(np.minimum(knee, steps) / (tolerance * steps))
    error = np.sum(((slewing + linear) / times - 1) ** 2, axis=-1)
    best = np.unravel_index(np.argmin(error), error.shape)
    return float(slew_rate[best][0]), float(time_constant[best][0])


def input_noise(loop, length):
    """Input-referred noise record, V: white plus K/f shaped in frequency, from the loop's seed."""
    generator = np.random.default_rng(loop.seed)
    noise = generator.normal(0.0, loop.white_noise, length) if loop.white_noise > 0 else np.zeros(length)
    if loop.flicker > 0:
        frequency = np.fft.rfftfreq(length, loop.period)
        density = np.zeros_like(frequency)
        density[1:] = loop.flicker / frequency[1:]
        scale = np.sqrt(density * length / (4 * loop.period))
        bins = scale * (generator.normal(size=frequency.size) + 1j * generator.normal(size=frequency.size))
        noise += np.fft.irfft(bins, length)
    return noise


def run(loop, inputs, test=False, noise=True, states=False):
    """Bits (+1 or -1) for a record of inputs, from a zero state.

    inputs are differential volts, or stimulus bits (+1 or -1) in test mode. With states, the
    values of v1 and v2 that each bit was decided on come back too.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be one finite record")
    if test:
        inputs = loop.stimulus_gain * loop.vref * np.sign(inputs)
    if noise:
        inputs = inputs + input_noise(loop, inputs.size)

    pole1, gain1 = integrator_leak(loop.a1, loop.gain1)
    pole2, gain2 = integrator_leak(loop.a2 * (1 + loop.b), loop.gain2)
    scale1, scale2, feedback2 = gain1 * loop.a1, gain2 * loop.a2, loop.b * loop.vref
    vref, error = loop.vref, loop.input_error
    range1, range2 = loop.range1, loop.range2
    slew_rate, time_constant, time = loop.slew_rate, loop.time_constant, loop.settling_time
    threshold, half_width = loop.comparator_offset, loop.hysteresis / 2
    ideal_settling = math.isinf(time) or (math.isinf(slew_rate) and time_constant == 0)

    bits = np.empty(inputs.size)
    first = np.empty(inputs.size) if states else None
    second = np.empty(inputs.size) if states else None
    v1 = v2 = 0.0
    y = 0.0
    for k, x in enumerate(inputs.tolist()):
        y = 1.0 if v2 - threshold + half_width * y > 0 else -1.0
        bits[k] = y
        if states:
            first[k], second[k] = v1, v2

        target = pole2 * v2 + scale2 * (v1 - feedback2 * y)
        v2 = min(max(target, -range2), range2)

        target = pole1 * v1 + scale1 * (x + error - y * vref)
        if not ideal_settling:
            target = v1 + settled(target - v1, slew_rate, time_constant, time)
        v1 = min(max(target, -range1), range1)

    return (bits, first, second) if states else bits


def sine(loop, amplitude_dbfs=-6.0, frequency=1e3, length=RECORD):
    """Differential sine at a level relative to full scale (vref amplitude), V."""
    amplitude = loop.vref * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * frequency * loop.period * np.arange(length))


def sndr_db(loop, amplitude_dbfs=-6.0, frequency=1e3, length=RECORD):
    """SNDR of an analog-input record in the band up to fs / (2 OSR)."""
    bits = run(loop, sine(loop, amplitude_dbfs, frequency, length))
    return spectrum.sndr(bits, 1 / (2 * OVERSAMPLING))


def kt_over_c_noise(capacitance, temperature):
    """Input-referred rms per cycle of sampling on Cs1 in both phases, on both sides, V."""
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) / capacitance)


def sampled_ota_noise(white_density, time_constant):
    """Rms per cycle of OTA white noise sampled through the phase-2 loop, V (from a .noise estimate)."""
    return math.sqrt(white_density / (4 * time_constant))
