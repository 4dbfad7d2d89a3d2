# ============================================================================
# test_bench_times.py  Bench times from run folders with known file times
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def make_run(folder, start, end, post=None):
    os.makedirs(folder)
    for name, moment in (("run.log.cmd", start), ("run.log", end)) + ((("post.log", post),) if post else ()):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (moment, moment))


def test_sums_and_longest(tmp_path):
    make_run(tmp_path / "spec" / "trim" / "tt", 1000, 1060)
    make_run(tmp_path / "spec" / "trim" / "tt_sample_1", 1000, 1180, post=1200)
    make_run(tmp_path / "spec" / "loop" / "tt", 500, 505)
    table = bench_times.bench_times(str(tmp_path))
    assert table["trim"] == (2, pytest.approx(260), pytest.approx(200))
    assert table["loop"] == (1, pytest.approx(5), pytest.approx(5))


def test_missing_folder_and_log_fail(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(str(tmp_path))
    os.makedirs(tmp_path / "spec" / "noise" / "tt")
    open(tmp_path / "spec" / "noise" / "tt" / "run.log.cmd", "w").close()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(str(tmp_path))
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1
