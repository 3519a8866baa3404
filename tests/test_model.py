import math

import numpy as np
import pytest

from nanotest import bitstream, blocks, model

VREF = 0.8
QUANTUM = 2 * VREF / 16384


def sinc2_mean_volts(bits, start=0):
    return bitstream.sinc2_mean(bits[start:start + 256] > 0) * VREF


@pytest.mark.parametrize("level", [-0.25, 0.0, 0.3, 0.1])
def test_ideal_dc_mean_from_zero_state(level):
    bits = model.run(model.Loop(), np.full(300, level), noise=False)
    assert sinc2_mean_volts(bits) == pytest.approx(level, abs=1e-5)


@pytest.mark.parametrize("level", [-0.7, -0.45, 0.45, 0.7])
def test_ideal_dc_mean_within_one_step_of_the_window(level):
    bits = model.run(model.Loop(), np.full(300, level), noise=False)
    assert abs(sinc2_mean_volts(bits) - level) <= QUANTUM * 1.001


def test_signal_transfer_is_two_cycles_of_delay():
    loop = model.Loop()
    inputs = 0.4 * np.sin(2 * np.pi * np.arange(4000) / 97.3) + 0.05
    bits, _, second = model.run(loop, inputs, noise=False, states=True)
    error = bits - second / (loop.a1 * loop.a2 * VREF)
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    for delay, close in ((2, True), (1, False), (3, False)):
        residue = bits[3:] - inputs[3 - delay:inputs.size - delay] / VREF - shaped[1:]
        assert (np.max(np.abs(residue)) < 1e-9) == close


def test_integrator_leak_known_values():
    pole, gain = model.integrator_leak(0.125, 100.0)
    assert pole == pytest.approx(1.01 / 1.01125, rel=1e-12)
    assert gain == pytest.approx(1 / 1.01125, rel=1e-12)
    assert model.integrator_leak(0.125, math.inf) == (1.0, 1.0)
    with pytest.raises(ValueError):
        model.integrator_leak(0.125, -100.0)


def test_finite_gain_lowers_sndr_and_the_dc_gain_of_the_first_step():
    ideal = model.sndr_db(model.Loop(), length=2 ** 15)
    low = model.sndr_db(model.Loop(gain1=8.0, gain2=8.0), length=2 ** 15)
    assert low < ideal - 3

    bits, first, _ = model.run(model.Loop(gain1=50.0), np.full(3, 0.4), noise=False, states=True)
    scale = 1 / (1 + 1.125 / 50)
    assert first[1] == pytest.approx(scale * 0.125 * (0.4 - bits[0] * VREF), rel=1e-12)


def test_clipping_holds_the_state_and_lowers_sndr():
    limit = 0.15
    loop = model.Loop(range1=limit, range2=limit)
    _, first, second = model.run(loop, model.sine(loop, length=2 ** 14), noise=False, states=True)
    assert np.max(np.abs(first)) == pytest.approx(limit)
    assert np.max(np.abs(second)) <= limit
    assert model.sndr_db(loop, length=2 ** 15) < model.sndr_db(model.Loop(), length=2 ** 15) - 10


def test_settling_linear_and_slewing():
    assert model.settled(0.1, math.inf, 10e-9, 50e-9) == pytest.approx(0.1 * (1 - math.exp(-5)))
    assert model.settled(-0.1, math.inf, 10e-9, 50e-9) == pytest.approx(-0.1 * (1 - math.exp(-5)))
    # knee at 0.1 V: 40 ns of slewing, then 60 ns of a 10 ns pole
    assert model.settled(0.5, 1e7, 10e-9, 100e-9) == pytest.approx(0.5 - 0.1 * math.exp(-6))
    assert model.settled(0.5, 1e7, 10e-9, 30e-9) == pytest.approx(0.3)
    assert model.settling_ns(0.5, 1e7, 10e-9) == pytest.approx(40 + 10 * math.log(0.1 / 0.5e-3))


def test_fit_settling_recovers_a_known_pair():
    steps = [0.2, 0.1, 0.15]
    times = [model.settling_ns(step, 4e6, 8e-9) * 1e-9 for step in steps]
    slew_rate, time_constant = model.fit_settling(steps, times)
    assert slew_rate == pytest.approx(4e6, rel=0.03)
    assert time_constant == pytest.approx(8e-9, rel=0.03)
    with pytest.raises(ValueError):
        model.fit_settling(steps, [1e-9, float("nan"), 2e-9])


def test_kt_over_c_matches_the_budget():
    rms = model.kt_over_c_noise(1e-12, 85)
    assert rms ** 2 / model.OVERSAMPLING == pytest.approx(1.54e-10, rel=0.01)


def test_noise_is_seeded_and_has_its_rms():
    loop = model.Loop(white_noise=1e-4, seed=7)
    first = model.input_noise(loop, 2 ** 16)
    assert np.array_equal(first, model.input_noise(loop, 2 ** 16))
    assert not np.array_equal(first, model.input_noise(model.Loop(white_noise=1e-4, seed=8), 2 ** 16))
    assert np.std(first) == pytest.approx(1e-4, rel=0.02)


def test_flicker_noise_power_in_a_band():
    loop = model.Loop(flicker=1e-11, seed=3)
    noise = model.input_noise(loop, 2 ** 17)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2 * 2 * loop.period / noise.size
    frequency = np.fft.rfftfreq(noise.size, loop.period)
    band = (frequency >= 1e3) & (frequency <= 1e4)
    power = np.sum(spectrum[band]) * (frequency[1] - frequency[0])
    assert power == pytest.approx(1e-11 * math.log(10), rel=0.1)


def test_values_parses_printed_lines():
    text = "gain1 = 4.1e+03\nota1_gain_db = 72.28\nota1_offset_mv = -1.5E-3\n"
    assert blocks.values(text, ["ota1_gain_db", "ota1_offset_mv"]) == {"ota1_gain_db": 72.28, "ota1_offset_mv": -1.5e-3}


@pytest.mark.parametrize("text", ["", "ota1_gain_db = \n", "ota1_gain_db = 7.2.1\n", "ota1_gain_db = nan\n",
                                  "ota1_gain_db = inf\n", "ota1_gain = 72\n"])
def test_values_rejects_missing_or_garbled(text):
    with pytest.raises(blocks.ParseError):
        blocks.values(text, ["ota1_gain_db"])


def test_table_reads_complex_columns_and_rejects_garbage(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text(" frequency v(out) v(out)\n 10 1.0 2.0\n 100 3.0 -4.0\n")
    columns = blocks.table(path)
    assert columns["v(out)"][1] == 3 - 4j
    path.write_text(" frequency v(out)\n 10 1.0\n 100 x\n")
    with pytest.raises(blocks.ParseError):
        blocks.table(path)
    path.write_text(" frequency v(out) v(in)\n 10 1.0\n")
    with pytest.raises(blocks.ParseError):
        blocks.table(path)


def write_range(folder, direction, knee):
    """A transfer of gain 1000 up to knee (V out), then 10."""
    sign = 1 if direction == "up" else -1
    inputs = np.concatenate([np.linspace(0, knee / 1000, 11), knee / 1000 + np.linspace(0.01, 0.05, 5)])
    outputs = np.where(inputs <= knee / 1000, 1000 * inputs, knee + 10 * (inputs - knee / 1000))
    lines = [" v-sweep v(outp_a) v(outn_a) v(inp_a) v(inn_a)"]
    lines += [f" 0 {0.9 + sign * out / 2} {0.9 - sign * out / 2} {0.9 + sign * vin / 2} {0.9 - sign * vin / 2}"
              for vin, out in zip(inputs, outputs)]
    (folder / f"range_ota1_{direction}.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("up, down", [(0.6, 0.5), (0.5, 0.6)])
def test_output_range_takes_the_smaller_side(tmp_path, up, down):
    write_range(tmp_path, "up", up)
    write_range(tmp_path, "down", down)
    assert blocks.output_range(tmp_path, 1) == pytest.approx(0.5, rel=1e-6)


def test_output_range_needs_both_sweeps(tmp_path):
    write_range(tmp_path, "up", 0.6)
    with pytest.raises(blocks.ParseError):
        blocks.output_range(tmp_path, 1)


def wake_table(path, bits, release_cycle=8, period=model.FAST_PERIOD, vdd=1.8, cycles=300):
    """A wrdata table of clk, en, rst and bitout with the given bits from the cycle of release."""
    rises = np.arange(cycles) * period
    times, clock, reset, output = [], [], [], []
    for k, rise in enumerate(rises):
        bit = bits[k - release_cycle] if k >= release_cycle else 0
        for offset, level in ((0, 0), (1e-9, 1), (5e-9, 1), (6e-9, 1), (30e-9, 1), (period / 2, 1),
                              (period / 2 + 1e-9, 0), (period - 1e-9, 0)):
            times.append(rise + offset)
            clock.append(level * vdd)
            reset.append(vdd if k < release_cycle or (k == release_cycle and offset < 6e-9) else 0.0)
            previous = bits[k - 1 - release_cycle] if k - 1 >= release_cycle else 0
            output.append(vdd * (bit if offset >= 30e-9 else previous))
    times = np.array(times)
    enable = np.where(times >= 201e-9, vdd, 0.0)
    lines = [" time v(clk) v(en) v(bitout) v(xdut.rst)"]
    lines += [f" {t:.12e} {c} {e} {o} {r}" for t, c, e, o, r in zip(times, clock, enable, output, reset)]
    path.write_text("\n".join(lines) + "\n")
    return bitstream.read_table(path)


def test_agreement_of_the_model_with_itself_and_with_another_input(tmp_path):
    from nanotest import agreement

    loop = model.Loop(input_error=2e-3)
    bits = model.run(loop, np.full(300, 0.3), noise=False) > 0
    table = wake_table(tmp_path / "wake.dat", bits)
    transistors, behaviour, difference = agreement.agreement(table, 1.8, VREF, 0.3, 10e-6, loop)
    assert difference == 0
    assert transistors == pytest.approx(0.302, abs=2 * QUANTUM)

    _, _, difference = agreement.agreement(table, 1.8, VREF, 0.3, 10e-6, model.Loop())
    assert difference == pytest.approx(100 * 2e-3 / 1.6, abs=100 * 2 * QUANTUM / 1.6)

    late = wake_table(tmp_path / "late.dat", bits, release_cycle=9)
    assert agreement.agreement(late, 1.8, VREF, 0.3, 10e-6, loop)[2] == 0


def test_agreement_needs_the_release(tmp_path):
    from nanotest import agreement

    table = wake_table(tmp_path / "wake.dat", np.ones(300, dtype=bool), release_cycle=400)
    with pytest.raises(bitstream.BenchDataError):
        agreement.agreement(table, 1.8, VREF, 0.3, 10e-6, model.Loop())


def test_agreement_prints_nothing_in_a_mismatch_sample(tmp_path, monkeypatch, capsys):
    from nanotest import agreement

    bits = model.run(model.Loop(), np.full(300, 0.3), noise=False) > 0
    wake_table(tmp_path / "wake.dat", bits)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert agreement.main([str(tmp_path / "wake.dat"), "--settle-us", "10"]) == 0
    captured = capsys.readouterr()
    assert "agreement_pct" not in captured.out
    assert "mismatch sample" in captured.err


def test_shared_block_figures_are_computed_once_per_inputs(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"gain1": 4000.0 + len(calls)}

    first, reused = blocks.shared(["header", "cells"], compute, tmp_path)
    assert (first, reused) == ({"gain1": 4001.0}, False)
    again, reused = blocks.shared(["header", "cells"], compute, tmp_path)
    assert (again, reused) == ({"gain1": 4001.0}, True)
    other, reused = blocks.shared(["header", "other cells"], compute, tmp_path)
    assert (other, reused, len(calls)) == ({"gain1": 4002.0}, False, 2)

    for stored in tmp_path.glob("*.json"):
        stored.write_text("{garbled")
    with pytest.raises(blocks.ParseError):
        blocks.shared(["header", "cells"], compute, tmp_path)
