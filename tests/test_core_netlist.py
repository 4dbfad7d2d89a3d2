# ============================================================================
# test_core_netlist.py  The core's netlists are core_netlist.py's output
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import core_netlist  # noqa: E402


def test_committed_netlists_are_the_generated_ones():
    for path in core_netlist.FILES:
        with open(os.path.join(core_netlist.ROOT, path)) as handle:
            assert handle.read() == core_netlist.text(path), f"{path}: run make core-netlist"


def test_no_multi_finger_device_is_left():
    for path in core_netlist.FILES:
        for line in core_netlist.text(path).splitlines():
            if line.startswith("X") and "nf=" in line:
                assert "nf=1 " in line or line.endswith("nf=1"), line


def test_half_stage_has_half_of_each_device():
    lines = core_netlist.text("analog/adaptive_gain.spice").splitlines()
    start = lines.index(".subckt adaptive_gain CO VR OUT PL VF VDD VSS")
    half = lines.index(".subckt adaptive_gain_half CO VR OUT PL VF VDD VSS")
    full = [line.split("_")[0] for line in lines[start:half] if line.startswith("XM")]
    part = [line.split("_")[0] for line in lines[half:] if line.startswith("XM")]
    for _, name, _, _, _, _, count in core_netlist.STAGE:
        assert full.count(name) == count and part.count(name) == count // 2
