#!/usr/bin/env python3
# ============================================================================
# noise_share.py  Shares of the integrated input noise by block
# ============================================================================
"""Shares of the integrated input-referred noise from ngspice's noise2 plot.

    python3 scripts/noise_share.py [FOLDER]

Reads noise_10n.txt and noise_10u.txt ('print all' of the noise2 plot) and the run's netlist
cells.spice in FOLDER (default $SIGNOFF_DIR) and prints, for each current, the VR path's share
of the noise power (the main V_R generator) and the replica chain's share (xref). A device's
total is the entry whose name prefixes its generators' entries (.1overf, .id, _thermal and so
on). In the schematic core the V_R generator is the instance xcore.xvr; in the extracted core
its devices are numbered, and they are the devices of adaptive_core with a terminal on one of
the generator's labelled inner nets (xvr_...). A group that matches no device fails.
"""
import os
import re
import sys

LINE = re.compile(r"^([io]noise_total(?:[._]\S+)?) = (\S+)$")
GROUPS = {"vr": ".xcore.xvr.", "replica": ".xref."}
CORE_DEVICE = re.compile(r"\.xcore\.(x\d+)\.")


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


def extracted_vr_devices(path):
    """Instance names (lower case) of the extracted core's devices on the V_R generator's nets."""
    if not os.path.exists(path):
        raise ShareError(f"missing {path}")
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.lower().startswith(".subckt adaptive_core "):
                inside = True
            elif inside and line.lower().startswith(".ends"):
                break
            elif inside and line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif inside:
                lines.append(line)
    devices = set()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        nets = []
        for field in fields[1:]:
            if field.lower().startswith("sky130_") or "=" in field:
                break
            nets.append(field.lower())
        if any(net.startswith("xvr_") for net in nets):
            devices.add(fields[0].lower())
    return devices


def in_group(name, group, marker, vr_devices):
    if marker in name:
        return True
    match = CORE_DEVICE.search(name)
    return group == "vr" and match is not None and match.group(1) in vr_devices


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


def shares(entries, vr_devices=frozenset()):
    total = entries["inoise_total"]
    if total <= 0:
        raise ShareError("total noise is not positive")
    totals = device_totals(entries)
    result = {}
    for group, marker in GROUPS.items():
        members = [value for name, value in totals.items() if in_group(name, group, marker, vr_devices)]
        if not members:
            raise ShareError(f"no device of group {group}")
        result[group] = sum(value ** 2 for value in members) / total ** 2
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = {}
        vr_devices = extracted_vr_devices(os.path.join(folder, "cells.spice"))
        for label in ("10n", "10u"):
            dump = read_dump(os.path.join(folder, f"noise_{label}.txt"))
            for group, share in shares(dump, vr_devices).items():
                figures[f"{group}_share_{label}_pct"] = share * 100
    except (ShareError, OSError) as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
