#!/usr/bin/env python3
# ============================================================================
# plot_core.py  Datasheet plots of the adaptive core from bench run folders
# ============================================================================
"""Plot the adaptive stage's Gm and gain over light, and the light-step recovery.

    python3 scripts/plot_core.py FOLDER [OUT_DIR]

FOLDER holds spec/adaptive_stage/CORNER/run.log and spec/vr_step/CORNER/vr_step.txt
(a 'signoff sim' output folder); the PNGs go to OUT_DIR (default doc/).
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CURRENTS = [("10n", 10e-9), ("100n", 100e-9), ("1u", 1e-6), ("10u", 10e-6)]


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def stage_plot(folder, out_dir):
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        values = figures(os.path.join(folder, "spec", "adaptive_stage", corner, "run.log"))
        amps = [amp for _, amp in CURRENTS]
        left.semilogx(amps, [values[f"gm_{tag}_us"] for tag, _ in CURRENTS], "o-", label=corner)
        right.semilogx(amps, [values[f"stage_gain_{tag}"] for tag, _ in CURRENTS], "o-", label=corner)
    for level in (75, 125):
        left.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("photocurrent (A)")
    left.set_ylabel("Gm (uS)")
    left.set_title("adaptive stage Gm, budget 75 to 125 uS", fontsize=9)
    right.set_xlabel("photocurrent (A)")
    right.set_ylabel("OUT / CO at 1 kHz")
    right.set_title("adaptive stage gain", fontsize=9)
    left.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "adaptive_stage.png"), dpi=80)


def step_plot(folder, out_dir):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True)
    for corner in CORNERS:
        data = numpy.loadtxt(os.path.join(folder, "spec", "vr_step", corner, "vr_step.txt"))
        time_ms = data[:, 0] * 1e3
        top.plot(time_ms, data[:, 1], label=corner)
        bottom.plot(time_ms, data[:, 3], label=corner)
    for level in (0.55, 1.25):
        top.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    for edge in (1, 201, 401):
        top.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("OUT (V)")
    top.set_ylim(0.2, 1.7)
    top.set_title("10 nA to 10 uA at 1 ms, back at 201 ms; window 0.9 V +/- 350 mV", fontsize=9)
    bottom.set_ylabel("VR (V)")
    bottom.set_xlabel("time (ms)")
    top.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "vr_step.png"), dpi=80)


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 1
    out_dir = argv[2] if len(argv) > 2 else "doc"
    os.makedirs(out_dir, exist_ok=True)
    stage_plot(argv[1], out_dir)
    step_plot(argv[1], out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
