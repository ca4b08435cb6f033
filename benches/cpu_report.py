#!/usr/bin/env python3
"""CPU-minutes of each bench run and of the whole check"""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^bench_cpu_minutes = (\S+)\s*$", re.M)
BENCH_LOGS = "build/signoff/*/spec/*/*/command.log"


def bench_minutes(root):
    """bench_cpu_minutes printed by each command bench run, by (bench, corner); None where it printed none"""
    minutes = {}
    for path in sorted(Path(root).glob(BENCH_LOGS)):
        bench, corner = path.parent.parent.name, path.parent.name
        found = FIGURE.findall(path.read_text(errors="replace"))
        if not found:
            minutes[(bench, corner)] = None
            continue
        try:
            value = float(found[-1])
        except ValueError:
            raise ValueError(f"{path}: bench_cpu_minutes is not a number: {found[-1]}")
        if not value >= 0:
            raise ValueError(f"{path}: bench_cpu_minutes is {value}")
        minutes[(bench, corner)] = value
    return minutes


def report(minutes, total_seconds):
    """Lines of the report, and whether every bench printed its figure"""
    lines = []
    for (bench, corner), value in minutes.items():
        lines.append(f"{bench:<12} {corner:<8} " + (f"{value:8.1f}" if value is not None else "  no bench_cpu_minutes printed"))
    known = sum(value for value in minutes.values() if value is not None)
    lines.append(f"{'benches':<21} {known:8.1f}")
    total = total_seconds / 60
    lines.append(f"{'make check':<21} {total:8.1f}  measured; tests, builds, deck benches, faults and signoff "
                 f"itself make up the other {max(total - known, 0.0):.1f}")
    complete = bool(minutes) and all(value is not None for value in minutes.values())
    return lines, complete


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("total_seconds", type=float, help="child CPU seconds of the whole check")
    parser.add_argument("--root", default=".")
    args = parser.parse_args()
    minutes = bench_minutes(args.root)
    lines, complete = report(minutes, args.total_seconds)
    print("\n".join(lines))
    if not minutes:
        print("no command bench printed its CPU time", file=sys.stderr)
    elif not complete:
        print("a command bench printed no CPU time", file=sys.stderr)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
