#!/usr/bin/env python3
"""Whole-lane operating points at both ends of every code"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, measure, spice  # noqa: E402

# every code at its lowest, and every code at its highest
ENDS = {
    "low": {"g0": 0, "b1": 0, "dly": 0, "trims": [-63] * 5, "threshold": -31},
    "high": {"g0": 63, "b1": 63, "dly": 15, "trims": [63] * 5, "threshold": 31},
}
# A lone npn13G2 failed direct Newton at a Vbe of 0.05 V and below and converged from 0.1 V up
LOW_VBE = 0.1

# start currents: nominal sdac steps at the sampler, the bias core's start-up sink, and about
# half of the main-tap DAC's 5 uA step
TRIM_STEP = 1.25e-6
THRESHOLD_STEP = 7.3e-6
CORE_START = 5e-6
MAIN_TAP_STEP = 2.4e-6
ERROR_SAMPLER = 4
SWEEP_STEP = 0.05
FINAL_POINT = "final_point.txt"


def start_currents(settings):
    """Sources scaled by v(vstart): a copy of each sampler's DAC current and two start-up sinks

    Under gmin stepping each latch took a side before its DAC's current was established, and the
    stepping folded when that current grew against it. The bias core passed through its
    sub-threshold state on the way. At ss_cold with every code at its top the stepping still
    failed until a sink took about half of the main-tap DAC's current from ib0. The op solves
    with v(vstart) at 1, and a dc sweep takes it to 0.
    """
    lines = ["vstart vstart 0 1"]
    for sampler, trim in enumerate(settings["trims"]):
        current = trim * TRIM_STEP
        if sampler == ERROR_SAMPLER:
            current += settings["threshold"] * THRESHOLD_STEP
        if current:
            side = "p" if current > 0 else "n"
            lines.append(f"gstart{sampler} xlane.i{sampler}{side} 0 vstart 0 {abs(current):.6g}")
    lines.append(f"gstartcore xlane.xbias.pa 0 vstart 0 {CORE_START:.6g}")
    if settings["g0"]:
        lines.append(f"gstartmain xlane.ib0 0 vstart 0 {settings['g0'] * MAIN_TAP_STEP:.6g}")
    return "\n".join(lines) + "\n"


def sweep_control():
    """Sweep the start currents to zero and write every node at each point"""
    return (f"dc vstart 1 0 {-SWEEP_STEP:g}\nrusage all\nlisting expand\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {FINAL_POINT} all\n")


def final_point(path, points):
    """Node voltages at the sweep's last point, where the start currents are zero"""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"no sweep data: {error}") from error
    if len(lines) < 2 or lines[0][0] != "v-sweep":
        raise measure.MeasureError(f"{path}: no sweep header")
    names, rows = lines[0], lines[1:]
    if len(rows) != points or any(len(row) != len(names) for row in rows):
        raise measure.MeasureError(f"{path}: {len(rows)} sweep points against {points}")
    try:
        last = [float(value) for value in rows[-1]]
    except ValueError as error:
        raise measure.MeasureError(f"{path}: unreadable last point") from error
    if not np.all(np.isfinite(last)):
        raise measure.MeasureError(f"{path}: the last point is not finite")
    if abs(last[0]) > 1e-9:
        raise measure.MeasureError(f"{path}: the sweep stopped at {last[0]:g}, not at zero")
    return {name.lower(): value for name, value in zip(names[1:], last[1:])}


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


def started_state(bench, name, settings):
    """The lane's op at settings from the start currents, then the deserialiser on its held inputs

    Returns the sweep's log with the last point's node voltages appended as 'name = value' lines.
    """
    circuit = bench.lane_circuit(settings, np.zeros(4, dtype=int), lane.LANE_START,
                                 lane.enable_source(None), bench.quiet_clocks())
    rest = bench.run_from_op(f"{name}_rest", circuit + bench.bias_state() + start_currents(settings),
                             sweep_control(), netlist=bench.without_deser(),
                             attempts=lane.lane_op_attempts(bench.corner))
    values = final_point(bench.folder / f"{name}_rest" / FINAL_POINT, round(1 / SWEEP_STEP) + 1)
    held = "".join(f"v{port} {port} 0 {values[lane.DESER_NETS[port]]:.10g}\n" for port in lane.DESER_INPUTS)
    bench.run(f"{name}_deser", "vvdd rail_vdd 0 {vdd}\n" + held + lane.deser_instance(bench.deser_ports())
              + lane.OP_CONTROL)
    return rest + "".join(f"\n{node} = {value:.10g}" for node, value in values.items()) + "\n"


def run_ends(bench):
    """Both ends' operating points; prints and returns the figures and the ends that failed"""
    figures, failed = {}, []
    for end, settings in ENDS.items():
        name = f"op_{end}"
        try:
            rest = started_state(bench, name, settings)
        except (spice.SpiceError, measure.MeasureError) as error:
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
