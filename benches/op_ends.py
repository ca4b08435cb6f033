#!/usr/bin/env python3
"""Whole-lane operating points at both ends of every code"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, measure, spice  # noqa: E402

# every code at its lowest, and every code at its highest
ENDS = {
    "low": {"g0": 0, "b1": 0, "dly": 0, "trims": [-63] * 5, "threshold": -31},
    "high": {"g0": 63, "b1": 63, "dly": 15, "trims": [63] * 5, "threshold": 31},
}
# A lone npn13G2 failed direct Newton at a Vbe of 0.05 V and below and converged from 0.1 V up
LOW_VBE = 0.1


def base_emitter_volts(log):
    """Base-emitter voltage of every HBT from 'listing expand' and 'print all' after an op"""
    volts = {name.lower(): float(value) for name, value in lane.NODE_VALUE.findall(log)}
    volts["0"] = 0.0
    values = {}
    for kind, name, rest in lane.DEVICE_LINE.findall(log):
        if kind != "q":
            continue
        collector, base, emitter = rest.split()[:3]
        if base.lower() not in volts or emitter.lower() not in volts:
            raise measure.MeasureError(f"no operating-point voltage at HBT {name}")
        values[name] = volts[base.lower()] - volts[emitter.lower()]
    if not values:
        raise measure.MeasureError("operating point lists no HBT")
    return values


def run_ends(bench):
    """Both ends' operating points; prints and returns the figures and the ends that failed"""
    figures, failed = {}, []
    for end, settings in ENDS.items():
        name = f"op_{end}"
        try:
            rest = bench.lane_state(name, settings, lane.enable_source(None))[0]
        except spice.SpiceError as error:
            print(f"op_ends: no operating point at the {end} end: {error}", flush=True)
            figures[f"{end}_converged"] = 0
            failed.append(end)
            continue
        volts = base_emitter_volts(rest)
        low = sorted(name for name, value in volts.items() if value < LOW_VBE)
        for device in low:
            print(f"op_ends: {end} end, {device} at Vbe {1e3 * volts[device]:.0f} mV", flush=True)
        figures.update({f"{end}_converged": 1, f"{end}_op_attempts": bench.op_attempts[f"{name}_rest"],
                        f"{end}_hbts_below_100mv": len(low)})
    figures["op_ends_cpu_minutes"] = lane.child_cpu_seconds() / 60
    lane.report(figures)
    return figures, failed


def main():
    bench = lane.Bench(Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_DIR"], corner=os.environ.get("SIGNOFF_CORNER"))
    failed = run_ends(bench)[1]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
