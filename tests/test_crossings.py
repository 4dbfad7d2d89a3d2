# ============================================================================
# test_crossings.py  Crossings table from each run's printed figures
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

LOG = """\
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
ugf1                =  1.545200e+04
gain_1u = 6.5
cond_gain_1u = 0.31
gain_1u = 3.25
"""


def write_run(root, bench, corner, text, name="run.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_known_figures_last_value_wins():
    values = crossings.parse_log(LOG)
    assert values == {"gain_1u": 3.25, "cond_gain_1u": 0.31}


def test_read_runs_and_missing_pairs_both_ways(tmp_path):
    write_run(tmp_path, "chain_gain", "tt_hot", "gain_1u = 3.25\n")
    write_run(tmp_path, "chain_gain", "ss_cold_hv", "gain_1u = 6.5\n")
    write_run(tmp_path, "chain_gain", "ss_cold_hv", "k = -0.2\n", name="post.log")
    figures = crossings.read_runs(str(tmp_path), ["chain_gain"], ["tt_hot", "ss_cold_hv", "ff_hot_lv"])
    assert figures[("chain_gain", "ss_cold_hv")] == {"gain_1u": 6.5, "k": -0.2}
    assert crossings.missing(figures, ["chain_gain"], ["tt_hot", "ss_cold_hv", "ff_hot_lv"]) == [("chain_gain", "ff_hot_lv")]
    assert crossings.missing(figures, ["chain_gain"], ["ff_hot_lv", "tt_hot", "ss_cold_hv"]) == [("chain_gain", "ff_hot_lv")]


def test_render_places_values_under_their_corner(tmp_path):
    write_run(tmp_path, "chain_gain", "tt_hot", "gain_1u = 3.25\n")
    write_run(tmp_path, "chain_gain", "ss_cold_hv", "gain_1u = 6.5\n")
    figures = crossings.read_runs(str(tmp_path), ["chain_gain"], ["tt_hot", "ss_cold_hv", "ff_hot_lv"])
    text = crossings.render(figures, [("chain_gain", "chain")], ["tt_hot", "ss_cold_hv", "ff_hot_lv"], "run abc")
    row = next(line for line in text.splitlines() if line.startswith("| gain_1u |"))
    assert row == "| gain_1u | 3.25 | 6.5 | no figures |"
    assert "run abc" in text


def test_garbled_value_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_log("gain_1u = abc\n")


def test_empty_folder_gives_every_pair_missing(tmp_path):
    figures = crossings.read_runs(str(tmp_path), ["loop"], ["tt_cold"])
    assert crossings.missing(figures, ["loop"], ["tt_cold"]) == [("loop", "tt_cold")]
