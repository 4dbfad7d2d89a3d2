# ============================================================================
# test_bench_copies.py  The benches' copies of devices agree with the netlists
# ============================================================================
# adaptive_stage.sp senses the core's devices through one finger of each and
# scales by the finger count; loop.sp stands in for the stage's load and
# fixed-gate device; ptat.sp carries the reference's loads on the ptat block;
# the PF loop's sense diode is three load fingers. Each copy is typed by hand,
# so each is read here against its source.
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import core_netlist  # noqa: E402

ROOT = core_netlist.ROOT
STAGE = {name: (model, width, length, count)
         for _, name, _, model, width, length, count in core_netlist.STAGE}
SENSE = {"xsp": "XMP", "xsr": "XMR", "xsf": "XMF", "xss": "XMS", "xs1": "XM1", "xsc": "XMC"}


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def device(text, name):
    """(model, W, L, nf) of the instance `name` (case as written) in a deck."""
    match = re.search(rf"^{name}\s.*?sky130_fd_pr__(\S+)\s+W=(\S+)\s+L=(\S+)\s+nf=(\d+)",
                      text, re.M)
    assert match, f"no {name}"
    return match.group(1), float(match.group(2)), float(match.group(3)), int(match.group(4))


def test_sense_fingers_are_one_finger_of_each_stage_device():
    text = read("benches/adaptive_stage.sp")
    for sense, name in SENSE.items():
        model, width, length, nf = device(text, sense.capitalize())
        assert (model, width, length, nf) == (STAGE[name][0], STAGE[name][1], STAGE[name][2], 1), name


def test_sense_counts_are_the_stage_finger_counts():
    text = read("benches/adaptive_stage.sp")
    found = re.findall(r"(\d+)\*(?:abs\()?@m\.(xs\w+)\.", text)
    assert found
    for count, sense in found:
        assert int(count) == STAGE[SENSE[sense]][3], f"{count} x {sense}"


def test_loop_stand_ins_are_the_stage_devices():
    text = read("benches/loop.sp")
    for name, stand_in in (("XMP", "XMPg"), ("XMF", "XMFg")):
        model, width, length, count = STAGE[name]
        assert device(text, stand_in) == (model, width * count, length, count), name


def test_pf_sense_diode_is_three_load_fingers():
    model, width, length, _ = STAGE["XMP"]
    for path in ("analog/reference.spice", "benches/ptat.sp"):
        assert device(read(path), "XPSD") == (model, 3 * width, length, 3), path


def test_ptat_bench_loads_are_the_reference_devices():
    reference, bench = read("analog/reference.spice"), read("benches/ptat.sp")
    for name in ("XPVT", "XNVT", "XPSD", "XNSD"):
        assert device(bench, name) == device(reference, name), name
