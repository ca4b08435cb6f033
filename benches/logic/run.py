#!/usr/bin/env python3
"""Logic bench: the Verilator bench on the model tables and the Icarus reset test"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"
TABLES = ROOT / "tests" / "cases" / "model_tables"
BENCH_FIGURES = ("failures", "checks", "cal_fail_flagged")


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """name = integer lines of a run; each name must appear exactly once"""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, not once")
        found[name] = int(values[0])
    return found


def build():
    print("building the logic and its harness", flush=True)
    result = subprocess.run(["make", "--no-print-directory", "logic-build"], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise BenchError(f"logic build failed:\n{result.stdout}{result.stderr}")


def verilator_bench(tables, trace):
    print(f"Verilator bench on {tables}", flush=True)
    result = subprocess.run([str(BUILD / "bench"), "--tables", str(tables), "--trace", str(trace)], cwd=ROOT,
                            capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if not line.startswith(BENCH_FIGURES)]
    print("\n".join(lines), flush=True)
    if result.returncode != 0:
        raise BenchError(f"logic bench exited with {result.returncode}: {result.stderr}")
    return figures(result.stdout, BENCH_FIGURES)


def reset_test(rtl, folder):
    """Icarus run that counts output bits unknown or floating at any sample after reset"""
    print(f"Icarus reset test on {rtl}", flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_tb.vvp"
    sources = [str(ROOT / "benches" / "logic" / "reset_tb.sv")] + sorted(str(path) for path in Path(rtl).glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if not line.startswith("unknown_outputs")]
    print("\n".join(lines), flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}: {result.stderr}")
    return figures(result.stdout, ["unknown_outputs"])


def cpu_minutes():
    """CPU time of the bench and of every finished child, in minutes"""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of model tables")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", BUILD))
    try:
        build()
        values = verilator_bench(args.tables, BUILD / "trace_tt.csv")
        values.update(reset_test(ROOT / "rtl", folder / "reset"))
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}", flush=True)
    print(f"bench_cpu_minutes = {cpu_minutes():.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
