#!/usr/bin/env python3
# ============================================================================
# crossings.py  Shortest benches at the ten crossings, into doc/crossings.md
# ============================================================================
"""Run each block's shortest bench at the crossings and type out doc/crossings.md.

    python3 scripts/crossings.py [--jobs N] [--run NAME] [--out build/crossings]

The benches run through `signoff sim crossings/slavant.toml` with no mismatch samples.
Every figure that a bench prints as 'name = number' (its run.log and post.log) at each
crossing goes into the table. A bench that
printed nothing at some crossing is marked 'no figures' and makes the script exit 1
after the document is written, so a failed run is recorded and still fails.

Beside the chain gain, the document gives the amplitude estimate at each crossing and
current: FE's signal for 5 % contrast (chain_gain's fe_signal_*_mv, from the front end's
own transfer at 1 kHz) times the chain gain from FE to OUT (gain_*), against the budget of
8.5 to 15 mV, with each case's margin to the nearer limit. A chain_gain run that lacks
either figure at some current, or prints one that is not a positive number, makes the
script exit 1 as well.

chain_gain also runs at tt, the reference of two more tables: the temperature law (the
amplitude estimate at tt_cold and tt_hot against tt's, in dB, budget +/-0.3 dB at each
current) and k, the share of the chain's DC change that the V_R path cancels, from the DC
levels at 10 nA and 10 uA against 1 uA:

    k_I = 1 - (OUT_I - OUT_1u) / (G_mean (FE_I - FE_1u)),  G_mean = (gain_I + gain_1u) / 2

with the chain gain's trapezoid mean standing for the chain's DC transfer between the two
currents.

Last, the whole-chain contrast bench runs once at the two crossings whose estimates lie
nearest either limit (the lowest estimate's and the highest's), and the document sets its
amplitudes (amp_*_mv) beside the estimates, so that the estimate is shown to hold.
--contrast-from DIR reads those runs from an earlier folder instead of running them, and
--reuse types out the document from the folders of an earlier run without running the
crossings again (their exit codes are then not known, and only missing figures fail).
"""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/slavant.toml"
CROSSINGS = (
    "ss_cold_hv", "ff_hot_lv", "ss_hot_lv", "ff_cold_hv",
    "ss_cold_lowrc", "ff_hot_highrc", "tt_cold", "tt_hot", "tt_hot_hv", "ss_hot_hv",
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
CURRENTS = ("10n", "100n", "1u", "10u")
CURRENT_NAMES = {"10n": "10 nA", "100n": "100 nA", "1u": "1 uA", "10u": "10 uA"}
AMPLITUDE_MIN_MV = 8.5
AMPLITUDE_MAX_MV = 15.0
REFERENCE = "tt"
LAW_CORNERS = ("tt_cold", "tt_hot")
LAW_BUDGET_DB = 0.3
K_CURRENTS = ("10n", "10u")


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


def amplitudes(values):
    """Amplitude estimate by current from one chain_gain run: (gain, FE's signal in mV,
    amplitude in mV), the amplitude being FE's 5 % signal times the chain gain."""
    cases = {}
    for current in CURRENTS:
        pair = []
        for name in (f"gain_{current}", f"fe_signal_{current}_mv"):
            if name not in values:
                raise CrossingsError(f"chain_gain printed no {name}")
            value = values[name]
            if not math.isfinite(value) or value <= 0:
                raise CrossingsError(f"chain_gain printed {name} = {value}, not a positive number")
            pair.append(value)
        gain, signal = pair
        cases[current] = (gain, signal, gain * signal)
    return cases


def margin(amplitude):
    """mV from the amplitude to the nearer limit of the budget, negative outside it."""
    return min(amplitude - AMPLITUDE_MIN_MV, AMPLITUDE_MAX_MV - amplitude)


def amplitude_table(figures, corners):
    """Amplitude cases by (corner, current) from the chain_gain runs that exist, and a
    problem line for each run whose figures do not give them."""
    cases, problems = {}, []
    for corner in corners:
        values = figures.get(("chain_gain", corner))
        if values is None:
            continue
        try:
            for current, case in amplitudes(values).items():
                cases[(corner, current)] = case
        except CrossingsError as error:
            problems.append(f"{corner}: {error}")
    return cases, problems


def extremes(cases):
    """The cases with the least margin, the lowest amplitude and the highest, each as
    ((corner, current), amplitude); None for no cases."""
    if not cases:
        return None
    items = [(key, case[2]) for key, case in cases.items()]
    return (min(items, key=lambda item: margin(item[1])),
            min(items, key=lambda item: item[1]),
            max(items, key=lambda item: item[1]))


def render_amplitudes(cases, problems, corners, number):
    lines = ["", f"## {number}. Amplitude estimate", ""]
    lines.append("The amplitude estimate is FE's signal for 5 % contrast, from the front end's own")
    lines.append("transfer at 1 kHz, times the chain gain from FE to OUT, both from the chain_gain")
    lines.append(f"bench. The budget is {AMPLITUDE_MIN_MV:g} to {AMPLITUDE_MAX_MV:g} mV peak. The margin is the distance")
    lines.append("to the nearer limit, negative outside the budget. The table below gives each")
    lines.append("crossing and current.")
    lines.append("")
    lines.append("| crossing | current | chain gain | FE signal (mV) | amplitude (mV) | margin (mV) |")
    lines.append("|---|---|---|---|---|---|")
    for corner in corners:
        for current in CURRENTS:
            case = cases.get((corner, current))
            if case is None:
                lines.append(f"| {corner} | {CURRENT_NAMES[current]} | no figures | - | - | - |")
                continue
            gain, signal, amplitude = case
            lines.append(f"| {corner} | {CURRENT_NAMES[current]} | {gain:.4g} | {signal:.4g} | "
                         f"{amplitude:.4g} | {margin(amplitude):.3g} |")
    found = extremes(cases)
    if found:
        (least, least_mv), (low, low_mv), (high, high_mv) = found
        state = "inside" if margin(least_mv) >= 0 else "outside"
        lines.append("")
        lines.append(f"The least margin is {margin(least_mv):.3g} mV ({least_mv:.4g} mV at {least[0]}, "
                     f"{CURRENT_NAMES[least[1]]}), {state} the budget. The lowest estimate is "
                     f"{low_mv:.4g} mV ({low[0]}, {CURRENT_NAMES[low[1]]}) and the highest "
                     f"{high_mv:.4g} mV ({high[0]}, {CURRENT_NAMES[high[1]]}).")
    for problem in problems:
        lines.append("")
        lines.append(f"No estimate at {problem}.")
    return lines


def law(reference, cases):
    """dB of each current's amplitude estimate against the reference's; both are
    amplitudes() results."""
    return {current: 20 * math.log10(cases[current][2] / reference[current][2])
            for current in CURRENTS}


def figure(values, name):
    if name not in values:
        raise CrossingsError(f"chain_gain printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise CrossingsError(f"chain_gain printed {name} = {value}, not a number")
    return value


def dc_share(values):
    """k at 10 nA and 10 uA from one chain_gain run's DC levels against 1 uA."""
    shares = {}
    fe_1u, out_1u = figure(values, "fe_1u_v"), figure(values, "out_1u_v")
    gains = {current: case[0] for current, case in amplitudes(values).items()}
    for current in K_CURRENTS:
        step = figure(values, f"fe_{current}_v") - fe_1u
        if step == 0:
            raise CrossingsError(f"chain_gain printed the same FE level at {current} and 1u")
        mean = (gains[current] + gains["1u"]) / 2
        shares[current] = 1 - (figure(values, f"out_{current}_v") - out_1u) / (mean * step)
    return shares


def render_law(figures, corners, number):
    """The temperature law and k tables; their problem lines come back too."""
    lines, problems = ["", f"## {number}. Temperature law and k", ""], []
    lines.append(f"The amplitude estimate at {' and '.join(LAW_CORNERS)} against its value at {REFERENCE}, in dB;")
    lines.append(f"the budget is +/-{LAW_BUDGET_DB:g} dB at each current. Then k at each crossing, from the DC")
    lines.append("levels of the chain_gain bench at 10 nA and 10 uA against 1 uA.")
    lines.append("")
    lines.append("| crossing | " + " | ".join(CURRENT_NAMES[c] for c in CURRENTS) + " | state |")
    lines.append("|---|" + "---|" * (len(CURRENTS) + 1))
    reference = None
    try:
        reference = amplitudes(figures.get(("chain_gain", REFERENCE), {}))
    except CrossingsError as error:
        problems.append(f"{REFERENCE}: {error}")
    for corner in LAW_CORNERS:
        try:
            cases = amplitudes(figures.get(("chain_gain", corner), {}))
        except CrossingsError as error:
            problems.append(f"{corner}: {error}")
            cases = None
        if reference is None or cases is None:
            lines.append(f"| {corner} | " + " | ".join("no figures" for _ in CURRENTS) + " | - |")
            continue
        steps = law(reference, cases)
        state = "met" if all(abs(v) <= LAW_BUDGET_DB for v in steps.values()) else "not met"
        lines.append(f"| {corner} | " + " | ".join(f"{steps[c]:+.2f}" for c in CURRENTS) + f" | {state} |")
    lines.append("")
    lines.append("| crossing | " + " | ".join(f"k at {CURRENT_NAMES[c]}" for c in K_CURRENTS) + " |")
    lines.append("|---|" + "---|" * len(K_CURRENTS))
    for corner in (REFERENCE, *corners):
        try:
            shares = dc_share(figures.get(("chain_gain", corner), {}))
        except CrossingsError as error:
            if corner != REFERENCE:
                problems.append(f"{corner}: {error}")
            lines.append(f"| {corner} | " + " | ".join("no figures" for _ in K_CURRENTS) + " |")
            continue
        lines.append(f"| {corner} | " + " | ".join(f"{shares[c]:.3g}" for c in K_CURRENTS) + " |")
    for problem in problems:
        lines.append("")
        lines.append(f"No law or k at {problem}.")
    return lines, problems


def contrast_corners(cases):
    """The crossings of the lowest and the highest amplitude estimate, lowest first;
    one crossing if both are the same."""
    found = extremes(cases)
    if found is None:
        raise CrossingsError("no amplitude estimate to choose the contrast runs from")
    low, high = found[1][0][0], found[2][0][0]
    return [low] if low == high else [low, high]


def contrast_rows(cases, figures, corners):
    """(corner, current, estimate, measured, difference in %) for each contrast run."""
    rows = []
    for corner in corners:
        values = figures.get(("contrast", corner))
        if values is None:
            raise CrossingsError(f"the contrast bench printed no figures at {corner}")
        for current in CURRENTS:
            name = f"amp_{current}_mv"
            if name not in values:
                raise CrossingsError(f"the contrast bench printed no {name} at {corner}")
            measured = values[name]
            if not math.isfinite(measured) or measured <= 0:
                raise CrossingsError(f"the contrast bench printed {name} = {measured} at {corner}")
            estimate = cases[(corner, current)][2]
            rows.append((corner, current, estimate, measured, 100 * (measured / estimate - 1)))
    return rows


def render_contrast(rows, number):
    lines = ["", f"## {number}. The estimate against the contrast bench", ""]
    lines.append("The whole-chain contrast bench at the two crossings whose estimates lie nearest")
    lines.append("either limit, its amplitude beside the estimate of section 11.")
    lines.append("")
    lines.append("| crossing | current | estimate (mV) | contrast bench (mV) | difference (%) |")
    lines.append("|---|---|---|---|---|")
    for corner, current, estimate, measured, step in rows:
        lines.append(f"| {corner} | {CURRENT_NAMES[current]} | {estimate:.4g} | {measured:.4g} | {step:+.2f} |")
    worst = max(rows, key=lambda row: abs(row[4]))
    lines.append("")
    lines.append(f"The largest difference is {worst[4]:+.2f} % ({worst[0]}, {CURRENT_NAMES[worst[1]]}).")
    return lines


def missing(figures, benches, corners):
    return [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in figures]


def render(figures, benches, corners, run_name, contrast=None):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run at the ten crossings of supply, temperature and",
        f"passives by `make crossings` ({run_name}), with no mismatch samples: the adaptive core as",
        "its extracted netlist, the other blocks as schematics.",
        "This file is typed out by scripts/crossings.py from those runs. The corners are defined",
        "in `crossings/slavant.toml`. A cell reading 'no figures' is a run",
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
        "| tt_hot_hv | tt | 1.98 V | 70 C | typical |",
        "| ss_hot_hv | ss | 1.98 V | 70 C | high |",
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
    cases, problems = amplitude_table(figures, corners)
    lines += render_amplitudes(cases, problems, corners, len(benches) + 1)
    lines += render_law(figures, corners, len(benches) + 2)[0]
    if contrast is not None:
        lines += render_contrast(contrast, len(benches) + 3)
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
    parser.add_argument("--contrast-from", default=None)
    parser.add_argument("--reuse", action="store_true")
    args = parser.parse_args(argv)
    try:
        run_name = args.run or run_name_of(ROOT)
        benches = [name for name, _ in BENCHES]
        commands = [["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CROSSINGS),
                     "--samples", "0", "--out", args.out, "-j", str(args.jobs)],
                    ["signoff", "sim", CONFIG, "chain_gain", "--corner", REFERENCE,
                     "--samples", "0", "--out", args.out + "_" + REFERENCE]]
        codes = []
        for command in ([] if args.reuse else commands):
            ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            sys.stdout.write(ran.stdout)
            sys.stderr.write(ran.stderr)
            codes.append(ran.returncode)
        codes += [0] * (len(commands) - len(codes))
        figures = read_runs(os.path.join(ROOT, args.out), benches, CROSSINGS)
        figures.update(read_runs(os.path.join(ROOT, args.out + "_" + REFERENCE), ["chain_gain"], [REFERENCE]))
    except (OSError, CrossingsError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    contrast, contrast_problem = None, None
    try:
        cases, _ = amplitude_table(figures, CROSSINGS)
        chosen = contrast_corners(cases)
        folder = args.contrast_from or args.out + "_contrast"
        if args.contrast_from is None and not args.reuse:
            ran = subprocess.run(["signoff", "sim", CONFIG, "contrast", "--corner", ",".join(chosen),
                                  "--samples", "0", "--out", folder, "-j", str(args.jobs)],
                                 cwd=ROOT, capture_output=True, text=True)
            sys.stdout.write(ran.stdout)
            sys.stderr.write(ran.stderr)
            if ran.returncode not in (0, 1):
                raise CrossingsError(f"the contrast run stopped with exit {ran.returncode}")
        contrast = contrast_rows(cases, read_runs(os.path.join(ROOT, folder), ["contrast"], chosen), chosen)
    except (OSError, CrossingsError) as error:
        contrast_problem = str(error)
        print(f"crossings: no contrast check: {error}", file=sys.stderr)
    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write(render(figures, BENCHES, CROSSINGS, run_name, contrast))
    gaps = missing(figures, benches, CROSSINGS)
    for bench, corner in gaps:
        print(f"crossings: {bench} printed no figures at {corner}", file=sys.stderr)
    _, problems = amplitude_table(figures, CROSSINGS)
    for problem in problems:
        print(f"crossings: no amplitude estimate at {problem}", file=sys.stderr)
    if ("chain_gain", REFERENCE) not in figures:
        print(f"crossings: chain_gain printed no figures at {REFERENCE}", file=sys.stderr)
        gaps.append(("chain_gain", REFERENCE))
    _, law_problems = render_law(figures, CROSSINGS, 0)
    for problem in law_problems:
        print(f"crossings: no law or k at {problem}", file=sys.stderr)
    for run, code in zip(("the crossings' run", f"the {REFERENCE} run"), codes):
        if code != 0:
            print(f"crossings: signoff sim exited {code} in {run}: a row missed or a run failed "
                  "(its lines above say which)", file=sys.stderr)
    if gaps or problems or law_problems or contrast_problem or any(codes):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
