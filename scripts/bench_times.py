#!/usr/bin/env python3
# ============================================================================
# bench_times.py  CPU time of each bench from a sign-off run's folders
# ============================================================================
"""Print each bench's run count, summed time and longest run from a run folder.

    python3 scripts/bench_times.py build/signoff/slavant

A run's time is from its command file (written at the start) to its last log. A folder with
no bench runs, or a run with no log, is an error.
"""
import os
import sys


class TimesError(Exception):
    pass


def run_seconds(folder):
    start_files = [name for name in os.listdir(folder) if name.endswith(".log.cmd")]
    logs = [name for name in os.listdir(folder) if name.endswith(".log")]
    if not start_files or not logs:
        raise TimesError(f"{folder}: no command file or no log")
    start = min(os.path.getmtime(os.path.join(folder, name)) for name in start_files)
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in logs)
    return max(0.0, end - start)


def bench_times(root):
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise TimesError(f"{spec} is missing")
    table = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, name) for name in sorted(os.listdir(path)) if os.path.isdir(os.path.join(path, name))]
        if not runs:
            continue
        seconds = [run_seconds(run) for run in runs]
        table[bench] = (len(seconds), sum(seconds), max(seconds))
    if not table:
        raise TimesError(f"{spec} holds no bench runs")
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        table = bench_times(argv[1])
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<18} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for bench, (count, total, longest) in table.items():
        print(f"{bench:<18} {count:>5} {total:>9.0f} {longest:>10.0f}")
    print(f"{'all':<18} {sum(row[0] for row in table.values()):>5} {sum(row[1] for row in table.values()):>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
