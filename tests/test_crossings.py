# ============================================================================
# test_crossings.py  Crossings table from signoff's summary lines
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

OUTPUT = """\
chain_gain ss_cold_hv: gain_1u=6.5, cond_gain_1u=0.31
chain_gain tt_hot: gain_1u=3.25, cond_gain_1u=-0.2
row load_headroom, met on the schematic: 849.8 mV (at least 0) at tt
Not a sign-off. Schematic of bias and 2 more; runs in build/x/spec
"""


def test_known_figures():
    figures = crossings.parse_output(OUTPUT)
    assert figures[("chain_gain", "ss_cold_hv")] == {"gain_1u": 6.5, "cond_gain_1u": 0.31}
    assert figures[("chain_gain", "tt_hot")]["cond_gain_1u"] == -0.2
    assert ("row", "load_headroom,") not in figures


def test_missing_pairs_listed_both_ways():
    figures = crossings.parse_output(OUTPUT)
    gaps = crossings.missing(figures, ["chain_gain"], ["tt_hot", "ss_cold_hv", "ff_hot_lv"])
    assert gaps == [("chain_gain", "ff_hot_lv")]
    gaps = crossings.missing(figures, ["chain_gain"], ["ff_hot_lv", "tt_hot", "ss_cold_hv"])
    assert gaps == [("chain_gain", "ff_hot_lv")]


def test_render_places_values_under_their_corner():
    figures = crossings.parse_output(OUTPUT)
    text = crossings.render(figures, [("chain_gain", "chain")], ["tt_hot", "ss_cold_hv", "ff_hot_lv"], "run abc")
    row = next(line for line in text.splitlines() if line.startswith("| gain_1u |"))
    assert row == "| gain_1u | 3.25 | 6.5 | no figures |"
    assert "run abc" in text


@pytest.mark.parametrize("line", [
    "chain_gain tt: gain_1u=abc",
    "chain_gain tt: gain_1u 6.5",
    "chain_gain tt: ",
])
def test_garbled_lines_fail(line):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_output(line + "\n")


def test_empty_output_gives_every_pair_missing():
    figures = crossings.parse_output("")
    assert crossings.missing(figures, ["loop"], ["tt_cold"]) == [("loop", "tt_cold")]
