#!/usr/bin/env python3
"""Signed trip points of the threshold and trim DACs"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, spice  # noqa: E402

CODES = (-31, 0, 31)
# the amplifier's output common level, as in sdac_dc.sp
COMMON_BELOW_VCC = 0.35


def trips(bench, vcc):
    """Trip point in volts at the sampler input for each DAC and code"""
    return {(dac, code): bench.trip_point(vcc - COMMON_BELOW_VCC, dac, code)
            for dac in ("threshold", "trim") for code in CODES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/work/sign-CORNER)")
    args = parser.parse_args()

    # cells and corner
    folder = Path(args.dir or spice.ROOT / "build" / "work" / f"sign-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text("".join(f".include {path}\n" for path in sorted((spice.ROOT / "circuits").glob("*.sp"))
                             if path.name != "lane.sp"))
    corner = spice.corners()[args.corner]
    bench = lane.Bench(spice.header(args.corner), cells, folder / "runs")

    # one trip point per code
    values = trips(bench, corner["params"]["vcc"])
    for (dac, code), trip in values.items():
        print(f"trip_{dac}_{'m' if code < 0 else 'p'}{abs(code)}_mv = {1e3 * trip:.3f}", flush=True)
    rising = all(values[(dac, -31)] < values[(dac, 0)] < values[(dac, 31)] for dac in ("threshold", "trim"))
    print(f"trip_rises_with_code = {int(rising)}")
    return 0 if rising else 1


if __name__ == "__main__":
    sys.exit(main())
