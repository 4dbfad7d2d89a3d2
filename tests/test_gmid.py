# ============================================================================
# test_gmid.py  gm/ID table reading and lookup
# ============================================================================
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sizing"))
import gmid  # noqa: E402

THERMAL = 0.02585
SLOPE = 1.3


def exponential_rows():
    rows = []
    for step in range(60):
        vgs = 0.2 + 0.005 * step
        current = 1e-9 * math.exp(vgs / (SLOPE * THERMAL))
        rows.append({"vgs": vgs, "id": current, "gm": current / (SLOPE * THERMAL), "gds": current / 50,
                     "vth": 0.45, "vdsat": 0.05, "cgg": 1e-14})
    return rows


def test_weak_inversion_gm_id_is_one_over_n_ut():
    point = gmid.derived(exponential_rows()[10])
    assert point["gm_id"] == pytest.approx(1 / (SLOPE * THERMAL), rel=1e-9)
    assert point["gm_gds"] == pytest.approx(50 / (SLOPE * THERMAL), rel=1e-9)


def test_width_scales_with_current():
    rows = falling_rows()
    width_one, point = gmid.width_for(rows, 16.0, 1e-6)
    width_two, _ = gmid.width_for(rows, 16.0, 2e-6)
    assert width_one == pytest.approx(1e-6 / point["id_w"], rel=1e-9)
    assert point["id_w"] == pytest.approx(1e-6 / gmid.WIDTH, rel=1e-9)
    assert width_two == pytest.approx(2 * width_one, rel=1e-9)


def falling_rows():
    rows = []
    for step in range(40):
        vgs = 0.3 + 0.02 * step
        gm_id = 28 - 0.6 * step
        rows.append({"vgs": vgs, "id": 1e-6, "gm": gm_id * 1e-6, "gds": 1e-8, "vth": 0.45, "vdsat": 0.1, "cgg": 1e-14})
    return rows


def test_lookup_interpolates_in_vgs():
    point = gmid.at_gm_id(falling_rows(), 16.0)
    assert point["vgs"] == pytest.approx(0.3 + 0.02 * 20, abs=1e-9)
    assert point["gm_id"] == pytest.approx(16.0, rel=1e-9)


def test_lookup_ignores_leakage_below_the_peak():
    rows = falling_rows()
    leakage = [{"vgs": 0.1, "id": 1e-12, "gm": 1e-12 * 10, "gds": 1e-14, "vth": 0.45, "vdsat": 0.1, "cgg": 1e-14},
               {"vgs": 0.2, "id": 1e-11, "gm": 1e-11 * 20, "gds": 1e-13, "vth": 0.45, "vdsat": 0.1, "cgg": 1e-14}]
    point = gmid.at_gm_id(leakage + rows, 15.0)
    assert point["vgs"] > 0.3


def test_out_of_range_fails():
    with pytest.raises(gmid.TableError):
        gmid.at_gm_id(falling_rows(), 40.0)


def test_wrdata_parse_and_garbled_lines(tmp_path):
    line = " ".join(["0.5", "0.5", "0.5", "1e-6", "0.5", "2e-5", "0.5", "1e-8", "0.5", "0.45", "0.5", "0.1", "0.5", "1e-14"])
    rows = gmid.parse_wrdata(line + "\n", "n")
    assert rows[0]["id"] == pytest.approx(1e-6) and rows[0]["gm"] == pytest.approx(2e-5)
    pmos = gmid.parse_wrdata(line + "\n", "p")
    assert pmos[0]["vgs"] == pytest.approx(1.3)
    with pytest.raises(gmid.TableError):
        gmid.parse_wrdata("0.5 1e-6 garbage\n", "n")
    with pytest.raises(gmid.TableError):
        gmid.parse_wrdata(line.replace("1e-6", "x"), "n")
    with pytest.raises(gmid.TableError):
        gmid.parse_wrdata("", "n")


def test_table_round_trip_and_missing(tmp_path):
    path = tmp_path / "table.csv"
    gmid.write_table(falling_rows(), str(path))
    assert gmid.read_table(str(path))[3]["vgs"] == pytest.approx(0.36)
    with pytest.raises(gmid.TableError):
        gmid.read_table(str(tmp_path / "absent.csv"))
    path.write_text("vgs,id\n0.1,2\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(str(path))
