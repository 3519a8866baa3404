import numpy as np
import pytest

from nanotest import enable
from nanotest.bitstream import BenchDataError, read_table

PERIOD = 390.625e-9
VDD = 1.8
VCM = 0.9


def write_table(path, offset=0.0, ground=0.0, settled=(7e-3, 11e-3), precharge=40e-3, kick=50e-3, columns=None):
    """An enable record: en rises at 1 us, release 2.9 us later at a clk fall, phase 2 while clk is low.

    Before release both common modes sit precharge away from vcm. After it the first integrator
    settles settled[0] away and the second settled[1], and both kick by kick for 2 ns after every clk edge.
    """
    edges = offset + np.arange(40) * PERIOD / 2
    time = np.unique(np.concatenate([offset + np.linspace(0, 15e-6, 6001), edges + 1e-12, edges + 2e-9]))
    phase = ((time - offset) % PERIOD) < PERIOD / 2
    clk = np.where(phase, VDD, 0.0)
    enabled = offset + 1e-6
    released = offset + 1e-6 + 7.5 * PERIOD
    en = np.where(time > enabled, VDD, 0.0)
    rst = np.where(time < released, VDD, 0.0)
    p2 = np.where(~phase & (time > released + 2e-9), VDD, 0.0)
    since_edge = ((time - offset) % (PERIOD / 2))
    kicked = since_edge < 2e-9
    first = np.where(time < released, precharge, settled[0])
    second = np.where(time < released, precharge, settled[1])
    first = np.where(kicked & (time > released), kick, first)
    second = np.where(kicked & (time > released), kick, second)
    values = {
        "v(g)": np.full(time.size, ground),
        "v(en)": en + ground,
        "v(clk)": clk + ground,
        "v(vcm)": np.full(time.size, VCM + ground),
        "v(xdut.rst)": rst + ground,
        "v(xdut.p2)": p2 + ground,
        "v(xdut.v1p)": VCM + ground + first + 0.2,
        "v(xdut.v1n)": VCM + ground + first - 0.2,
        "v(xdut.v2p)": VCM + ground + second - 0.1,
        "v(xdut.v2n)": VCM + ground + second + 0.1,
    }
    names = columns or list(values)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for row in zip(time, *(values[name] for name in names)):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return released - enabled


def figures(path):
    return enable.common_mode_errors(read_table(path), VDD)


def test_settled_error_of_each_integrator(tmp_path):
    release = write_table(tmp_path / "enable.dat")
    result = figures(tmp_path / "enable.dat")
    assert result["cm1_error"] == pytest.approx(7e-3, abs=1e-5)
    assert result["cm2_error"] == pytest.approx(11e-3, abs=1e-5)
    assert result["cm1_peak"] == pytest.approx(50e-3, abs=1e-5)
    assert result["release"] == pytest.approx(release, abs=3e-9)


def test_integrators_in_both_orders(tmp_path):
    write_table(tmp_path / "enable.dat", settled=(13e-3, 3e-3))
    result = figures(tmp_path / "enable.dat")
    assert result["cm1_error"] == pytest.approx(13e-3, abs=1e-5)
    assert result["cm2_error"] == pytest.approx(3e-3, abs=1e-5)


def test_precharge_before_release_is_not_judged_late_in_a_long_run(tmp_path):
    write_table(tmp_path / "enable.dat", offset=1.0062e-3)
    result = figures(tmp_path / "enable.dat")
    assert result["cm1_error"] == pytest.approx(7e-3, abs=1e-5)
    assert result["cm2_error"] == pytest.approx(11e-3, abs=1e-5)


def test_levels_against_a_lowered_bench_ground(tmp_path):
    write_table(tmp_path / "enable.dat", ground=-VDD)
    result = figures(tmp_path / "enable.dat")
    assert result["cm1_error"] == pytest.approx(7e-3, abs=1e-5)
    assert result["cm2_error"] == pytest.approx(11e-3, abs=1e-5)


def test_missing_release_fails(tmp_path):
    names = ["v(g)", "v(en)", "v(clk)", "v(vcm)", "v(xdut.p2)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)"]
    write_table(tmp_path / "enable.dat", columns=names)
    with pytest.raises(BenchDataError):
        figures(tmp_path / "enable.dat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "enable.dat"
    write_table(path)
    lines = path.read_text().splitlines()
    lines[10] = lines[10][:20]
    path.write_text("\n".join(lines) + "\n")
    assert enable.main([str(path)]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "enable.dat")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert enable.main([str(tmp_path / "enable.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm1_error_mv"]) == pytest.approx(7.0, abs=0.01)
    assert float(printed["cm2_error_mv"]) == pytest.approx(11.0, abs=0.01)
