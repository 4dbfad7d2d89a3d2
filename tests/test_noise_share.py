# ============================================================================
# test_noise_share.py  Noise shares from a known noise2 dump
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_share  # noqa: E402

DUMP = """inoise_total = 5.0e-11
inoise_total.m.xdut.xcore.xvr.xn1.msky130_fd_pr__nfet_01v8_lvt = 3.0e-11
inoise_total.m.xdut.xcore.xvr.xn1.msky130_fd_pr__nfet_01v8_lvt.1overf = 2.9e-11
inoise_total.m.xdut.xcore.xvr.xn1.msky130_fd_pr__nfet_01v8_lvt.id = 0.5e-11
inoise_total.m.xdut.xref.xgain.xmp.msky130_fd_pr__pfet_01v8 = 4.0e-11
inoise_total.m.xdut.xref.xgain.xmp.msky130_fd_pr__pfet_01v8.1overf = 4.0e-11
inoise_total_r.xdut.xcore.xvr.xrs.x0.rbody = 0.0
inoise_total_r.xdut.xcore.xvr.xrs.x0.rbody_thermal = 0.0
onoise_total = 2.0e-03
"""


SCHEMATIC_NETLIST = """.subckt adaptive_core CO FE OUT VR PL VF RSTB PB NB VDD VSS
Xtr FE B PB NB VDD VSS vr_generator
.ends adaptive_core
"""

# an extracted core: numbered devices, the V_R generator's inner nets labelled xvr_...
EXTRACTED_NETLIST = """* extracted
.subckt adaptive_core CO FE OUT VR PL VF RSTB PB NB VDD VSS
X5 VSS xvr_b xvr_b VSS sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.19
+ as=0.13 ps=1.19 w=0.9 l=8
X7 OUT CO xgain_s VSS sky130_fd_pr__nfet_01v8 ad=0.22 pd=1.79 as=0.43 ps=3.58 w=1.5 l=2
X8 xgain_d VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=8
X12 xvr_xtr_s1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=21.15
.ends
.subckt other A B
X1 xvr_b A sky130_fd_pr__res_high_po_0p35 l=1
.ends
"""

EXTRACTED_DUMP = """inoise_total = 1.0e-10
inoise_total.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8 = 3.0e-11
inoise_total.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8.1overf = 2.0e-11
inoise_total.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8 = 6.0e-11
inoise_total.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8.1overf = 6.0e-11
inoise_total.m.xdut.xcore.x8.msky130_fd_pr__nfet_01v8 = 2.0e-11
inoise_total.m.xdut.xcore.x8.msky130_fd_pr__nfet_01v8.id = 2.0e-11
inoise_total_r.xdut.xcore.x12.x0.rbody = 4.0e-11
inoise_total_r.xdut.xcore.x12.x0.rbody_thermal = 4.0e-11
inoise_total.m.xdut.xref.xgain.xmp.msky130_fd_pr__pfet_01v8 = 5.0e-11
inoise_total.m.xdut.xref.xgain.xmp.msky130_fd_pr__pfet_01v8.1overf = 5.0e-11
onoise_total = 2.0e-03
"""


def test_extracted_core_devices_by_net(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_NETLIST)
    assert noise_share.extracted_vr_devices(str(path)) == {"x5", "x12"}
    (tmp_path / "noise_10n.txt").write_text(EXTRACTED_DUMP)
    entries = noise_share.read_dump(str(tmp_path / "noise_10n.txt"))
    result = noise_share.shares(entries, {"x5", "x12"})
    # (3^2 + 4^2) / 10^2: the gain devices x7 and x8 are not counted
    assert result["vr"] == pytest.approx(0.25)
    assert result["replica"] == pytest.approx(0.25)


def test_group_with_no_device_fails(tmp_path):
    (tmp_path / "noise_10n.txt").write_text(EXTRACTED_DUMP)
    entries = noise_share.read_dump(str(tmp_path / "noise_10n.txt"))
    with pytest.raises(noise_share.ShareError):
        noise_share.shares(entries)
    (tmp_path / "noise_10u.txt").write_text(EXTRACTED_DUMP)
    (tmp_path / "cells.spice").write_text(SCHEMATIC_NETLIST)
    assert noise_share.main(["noise_share.py", str(tmp_path)]) == 1


def test_shares_of_known_dump(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_NETLIST)
    for label in ("10n", "10u"):
        (tmp_path / f"noise_{label}.txt").write_text(DUMP)
    entries = noise_share.read_dump(str(tmp_path / "noise_10n.txt"))
    result = noise_share.shares(entries)
    assert result["vr"] == pytest.approx(0.36)
    assert result["replica"] == pytest.approx(0.64)
    assert noise_share.main(["noise_share.py", str(tmp_path)]) == 0


def test_generators_are_not_counted_twice():
    totals = noise_share.device_totals({"inoise_total": 1.0, "inoise_total.m.a": 0.5, "inoise_total.m.a.1overf": 0.4})
    assert totals == {"inoise_total.m.a": 0.5}


def test_garbled_and_missing_fail(tmp_path):
    (tmp_path / "noise_10n.txt").write_text("inoise_total = 5e-11\nsomething else\n")
    with pytest.raises(noise_share.ShareError):
        noise_share.read_dump(str(tmp_path / "noise_10n.txt"))
    (tmp_path / "noise_10n.txt").write_text("inoise_total.m.a = 1e-11\n")
    with pytest.raises(noise_share.ShareError):
        noise_share.read_dump(str(tmp_path / "noise_10n.txt"))
    assert noise_share.main(["noise_share.py", str(tmp_path / "absent")]) == 1
    (tmp_path / "noise_10u.txt").write_text(DUMP)
    (tmp_path / "noise_10n.txt").write_text(DUMP)
    assert noise_share.main(["noise_share.py", str(tmp_path)]) == 1  # no cells.spice
