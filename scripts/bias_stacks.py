#!/usr/bin/env python3
# ============================================================================
# bias_stacks.py  Types out the series-segment bias diodes of bias.spice
# ============================================================================
"""Print the series-segment stacks of analog/bias.spice.

    python3 scripts/bias_stacks.py           prints the stack lines
    python3 scripts/bias_stacks.py --check   fails unless analog/bias.spice holds them
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEGMENTS = 8
STACKS = [
    # name, top node, gate, internal prefix, bottom rail, device, width, body follows source, segments
    ("XMN0", "NB", "NB", "NBs", "VSS", "sky130_fd_pr__nfet_01v8", 15.3, False, SEGMENTS),
    ("XMN1", "PB", "NB", "PBs", "VSS", "sky130_fd_pr__nfet_01v8", 15.3, False, SEGMENTS),
    ("XMP1", "PB", "PB", "PPs", "VDD", "sky130_fd_pr__pfet_01v8_lvt", 30.6, True, SEGMENTS),
    # replica photocurrent: the NB reference's segment, four times as many in
    # series, sinks a quarter of its 1 uA
    ("XMN2", "IREF", "NB", "IRs", "VSS", "sky130_fd_pr__nfet_01v8", 15.3, False, 4 * SEGMENTS),
]


def segment_name(name, index, segments):
    if segments <= 26:
        return f"{name}{chr(ord('a') + index)}"
    return f"{name}_{index + 1}"


def stack_lines(name, top, gate, prefix, rail, device, width, body_at_source, segments=SEGMENTS):
    lines = []
    diffusion = 0.29 * width
    perimeter = 2 * (width + 0.29)
    for index in range(segments):
        drain = top if index == 0 else f"{prefix}{index}"
        source = rail if index == segments - 1 else f"{prefix}{index + 1}"
        body = source if body_at_source else rail
        lines.append(f"{segment_name(name, index, segments)} {drain:<5} {gate} {source:<5} {body:<5} {device} W={width:g} L=4 nf=1 "
                     f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def all_lines():
    return [line for stack in STACKS for line in stack_lines(*stack)]


def main(argv):
    lines = all_lines()
    if "--check" in argv:
        with open(os.path.join(ROOT, "analog", "bias.spice")) as handle:
            present = set(line.rstrip("\n") for line in handle)
        missing = [line for line in lines if line not in present]
        for line in missing:
            print(f"bias_stacks: not in analog/bias.spice: {line}", file=sys.stderr)
        return 1 if missing else 0
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
