# ============================================================================
# test_results_table.py  Worst values per corner for the README table
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

WINDOW = {"name": "trim_level", "min": 0.85, "max": 0.95, "unit": "V"}
CEILING = {"name": "noise_10n", "max": 0.3, "unit": "%"}


def test_worst_picks_the_value_nearest_or_past_the_edge_in_either_order():
    assert results_table.worst(WINDOW, [0.90, 0.86, 0.93]) == 0.86
    assert results_table.worst(WINDOW, [0.93, 0.90, 0.86]) == 0.86
    assert results_table.worst(WINDOW, [0.96, 0.86]) == 0.96
    assert results_table.worst(CEILING, [0.2, 1.4, 0.9]) == 1.4
    assert results_table.worst(CEILING, [1.4, 0.2]) == 1.4


def test_render_groups_samples_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "trim_level,tt,0.88,V,schematic\n"
                    "trim_level,tt sample 1,0.86,V,schematic\n"
                    "trim_level,\"tt, 3sigma of 30 samples\",0.87,V,schematic\n"
                    "trim_level,ff_hot,0.91,V,schematic\n")
    table = results_table.render([WINDOW, CEILING], results_table.read_values(str(path)), "run A")
    assert "| trim_level | 0.85 to 0.95 | V | 0.86 | - | 0.91 | schematic | run A |" in table
    assert "noise_10n" not in table


def test_a_rows_own_supply_and_temperature_fall_under_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "trim_level,tt temp=70 vdd=1.98,0.93,V,schematic\n"
                    "trim_level,ss_cold temp=70 vdd=1.98,0.87,V,schematic\n")
    table = results_table.render([WINDOW], results_table.read_values(str(path)), "run A")
    assert "| trim_level | 0.85 to 0.95 | V | 0.93 | 0.87 | - | schematic | run A |" in table


def test_garbled_and_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ntrim_level,tt,0.88\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))
    path.write_text("row,where,value,unit,netlist\ntrim_level,tt,high,V,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "absent.csv"))


def test_rows_of_benches_on_the_extracted_core_are_labelled(tmp_path):
    spec = tmp_path / "spec"
    (spec / "trim" / "tt").mkdir(parents=True)
    (spec / "trim" / "tt" / "cells.spice").write_text("* The cells of bench trim\n* adaptive_core, extracted by Magic\n")
    (spec / "noise" / "tt").mkdir(parents=True)
    (spec / "noise" / "tt" / "cells.spice").write_text("* The cells of bench noise\n* bias\n")
    extracted = results_table.extracted_benches(str(spec))
    assert extracted == {"trim"}
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "trim_level,tt,0.88,V,schematic\n"
                    "noise_10n,tt,0.16,%,schematic\n")
    rows = [dict(WINDOW, figure="trim.level_v"), dict(CEILING, figure="noise.noise_10n_pct")]
    table = results_table.render(rows, results_table.read_values(str(path)), "run A", extracted)
    assert "| trim_level | 0.85 to 0.95 | V | 0.88 | - | - | extracted core, other blocks schematic | run A |" in table
    assert "| noise_10n | <= 0.3 | % | 0.16 | - | - | schematic | run A |" in table
    with pytest.raises(results_table.TableError):
        results_table.extracted_benches(str(tmp_path / "absent"))
