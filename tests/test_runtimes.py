import os

import pytest

from nanotest import runtimes


def make_run(folder, start, end, log="run.log"):
    os.makedirs(folder)
    for name, stamp in ((f"{log}.cmd", start), (log, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_runs_summed_by_bench(tmp_path):
    make_run(tmp_path / "wake_fast" / "tt_vin_dc_0.3", 1000, 1300)
    make_run(tmp_path / "wake_fast" / "ff_hot_vin_dc_0.3", 1000, 1120)
    make_run(tmp_path / "settle" / "tt", 2000, 2060)
    make_run(tmp_path / "model" / "ss_cold", 3000, 3090, log="command.log")
    times = runtimes.bench_times(str(tmp_path))
    assert times["wake_fast"] == [2, pytest.approx(420), pytest.approx(300)]
    assert times["settle"] == [1, pytest.approx(60), pytest.approx(60)]
    assert times["model"] == [1, pytest.approx(90), pytest.approx(90)]


def test_missing_log_fails(tmp_path):
    make_run(tmp_path / "settle" / "tt", 2000, 2060)
    os.remove(tmp_path / "settle" / "tt" / "run.log")
    with pytest.raises(runtimes.RunTimeError):
        runtimes.bench_times(str(tmp_path))


def test_log_older_than_start_fails(tmp_path):
    make_run(tmp_path / "settle" / "tt", 2060, 2000)
    with pytest.raises(runtimes.RunTimeError):
        runtimes.bench_times(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    assert runtimes.main([str(tmp_path)]) == 1


def test_post_counts_to_the_run(tmp_path):
    make_run(tmp_path / "wake_fast" / "tt", 1000, 1300)
    post = tmp_path / "wake_fast" / "tt" / "post.log"
    post.write_text("")
    os.utime(post, (1340, 1340))
    assert runtimes.bench_times(str(tmp_path))["wake_fast"][1] == pytest.approx(340)
