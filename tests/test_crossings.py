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


# ----------------------------------------------------------------------------
# Amplitude estimate
# ----------------------------------------------------------------------------
def chain_log(gains, signals):
    lines = []
    for current, gain, signal in zip(crossings.CURRENTS, gains, signals):
        lines += [f"gain_{current} = {gain}", f"fe_signal_{current}_mv = {signal}"]
    return "\n".join(lines) + "\n"


def test_amplitude_known_answer():
    values = crossings.parse_log(chain_log([6.5, 8.0, 9.0, 8.5], [1.6, 1.5, 1.4, 1.2]))
    cases = crossings.amplitudes(values)
    assert cases["10n"] == pytest.approx((6.5, 1.6, 10.4))
    assert cases["1u"][2] == pytest.approx(12.6)
    assert crossings.margin(10.4) == pytest.approx(1.9)
    assert crossings.margin(14.0) == pytest.approx(1.0)
    assert crossings.margin(7.5) == pytest.approx(-1.0)
    assert crossings.margin(16.0) == pytest.approx(-1.0)


def test_extremes_in_both_orders():
    first = {("tt_cold", "1u"): (8.0, 1.5, 12.0), ("tt_hot", "10n"): (6.0, 1.5, 9.0),
             ("ff_hot_highrc", "1u"): (9.125, 1.6, 14.6)}
    for cases in (first, dict(reversed(list(first.items())))):
        least, low, high = crossings.extremes(cases)
        assert least == (("ff_hot_highrc", "1u"), 14.6)
        assert low == (("tt_hot", "10n"), 9.0)
        assert high == (("ff_hot_highrc", "1u"), 14.6)
    second = {("tt_hot", "10n"): (5.0, 1.6, 8.0), ("ff_hot_highrc", "1u"): (9.125, 1.6, 14.6)}
    for cases in (second, dict(reversed(list(second.items())))):
        assert crossings.extremes(cases)[0] == (("tt_hot", "10n"), 8.0)
    assert crossings.extremes({}) is None


def test_missing_figure_fails():
    values = crossings.parse_log(chain_log([6.5, 8.0, 9.0, 8.5], [1.6, 1.5, 1.4, 1.2]))
    del values["fe_signal_10u_mv"]
    with pytest.raises(crossings.CrossingsError, match="fe_signal_10u_mv"):
        crossings.amplitudes(values)
    values = crossings.parse_log(chain_log([6.5, 8.0, 9.0, 8.5], [1.6, 1.5, 1.4, 1.2]))
    del values["gain_100n"]
    with pytest.raises(crossings.CrossingsError, match="gain_100n"):
        crossings.amplitudes(values)


@pytest.mark.parametrize("bad", ["nan", "inf", "-1.2", "0"])
def test_garbled_figure_fails(bad):
    values = crossings.parse_log(chain_log([6.5, 8.0, bad, 8.5], [1.6, 1.5, 1.4, 1.2]))
    with pytest.raises(crossings.CrossingsError, match="gain_1u"):
        crossings.amplitudes(values)


def test_amplitude_rows_and_problems(tmp_path):
    write_run(tmp_path, "chain_gain", "tt_hot", chain_log([6.5, 8.0, 9.0, 8.5], [1.6, 1.5, 1.4, 1.2]))
    write_run(tmp_path, "chain_gain", "ss_cold_hv", "gain_1u = 6.5\n")
    corners = ["tt_hot", "ss_cold_hv", "ff_hot_lv"]
    figures = crossings.read_runs(str(tmp_path), ["chain_gain"], corners)
    cases, problems = crossings.amplitude_table(figures, corners)
    assert sorted(cases) == [("tt_hot", current) for current in sorted(crossings.CURRENTS)]
    assert problems == ["ss_cold_hv: chain_gain printed no gain_10n"]
    text = crossings.render(figures, [("chain_gain", "chain")], corners, "run abc")
    assert "| tt_hot | 10 nA | 6.5 | 1.6 | 10.4 | 1.9 |" in text
    assert "| tt_hot | 10 uA | 8.5 | 1.2 | 10.2 | 1.7 |" in text
    assert "| ff_hot_lv | 1 uA | no figures | - | - | - |" in text
    assert "No estimate at ss_cold_hv: chain_gain printed no gain_10n." in text
    assert "The least margin is 1.7 mV (10.2 mV at tt_hot, 10 uA)" in text


# ----------------------------------------------------------------------------
# Temperature law and k from the DC levels
# ----------------------------------------------------------------------------
def level_log(gains, signals, fe, out):
    lines = [chain_log(gains, signals).rstrip("\n")]
    for current, fe_v, out_v in zip(crossings.CURRENTS, fe, out):
        lines += [f"fe_{current}_v = {fe_v}", f"out_{current}_v = {out_v}"]
    return "\n".join(lines) + "\n"


def test_law_known_answer_and_sign():
    reference = crossings.amplitudes(crossings.parse_log(chain_log([5, 5, 5, 5], [2, 2, 2, 2])))
    hot = crossings.amplitudes(crossings.parse_log(chain_log([10, 5, 5, 2.5], [2, 2, 2, 2])))
    steps = crossings.law(reference, hot)
    assert steps["10n"] == pytest.approx(6.0206, abs=1e-3)
    assert steps["100n"] == pytest.approx(0.0, abs=1e-9)
    assert steps["10u"] == pytest.approx(-6.0206, abs=1e-3)
    assert crossings.law(hot, reference)["10n"] == pytest.approx(-6.0206, abs=1e-3)


def test_dc_share_known_answer():
    # 10 nA: FE 0.15 V below 1 uA's, mean gain 8, so 1.2 V uncancelled; OUT 0.06 V up: k 1.05.
    # 10 uA: FE 0.075 V above, mean gain 8, 0.6 V uncancelled; OUT 0.3 V up: k 0.5.
    values = crossings.parse_log(level_log([7, 8, 9, 7], [1, 1, 1, 1],
                                           [0.54, 0.61, 0.69, 0.765], [0.96, 0.8, 0.90, 1.20]))
    shares = crossings.dc_share(values)
    assert shares["10n"] == pytest.approx(1.05)
    assert shares["10u"] == pytest.approx(0.5)
    # OUT falling with light where it should rise: k above 1 at 10 uA, below at 10 nA
    values = crossings.parse_log(level_log([7, 8, 9, 7], [1, 1, 1, 1],
                                           [0.54, 0.61, 0.69, 0.765], [0.84, 0.8, 0.90, 0.60]))
    shares = crossings.dc_share(values)
    assert shares["10n"] == pytest.approx(0.95)
    assert shares["10u"] == pytest.approx(1.5)


def test_dc_share_missing_or_flat_fails():
    values = crossings.parse_log(level_log([7, 8, 9, 7], [1, 1, 1, 1],
                                           [0.54, 0.61, 0.69, 0.765], [0.96, 0.8, 0.90, 1.20]))
    del values["out_1u_v"]
    with pytest.raises(crossings.CrossingsError, match="out_1u_v"):
        crossings.dc_share(values)
    values = crossings.parse_log(level_log([7, 8, 9, 7], [1, 1, 1, 1],
                                           [0.69, 0.61, 0.69, 0.765], [0.96, 0.8, 0.90, 1.20]))
    with pytest.raises(crossings.CrossingsError, match="same FE level"):
        crossings.dc_share(values)


def test_law_table_states_and_problems(tmp_path):
    write_run(tmp_path, "chain_gain", "tt", level_log([5, 5, 5, 5], [2, 2, 2, 2],
                                                      [0.54, 0.61, 0.69, 0.765], [0.96, 0.8, 0.9, 1.2]))
    write_run(tmp_path, "chain_gain", "tt_cold", level_log([5.1, 5, 5, 5], [2, 2, 2, 2],
                                                           [0.54, 0.61, 0.69, 0.765], [0.96, 0.8, 0.9, 1.2]))
    write_run(tmp_path, "chain_gain", "tt_hot", level_log([5, 5, 5.5, 5], [2, 2, 2, 2],
                                                          [0.54, 0.61, 0.69, 0.765], [0.96, 0.8, 0.9, 1.2]))
    figures = crossings.read_runs(str(tmp_path), ["chain_gain"], ["tt", "tt_cold", "tt_hot"])
    lines, problems = crossings.render_law(figures, ["tt_cold", "tt_hot", "ff_hot_lv"], 9)
    text = "\n".join(lines)
    assert "| tt_cold | +0.17 | +0.00 | +0.00 | +0.00 | met |" in text
    assert "| tt_hot | +0.00 | +0.00 | +0.83 | +0.00 | not met |" in text
    assert problems == ["ff_hot_lv: chain_gain printed no fe_1u_v"]
    del figures[("chain_gain", "tt")]
    lines, problems = crossings.render_law(figures, ["tt_cold"], 9)
    assert problems[0] == "tt: chain_gain printed no gain_10n"
    assert "| tt_cold | no figures | no figures | no figures | no figures | - |" in "\n".join(lines)


# ----------------------------------------------------------------------------
# The estimate against the contrast bench
# ----------------------------------------------------------------------------
def test_contrast_corners_lowest_and_highest_in_both_orders():
    first = {("tt_cold", "1u"): (8.0, 1.5, 12.0), ("ss_cold_lowrc", "10n"): (6.0, 1.5, 9.0),
             ("ff_hot_highrc", "1u"): (9.5, 1.9, 18.05), ("ff_hot_highrc", "10n"): (5.0, 1.9, 9.5)}
    for cases in (first, dict(reversed(list(first.items())))):
        assert crossings.contrast_corners(cases) == ["ss_cold_lowrc", "ff_hot_highrc"]
    same = {("tt_hot", "10n"): (5.0, 1.6, 8.0), ("tt_hot", "1u"): (10.0, 1.6, 16.0)}
    assert crossings.contrast_corners(same) == ["tt_hot"]
    with pytest.raises(crossings.CrossingsError):
        crossings.contrast_corners({})


def test_contrast_rows_known_answer_and_missing(tmp_path):
    cases = {("tt_hot", current): (5.0, 2.0, 10.0) for current in crossings.CURRENTS}
    write_run(tmp_path, "contrast", "tt_hot",
              "amp_10n_mv = 10.5\namp_100n_mv = 9.5\namp_1u_mv = 10\namp_10u_mv = 20\n", name="post.log")
    figures = crossings.read_runs(str(tmp_path), ["contrast"], ["tt_hot"])
    rows = crossings.contrast_rows(cases, figures, ["tt_hot"])
    assert [round(row[4], 6) for row in rows] == [5.0, -5.0, 0.0, 100.0]
    text = "\n".join(crossings.render_contrast(rows, 13))
    assert "| tt_hot | 10 nA | 10 | 10.5 | +5.00 |" in text
    assert "The largest difference is +100.00 % (tt_hot, 10 uA)." in text
    with pytest.raises(crossings.CrossingsError, match="no figures at ff_hot_lv"):
        crossings.contrast_rows(cases, figures, ["ff_hot_lv"])
    write_run(tmp_path, "contrast", "tt_hot", "amp_10n_mv = 10.5\namp_1u_mv = nan\n", name="post.log")
    figures = crossings.read_runs(str(tmp_path), ["contrast"], ["tt_hot"])
    with pytest.raises(crossings.CrossingsError, match="amp_100n_mv"):
        crossings.contrast_rows(cases, figures, ["tt_hot"])
