#!/usr/bin/env python3
# ============================================================================
# crossings.py  Shortest benches at the eight crossings, into doc/crossings.md
# ============================================================================
"""Run each block's shortest bench at the crossings and type out doc/crossings.md.

    python3 scripts/crossings.py [--jobs N] [--run NAME] [--out build/crossings]

The benches run through `signoff sim crossings/slavant.toml` with no mismatch samples.
Every figure that a bench prints as 'name = number' (its run.log and post.log) at each
crossing goes into the table. A bench that
printed nothing at some crossing is marked 'no figures' and makes the script exit 1
after the document is written, so a failed run is recorded and still fails.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/slavant.toml"
CROSSINGS = (
    "ss_cold_hv", "ff_hot_lv", "ss_hot_lv", "ff_cold_hv",
    "ss_cold_lowrc", "ff_hot_highrc", "tt_cold", "tt_hot",
)
BENCHES = (
    ("headroom", "front end, bias and conditioning headroom"),
    ("loop", "front-end loop and servos"),
    ("chain_gain", "conditioning stage and adaptive core"),
    ("adaptive_stage", "adaptive stage budgets"),
    ("rail", "conditioning rail and VDG loop"),
    ("vr_pole", "V_R generator"),
    ("levels", "trim DAC range and output levels"),
    ("chain_reference", "replica and servos from 0 V"),
    ("fe_servo", "servo OTA"),
    ("trim_comparator", "comparator"),
)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class CrossingsError(Exception):
    pass


def parse_log(text):
    """The figures that a run printed as 'name = number', the last value of each name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CrossingsError(f"{match.group(1)} is not a number in: {line.strip()}") from None
    return values


def read_runs(folder, benches, corners):
    """Figures by (bench, corner) from each run's run.log and post.log under folder/spec."""
    figures = {}
    for bench in benches:
        for corner in corners:
            run = os.path.join(folder, "spec", bench, corner)
            values = {}
            for name in ("run.log", "post.log"):
                path = os.path.join(run, name)
                if os.path.exists(path):
                    with open(path, errors="replace") as handle:
                        values.update(parse_log(handle.read()))
            if values:
                figures[(bench, corner)] = values
    return figures


def missing(figures, benches, corners):
    return [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in figures]


def render(figures, benches, corners, run_name):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run at the eight crossings of supply, temperature and",
        f"passives by `make crossings` ({run_name}), on the schematic, with no mismatch samples.",
        "The corners are defined in `crossings/slavant.toml`. A cell reading 'no figures' is a run",
        "that failed or printed nothing.",
        "",
        "| crossing | process | supply | temperature | resistors and capacitors |",
        "|---|---|---|---|---|",
        "| ss_cold_hv | ss | 1.98 V | 0 C | high |",
        "| ff_hot_lv | ff | 1.62 V | 70 C | low |",
        "| ss_hot_lv | ss | 1.62 V | 70 C | high |",
        "| ff_cold_hv | ff | 1.98 V | 0 C | low |",
        "| ss_cold_lowrc | ss | 1.62 V | 0 C | low |",
        "| ff_hot_highrc | ff | 1.98 V | 70 C | high |",
        "| tt_cold | tt | 1.8 V | 0 C | typical |",
        "| tt_hot | tt | 1.8 V | 70 C | typical |",
    ]
    for number, (bench, what) in enumerate(benches, start=1):
        names = []
        for corner in corners:
            for name in figures.get((bench, corner), {}):
                if name not in names:
                    names.append(name)
        lines += ["", f"## {number}. {bench}: {what}", ""]
        lines.append(f"The table below gives the figures of the {bench} bench at each crossing.")
        lines.append("")
        lines.append("| figure | " + " | ".join(corners) + " |")
        lines.append("|---|" + "---|" * len(corners))
        if not names:
            lines.append("| no figures | " + " | ".join("-" for _ in corners) + " |")
            continue
        for name in names:
            cells = []
            for corner in corners:
                values = figures.get((bench, corner))
                if values is None:
                    cells.append("no figures")
                elif name in values:
                    cells.append(f"{values[name]:.4g}")
                else:
                    cells.append("-")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def run_name_of(root):
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CrossingsError("not in a git checkout: give --run") from None
    return f"run {head}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--run", default=None)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args(argv)
    try:
        run_name = args.run or run_name_of(ROOT)
        benches = [name for name, _ in BENCHES]
        command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CROSSINGS),
                   "--samples", "0", "--out", args.out, "-j", str(args.jobs)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        figures = read_runs(os.path.join(ROOT, args.out), benches, CROSSINGS)
    except (OSError, CrossingsError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write(render(figures, BENCHES, CROSSINGS, run_name))
    gaps = missing(figures, benches, CROSSINGS)
    for bench, corner in gaps:
        print(f"crossings: {bench} printed no figures at {corner}", file=sys.stderr)
    if gaps or result.returncode != 0:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
