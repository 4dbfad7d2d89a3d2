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


def test_shares_of_known_dump(tmp_path):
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
