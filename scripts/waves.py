#!/usr/bin/env python3
# ============================================================================
# waves.py  Amplitude, distortion and trim timing from ngspice waveforms
# ============================================================================
"""Figures from waveforms that the benches write with ngspice's wrdata.

    python3 scripts/waves.py system [FOLDER]   amp_mv, thd_pct, level_v, cycles (system.txt)
    python3 scripts/waves.py trim [FOLDER]     level_v, cycles, code_shift and each trim's own (trim.txt)
    python3 scripts/waves.py contrast [FOLDER] amp_*, thd_*, swing_* (contrast_10n.txt ... contrast_10u.txt, with 1u5)

FOLDER defaults to $SIGNOFF_DIR. Every figure is printed as 'name = value'; a run that
cannot be measured exits non-zero and prints no figure.
"""
import math
import os
import sys

import numpy

SIGNAL_HZ = 1e3
REFERENCE_V = 0.9
WINDOW_V = (0.85, 0.95)
HARMONICS = 9


class WaveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_wrdata(path, names):
    """wrdata writes a time column before each vector; return time and one array per name."""
    if not os.path.exists(path):
        raise WaveError(f"missing waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < 4:
        raise WaveError(f"{path}: too few points ({len(rows)})")
    data = numpy.array(rows)
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def harmonics(time, value, start, periods, frequency=SIGNAL_HZ, count=HARMONICS, points_per_period=512):
    """Peak amplitudes of the fundamental and its harmonics over whole periods from start."""
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveError(f"window {start:.6g} to {stop:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    samples = int(periods * points_per_period)
    grid = start + numpy.arange(samples) * (stop - start) / samples
    trace = numpy.interp(grid, time, value)
    spectrum = numpy.fft.rfft(trace) / samples * 2
    amplitudes = [abs(spectrum[int(periods) * order]) for order in range(1, count + 1)]
    return amplitudes, float(numpy.mean(trace))


def thd(amplitudes):
    if amplitudes[0] <= 0:
        raise WaveError("no fundamental")
    return math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:])) / amplitudes[0]


# ----------------------------------------------------------------------------
# Trim timing
# ----------------------------------------------------------------------------
def rising_edges(time, clock, threshold):
    above = clock > threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0] + 1
    return time[index]


def trim_cycles(time, out, done, clock, release, stop, supply, window=WINDOW_V):
    """Clock cycles from reset release to the last entry into the window, DONE required.

    The count is the time from release to the last entry, in clock periods, rounded up;
    a level that never leaves the window counts 0.
    """
    span = (time >= release) & (time <= stop)
    if not numpy.any(span):
        raise WaveError("no points between release and stop")
    if done[span][-1] < supply / 2:
        raise WaveError("DONE never rose")
    low, high = window
    inside = (out >= low) & (out <= high)
    if not inside[span][-1]:
        raise WaveError(f"OUT ends outside the window at {out[span][-1]:.4f} V")
    edges = rising_edges(time, clock, supply / 2)
    edges = edges[edges > release]
    if len(edges) < 3:
        raise WaveError("fewer than three clock edges after release")
    period = float(numpy.median(numpy.diff(edges)))
    outside_times = time[span & ~inside]
    if len(outside_times) == 0:
        return 0
    last_entry = time[numpy.nonzero(time > outside_times[-1])[0][0]]
    return int(math.ceil((last_entry - release) / period - 1e-6))


def level_after(time, out, start, stop):
    span = (time >= start) & (time <= stop)
    if not numpy.any(span):
        raise WaveError("no points in the level window")
    return float(numpy.mean(out[span]))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def system_figures(folder, supply):
    """Power-up run: reset released at 100 us, modulation from 200 us, the last two periods measured."""
    time, waves = read_wrdata(os.path.join(folder, "system.txt"), ["out", "done", "clk"])
    cycles = trim_cycles(time, waves["out"], waves["done"], waves["clk"], 100e-6, 190e-6, supply)
    level = level_after(time, waves["out"], 180e-6, 195e-6)
    amplitudes, mean = harmonics(time, waves["out"], time[-1] - 2 / SIGNAL_HZ, 2)
    return {"amp_mv": amplitudes[0] * 1e3, "thd_pct": thd(amplitudes) * 100, "level_v": level,
            "mean_v": mean, "cycles": cycles}


TRIM_WAVES = ["out", "done", "clk", "d0", "d1", "d2", "d3", "d4"]

# first trim: light stepped from 10 nA, clock through the last 20 us of reset;
# second trim: clock started at release
RUNNING = (101e-6, 124e-6)
RELEASE = (225e-6, 250e-6)


def code_at(time, waves, moment, supply):
    """The trim code that the D pins hold at a moment, bit 0 first."""
    index = int(numpy.searchsorted(time, moment))
    index = min(index, len(time) - 1)
    return sum((1 << bit) for bit in range(5) if waves[f"d{bit}"][index] > supply / 2)


def trim_case(time, waves, release, stop, supply):
    """Level at the end, code, and the cycle count where the trim ended inside the window.

    A trim whose OUT ends outside the window, or whose DONE never rose, has no cycle count:
    the level is still given, so a mismatch sample shows where it ended.
    """
    figures = {"level_v": level_after(time, waves["out"], stop - 5e-6, stop),
               "code": code_at(time, waves, stop, supply)}
    try:
        figures["cycles"] = trim_cycles(time, waves["out"], waves["done"], waves["clk"], release, stop, supply)
    except WaveError as error:
        print(f"waves: no cycle count after the release at {release * 1e6:.0f} us: {error}", file=sys.stderr)
    return figures


def farther(first, second, centre=REFERENCE_V):
    """The level farther from the centre; the first on a tie."""
    return second if abs(second - centre) > abs(first - centre) else first


def trim_figures(folder, supply):
    """Two trims of one chip: each trim's level, cycles and code, the worse of the two, and the code shift."""
    time, waves = read_wrdata(os.path.join(folder, "trim.txt"), TRIM_WAVES)
    running = trim_case(time, waves, *RUNNING, supply)
    release = trim_case(time, waves, *RELEASE, supply)
    figures = {"level_v": farther(running["level_v"], release["level_v"])}
    if "cycles" in running and "cycles" in release:
        figures["cycles"] = max(running["cycles"], release["cycles"])
    figures["retrim_level_v"] = running["level_v"]
    if "cycles" in running:
        figures["retrim_cycles"] = running["cycles"]
    figures["release_level_v"] = release["level_v"]
    if "cycles" in release:
        figures["release_cycles"] = release["cycles"]
    figures["code_running"] = running["code"]
    figures["code_release"] = release["code"]
    figures["code_shift"] = abs(running["code"] - release["code"])
    return figures


def contrast_figures(folder, supply):
    """Five transients from the operating point, five periods each; the last two are measured."""
    figures = {}
    for label in ("10n", "100n", "1u", "1u5", "10u"):
        time, waves = read_wrdata(os.path.join(folder, f"contrast_{label}.txt"), ["out"])
        start = time[-1] - 2 / SIGNAL_HZ
        amplitudes, _ = harmonics(time, waves["out"], start, 2)
        settled = waves["out"][time >= start]
        figures[f"amp_{label}_mv"] = amplitudes[0] * 1e3
        figures[f"thd_{label}_pct"] = thd(amplitudes) * 100
        figures[f"swing_{label}_mv"] = float(numpy.max(numpy.abs(settled - REFERENCE_V))) * 1e3
    return figures


BENCHES = {"system": system_figures, "trim": trim_figures, "contrast": contrast_figures}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: waves.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        figures = BENCHES[bench](folder, supply)
    except (WaveError, ValueError) as error:
        print(f"waves: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
