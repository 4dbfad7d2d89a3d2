#!/usr/bin/env python3
# ============================================================================
# results_table.py  README results table from a sign-off run's values
# ============================================================================
"""Type out the README's results table from a run's spec/values.csv.

    python3 scripts/results_table.py build/signoff/slavant RUN_NAME

Each locked or project row gets its limit, the worst value at each corner (over the mismatch
samples where the row has any, or the worse bound of mean +/- 3 sigma for a 3sigma row) and the
netlist it was measured on. A row with its own supply and temperature (`at`) gives under a corner
its value at that corner's process and passives moved to them. signoff labels a row "schematic" while any of its blocks is one; a
row whose bench simulated the drawn core's extraction (its cells.spice says "adaptive_core,
extracted by Magic") is labelled "extracted core, other blocks schematic". A corner with no
value in the run, one that the row does not use, is printed as '-'; a row with no value at all
is left out.
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED_MARK = "adaptive_core, extracted by Magic"
EXTRACTED_LABEL = "extracted core, other blocks schematic"


class TableError(Exception):
    pass


def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    return f"<= {row['max']:g}"


def worst(row, values):
    """The value furthest outside, or nearest the edge of, the row's limits."""
    def badness(value):
        scores = []
        if "min" in row:
            scores.append(row["min"] - value)
        if "max" in row:
            scores.append(value - row["max"])
        return max(scores)
    return max(values, key=badness)


def read_values(path):
    if not os.path.exists(path):
        raise TableError(f"missing {path}")
    table = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for entry in reader:
            # "tt sample 3", "tt_sample_3", "tt, 3sigma of 30 samples" and a row's own
            # supply and temperature, "tt temp=70 vdd=1.98", all fall under tt
            corner = entry["where"].split(",")[0].split(" ")[0].split("_sample")[0]
            try:
                value = float(entry["value"])
            except ValueError:
                raise TableError(f"{path}: bad value {entry['value']!r}") from None
            table.setdefault((entry["row"], corner), []).append((value, entry["netlist"]))
    return table


def extracted_benches(spec_folder):
    """Benches whose runs simulated the drawn core's extracted netlist."""
    if not os.path.isdir(spec_folder):
        raise TableError(f"missing {spec_folder}")
    found = set()
    for bench in sorted(os.listdir(spec_folder)):
        folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            path = os.path.join(folder, run, "cells.spice")
            if os.path.exists(path):
                with open(path) as handle:
                    if EXTRACTED_MARK in handle.read():
                        found.add(bench)
                break
    return found


def render(rows, values, run_name, extracted=frozenset()):
    lines = ["| row | limit | unit | tt | ss_cold | ff_hot | netlist | run |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells, netlists = [], set()
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if not found:
                cells.append("-")
                continue
            cells.append(f"{worst(row, [value for value, _ in found]):.4g}")
            netlists.update(netlist for _, netlist in found)
        if row.get("figure", "").split(".")[0] in extracted:
            netlists = {EXTRACTED_LABEL if netlist == "schematic" else netlist for netlist in netlists}
        if all(cell == "-" for cell in cells):
            continue
        mark = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{mark} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {', '.join(sorted(netlists))} | {run_name} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: results_table.py RUN_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    try:
        rows = rows_of([os.path.join(ROOT, "signoff", "slavant.limits.toml"), os.path.join(ROOT, "signoff", "slavant.toml")])
        values = read_values(os.path.join(argv[1], "spec", "values.csv"))
        print(render(rows, values, argv[2], extracted_benches(os.path.join(argv[1], "spec"))))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
