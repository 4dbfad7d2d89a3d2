# ============================================================================
# test_loop_probes.py  The loop bench's probed reference is the reference's copy
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_probes  # noqa: E402

SMALL = """* a reference of three servos
.subckt reference IREF PB VDD VSS
Xsvpl OUTR REFF PLR PB VDD VSS servo
XCpl PLR VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xsvpf PD PLR PFR PB VDD VSS servo
Xsvvf CO VT VFR PB VDD VSS servo scale=3
.ends reference
"""


def test_committed_file_is_the_generated_one():
    with open(os.path.join(loop_probes.ROOT, loop_probes.OUTPUT)) as handle:
        assert handle.read() == loop_probes.text(), "run make loop-probes"


def test_each_servo_output_is_renamed_and_nothing_else():
    body, head = loop_probes.probed(SMALL)
    assert head == ".subckt reference_probed IREF PB VDD VSS PLRS PLR PFRS PFR VFRS VFR"
    assert body[0] == "Xsvpl OUTR REFF PLRS PB VDD VSS servo"
    # the loads and the PF servo's sense input stay on PLR
    assert body[1].startswith("XCpl PLR VDD")
    assert body[2] == "Xsvpf PD PLR PFRS PB VDD VSS servo"
    assert body[3] == "Xsvvf CO VT VFRS PB VDD VSS servo scale=3"
    assert body[-1] == ".ends reference_probed"


def test_every_other_line_of_the_reference_is_kept():
    with open(os.path.join(loop_probes.ROOT, loop_probes.SOURCE)) as handle:
        source = handle.read()
    body, _ = loop_probes.probed(source)
    original = loop_probes.subckt_lines(source, "reference")
    changed = [a for a, b in zip(original[1:], body) if a != b]
    assert len(body) == len(original) - 1 and len(changed) == 4


def test_missing_servo_fails():
    with pytest.raises(ValueError, match="Xsvvf"):
        loop_probes.probed(SMALL.replace("Xsvvf", "Xsvxx"))


def test_servo_on_another_net_fails():
    with pytest.raises(ValueError, match="Xsvpf"):
        loop_probes.probed(SMALL.replace("Xsvpf PD PLR PFR", "Xsvpf PD PLR PFX"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        loop_probes.probed(SMALL.replace(".subckt reference", ".subckt other"))
