import numpy as np
import pytest

from nanotest import bitstream

PERIOD = 390.625e-9
VDD = 1.8


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def write_table(path, bits, stim=None, current=-100e-6, en_time=0.2e-6, cycles_before=30, overload_at=None):
    """A table like the benches write: clk, en, bitout (new bit 30 ns after each rise), stim and the supply current."""
    points = []
    first = np.ceil(en_time / PERIOD) + cycles_before
    total = int(first + len(bits))
    edges = np.arange(total) * PERIOD
    time = np.unique(np.concatenate([edges, edges + PERIOD / 2, edges + 30e-9, edges + 1e-9, edges + PERIOD / 2 + 1e-9,
                                     edges + 31e-9, [en_time, en_time + 1e-9]]))
    clk = np.where((time % PERIOD) < PERIOD / 2 - 1e-12, VDD, 0.0)
    clk[np.isclose(time % PERIOD, 0)] = 0.0
    cycle = np.floor((time - 30e-9) / PERIOD).astype(int) - int(first)
    values = np.where((cycle >= 0) & (cycle < len(bits)), np.asarray(bits)[np.clip(cycle, 0, len(bits) - 1)], 0)
    stim_values = values if stim is None else np.where((cycle >= 0) & (cycle < len(stim)), np.asarray(stim)[np.clip(cycle, 0, len(stim) - 1)], 0)
    en = np.where(time > en_time, VDD, 0.0)
    supply = np.full(time.size, current)
    overload = np.zeros(time.size) if overload_at is None else (time > overload_at).astype(float)
    with open(path, "w") as handle:
        handle.write("time v(clk) v(en) v(bitout) v(stim) v(overload) i(vsupply)\n")
        for row in zip(time, clk, en, values * VDD, stim_values * VDD, overload * VDD, supply):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return (first) * PERIOD


def test_sinc2_mean_known_answers():
    assert bitstream.sinc2_mean(np.ones(256)) == pytest.approx(1.0)
    assert bitstream.sinc2_mean(np.zeros(256)) == pytest.approx(-1.0)
    alternating = np.arange(256) % 2
    assert bitstream.sinc2_mean(alternating) == pytest.approx(0.0, abs=1e-3)
    window = bitstream.sinc2_window()
    assert window.size == 255 and window.sum() == pytest.approx(1.0) and window[127] == window.max()


def test_sinc2_mean_of_a_dc_pattern():
    # three ones in every four bits stand for +0.5 vref
    bits = (np.arange(256) % 4 != 0).astype(int)
    assert bitstream.sinc2_mean(bits) == pytest.approx(0.5, abs=0.01)


def test_conversion_error_and_power(tmp_path):
    bits = (np.arange(400) % 4 != 0).astype(int)
    path = tmp_path / "run.dat"
    write_table(path, bits, current=-150e-6)
    table = bitstream.read_table(path)
    error, power = bitstream.conversion(table, VDD, 0.8, 0.4, 10e-6)
    assert error == pytest.approx(0.0, abs=1e-3)
    assert power == pytest.approx(150e-6 * VDD * 1e6, rel=1e-3)
    error, _ = bitstream.conversion(table, VDD, 0.8, -0.4, 10e-6)
    assert error == pytest.approx(0.8, abs=1e-3)


def test_tracking_sees_a_one_cycle_slip(tmp_path):
    rng = np.random.default_rng(3)
    stim = (rng.random(1200) < 0.5 + 0.4 * np.sin(np.arange(1200) * 2 * np.pi / 512)).astype(int)
    aligned = np.concatenate([[0, 0], stim[:-2]])
    path = tmp_path / "aligned.dat"
    write_table(path, aligned, stim=stim)
    assert bitstream.tracking(bitstream.read_table(path), VDD, 1e-6) == pytest.approx(0.0, abs=1e-9)
    # one cycle late moves a 0.8-vref sine of period 512 by 0.8 x 2 pi / 512, 0.49 % of the range
    slipped = np.concatenate([[0, 0, 0], stim[:-3]])
    write_table(path, slipped, stim=stim)
    assert bitstream.tracking(bitstream.read_table(path), VDD, 1e-6) == pytest.approx(0.49, abs=0.1)
    write_table(path, 1 - aligned, stim=stim)
    assert bitstream.tracking(bitstream.read_table(path), VDD, 1e-6) > 50


def test_tracking_refuses_an_overloaded_record(tmp_path):
    stim = (np.arange(1200) % 2).astype(int)
    path = tmp_path / "overload.dat"
    write_table(path, np.concatenate([[0, 0], stim[:-2]]), stim=stim, overload_at=100e-6)
    with pytest.raises(bitstream.BenchDataError):
        bitstream.tracking(bitstream.read_table(path), VDD, 1e-6)


@pytest.mark.parametrize("text", ["", "time v(clk)\n", "time v(clk)\n0 1 2\n", "time v(clk)\n0 nan\n", "time v(clk)\n1 0\n0 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(bitstream.BenchDataError):
        bitstream.read_table(path)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(bitstream.BenchDataError):
        bitstream.read_table(tmp_path / "absent.dat")
    path = tmp_path / "run.dat"
    write_table(path, np.ones(300, dtype=int))
    with pytest.raises(bitstream.BenchDataError):
        bitstream.column(bitstream.read_table(path), "v(v1p)")


def test_short_record_fails(tmp_path):
    path = tmp_path / "short.dat"
    write_table(path, np.ones(100, dtype=int))
    with pytest.raises(bitstream.BenchDataError):
        bitstream.conversion(bitstream.read_table(path), VDD, 0.8, 0.3, 10e-6)


def test_command_line_needs_its_parameters(tmp_path, monkeypatch, capsys):
    path = tmp_path / "run.dat"
    write_table(path, (np.arange(400) % 4 != 0).astype(int))
    monkeypatch.delenv("SIGNOFF_VIN_DC", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")
    assert bitstream.main(["conversion", str(path), "--settle-us", "10"]) == 1
    monkeypatch.setenv("SIGNOFF_VIN_DC", "0.4")
    assert bitstream.main(["conversion", str(path), "--settle-us", "10"]) == 0
    assert "error_pct = " in capsys.readouterr().out


def test_phase2_bit_changes_counts_only_changes_while_clk_is_low():
    # clk high in the first half of each period; the comparator's bit moves 30 ns after each rise
    time = np.arange(0, 20 * PERIOD, 1e-9)
    clk = square(time, PERIOD)
    cycle = np.floor((time - 30e-9) / PERIOD)
    bits = np.where(cycle % 3 == 0, VDD, 0.0)
    table = {"time": time, "v(clk)": clk, "v(bitout)": bits}
    assert bitstream.phase2_bit_changes(table, VDD, 0.0, time[-1]) == 0
    # one bit flips and flips back 100 ns into the clk-low half of cycle 10
    flip = (time > 10 * PERIOD + PERIOD / 2 + 100e-9) & (time < 10 * PERIOD + PERIOD / 2 + 150e-9)
    table["v(bitout)"] = np.where(flip, VDD - bits, bits)
    assert bitstream.phase2_bit_changes(table, VDD, 0.0, time[-1]) == 2
    assert bitstream.phase2_bit_changes(table, VDD, 11 * PERIOD, time[-1]) == 0


def write_integrator_table(path, settled_v1, spike_v2=0.35, vcm=0.9, en_time=0.2e-6, points=40):
    """clk, en and integrator outputs: v1 holds settled_v1[k] differential around each clk rise, v2p spikes mid-cycle."""
    cycles = len(settled_v1)
    time = np.arange(cycles * points) * PERIOD / points
    clk = square(time, PERIOD)
    en = np.where(time > en_time, VDD, 0.0)
    cycle = np.clip(np.floor((time + PERIOD / 4) / PERIOD).astype(int), 0, cycles - 1)
    v1 = np.asarray(settled_v1)[cycle]
    spike = np.where(np.isclose(time % PERIOD, PERIOD / 2), spike_v2, 0.0)
    columns = {"time": time, "v(clk)": clk, "v(en)": en, "v(xdut.v1p)": vcm + v1 / 2, "v(xdut.v1n)": vcm - v1 / 2,
               "v(xdut.v2p)": vcm + spike, "v(xdut.v2n)": np.full(time.size, vcm)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_integrator_peaks_known_answer(tmp_path, sign):
    # the 1.0 V value lies before the settling time and must not count
    settled = np.full(100, 0.2)
    settled[5] = 1.0
    settled[60] = sign * 0.528
    settled[70] = -sign * 0.4
    path = tmp_path / "peaks.dat"
    write_integrator_table(path, settled)
    peaks = bitstream.integrator_peaks(bitstream.read_table(path), VDD, 0.8, 0.9, 10e-6)
    assert peaks["v1_peak_vref"] == pytest.approx(0.528 / 0.8, rel=1e-6)
    assert peaks["v1_swing_v"] == pytest.approx(0.264, rel=1e-6)
    assert peaks["v2_peak_vref"] == pytest.approx(0.0, abs=1e-9)
    assert peaks["v2_swing_v"] == pytest.approx(0.35, rel=1e-6)


def test_integrator_peaks_need_the_integrator_vectors(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, np.ones(300, dtype=int))
    with pytest.raises(bitstream.BenchDataError):
        bitstream.integrator_peaks(bitstream.read_table(path), VDD, 0.8, 0.9, 10e-6)
