#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Icarus run of the trim search testbench
# ============================================================================
"""Compile and run rtl/tb_trim_sar.sv in Icarus and print its two figures.

    python3 scripts/logic_bench.py [--build build/rtl]

Prints 'failures = N' and 'unknown_outputs = N'. Exits non-zero, printing no
figure, when Icarus is missing, the compile or the run fails, or the log lacks
either line.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/trim_sar.sv", "rtl/tb_trim_sar.sv"]
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def parse_log(text):
    """The figures of a testbench log, each printed exactly once as 'name = integer'."""
    if not isinstance(text, str):
        raise BenchError("no log")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1:
            raise BenchError(f"the log has {len(found)} lines '{name} = ...', not one")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        values[name] = int(found[0])
    return values


def run(build, sources=SOURCES, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, "tb_trim_sar.vvp")
    paths = [os.path.join(root, source) for source in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, *paths],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600)
    with open(os.path.join(build, "tb_trim_sar.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}")
    return parse_log(ran.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "rtl"))
    args = parser.parse_args(argv)
    try:
        values = run(args.build)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
