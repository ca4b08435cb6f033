#!/usr/bin/env python3
"""copper-tap lane bench"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spice  # noqa: E402

ROOT = spice.ROOT
UI = 100e-12
WORD = 40
ERROR_WORD = 10

# bench transmitter
TX_SWING = 0.4            # open-circuit volts per side, 1.6 Vppd differential
TX_EDGE = 25e-12 / 0.6    # 0 to 100 % ramp of a 25 ps 20-80 % edge
PAD_CAP = 200e-15
COUPLING = 100e-9

# bench clocks: CML levels below VCC, 50 ohm per side
CLOCK_PERIOD = 4 * UI
CLOCK_EDGE = 20e-12       # 20 to 80 %
SAMPLER_CLOCK = {"cm_below_vcc": 1.0, "swing": 0.2}     # sampler latch clock, single-ended peak to peak
CONVERTER_CLOCK = {"cm_below_vcc": 0.14, "swing": 0.27}  # the level of a sampler output

# run plan, in bits of 100 ps
PREAMBLE_BITS = 40            # sent first and never compared: channel delay and the clocks' start
COMPARED_BITS = 160       # every bit sent after the preamble up to here is compared
CLOCK_START_BITS = 36     # data reaches the samplers after about 30 UI
WAKE_ACTIVE_BITS = 300    # active stretch of the wake run, whose words are read before idle
IDLE_BITS = 40
WAKE_BITS = 20

CODE_BITS = {"g0": 6, "b1": 6, "dly": 4}
# output mirror units of each trim sdac, against 16 in its diode (circuits/lane.sp)
TRIM_UNITS = 24

# Transients run with gear and at most 4 ps a step. Steps of 10 ps let the predictor carry a
# junction far enough at a clock edge that the HBT model's self-heating received NaN, and the
# step then collapsed. A run with the trapezoidal rule was stopped after three times gear's time.
TRANSIENT_OPTIONS = "option method=gear\n"
TRANSIENT_STEP = "1p"
TRANSIENT_MAX_STEP = "4p"
# The lane's own runs take up to 5 ps a step. Against 4 ps at tt the FIR output moved by at most
# 1.0 mV (0.36 mV rms) and the converters' edges by at most 3.4 ps, with 18 % fewer time points.
LANE_MAX_STEP = "5p"
# At ff with the logic's codes the lane's transient stopped on a too small step in sampler 0's
# mirror diode 11.1 ns in, and the same deck with 4 ps steps ran on. A lane run that stops so is
# run again once as lane_fine with TRANSIENT_MAX_STEP, and at ff the lane run starts there.
FINE_LANE = "lane_fine"
FINE_FIRST = ("ff",)
# The deserialiser alone is CMOS and takes up to 10 ps a step. Against 4 ps at tt its words and
# wclk's edges were the same within 3 ps and its supply current within 0.2 %, in 54 % of the time.
DESER_MAX_STEP = "10p"
LANE_START = 0.2e-9
LANE_TAIL = 1e-9          # after the last compared bit reaches the samplers, until it is registered
DESER_TAIL = 7e-9         # after the lane run, until the last compared bit is in a word
WORD_SETTLE = 6e-9        # deserialiser pipeline fill before words are read
IDLE_SETTLE = 2e-9        # end of the idle stretch that is averaged
IDLE_RUN = 3e-9           # the idle run, from the idle operating point
IDLE_AVERAGE = 1.6e-9     # four clock periods at its end
DESER_IDLE_RUN = 9e-9     # the deserialiser's idle run, two word periods after the clock starts
PIPELINE_BITS = 60

# timing of the blocks, from their own benches
SAMPLER_APERTURE = -15e-12   # clock crossing to sampling instant, sampler_tb at tt
SAMPLER_CLOCK_TO_Q = 28e-12
DESER_CLOCK_AFTER_D0 = 200e-12   # deser_tb clock_phase
MAIN_TAP_CODE = 32

# front registers: data pin, clock pin and capturing edge inside the deserialiser, and the
# sampler phase each one takes
# Every pass gate closes on the later of its two gate signals, which is ck in every stream, so
# ck is the clock pin. The d2 latch sits behind an inverter and is read at its own input.
REGISTER_PINS = {"d0": ("d0", "xdes.ck", "rise"), "d1": ("d1", "xdes.ck", "rise"),
                 "d2": ("xdes.xs2.xfront.db", "xdes.ck", "fall"), "d3": ("d3", "xdes.ck", "fall"),
                 "e0": ("e0", "xdes.ck", "rise")}
REGISTER_PHASE = {"d0": 0, "d1": 1, "d2": 2, "d3": 3, "e0": 0}
REPLAY_GUARD = 10e-12

# The whole lane's op at tt failed three settings with the threshold at code 14, so every lane run
# solves its op with the trims and threshold at code 0 and steps their bits to the lane's codes
# over this span, long before the clocks start.
CODE_STEP = (0.1e-9, 0.15e-9)


# decks
def tx_pwl(bits, start, swing=TX_SWING, edge=TX_EDGE, idle_level=None):
    """PWL points of the p side: each bit starts at start + k*UI with a linear edge

    Before start the line rests at idle_level (default: the first bit's level), which is what the
    coupling capacitors charge to at the operating point.
    """
    levels = np.where(np.asarray(bits) == 1, swing, -swing)
    rest = levels[0] if idle_level is None else idle_level
    points = [(0.0, rest), (start - edge, rest), (start, levels[0])] if rest != levels[0] else [(0.0, rest)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_start = start + index * UI
            points.append((edge_start, levels[index - 1]))
            points.append((edge_start + edge, levels[index]))
    points.append((start + len(levels) * UI + UI, levels[-1]))
    return points


def pwl_text(points, scale=1.0):
    return " ".join(f"{time:.6e} {scale * value:.6f}" for time, value in points)


def bench_front(bits, start, idle_level=None):
    """Transmitter, channel and host AC coupling up to the pads"""
    points = tx_pwl(bits, start, idle_level=idle_level)
    return f"""
* transmitter, 50 ohm per side with pad capacitance
vtxp txsp 0 pwl({pwl_text(points)})
vtxn txsn 0 pwl({pwl_text(points, -1.0)})
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 {PAD_CAP:.3e}
ctxn txn 0 {PAD_CAP:.3e}

* host channel and coupling capacitors
xchan txp txn chp chn 0 channel
ccp chp padp {COUPLING:.3e}
ccn chn padn {COUPLING:.3e}
"""


def clock_sharpness(edge, period):
    """k of tanh(k sin(wt)) / tanh(k) whose swing goes from 20 to 80 % in the given time"""
    angle = np.pi * edge / period
    sharpness = 0.6931 / angle
    for _ in range(50):
        sharpness = np.arctanh(0.6 * np.tanh(sharpness)) / np.sin(angle)
    return float(sharpness)


def first_rise(delay, start, period=CLOCK_PERIOD):
    """A bench clock's first rising crossing: delay modulo the period, half a period after start"""
    first = delay % period
    while first - period / 2 < start:
        first += period
    return first


def clock_source(name, positive, negative, delay, levels, period=CLOCK_PERIOD, start=0.0):
    """Differential CML clock behind 50 ohm: a sine squared off by tanh to CLOCK_EDGE (20 to 80 %)

    The p side rises through its middle at delay (modulo the period), no earlier than half a
    period after start. Before that the clock rests balanced, both sides at its common level, and
    it starts where p falls through its middle. The waveform has no corners, so it sets no
    breakpoints, which halved the lane's time points against pulse sources with the same edges.

    Each side is a DC source at the common level in series with a behavioural source that stays at
    0 V until the clock starts. With the whole level in the behavioural source, the lane's
    transient operating point failed where the same circuit with DC clocks converged. The
    balanced rest keeps every clock pair of the samplers on at the operating point (see
    static_clock).
    """
    common = clock_common(levels)
    first = first_rise(delay, start, period)
    rest = first - period / 2
    sharpness = clock_sharpness(CLOCK_EDGE, period)
    swing = levels["swing"]
    wave = (f"{swing / 2}*tanh({sharpness:.6f}*sin(2*pi*(time-{first:.6e})/{period:.6e}))"
            f"/tanh({sharpness:.6f})")
    return (f"v{name}p {name}sp {name}mp {common}\n"
            f"b{name}p {name}mp 0 v = time < {rest:.6e} ? 0 : {wave}\n"
            f"v{name}n {name}sn {name}mn {common}\n"
            f"b{name}n {name}mn 0 v = time < {rest:.6e} ? 0 : -{wave}\n"
            f"r{name}p {name}sp {positive} 50\n"
            f"r{name}n {name}sn {negative} 50\n")


def clock_common(levels):
    """Common level of a CML clock, as an expression of vcc"""
    return f"{{vcc-{levels['cm_below_vcc']}}}"


def static_clock(name, positive, negative, levels):
    """A clock held balanced, both sides at its common level, for runs that need no sampling

    Held with p low, every sampler's slave latch held a balanced input with its input pair and
    the master's latch pair at zero current; the whole lane's op then failed with every gmin
    setting at ss, where it converged with the clocks balanced (doc/design_notes.rst, Held
    latches in the operating point).
    """
    common = clock_common(levels)
    return (f"v{name}p {name}sp 0 {common}\nv{name}n {name}sn 0 {common}\n"
            f"r{name}p {name}sp {positive} 50\nr{name}n {name}sn {negative} 50\n")


def code_bits(name, code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {name}={code} outside {width} bits")
    return {f"{name}_{bit}": (code >> bit) & 1 for bit in range(width)}


def signed_bits(name, code, width=6):
    """Sign and magnitude bits of a trim or threshold code

    A positive code raises its sampler's trip point. The sdac steers its current out of the
    preamp's itp side while its sign bit is set, and that raises the trip, so the sign bit is set
    for positive codes.
    """
    if not -(2 ** width) < code < 2 ** width:
        raise ValueError(f"signed code {name}={code} outside {width} bits")
    bits = {f"{name}_s": int(code > 0)}
    bits.update(code_bits(name, abs(code), width))
    return bits


def lane_ports():
    text = (ROOT / "circuits" / "lane.sp").read_text()
    body = re.search(r"^\.subckt lane(.*?)(?=^[^+])", text, re.S | re.M)[1]
    return body.replace("+", " ").split()


def lane_instance(codes, en, cal="0", start_codes=None):
    """The lane's instance line with a source for each code bit; codes maps port name to 0 or 1

    A bit that start_codes holds at another value starts there, at the operating point, and steps
    to its value in codes at CODE_STEP.
    """
    ports, sources = [], []
    for port in lane_ports():
        if port in codes:
            node = f"code_{port}"
            level = "{vdd}" if codes[port] else "0"
            if start_codes is not None and start_codes[port] != codes[port]:
                first = "{vdd}" if start_codes[port] else "0"
                sources.append(f"vcode_{port} {node} 0 pwl(0 {first} {CODE_STEP[0]:.6e} {first} "
                               f"{CODE_STEP[1]:.6e} {level})")
            else:
                sources.append(f"vcode_{port} {node} 0 {level}")
        elif port == "en":
            node = en
        elif port == "cal":
            node = cal
        elif port in ("vcc", "vdd"):
            node = f"rail_{port}"
        elif port == "vss":
            node = "0"
        else:
            node = port
        ports.append(node)
    lines, line = [], "xlane"
    for node in ports + ["lane"]:
        if len(line) + len(node) > 100:
            lines.append(line)
            line = "+"
        line += " " + node
    lines.append(line)
    return "\n".join(lines) + "\n" + "\n".join(sources) + "\n"


def op_settings(settings):
    """The lane's codes at its operating point: trims and threshold at code 0"""
    return {**settings, "trims": [0] * len(settings["trims"]), "threshold": 0}


def all_codes(settings):
    codes = {}
    codes.update(code_bits("g0", settings["g0"], 6))
    codes.update(code_bits("b1", settings["b1"], 6))
    codes.update(code_bits("dly", settings["dly"], 4))
    for sampler, trim in enumerate(settings["trims"]):
        codes.update(signed_bits(f"t{sampler}", trim))
    threshold = signed_bits("th", settings["threshold"], 5)
    codes.update(threshold)
    return codes


def enable_source(idle):
    """en from a register stand-in behind 100 ohm: high, "low", or high but for a (from, to) stretch"""
    if idle is None:
        return "ven enable 0 {vdd}\nren enable en 100\n"
    if idle == "low":
        return "ven enable 0 0\nren enable en 100\n"
    start, stop = idle
    return (f"ven enable 0 pwl(0 {{vdd}} {start:.6e} {{vdd}} {start + 50e-12:.6e} 0 "
            f"{stop:.6e} 0 {stop + 50e-12:.6e} {{vdd}})\nren enable en 100\n")


def supplies():
    """Bench supplies; their nodes avoid the names of the parameters vcc and vdd, which ngspice
    would substitute on the lane's instance line"""
    return "vvcc rail_vcc 0 {vcc}\nvvdd rail_vdd 0 {vdd}\n"


# header handling
def trim_header(header):
    """The corner's process at the factory trim point: 27 C and nominal supplies"""
    header = re.sub(r"(?m)^\.temp .*$", ".temp 27", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", ".param vdd=1.2", header)
    return re.sub(r"(?m)^\.param vcc=.*$", ".param vcc=2.5", header)


PLAIN_NODE = re.compile(r"^([a-z_][\w.]*) = ([-+0-9.eE]+)\s*$", re.M)


def inline_includes(path):
    """A netlist's text with its .include lines replaced by the files they name, recursively"""
    path = Path(path)

    def expand(match):
        name = match[1].strip("\"'")
        return inline_includes((path.parent / name) if not Path(name).is_absolute() else name)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", expand, path.read_text())


# stand-ins for the blocks that a run leaves out
def stand_in_body(name, ports, loads=None):
    """Body of a block's stand-in: what its neighbours need at DC and nothing else

    Inputs that take no DC current rest on 1 Gohm to vss. A bias input that a current source
    feeds rests on 5 kohm, because an unloaded current output is a hard operating point of its
    own, and outputs rest on 1 kohm. loads gives a capacitance in farads for named inputs.
    """
    loads = loads or {}
    if name == "sampler":
        # The amplifier sees the real input stage; the latch behind it is left out.
        inp, inn, clkp, clkn, qp, qn, itp, itn, ib, supply, ground = ports
        return (f"xin {inp} {inn} {itp} {itn} {ib} {supply} {ground} sampler_input\n"
                f"rqp {qp} {supply} 1k\nrqn {qn} {supply} 1k\n"
                f"rclkp {clkp} {ground} 1g\nrclkn {clkn} {ground} 1g\n")
    if name == "sdac":
        return "".join(f"r{port} {port} vss 1g\n" for port in ports if port not in ("vcc", "vdd", "vss"))
    if name == "cml2cmos":
        return "rinp inp vss 1g\nrinn inn vss 1g\nrib ib vss 5k\nrout out vss 1k\n"
    if name == "deser":
        outputs = [port for port in ports if port.startswith("q") or port == "wclk"]
        inputs = [port for port in ports if port not in outputs and port not in ("vdd", "vss")]
        return ("".join(f"r{port} {port} vss 1k\n" for port in outputs)
                + "".join(f"r{port} {port} vss 1g\n" for port in inputs)
                + "".join(f"c{port} {port} vss {loads[port]:.4g}\n" for port in inputs if port in loads))
    raise ValueError(f"no stand-in for {name}")


SUBCKT = r"(?ims)^\.subckt\s+{name}\s(.*?)^\.ends\b[^\n]*$"


def header_words(body):
    """Words of the text after '.subckt NAME', continuation lines joined"""
    header = body.split("\n")
    text, index = header[0], 1
    while index < len(header) and header[index].startswith("+"):
        text += " " + header[index][1:]
        index += 1
    return text.split()


def header_ports(body):
    """Port names from the text after '.subckt NAME'"""
    return [word for word in header_words(body) if "=" not in word and word.lower() != "params:"]


def header_params(body):
    """The 'params:' clause of a subcircuit header, or an empty string"""
    values = [word for word in header_words(body) if "=" in word]
    return f" params: {' '.join(values)}" if values else ""


def with_stand_ins(text, names, loads=None):
    """A netlist's text with the named blocks replaced by their stand-ins, ports unchanged"""
    for name in names:
        pattern = re.compile(SUBCKT.format(name=re.escape(name)))
        match = pattern.search(text)
        if match is None or len(pattern.findall(text)) != 1:
            raise measure.MeasureError(f"netlist has no single {name} subcircuit to stand in for")
        ports = header_ports(match[1])
        body = stand_in_body(name, ports, loads)
        header = f".subckt {name} {' '.join(ports)}{header_params(match[1])}"
        text = text[:match.start()] + f"{header}\n{body}.ends {name}" + text[match.end():]
    return text


FRONT_END = ["sampler", "sdac", "cml2cmos", "deser"]


def node_values(log):
    """Plain node voltages that an op printed, by lower-case name"""
    return {name: float(value) for name, value in PLAIN_NODE.findall(log.lower()) if "#" not in name}


def instance_nets(text, instance, parent):
    """Nets of one instance line inside a subcircuit, continuation lines joined"""
    body = re.search(SUBCKT.format(name=re.escape(parent)), text)
    if body is None:
        raise measure.MeasureError(f"no subcircuit {parent}")
    lines = []
    for line in body[1].split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == instance:
            return [word for word in words[1:-1] if "=" not in word]
    raise measure.MeasureError(f"no instance {instance} in {parent}")


# the deserialiser's inputs and the lane nets that drive them, and how closely they are replayed
PLAYBACK_TOLERANCE = 2e-3
DESER_INPUTS = ("d0", "d1", "d2", "d3", "e0", "clk", "en")
DESER_NETS = {"d0": "xlane.d0", "d1": "xlane.d1", "d2": "xlane.d2", "d3": "xlane.d3", "e0": "xlane.e0",
              "clk": "xlane.clkd", "en": "en"}


def lane_ports_of(name, text):
    """Ports of a subcircuit in a netlist's text, continuation lines joined"""
    match = re.search(SUBCKT.format(name=re.escape(name)), text)
    if match is None:
        raise measure.MeasureError(f"netlist has no {name} subcircuit")
    return header_ports(match[1])


def deser_instance(ports):
    """The deserialiser alone on the bench's VDD rail, its other ports on nets of their own names"""
    nets = ["rail_vdd" if port == "vdd" else "0" if port == "vss" else port for port in ports]
    return f"xdes {' '.join(nets)} deser\n"


def simplify(time, value, tolerance=PLAYBACK_TOLERANCE):
    """Indices of the points that keep a waveform within tolerance of its piecewise-linear path

    Each kept point starts a segment that grows while every skipped point stays within tolerance
    of the line to the segment's end.
    """
    kept = [0]
    start = 0
    for end in range(2, len(time)):
        span = time[end] - time[start]
        inner = slice(start + 1, end)
        line = value[start] + (value[end] - value[start]) * (time[inner] - time[start]) / span
        if np.max(np.abs(value[inner] - line)) > tolerance:
            start = end - 1
            kept.append(start)
    kept.append(len(time) - 1)
    return np.array(kept)


def pwl_source(name, node, time, value):
    """A behavioural voltage source that repeats a recorded waveform, within PLAYBACK_TOLERANCE

    A PWL voltage source makes every corner a breakpoint of the transient. The pwl() function of a
    behavioural source makes none, and the deserialiser's run on the recorded waveforms at tt then
    took 3010 time points and 100 s for its first 12 ns, against 7008 and 222 s, with outputs
    within 21 mV and edges within 3 ps. The flat stretches are still merged.
    """
    kept = simplify(np.asarray(time), np.asarray(value))
    pairs = [f"{time[index]:.6e}, {value[index]:.6f}" for index in kept]
    lines, line = [], f"{name} {node} 0 v = pwl(time,"
    for index, pair in enumerate(pairs):
        if len(line) > 200:
            lines.append(line)
            line = "+"
        line += " " + pair + ("," if index < len(pairs) - 1 else "")
    lines.append(line + ")")
    return "\n".join(lines) + "\n"


def repeat_period(time, value, period, stop):
    """A recorded clock carried on to stop by repeating its last period"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    end = time[-1]
    if stop <= end:
        return time, value
    if end - time[0] < period:
        raise measure.MeasureError("recording is shorter than one clock period")
    last = time > end - period
    copies = int(np.ceil((stop - end) / period))
    later = np.concatenate([time[last] + copy * period for copy in range(1, copies + 1)])
    return np.concatenate([time, later]), np.concatenate([value, np.tile(value[last], copies)])


def from_instant(time, value, start):
    """A waveform's points from start on, with its value at start first"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"waveform does not hold {start:.3e} s")
    later = time > start
    return np.concatenate([[start], time[later]]), np.concatenate([[np.interp(start, time, value)], value[later]])


def read_table(path):
    """Columns of a wrdata file with vector names, by lower-case name, and its time as 'time'"""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no waveform file {path}")
    names = [name.lower() for name in path.read_text().split("\n", 1)[0].split()]
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or len(table) < 2:
        raise measure.MeasureError(f"waveform file {path} does not match its header")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    columns["time"] = table[:, 0]
    return columns


def merge_parts(first, second, outputs):
    """One table on the first part's time points: its columns, the deserialiser's outputs, and the
    deserialiser's supply current added to the lane's VDD and put in its own branch

    Before a deserialiser run that starts late, its first values hold.
    """
    time = first["time"]
    if second["time"][-1] < time[-1]:
        raise measure.MeasureError("deserialiser run ends before the lane run")
    deser_current = np.interp(time, second["time"], second["i(vvdd)"])
    columns = {name: value for name, value in first.items() if name != "time"}
    columns["i(vvdd)"] = first["i(vvdd)"] + deser_current
    columns["i(v.xlane.vidd_des)"] = deser_current
    for port in outputs:
        columns[f"v({port})"] = np.interp(time, second["time"], second[f"v({port})"])
    names = ["time"] + list(columns)
    return np.column_stack([time] + list(columns.values())), names


OP_CONTROL = ".control\nop\nrusage all\nlisting expand\nprint all\n.endc\n"

# The whole lane's operating point skips direct Newton. Direct Newton fails on npn13G2 devices
# left at zero current (the kit's quasi-saturation terms) and leaves NaN that a later step would
# inherit. The clocks rest balanced (static_clock), so no sampler latch holds a balanced input at
# the op. Source stepping then converged at ff and failed at ss within a minute, where gmin
# stepping converged at ss and failed at ff, so the lane's decks try a fixed list of source and
# gmin stepping settings and take the first that converges. Every gmin in it is 1 nS or less,
# which is 1 nA a volt, far below every branch current of the lane.
SOURCE_STEPPING = "optran 0 0 1 0 1n 0\n"
GMIN_STEPPING = "optran 0 1 0 0 1n 0\n"
LANE_OP_ATTEMPTS = (("gmin=1e-9", SOURCE_STEPPING), ("gmin=1e-9", GMIN_STEPPING),
                    ("gmin=1e-10", GMIN_STEPPING), ("gmin=1e-9 gminfactor=3", GMIN_STEPPING),
                    ("gmin=1e-11", GMIN_STEPPING), ("gmin=1e-10 gminfactor=3", GMIN_STEPPING),
                    ("gmin=1e-12", GMIN_STEPPING))
# The idle op leaves every gated tail at zero current, and some corners' idle ops converged only
# with gmin stepping that stops at 10 nS; 10 nA a volt is still far below the idle run's supply
# currents of about 2 mA.
IDLE_OP_ATTEMPTS = (("gmin=1e-8", GMIN_STEPPING),) + LANE_OP_ATTEMPTS
# Each corner's op starts with the setting that converged fastest there at the lane's codes, so
# that no run pays first for a setting that fails or wanders (doc/design_notes.rst, Operating
# point settings by corner); the rest of the list follows in its order.
DEFAULT_LEAD = ("gmin=1e-9 gminfactor=3", GMIN_STEPPING)
LANE_OP_LEAD = {"ff": ("gmin=1e-9", SOURCE_STEPPING)}
IDLE_OP_LEAD = {"ff": ("gmin=1e-9", SOURCE_STEPPING), "ss_cold": ("gmin=1e-10", GMIN_STEPPING)}


def ordered_attempts(corner, attempts, leads):
    """A list of op settings with the corner's lead setting first"""
    lead = leads.get(corner, DEFAULT_LEAD)
    if lead not in attempts:
        raise ValueError(f"lead setting {lead} is not in the list")
    return (lead,) + tuple(setting for setting in attempts if setting != lead)


def lane_op_attempts(corner):
    return ordered_attempts(corner, LANE_OP_ATTEMPTS, LANE_OP_LEAD)


def idle_op_attempts(corner):
    return ordered_attempts(corner, IDLE_OP_ATTEMPTS, IDLE_OP_LEAD)


OP_FAILED = ("operating point could not be simulated", "Transient op failed")
LANE_OP_CONTROL = "op\nrusage all\nlisting expand\nprint all\n"

BIAS_OUTPUTS = ("ibuf", "ib1", "idly", "iamp", "is0", "is1", "is2", "is3", "is4", "ic0", "ic1", "ic2", "ic3",
                "ic4", "ick")
BIAS_SINKS = ("irg", "it0", "it1", "it2", "it3", "it4", "ith")


def bias_alone(loaded=()):
    """The bias block on the bench supplies, en high, each output on a resistor but those named

    Current outputs rest on 5 kohm to vss and the DAC reference sinks on 50 kohm from vdd, near the
    voltages their real loads give.
    """
    ports = ["en", "vcm", *BIAS_OUTPUTS, *BIAS_SINKS]
    loads = "".join(f"r{node} {node} 0 5k\n" for node in BIAS_OUTPUTS if node not in loaded)
    loads += "".join(f"r{node} rail_vdd {node} 50k\n" for node in BIAS_SINKS if node not in loaded)
    return (supplies() + "ven en 0 {vdd}\n"
            + f"xbias {' '.join(ports)}\n+ rail_vcc rail_vdd 0 bias\n" + loads)


class Bench:
    """One corner's lane runs in one folder

    No transient starts with uic, so every device's internal and thermal nodes start at their
    operating point. Every op starts from .nodeset values of the bias block's inner nodes, from an
    op of the block alone. The whole lane's ops skip direct Newton and go to source or gmin
    stepping (LANE_OP_ATTEMPTS), whose first step starts from the .nodeset values.
    """

    def __init__(self, header, netlist, folder, channel=None, label="transistor lane", corner=None):
        self.label = label
        self.corner = corner
        self.cpu_seconds = {}
        self.analysis_seconds = {}
        self.header = header
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.channel = Path(channel or ROOT / "channel" / "channel.sp")
        self.op_attempts = {}
        self.lane_name = "lane"
        self.deser_port_names = None
        self.deser_stood_in = None
        self.bias_point = None
        self.register_pins = REGISTER_PINS

    def deck(self, title, body, header=None, netlist=None):
        # A 10 Gohm shunt on every node and more DC iterations help the lane's operating point
        # converge; the shunts draw under a nanoampere a node.
        return (f"{title}\n{header or self.header}\n.options rshunt=1e10 itl1=400 itl2=200\n"
                f".include {netlist or self.netlist}\n.include {self.channel}\n"
                f".include {ROOT / 'circuits' / 'lane.sp'}\n{body}\n.end\n")

    def run(self, name, body, header=None, netlist=None):
        print(f"lane: running {name}", flush=True)
        before = child_cpu_seconds()
        try:
            return spice.run(self.deck(f"* {name}", body, header, netlist), self.folder / name, name)
        finally:
            self.cpu_seconds[name] = self.cpu_seconds.get(name, 0.0) + child_cpu_seconds() - before

    def front_end(self):
        """The cells with samplers cut to their input stages and the blocks behind them stood in"""
        path = self.folder / "cells_front_end.sp"
        if not path.exists():
            self.folder.mkdir(parents=True, exist_ok=True)
            path.write_text(with_stand_ins(inline_includes(self.netlist), FRONT_END))
        return path

    # front end at rest, for the model's pulse and noise runs
    def pulse_circuit(self, bits, start, settings):
        return (supplies() + bench_front(bits, start, idle_level=0.0) + enable_source(None)
                + lane_instance(all_codes(settings), "en") + "\n" + self.quiet_clocks())

    def quiet_clocks(self):
        """Clocks held balanced, which leaves every latch's pairs half on"""
        return "".join(static_clock(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", SAMPLER_CLOCK)
                       for phase in range(4)) + static_clock("ckd", "ckdp", "ckdn", CONVERTER_CLOCK)

    # operating points, active and idle
    def lane_circuit(self, settings, sent, start, enable, clocks, stepped=False):
        """The whole lane's deck; with stepped set the trims and threshold step in after the op"""
        start_codes = all_codes(op_settings(settings)) if stepped else None
        return (supplies() + bench_front(sent, start, idle_level=0.0) + enable
                + lane_instance(all_codes(settings), "en", start_codes=start_codes) + "\n" + clocks)

    def run_from_op(self, name, circuit, control, netlist=None, attempts=LANE_OP_ATTEMPTS):
        """A whole-lane deck whose op tries the settings of attempts in order

        Only a failed operating point moves on to the next setting; any other error stops.
        Returns the log and records the number of settings tried in op_attempts.
        """
        for index, (options, start) in enumerate(attempts):
            body = circuit + f".options {options}\n.control\n" + start + control + ".endc\n"
            try:
                log = self.run(name if index == 0 else f"{name}_{index + 1}", body, netlist=netlist)
            except spice.SpiceError as error:
                if not any(text in str(error) for text in OP_FAILED):
                    raise
                method = "source stepping" if start == SOURCE_STEPPING else "gmin stepping"
                print(f"lane: {name} operating point failed with {method} and {options}", flush=True)
                continue
            self.op_attempts[name] = index + 1
            self.analysis_seconds[name] = analysis_seconds(log)
            if index:
                (self.folder / name).mkdir(parents=True, exist_ok=True)
                for path in (self.folder / f"{name}_{index + 1}").iterdir():
                    path.replace(self.folder / name / path.name)
            return log
        raise spice.SpiceError(f"{name}: no operating point with any of {len(attempts)} settings")

    def lane_state(self, name, settings, enable):
        """Operating point of the whole lane with its clocks held and the line at rest

        It is solved in the two parts of the lane run: the lane with the deserialiser stood in,
        then the deserialiser alone with its inputs held at the values found. Returns both logs.
        """
        circuit = self.lane_circuit(settings, np.zeros(4, dtype=int), LANE_START, enable, self.quiet_clocks())
        rest = self.run_from_op(f"{name}_rest", circuit + self.bias_state(), LANE_OP_CONTROL,
                                netlist=self.without_deser(), attempts=lane_op_attempts(self.corner))
        values = node_values(rest)
        ports = self.deser_ports()
        held = "".join(f"v{port} {port} 0 {values[DESER_NETS[port]]:.10g}\n" for port in DESER_INPUTS)
        body = ("vvdd rail_vdd 0 {vdd}\n" + held
                + deser_instance(ports)
                + OP_CONTROL)
        return rest, self.run(f"{name}_deser", body)

    def deser_ports(self):
        """Ports of the netlist's deserialiser, read once"""
        if self.deser_port_names is None:
            self.deser_port_names = lane_ports_of("deser", inline_includes(self.netlist))
        return self.deser_port_names

    def deser_loads(self):
        """Input capacitance of each deserialiser port at its operating point, by port name

        Every input is driven low with 1 V of ac at 1 GHz and its current read; the value is
        rounded up to 0.5 fF, so that small changes inside the deserialiser leave the lane's
        deck unchanged.
        """
        ports = self.deser_ports()
        inputs = [port for port in ports if port in DESER_INPUTS]
        sources = "".join(f"v{port} {port} 0 dc 0 ac 1\n" for port in inputs if port != "en")
        body = (supplies() + sources + "ven en 0 dc {vdd} ac 1\n"
                + deser_instance(ports)
                + ".control\nac lin 1 1g 1g\n"
                + "".join(f"let load_{port} = imag(-i(v{port}))/(2*pi*1e9)\nprint load_{port}\n" for port in inputs)
                + ".endc\n")
        log = self.run("deser_loads", body)
        loads = {}
        for port in inputs:
            match = re.search(rf"^load_{port}\s*=\s*([-+0-9.eE]+)", log, re.M)
            if match is None:
                raise measure.MeasureError(f"no input capacitance for deserialiser port {port}")
            value = float(match[1])
            if not 0 < value < 1e-12:
                raise measure.MeasureError(f"deserialiser port {port} reads {value:.3g} F")
            loads[port] = np.ceil(value / 0.5e-15) * 0.5e-15
        return loads

    def without_deser(self):
        """The cells with the deserialiser stood in by its input capacitances, written once"""
        if self.deser_stood_in is None:
            self.folder.mkdir(parents=True, exist_ok=True)
            path = self.folder / "cells_without_deser.sp"
            path.write_text(with_stand_ins(inline_includes(self.netlist), ["deser"], self.deser_loads()))
            self.deser_stood_in = path
        return self.deser_stood_in

    def lane(self, settings, sample_delay, converter_delay, latency, wake=False):
        """PRBS7 through the whole lane from its own operating point

        The clocks start once data reaches the samplers, because a latch clocked on an exactly
        balanced input stalls the transient. The run has two parts. The first is the lane with
        the deserialiser stood in by the capacitance of its inputs, and records the converters'
        outputs and en. The second is the deserialiser alone, driven by those waveforms. Its
        inputs are CMOS gates, so it loads the converters with its capacitance only, and the op
        of the whole lane with it in one deck failed at ff_hot where each part converged.

        The lane part ends LANE_TAIL after the last compared bit reaches the samplers, once the
        deserialiser has registered it. The deserialiser's part goes on for DESER_TAIL with its
        clock repeated and its data held, until that bit is in a word. With wake set, the lane
        sends WAKE_ACTIVE_BITS, goes idle for IDLE_BITS and wakes for WAKE_BITS, and both parts
        run to the end.
        """
        start = LANE_START
        if wake:
            idle_from = start + WAKE_ACTIVE_BITS * UI
            idle_to = idle_from + IDLE_BITS * UI
            lane_stop = deser_stop = idle_to + WAKE_BITS * UI
            enable = enable_source((idle_from, idle_to))
        else:
            idle_from = idle_to = None
            lane_stop = start + (PREAMBLE_BITS + COMPARED_BITS) * UI + latency + LANE_TAIL
            deser_stop = lane_stop + DESER_TAIL
            enable = enable_source(None)
        sent = np.resize(measure.prbs7(127), int(np.ceil((lane_stop - start) / UI)) + 1)
        clocks_from = start + CLOCK_START_BITS * UI
        clocks = "".join(clock_source(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", sample_delay + phase * UI,
                                      SAMPLER_CLOCK, start=clocks_from) for phase in range(4))
        clocks += clock_source("ckd", "ckdp", "ckdn", converter_delay, CONVERTER_CLOCK, start=clocks_from)

        # lane up to the converters
        interface = " ".join(f"v({DESER_NETS[port]})" for port in DESER_INPUTS)
        currents = ("i(vvcc) i(vvdd) " + " ".join(
            f"i(v.xlane.vi{supply}_{block})" for supply, block in BLOCK_SUPPLIES))
        probes = f"v(xlane.firp) v(xlane.firn) {interface} {currents}"
        circuit = self.lane_circuit(settings, sent, start, enable, clocks, stepped=True)
        first = self.lane_transient(circuit + self.bias_state() + f".save {probes}\n", probes, lane_stop)

        # deserialiser on the recorded waveforms, from the clocks' start
        pins = sorted({pin for data, clock, _ in self.register_pins.values() for pin in (data, clock)})
        second, outputs = self.deser_run("deser", first, deser_stop, start=clocks_from, probes=pins)
        table, names = merge_parts(first, second, outputs)
        return {"table": table, "names": names, "deser": second, "sent": sent, "start": start,
                "active_from": start + PREAMBLE_BITS * UI + latency, "lane_stop": lane_stop,
                "idle_from": idle_from, "idle_to": idle_to, "stop": deser_stop,
                "sample_delay": sample_delay, "converter_delay": converter_delay, "clocks_from": clocks_from,
                "register_pins": self.register_pins}

    def lane_transient(self, circuit, probes, stop):
        """The lane part's run, once more with the other step limit if it stops on a too small step

        Returns its table and records the run's name in lane_name.
        """
        steps = (("lane", LANE_MAX_STEP), (FINE_LANE, TRANSIENT_MAX_STEP))
        if self.corner in FINE_FIRST:
            steps = steps[::-1]
        for name, max_step in steps:
            transient = TRANSIENT_OPTIONS + f"tran {TRANSIENT_STEP} {stop:.6e} 0 {max_step}\nrusage all\n"
            try:
                self.run_from_op(name, circuit, "set wr_singlescale\nset wr_vecnames\n" + transient
                                 + f"wrdata lane.txt {probes}\n", netlist=self.without_deser(),
                                 attempts=lane_op_attempts(self.corner))
            except spice.SpiceError as error:
                if "Timestep too small" not in str(error) or name == steps[-1][0]:
                    raise
                print(f"lane: the lane run stopped on a too small step with {max_step} steps", flush=True)
                continue
            self.lane_name = name
            return read_table(self.folder / name / "lane.txt")

    def deser_run(self, name, first, stop, start=0.0, probes=()):
        """The deserialiser alone on a lane part's recorded inputs, from start until stop

        Its run starts from its own op at the inputs' values at start; no clock edge reaches it
        earlier, so the words are the same. Past the recording its clock repeats its last period
        and the other inputs hold their last values. probes are further nodes to save. Returns its
        table, on the lane's time, and its output ports.
        """
        ports = self.deser_ports()
        drive = ""
        for port in DESER_INPUTS:
            time, value = first["time"], first[f"v({DESER_NETS[port]})"]
            if port == "clk":
                time, value = repeat_period(time, value, CLOCK_PERIOD, stop)
            elif stop > time[-1]:
                time, value = np.append(time, stop), np.append(value, value[-1])
            time, value = from_instant(time, value, start)
            drive += pwl_source(f"b{port}", port, time - start, value)
        outputs = [port for port in ports if port.startswith("q") or port == "wclk"]
        saved = " ".join(f"v({node})" for node in [*outputs, *probes]) + " i(vvdd)"
        transient = TRANSIENT_OPTIONS + f"tran {TRANSIENT_STEP} {stop - start:.6e} 0 {DESER_MAX_STEP}\nrusage all\n"
        body = ("vvdd rail_vdd 0 {vdd}\n" + drive
                + deser_instance(ports)
                + f".save {saved}\n.control\nset wr_singlescale\nset wr_vecnames\n" + transient
                + f"wrdata {name}.txt {saved}\n.endc\n")
        self.run(name, body)
        table = read_table(self.folder / name / f"{name}.txt")
        table["time"] = table["time"] + start
        return table, outputs

    def idle_power(self, settings):
        """Steady idle runs: the lane up to the converters, then the deserialiser on its outputs

        A lane run's idle stretch of 4 ns is too short, because the FIR's tails were still turning
        off at its end (3.9 mA of VCC current at ss, falling by a quarter a nanosecond). This run
        starts at the lane's operating point with en low, runs the clocks from the start and
        averages the last IDLE_AVERAGE of IDLE_RUN. The deserialiser is stood in by its input
        capacitance there, and then runs alone on the recorded converter outputs for
        DESER_IDLE_RUN, so that wclk's edges in idle can be counted. Returns the two tables.
        """
        clocks = "".join(clock_source(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", phase * UI, SAMPLER_CLOCK)
                         for phase in range(4))
        clocks += clock_source("ckd", "ckdp", "ckdn", SAMPLER_CLOCK_TO_Q + DESER_CLOCK_AFTER_D0, CONVERTER_CLOCK)
        circuit = self.lane_circuit(settings, np.zeros(4, dtype=int), LANE_START, enable_source("low"), clocks,
                                    stepped=True)
        interface = " ".join(f"v({DESER_NETS[port]})" for port in DESER_INPUTS)
        probes = f"i(vvcc) i(vvdd) {interface}"
        transient = TRANSIENT_OPTIONS + f"tran {TRANSIENT_STEP} {IDLE_RUN:.6e} 0 {LANE_MAX_STEP}\nrusage all\n"
        self.run_from_op("idle", circuit + self.bias_state() + f".save {probes}\n",
                         "set wr_singlescale\nset wr_vecnames\n" + transient + f"wrdata idle.txt {probes}\n",
                         netlist=self.without_deser(), attempts=idle_op_attempts(self.corner))
        lane_part = read_table(self.folder / "idle" / "idle.txt")
        return lane_part, self.deser_run("deser_idle", lane_part, DESER_IDLE_RUN)[0]

    # trip points at the sampler input
    def trip_point(self, common, dac, code, trim=None):
        """Differential input at which a sampler's preamp balances with one sdac at a signed code

        dac is "threshold" (the error sampler's threshold DAC) or "trim" (sampler 0's trim DAC).
        With trim set, the error sampler's own trim DAC (t4) sits beside the threshold DAC at that
        code, as in the lane. A DC sweep of the preamp's input at the common level, with the bias
        block and the DACs as in the lane, finds where the preamp's outputs cross. A positive code
        must give a positive trip.
        """
        if dac == "threshold":
            prefix, width, reference, tail = "th", 5, "ith", "is4"
        elif dac == "trim":
            prefix, width, reference, tail = "t0", 6, "it0", "is0"
        else:
            raise ValueError(f"no sdac {dac}")
        if trim is not None and dac != "threshold":
            raise ValueError("only the error sampler takes a trim beside its threshold")
        dacs = [(prefix, width, reference, code)] + ([("t4", 6, "it4", trim)] if trim is not None else [])
        sources, instances = "", ""
        for index, (label, bits_wide, sink, value) in enumerate(dacs):
            bits = signed_bits(label, value, bits_wide)
            ports = [f"{label}_s"] + [f"{label}_{bit}" for bit in range(6)]
            sources += "".join(f"v{port} {port} 0 {'{vdd}' if bits.get(port) else 0}\n" for port in ports)
            units = "" if label == "th" else f" units={TRIM_UNITS}"
            instances += f"xdac{index} {' '.join(ports)} en itp itn {sink} rail_vcc rail_vdd 0 sdac{units}\n"
        body = (bias_alone(loaded=(tail,) + tuple(sink for _, _, sink, _ in dacs)) + sources + instances
                + f"""vcm cm 0 {common:.4f}
vin inp cm 0
ein inn cm inp cm -1
xin inp inn itp itn {tail} rail_vcc 0 sampler_input
.control
dc vin -0.2 0.2 2m
meas dc crossing when v(itp)=v(itn) cross=1
.endc
""")
        name = f"trip_{dac}_{'m' if code < 0 else 'p'}{abs(code)}"
        if trim is not None:
            name += f"_t{'m' if trim < 0 else 'p'}{abs(trim)}"
        values = spice.measures(self.run(name, body))
        if "crossing" not in values:
            raise measure.MeasureError(f"{dac} code {code} trips outside the preamp's sweep")
        return 2 * values["crossing"]

    def threshold_full_scale(self, common):
        """Half the distance from the error sampler's trip at threshold code -31 to that at +31

        The figure keeps its sign, so a DAC whose sign is swapped reads negative.
        """
        return (self.trip_point(common, "threshold", 31) - self.trip_point(common, "threshold", -31)) / 2

    def bias_state(self):
        """.nodeset values of the bias block's inner nodes and vcm, from an op of the block alone

        The bias core has a state with no current beside its running one, and the lane's op from a
        zero start wandered between them for minutes or failed at the core's diode (xbias.xq1).
        The block alone, with its start-up, settles in the running state at once, and these values
        start each op there.
        """
        if self.bias_point is None:
            log = self.run("op_bias", bias_alone() + OP_CONTROL)
            values = {f"xlane.{name}": value for name, value in node_values(log).items()
                      if name.startswith("xbias.")}
            values["xlane.vcm"] = node_voltage(log, "vcm")
            self.bias_point = "".join(f".nodeset v({name})={value:.10g}\n" for name, value in sorted(values.items()))
        return self.bias_point


# device stress at an operating point
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*([qn])\.(\S+)\s+(.*)$", re.M)
NODE_VALUE = re.compile(r"^(\S+) = ([-+0-9.eE]+)\s*$", re.M)
TAIL_EMITTER = 0.15        # emitters this close to vss belong to tails and mirrors


def device_stress(*logs):
    """Largest HBT and sg13_lv terminal voltages from 'listing expand' and 'print all' after ops

    Each log is read on its own and the worst of all is taken, so the parts of one operating point
    solved in separate decks give one set of figures. HBTs whose emitter sits within TAIL_EMITTER
    of vss count as tails and mirrors, the rest as signal devices. Returns a dict of figures in
    volts.
    """
    signal, tail, base_collector, gate, terminal = [], [], [], [], []
    for log in logs:
        volts = {name.lower(): float(value) for name, value in NODE_VALUE.findall(log)}
        volts["0"] = 0.0

        def node(name):
            if name.lower() not in volts:
                raise measure.MeasureError(f"no operating-point voltage for node {name}")
            return volts[name.lower()]

        for kind, name, rest in DEVICE_LINE.findall(log):
            words = rest.split()
            if kind == "q":
                collector, base, emitter = (node(word) for word in words[:3])
                (tail if emitter < TAIL_EMITTER else signal).append(collector - emitter)
                base_collector.append(base - collector)
            elif any("sg13g2_lv_" in word for word in words[4:6]):
                drain, gate_node, source, bulk = (node(word) for word in words[:4])
                gate.append(gate_node)
                levels = [drain, gate_node, source, bulk]
                terminal.append(max(levels) - min(levels))
    if not signal or not tail or not gate:
        raise measure.MeasureError("operating point lists no HBT or sg13_lv device")
    return {"vce_max_signal_v": max(signal), "vce_max_tail_v": max(tail), "vbc_max_v": max(base_collector),
            "lv_gate_max_v": max(gate), "lv_terminal_max_v": max(terminal)}


BLOCK_SUPPLIES = [("cc", "bias"), ("dd", "bias"), ("cc", "fir"), ("dd", "fir"), ("cc", "amp"),
                  ("cc", "smp"), ("cc", "dac"), ("dd", "dac"), ("cc", "c2c"), ("dd", "c2c"), ("dd", "des")]


# word capture
def read_words(time, wclk, columns, vdd, window):
    """Word samples at each falling wclk edge inside the window, thresholded at vdd/2"""
    threshold = vdd / 2
    high = wclk > threshold
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    instants = [time[index] for index in falling if window[0] <= time[index] <= window[1]]
    words = []
    for instant in instants:
        values = [measure.sample_at(time, column, [instant])[0] for column in columns]
        words.append([int(value > threshold) for value in values])
    return instants, words


def eye_plot(run, path, title):
    """Eye diagram of the FIR output over the compared bits, two UI wide"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, value, first, count = run["eye"]
    mask = (time >= first) & (time <= first + count * UI)
    phase = ((time[mask] - first) % (2 * UI)) / UI
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    order = np.argsort(time[mask])
    phase, trace = phase[order], 1e3 * value[mask][order]
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_phase, piece in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(piece_phase, piece, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("FIR output (mV, differential)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


ANALYSIS_TIME = re.compile(r"^(Total|Transient) analysis time(?: \(seconds\))? = ([-+0-9.eE]+)", re.M)


def analysis_seconds(log):
    """ngspice's own total and transient analysis times from 'rusage all', 0 where it printed none"""
    times = {"Total": 0.0, "Transient": 0.0}
    for kind, value in ANALYSIS_TIME.findall(log):
        times[kind] = float(value)
    return times["Total"], times["Transient"]


def self_cpu_seconds():
    """User and system CPU time of the bench's own process"""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def child_cpu_seconds():
    """User and system CPU time of every finished child process"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-after", choices=["codes"], help="end after the logic's codes, while designing")
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--points", action="store_true",
                      help="solve the whole lane's active and idle operating points and print device voltages, "
                           "in place of the PRBS run")
    runs.add_argument("--wake", action="store_true",
                      help="run the lane through an idle and a wake stretch and count the clock path's edges, "
                           "in place of the signed-off run and the idle runs")
    runs.add_argument("--model", action="store_true",
                      help="the block runs and the statistical model at both rates, in place of the transistor lane")
    parser.add_argument("--table-out", help="with --model, the folder for the model tables (default: run folder/tables)")
    parser.add_argument("--corner", default="tt",
                        help="with --model outside signoff, the corner to run (default tt), in build/work/model-CORNER")
    args = parser.parse_args()
    if args.table_out and not args.model:
        parser.error("--table-out needs --model")
    if args.model:
        # imported here, because model_bench imports this module
        from benches import model_bench
        bench, corner = model_bench.bench_from(os.environ, args.corner)
        model_bench.run_model(bench, corner, args.table_out)
        return 0
    bench = Bench(Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"],
                  os.environ["SIGNOFF_DIR"], corner=os.environ.get("SIGNOFF_CORNER"))
    run_lane(bench, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]), args.stop_after, args.points,
             args.wake)
    return 0


# training on the model's table
TRAIN_BINARY = ROOT / "build" / "logic" / "train"
TRAIN_SEED = 1
TRAIN_FIGURES = ("b1_code", "threshold_code", "trim0_code", "trim1_code", "trim2_code", "trim3_code", "trim4_code",
                 "g0_code", "dly_code", "cal_fail", "locked", "words")
TRAIN_LINE = re.compile(r"^(\w+) = (-?\d+)$")


def parse_training(text):
    """Codes and flags of one training run, from its name = value lines

    Every figure must appear exactly once, and any other line fails, so a changed or broken
    harness never passes codes the bench did not read.
    """
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = TRAIN_LINE.match(line.strip())
        if match is None or match[1] not in TRAIN_FIGURES:
            raise measure.MeasureError(f"training printed a line it should not: {line!r}")
        if match[1] in found:
            raise measure.MeasureError(f"training printed {match[1]} twice")
        found[match[1]] = int(match[2])
    missing = [name for name in TRAIN_FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"training printed no {', '.join(missing)}")
    return found


def train_codes(table, g0, dly, binary=TRAIN_BINARY, seed=TRAIN_SEED):
    """The logic's codes on one model table, with the main tap and delay codes written first

    A missing binary, a crash, a run that did not lock or one that read back other g0 or dly codes
    fails.
    """
    binary = Path(binary)
    if not binary.is_file():
        raise measure.MeasureError(f"no training binary {binary}; make logic-build builds it")
    command = [str(binary), str(table), "--seed", str(seed), "--g0", str(g0), "--dly", str(dly)]
    print(f"lane: training on {table}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"training exited with {result.returncode}: {result.stderr.strip()}")
    codes = parse_training(result.stdout)
    if codes["locked"] != 1:
        raise measure.MeasureError(f"the logic did not lock on {table}")
    if (codes["g0_code"], codes["dly_code"]) != (g0, dly):
        raise measure.MeasureError(f"the logic reports g0 {codes['g0_code']} and dly {codes['dly_code']}, "
                                   f"not {g0} and {dly}")
    return codes


def settings_from(codes):
    return {"g0": codes["g0_code"], "b1": codes["b1_code"], "dly": codes["dly_code"],
            "trims": [codes[f"trim{index}_code"] for index in range(5)], "threshold": codes["threshold_code"]}


def sampler_trips(bench, common, settings):
    """Trip point of each sampler at the sampler input with the lane's codes, in volts

    The data samplers are one circuit on bias branches of one design and the nominal netlist has
    no mismatch, so each data sampler's trip is sampler 0's at that sampler's trim code. The error
    sampler's carries its trim and its threshold together.
    """
    by_code = {}
    trips = []
    for code in settings["trims"][:4]:
        if code not in by_code:
            by_code[code] = bench.trip_point(common, "trim", code)
        trips.append(by_code[code])
    trips.append(bench.trip_point(common, "threshold", settings["threshold"], trim=settings["trims"][4]))
    return trips


def trip_figures(trips, parts):
    """Trip points in mV, and the data samplers' worst in trim LSBs of the model"""
    figures = {f"sampler{index}_trip_mv": 1e3 * trip for index, trip in enumerate(trips)}
    worst = max(abs(trip) / lsb for trip, lsb in zip(trips[:4], parts.trips.lsbs[:4]))
    figures["data_trip_worst_lsb"] = worst
    return figures


def run_lane(bench, vdd, vcc, stop_after=None, points=False, wake=False, blocks_of=None):
    """Block runs, the model, training and the whole lane at one corner; prints and returns the figures

    blocks_of measures the model's blocks (model_bench.measure_blocks unless given). With wake set
    the lane run goes idle and wakes, and the idle runs and trip points are left out.
    """
    # imported here, because model_bench imports this module
    from benches import model_bench

    if bench.corner is None:
        raise measure.MeasureError("the lane bench needs its corner")
    figures = {}

    # block runs and the model at this corner
    parts = (blocks_of or model_bench.measure_blocks)(bench)
    before = self_cpu_seconds()
    lane_model = model_bench.Lane(parts, "full")
    model_b1, instant = lane_model.train()
    trims = lane_model.calibrate()
    table = model_bench.write_table(lane_model, instant, trims, bench.corner, bench.folder / "tables")
    model_seconds = self_cpu_seconds() - before

    # The logic trains on the model's table, so its trims are trained on the model's trip points,
    # which come from DC sweeps of this corner's nominal netlist and not from the lane's samplers.
    before = child_cpu_seconds()
    codes = train_codes(table, MAIN_TAP_CODE, parts.delay_code)
    logic_seconds = child_cpu_seconds() - before
    settings = settings_from(codes)
    b1 = settings["b1"]

    # cursors of the model's pulses at the logic's b1
    before = self_cpu_seconds()
    fir_pulse = lane_model.pulse("fir", b1)
    sampler_pulse = lane_model.pulse("sampler", b1)
    fir_peak = fir_pulse.peak()
    taps = {"codes_from_logic": 1, "model_b1_code": model_b1, "b1_code": b1,
            "threshold_code": settings["threshold"], "logic_cal_fail": codes["cal_fail"],
            "logic_words": codes["words"], "fir_main_cursor_mv": 1e3 * float(fir_pulse.at(fir_peak)),
            "fir_post_cursor_mv": 1e3 * float(fir_pulse.at(fir_peak + UI)),
            "amp_main_cursor_mv": 1e3 * float(sampler_pulse.at(instant)),
            "amp_post_cursor_mv": 1e3 * float(sampler_pulse.at(instant + UI))}
    taps.update({f"trim{index}_code": code for index, code in enumerate(settings["trims"])})
    report(taps)
    figures.update(taps)
    model_seconds += self_cpu_seconds() - before
    if stop_after == "codes":
        return figures

    # Whole-lane operating points and their device voltages, as a bench of their own. Each op
    # took 5 to over 14 minutes at tt, so the lane bench that CI runs leaves them out.
    if points:
        active = bench.lane_state("op_lane", settings, enable_source(None))
        idle = bench.lane_state("op_idle", settings, enable_source("low"))
        values = {f"active_{key}": value for key, value in device_stress(*active).items()}
        values.update({f"idle_{key}": value for key, value in device_stress(*idle).items()})
        report(values)
        figures.update(values)
        return figures

    # clocks at the model's sampling instant, where the table's cursors were taken
    latency = instant
    sample_delay = LANE_START + latency - SAMPLER_APERTURE
    converter_delay = sample_delay + SAMPLER_CLOCK_TO_Q + DESER_CLOCK_AFTER_D0
    report({"latency_ps": 1e12 * latency})
    figures["latency_ps"] = 1e12 * latency

    # whole lane
    run = bench.lane(settings, sample_delay, converter_delay, latency, wake=wake)
    steps = {"lane_op_attempts": bench.op_attempts[bench.lane_name], "lane_fine_steps": int(bench.lane_name == FINE_LANE)}
    report(steps)
    figures.update(steps)
    lane_figures = evaluate(run, vdd, vcc, fir_peak, settings["threshold"])
    eye_plot(run, bench.folder / "eye.png",
             f"FIR output, {lane_figures['bits_compared']} PRBS7 bits, {bench.label}")
    report(lane_figures)
    figures.update(lane_figures)

    # the model's eye over the same bits
    before = self_cpu_seconds()
    comparison = model_bench.model_against_transistors(parts, b1, run["sent"], run["first_bit"], run["count"],
                                                       1e-3 * lane_figures["fir_eye_height_mv"])
    model_seconds += self_cpu_seconds() - before
    report(comparison)
    figures.update(comparison)

    # steady idle power and the clock path in idle
    if not wake:
        lane_part, deser_part = bench.idle_power(settings)
        deser_idle, wclk_edges = idle_deser_figures(deser_part, vdd)
        idle = idle_supply_power(lane_part, vdd, vcc) + deser_idle
        end = lane_part["time"][-1]
        clock_edges = len(rising_edges(lane_part["time"], lane_part["v(xlane.clkd)"], vdd / 2,
                                       (end - IDLE_AVERAGE, end)))
        idle_figures = {"idle_op_attempts": bench.op_attempts["idle"], "idle_mw": 1e3 * idle,
                        "deser_idle_mw": 1e3 * deser_idle,
                        "idle_ratio_pct": 100 * idle / (1e-3 * lane_figures["active_mw"]),
                        "idle_run_clkd_edges": clock_edges, "idle_run_wclk_edges": wclk_edges,
                        "wclk_ran_in_idle": int(wclk_edges >= 2 and clock_edges >= round(IDLE_AVERAGE / CLOCK_PERIOD) - 1)}
        report(idle_figures)
        figures.update(idle_figures)

        # each sampler's trip with the lane's codes, and the threshold's reach
        trip_values = trip_figures(sampler_trips(bench, parts.common, settings), parts)
        trip_values["threshold_full_scale_mv"] = 1e3 * bench.threshold_full_scale(parts.common)
        report(trip_values)
        figures.update(trip_values)

    # simulator time of this corner, by part
    cpu = cpu_minutes_by_part(bench)
    cpu.update({"model_cpu_minutes": model_seconds / 60, "logic_cpu_minutes": logic_seconds / 60,
                "bench_cpu_minutes": (child_cpu_seconds() + self_cpu_seconds()) / 60})
    report(cpu)
    figures.update(cpu)
    return figures


# the bench's parts and their runs: a name, or a prefix ending in _
CPU_PARTS = (("blocks", ("delay_ac", "op_bias", "pulse_", "sampler_timing", "noise", "trip_zero", "trip_raised",
                         "spread")),
             ("lane", ("lane", FINE_LANE)), ("idle", ("idle", "deser_idle")), ("deser", ("deser", "deser_loads")),
             ("trips", ("trip_",)), ("points", ("op_lane_", "op_idle_")))


def run_part(name):
    """The part of the bench that a run belongs to; op attempts are NAME_2, NAME_3 and so on"""
    base = re.sub(r"_\d+$", "", name)
    for part, names in CPU_PARTS:
        if any(base == entry or (entry.endswith("_") and base.startswith(entry)) for entry in names):
            return part
    return "other"


def cpu_minutes_by_part(bench):
    """CPU-minutes of each part's runs, with the lane run split into its op and its transient

    The split takes the transient's share of ngspice's own analysis times in the run that
    converged, and counts every failed op setting, and a run that stopped on a too small step, as
    op.
    """
    seconds = {}
    for name, value in bench.cpu_seconds.items():
        seconds[run_part(name)] = seconds.get(run_part(name), 0.0) + value
    parts = {f"{part}_cpu_minutes": value / 60 for part, value in seconds.items() if part != "lane"}
    if "lane" in seconds:
        name = bench.lane_name
        attempt = bench.op_attempts.get(name, 1)
        total, transient = bench.analysis_seconds.get(name, (0.0, 0.0))
        converged = bench.cpu_seconds.get(name if attempt == 1 else f"{name}_{attempt}", 0.0)
        run_seconds = converged * transient / total if total > 0 else 0.0
        parts["lane_op_cpu_minutes"] = (seconds["lane"] - run_seconds) / 60
        parts["lane_run_cpu_minutes"] = run_seconds / 60
    transistor = ("lane_op_cpu_minutes", "lane_run_cpu_minutes", "deser_cpu_minutes", "idle_cpu_minutes")
    if all(name in parts for name in transistor):
        parts["transistor_cpu_minutes"] = sum(parts[name] for name in transistor)
    return parts


def node_voltage(log, name):
    """One node's voltage printed by an op"""
    values = {node: float(value) for node, value in PLAIN_NODE.findall(log.lower())}
    if name.lower() not in values:
        raise measure.MeasureError(f"operating point lacks node {name}")
    return values[name.lower()]


def column(run, name):
    names = [word.lower() for word in run["names"]]
    if name.lower() not in names:
        raise measure.MeasureError(f"lane output lacks {name}")
    return run["table"][:, names.index(name.lower())]


def table_column(table, name):
    if name.lower() not in table:
        raise measure.MeasureError(f"deserialiser run lacks {name}")
    return table[name.lower()]


def evaluate(run, vdd, vcc, fir_latency, threshold=0):
    """Bits, eye and energy figures of one lane run, and its idle stretch's where it has one

    fir_latency runs from a bit's send instant to its peak at the FIR output, and threshold is the
    error sampler's threshold code. The compared bits' first index and count go into the run as
    first_bit and count.
    """
    time = run["table"][:, 0]
    figures = {}

    # words from the first whole word period after the clocks start
    deser = run["deser"]
    window = (run["start"] + CLOCK_START_BITS * UI + WORD * UI, run["idle_from"] or deser["time"][-1])
    wclk = table_column(deser, "v(wclk)")
    columns = [table_column(deser, f"v(q{index})") for index in range(WORD)]
    instants, words = read_words(deser["time"], wclk, columns, vdd, window)
    error_columns = [table_column(deser, f"v(qe{index})") for index in range(ERROR_WORD)]
    error_words = read_words(deser["time"], wclk, error_columns, vdd, window)[1]
    if not words:
        raise measure.MeasureError("no word read after the preamble")

    # PRBS alignment from the words read once the pipeline has filled and while the lane part ran
    filled = [index for index, instant in enumerate(instants)
              if run["start"] + PREAMBLE_BITS * UI + WORD_SETTLE <= instant <= run["lane_stop"]]
    if len(filled) < 2:
        raise measure.MeasureError("fewer than two words read during the lane run")
    received = measure.words_to_bits([words[index] for index in filled])
    offset = measure.compare(measure.prbs7(127), received, min_bits=2 * WORD)[2]
    anchor = filled[0]
    firsts = word_first_bits(instants, first_sent_bit(instants[anchor], offset, run["start"]), anchor)

    # every bit sent after the preamble, up to COMPARED_BITS of them
    compared_range = (PREAMBLE_BITS, PREAMBLE_BITS + COMPARED_BITS)
    errors, slots = compare_range(run["sent"], words, firsts, *compared_range)
    compared = sum(len(word_slots) for word_slots in slots)
    figures.update({"errors": errors, "bits_compared": compared,
                    "words_compared": sum(1 for word_slots in slots if word_slots)})

    # error sampler against the phase-0 data sampler
    figures["error_bits_disagree"] = error_disagreements(words, error_words, slots, threshold)
    figures["error_bits_compared"] = sum(1 for word_slots in slots for slot in word_slots if slot % 4 == 0)
    figures["error_ones_above_threshold"] = error_ones_above(words, error_words, slots)

    # front register timing over the compared bits
    figures.update(register_figures(run, vdd, compared_range[0], compared))

    # the same bits at the FIR output
    bits = run["sent"][compared_range[0]:compared_range[0] + compared]
    fir = column(run, "v(xlane.firp)") - column(run, "v(xlane.firn)")
    first = run["start"] + compared_range[0] * UI + fir_latency - UI / 2
    height, width, _ = measure.eye(time, fir, bits, first, UI)
    figures.update({"fir_eye_height_mv": 1e3 * height, "fir_eye_width_ui": width})
    run["eye"] = (time, fir, first, compared)
    run["first_bit"], run["count"] = compared_range[0], compared

    # active power over whole word periods up to the end of the active stretch
    end = run["idle_from"] or time[-1]
    periods = int((end - run["active_from"]) // (WORD * UI))
    if periods < 1:
        raise measure.MeasureError("active stretch holds no whole word period")
    active_window = (end - periods * WORD * UI, end)
    supply = [(-column(run, "i(vvcc)"), vcc), (-column(run, "i(vvdd)"), vdd)]
    active = measure.mean_power(time, supply, *active_window)
    figures.update({"active_mw": 1e3 * active, "energy_pj_per_bit": measure.energy_pj_per_bit(active, 1 / UI)})
    mask = (time >= active_window[0]) & (time <= active_window[1])
    for supply_name, block in BLOCK_SUPPLIES:
        current = column(run, f"i(v.xlane.vi{supply_name}_{block})")
        figures[f"i{supply_name}_{block}_ma"] = 1e3 * abs(float(np.mean(current[mask])))
    if run["idle_from"] is None:
        return figures

    # idle stretch, and the word clock and its converter through it
    idle = (run["idle_from"], run["idle_to"])
    stretch = measure.mean_power(time, supply, idle[1] - IDLE_SETTLE, idle[1])
    deser_power = measure.mean_power(time, [(-column(run, "i(v.xlane.vidd_des)"), vdd)], idle[1] - IDLE_SETTLE,
                                     idle[1])
    wclk_edges = rising_edges(time, -column(run, "v(wclk)"), -vdd / 2, idle)
    clock_edges = rising_edges(time, column(run, "v(xlane.clkd)"), vdd / 2, idle)
    wclk_expected = int((idle[1] - idle[0]) // (10 * CLOCK_PERIOD))
    clock_expected = int(round((idle[1] - idle[0]) / CLOCK_PERIOD))
    figures.update({"idle_stretch_mw": 1e3 * stretch, "deser_idle_mw": 1e3 * deser_power,
                    "wclk_edges_idle": len(wclk_edges), "clkd_edges_idle": len(clock_edges),
                    "wclk_ran_in_idle": int(len(wclk_edges) >= wclk_expected
                                            and len(clock_edges) >= clock_expected - 1)})
    return figures


def crossings(time, value, threshold, direction=0):
    """Interpolated instants at which value crosses threshold: rising (1), falling (-1) or either (0)"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != value.size:
        raise measure.MeasureError("waveform is empty or ragged")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise measure.MeasureError("waveform is not finite")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("waveform time is not monotonic")
    above = value > threshold
    indices = np.nonzero(above[:-1] != above[1:])[0]
    if direction > 0:
        indices = indices[above[indices + 1]]
    elif direction < 0:
        indices = indices[~above[indices + 1]]
    slope = (time[indices + 1] - time[indices]) / (value[indices + 1] - value[indices])
    return time[indices] + (threshold - value[indices]) * slope


def register_timing(time, data, clock, threshold, edge, window):
    """Smallest setup and hold of one register over its capturing clock edges inside window

    Setup runs from the last data crossing before a capturing edge to that edge, hold from the
    edge to the next data crossing. Returns (setup, hold, capturing edges).
    """
    if edge not in ("rise", "fall"):
        raise measure.MeasureError(f"capturing edge {edge!r} is neither rise nor fall")
    captures = crossings(time, clock, threshold, 1 if edge == "rise" else -1)
    captures = captures[(captures >= window[0]) & (captures < window[1])]
    if captures.size == 0:
        raise measure.MeasureError("no capturing clock edge inside the window")
    changes = crossings(time, data, threshold)
    setups = [capture - changes[changes < capture][-1] for capture in captures if np.any(changes < capture)]
    holds = [changes[changes > capture][0] - capture for capture in captures if np.any(changes > capture)]
    if not setups or not holds:
        raise measure.MeasureError("data does not change on both sides of the capturing edges")
    return float(min(setups)), float(min(holds)), int(captures.size)


def converter_delay_of(time, clock, threshold, source_first):
    """Delay from a bench clock's first rising crossing to the converter output's first rise after it

    The converter's delay can exceed half a clock period, so it is taken at the clock's start,
    where the output rests before the first crossing, and not modulo the period.
    """
    rises = crossings(time, clock, threshold, 1)
    rises = rises[rises > source_first]
    if rises.size == 0:
        raise measure.MeasureError("converter clock never rises after the bench clock starts")
    return float(rises[0] - source_first)


def register_figures(run, vdd, first_bit, count):
    """Setup and hold of each front register, in ps, over the compared bits, and the smallest of each

    Bit k crosses its sampler's clock at sample_delay + k UI and reaches the deserialiser a sampler
    clock-to-q and a converter delay later, the clock converter's standing in for the data
    converter's. The first converter clock edge of the register's
    direction within a period of that arrival clocks it, and the register's capturing edge on ck
    follows that edge within a period. Each register must show one capturing edge per compared bit.
    """
    deser = run["deser"]
    time = table_column(deser, "time")
    threshold = vdd / 2
    lane_time = run["table"][:, 0]
    clock = column(run, f"v({DESER_NETS['clk']})")
    source_first = first_rise(run["converter_delay"], run["clocks_from"])
    converter = converter_delay_of(lane_time, clock, threshold, source_first)
    arrival = run["sample_delay"] + SAMPLER_CLOCK_TO_Q + converter
    figures = {}
    for name, (data_pin, clock_pin, edge) in run["register_pins"].items():
        bits = [bit for bit in range(first_bit, first_bit + count) if bit % 4 == REGISTER_PHASE[name]]
        if not bits:
            raise measure.MeasureError(f"no compared bit for register {name}")
        edges = crossings(lane_time, clock, threshold, 1 if edge == "rise" else -1)
        edges = edges[(edges >= arrival + bits[0] * UI) & (edges < arrival + bits[-1] * UI + CLOCK_PERIOD)]
        if edges.size != len(bits):
            raise measure.MeasureError(f"register {name} has {edges.size} converter clock edges for {len(bits)} bits")

        # A replayed edge can move by a few ps, so the window opens shortly before the first.
        window = (edges[0] - REPLAY_GUARD, edges[-1] + CLOCK_PERIOD - REPLAY_GUARD)
        setup, hold, captures = register_timing(time, table_column(deser, f"v({data_pin})"),
                                                table_column(deser, f"v({clock_pin})"), threshold, edge, window)
        if captures != len(bits):
            raise measure.MeasureError(f"register {name} has {captures} capturing edges for {len(bits)} bits")
        figures[f"{name}_setup_ps"], figures[f"{name}_hold_ps"] = 1e12 * setup, 1e12 * hold
    figures["register_setup_min_ps"] = min(figures[f"{name}_setup_ps"] for name in run["register_pins"])
    figures["register_hold_min_ps"] = min(figures[f"{name}_hold_ps"] for name in run["register_pins"])
    figures["converter_delay_ps"] = 1e12 * converter
    return figures


def word_first_bits(instants, first, anchor=0):
    """Sent index of each word's q0, from that of the word at index anchor and the word clock's period"""
    firsts = [first + WORD * int(round((instant - instants[anchor]) / (WORD * UI))) for instant in instants]
    if any(later <= earlier for earlier, later in zip(firsts, firsts[1:])):
        raise measure.MeasureError("two words fall in one word period")
    return firsts


def compare_range(sent, words, firsts, low, high):
    """Errors against the sent bits from index low up to high, and each word's compared slots"""
    errors, slots = 0, []
    for word, first in zip(words, firsts):
        if len(word) != WORD:
            raise measure.MeasureError("word of the wrong width")
        word_slots = [slot for slot in range(WORD) if low <= first + slot < min(high, len(sent))]
        errors += sum(int(word[slot] != sent[first + slot]) for slot in word_slots)
        slots.append(word_slots)
    return errors, slots


def idle_deser_figures(table, vdd):
    """The deserialiser's idle power over its last word period and wclk's edges in its last two"""
    time = table_column(table, "time")
    if time[-1] < DESER_IDLE_RUN * (1 - 1e-6):
        raise measure.MeasureError(f"deserialiser's idle run ends at {time[-1]:.3e} s")
    power = measure.mean_power(time, [(-table_column(table, "i(vvdd)"), vdd)], time[-1] - WORD * UI, time[-1])
    edges = rising_edges(time, -table_column(table, "v(wclk)"), -vdd / 2, (time[-1] - 2 * WORD * UI, time[-1]))
    return power, len(edges)


def rising_edges(time, value, threshold, window):
    """Times at which value rises through threshold inside the window"""
    above = np.asarray(value) > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return [time[index] for index in crossings if window[0] <= time[index] <= window[1]]


def idle_supply_power(table, vdd, vcc):
    """Mean power from both supplies over the last IDLE_AVERAGE of the idle run"""
    if "time" not in table or "i(vvcc)" not in table or "i(vvdd)" not in table:
        raise measure.MeasureError("idle run lacks time or a supply current")
    time = table["time"]
    if time[-1] < IDLE_RUN * (1 - 1e-6):
        raise measure.MeasureError(f"idle run ends at {time[-1]:.3e} s")
    supply = [(-table["i(vvcc)"], vcc), (-table["i(vvdd)"], vdd)]
    return measure.mean_power(time, supply, time[-1] - IDLE_AVERAGE, time[-1])


def error_disagreements(words, error_words, slots=None, threshold=0):
    """Error-word bits that no threshold of the code's sign allows, against the phase-0 data bits

    The error sampler decides the same bit as the phase-0 data sampler (q0, q4, .. q36) against a
    trip raised by a positive threshold code. Above a positive threshold it may only decide 1
    where the data is 1, below a negative one only 0 where the data is 0, and at code 0 it must
    agree. slots lists each word's compared data slots; only phase-0 slots among them count, and
    every one counts without it.
    """
    count = 0
    for data, error in phase_zero_pairs(words, error_words, slots):
        if threshold > 0:
            count += int(error == 1 and data == 0)
        elif threshold < 0:
            count += int(error == 0 and data == 1)
        else:
            count += int(error != data)
    return count


def error_ones_above(words, error_words, slots=None):
    """Phase-0 ones that the error sampler also decided 1, which LMS on the threshold holds near half"""
    return sum(int(data == 1 and error == 1) for data, error in phase_zero_pairs(words, error_words, slots))


def phase_zero_pairs(words, error_words, slots=None):
    """(data, error) bits of each compared phase-0 slot"""
    if len(words) != len(error_words) or not words:
        raise measure.MeasureError("data and error words do not pair up")
    slots = slots if slots is not None else [range(WORD)] * len(words)
    pairs = []
    for word, error_word, word_slots in zip(words, error_words, slots):
        if len(word) != WORD or len(error_word) != ERROR_WORD:
            raise measure.MeasureError("word of the wrong width")
        pairs += [(word[slot], error_word[slot // 4]) for slot in word_slots if slot % 4 == 0]
    return pairs


def first_sent_bit(first_read, offset, start):
    """Index of the transmitted bit that the first compared bit carries

    The PRBS offset fixes it modulo 127; the word pipeline's latency, taken as about 60 UI, picks
    the period.
    """
    estimate = (first_read - start) / UI - WORD - PIPELINE_BITS
    candidates = [offset + 127 * period for period in range(-2, 20)]
    return int(min((k for k in candidates if k >= 0), key=lambda k: abs(k - estimate)))


if __name__ == "__main__":
    sys.exit(main())
