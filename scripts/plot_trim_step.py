#!/usr/bin/env python3
# ============================================================================
# plot_trim_step.py  Trim DAC code steps, loop open, from trim_step runs
# ============================================================================
"""Plot OUT, PB and one switched unit's stack nodes over the trim_step bench's three code steps.

    python3 scripts/plot_trim_step.py OUT.png LABEL=FOLDER [LABEL=FOLDER ...]

Each FOLDER holds trim_step.txt (a run folder of 'signoff sim ... trim_step'); each LABEL names
its traces. The unit nodes are drawn for the first two runs, the first solid, the second dashed.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

NAMES = ["out", "pb", "s1", "s4", "s7", "x"]
STEPS_US = [5, 45, 85]
DECISION_US = 2.5


def read(folder):
    data = numpy.loadtxt(os.path.join(folder, "trim_step.txt"))
    if data.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"{folder}: {data.shape[1]} columns, expected {2 * len(NAMES)}")
    return data[:, 0] * 1e6, {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = []
    for item in argv[2:]:
        label, _, folder = item.partition("=")
        runs.append((label, *read(folder)))
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    for label, time, waves in runs:
        top.plot(time, waves["out"], label=label)
        start = numpy.searchsorted(time, STEPS_US[0] - 0.1)
        middle.plot(time, 1e3 * (waves["pb"] - waves["pb"][start]), label=label)
    for index, (label, time, waves) in enumerate(runs[:2]):
        style = "-" if index == 0 else "--"
        for node in ("s1", "s4", "s7", "x"):
            bottom.plot(time, waves[node], style, label=f"{node.upper()} {label}")
    for axis in (top, middle, bottom):
        for step in STEPS_US:
            axis.axvline(step + DECISION_US, color="grey", linewidth=0.6, linestyle=":")
        axis.grid(True, linewidth=0.3)
    top.set_ylabel("OUT (V)")
    top.set_title("code 16 -> 24 at 5 us, -> 16 at 45 us, -> 15 at 85 us; decisions dotted")
    top.legend(fontsize=7)
    middle.set_ylabel("PB move (mV)")
    middle.legend(fontsize=7)
    bottom.set_ylabel("unit XU3_0 (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
