#!/usr/bin/env python3
# ============================================================================
# noise_share.py  Shares of the integrated input noise by block
# ============================================================================
"""Shares of the integrated input-referred noise from ngspice's noise2 plot.

    python3 scripts/noise_share.py [FOLDER]

Reads noise_10n.txt and noise_10u.txt ('print all' of the noise2 plot) in FOLDER (default
$SIGNOFF_DIR) and prints, for each current, the VR path's share of the noise power (the main
V_R generator, xcore.xvr) and the replica chain's share (xref). A device's total is the entry
whose name prefixes its generators' entries (.1overf, .id, _thermal and so on).
"""
import os
import re
import sys

LINE = re.compile(r"^([io]noise_total(?:[._]\S+)?) = (\S+)$")
GROUPS = {"vr": ".xcore.xvr.", "replica": ".xref."}


class ShareError(Exception):
    pass


def read_dump(path):
    if not os.path.exists(path):
        raise ShareError(f"missing {path}")
    entries = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            match = LINE.match(line)
            if not match:
                raise ShareError(f"{path}:{number}: unparsed line {line[:60]!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ShareError(f"{path}:{number}: bad value {match.group(2)!r}") from None
            if match.group(1).startswith("inoise"):
                entries[match.group(1)] = value
    if "inoise_total" not in entries:
        raise ShareError(f"{path}: no inoise_total")
    return entries


def device_totals(entries):
    names = sorted(name for name in entries if name != "inoise_total")
    totals = {}
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else ""
        if following.startswith(name + ".") or following.startswith(name + "_"):
            totals[name] = entries[name]
    if not totals:
        raise ShareError("no device entries")
    return totals


def shares(entries):
    total = entries["inoise_total"]
    if total <= 0:
        raise ShareError("total noise is not positive")
    totals = device_totals(entries)
    return {group: sum(value ** 2 for name, value in totals.items() if marker in name) / total ** 2
            for group, marker in GROUPS.items()}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = {}
        for label in ("10n", "10u"):
            for group, share in shares(read_dump(os.path.join(folder, f"noise_{label}.txt"))).items():
                figures[f"{group}_share_{label}_pct"] = share * 100
    except (ShareError, OSError) as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
