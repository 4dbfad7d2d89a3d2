#!/usr/bin/env python3
# ============================================================================
# loop_probes.py  Types out benches/reference_probed.inc
# ============================================================================
"""Copy the reference subcircuit with its PL, PF and VF servos' outputs brought out.

The loop bench breaks each of these loops at its servo's output, as it breaks
the VDG loop (doc/failures.md 21). The servos sit inside the reference, so the
copy renames each servo's output net (PLR, PFR, VFR) at the servo instance
alone to PLRS, PFRS and VFRS, and makes both sides ports; the bench closes
each break with a Tian probe (a 0 V source and a 0 A source). Every other line
is the reference's own, so the probed copy is the reference when the probes sit
at 0. `make loop-probes` writes the file; tests/test_loop_probes.py fails when
it is older than analog/reference.spice.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = "analog/reference.spice"
OUTPUT = "benches/reference_probed.inc"
NAME = "reference"
PROBED = "reference_probed"
# servo instance: the net its output drives
BREAKS = (("Xsvpl", "PLR"), ("Xsvpf", "PFR"), ("Xsvvf", "VFR"))


def subckt_lines(text, name):
    """Lines of one subcircuit, .subckt to .ends; raises if it is not there once."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{name}: {len(starts)} definitions")
    for end in range(starts[0], len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return lines[starts[0]:end + 1]
    raise ValueError(f"{name}: no .ends")


def probed(text):
    """The reference's lines with each servo's output net renamed and brought out."""
    body = subckt_lines(text, NAME)
    header = body[0].split()
    if header[1] != NAME or any("=" in word for word in header):
        raise ValueError(f"unexpected header: {body[0]}")
    done = set()
    out = []
    for line in body[1:]:
        words = line.split()
        if words and words[0] in dict(BREAKS):
            instance, net = words[0], dict(BREAKS)[words[0]]
            # servo ports: INP INN OUT PB VDD VSS
            if len(words) < 8 or words[3] != net or words[7] != "servo":
                raise ValueError(f"{instance}: output is not {net}: {line}")
            words[3] = net + "S"
            line = " ".join(words)
            done.add(instance)
        out.append(line)
    missing = [instance for instance, _ in BREAKS if instance not in done]
    if missing:
        raise ValueError(f"servo instances not found: {', '.join(missing)}")
    ports = []
    for _, net in BREAKS:
        ports += [net + "S", net]
    head = " ".join([".subckt", PROBED] + header[2:] + ports)
    tail = out[-1].split()
    out[-1] = " ".join([".ends", PROBED]) if len(tail) > 1 else ".ends"
    return out, head


def text(source=None):
    if source is None:
        with open(os.path.join(ROOT, SOURCE)) as handle:
            source = handle.read()
    body, head = probed(source)
    lines = [
        "* " + "=" * 76,
        "* reference_probed.inc  The reference with its PL, PF and VF loops brought out",
        "* " + "=" * 76,
        f"* Typed out by scripts/loop_probes.py from {SOURCE}: the same lines, with",
        "* each of the servos Xsvpl, Xsvpf and Xsvvf driving PLRS, PFRS or VFRS, and",
        "* both sides of each break as ports. Tie each pair, or probe it, in the bench.",
        head,
    ] + body + [""]
    return "\n".join(lines)


def main():
    with open(os.path.join(ROOT, OUTPUT), "w") as handle:
        handle.write(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
