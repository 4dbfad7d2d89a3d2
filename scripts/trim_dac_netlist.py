#!/usr/bin/env python3
# ============================================================================
# trim_dac_netlist.py  Types out analog/trim_dac.spice
# ============================================================================
"""Write the trim DAC netlist: 31 repeated unit cells, 1, 2, 4, 8 and 16 for D0..D4."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BITS = 5


def junction(width, fingers=1):
    return (f"ad={{0.29*{width}*scale}} as={{0.29*{width}*scale}} "
            f"pd={{2*({width / fingers}*scale+0.29)*{fingers}}} ps={{2*({width / fingers}*scale+0.29)*{fingers}}}")


def netlist():
    lines = [
        "* " + "=" * 76,
        "* trim_dac.spice  5-bit binary PMOS current DAC onto OUT",
        "* " + "=" * 76,
        "* Typed out by scripts/trim_dac_netlist.py.",
        ".subckt trim_dac D0 D1 D2 D3 D4 OUT PB VDD VSS scale=1",
        "",
        "* code inversion, one inverter a bit; EN_N low steers a unit's current to OUT",
    ]
    for bit in range(BITS):
        lines.append(f"XMP{bit} EN{bit} D{bit} VDD VDD sky130_fd_pr__pfet_01v8 W={{0.84*scale}} L=0.15 nf=1 {junction(0.84)}")
        lines.append(f"XMN{bit} EN{bit} D{bit} VSS VSS sky130_fd_pr__nfet_01v8 W={{0.42*scale}} L=0.15 nf=1 {junction(0.42)}")
    for bit in range(BITS):
        count = 1 << bit
        lines += ["", f"* D{bit}: {count} unit{'s' if count > 1 else ''}"]
        for index in range(count):
            lines.append(f"XU{bit}_{index} EN{bit} OUT PB VDD VSS dac_unit scale={{scale}}")
    lines += ["", "* wire loads, estimated"]
    for bit in range(BITS):
        lines.append(f"Cw_en{bit} EN{bit} VSS {1 + bit}f")
    lines += [".ends trim_dac", ""]
    return "\n".join(lines)


def main():
    path = os.path.join(ROOT, "analog", "trim_dac.spice")
    with open(path, "w") as handle:
        handle.write(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
