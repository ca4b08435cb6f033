#!/usr/bin/env python3
"""Sampler offset after whole-path calibration"""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, spice  # noqa: E402

SAMPLERS = 5
TRIM_BITS = 6
TRIM_LIMIT = 2 ** TRIM_BITS - 1
# The DC states sit about 54 mV of trim either side of the input, as at +-40 codes of the 1:1 trim.
# At +-40 codes of the doubled trim the master compressed and the line's LSB read up to 1.7 times
# the sdac bench's.
CODE_A, CODE_B = -20, 20
INPUT_STEP = 0.01         # differential step at a sampler's input for its gain, volts
B1_CODE = 45              # the lowest delayed-tap code the lane's search found at any corner
DELAY_CODE = 8
MAIN_TAP_CODE = lane.MAIN_TAP_CODE

# amplifier output as a sampler deck sees it
AMP_LOAD = 255.0          # stage 2 load a side, ohms
AMP_WIRE = 30e-15
SAMPLER_WIRE = 10e-15

# Each sampler deck draws its own mismatch from the sample's seed, seed * SEED_STRIDE + 1 + k for
# sampler k, because five copies of one deck with one seed would give five identical samplers.
SEED_STRIDE = 100

# clocked run of one sampler, seconds from its operating point
CLOCK_PERIOD = lane.CLOCK_PERIOD
CLOCK_START = 0.0         # the clock leaves its trough
SLAVE_DELAY = 60e-12      # decision edge to a readable slave output
HIGH_READ = CLOCK_START + CLOCK_PERIOD / 4 + SLAVE_DELAY
LOW_READ = HIGH_READ + CLOCK_PERIOD
CLOCKED_STOP = LOW_READ + 20e-12
# At ff the trim sdac's level shift stopped two clocked runs on a too small step at 4 ps, and
# both ran through at 1 ps.
FINE_MAX_STEP = "1p"


class OffsetError(RuntimeError):
    pass


# trim loop
@dataclass(frozen=True)
class TripLine:
    """A sampler's trip point as a straight line in its signed trim code: offset + slope * code"""
    offset: float
    slope: float

    def at(self, code):
        return self.offset + self.slope * code

    def code_for(self, level):
        """The fractional code whose trip equals level"""
        return (level - self.offset) / self.slope


def trip_line(code_a, trip_a, code_b, trip_b):
    """Line through a sampler's trips at two codes; a positive code must raise the trip"""
    if code_a == code_b:
        raise OffsetError(f"trip line needs two codes, got {code_a} twice")
    slope = (trip_b - trip_a) / (code_b - code_a)
    if not slope > 0:
        raise OffsetError(f"trip falls or stays with the code ({slope:.4g} a code): the trim's sign is swapped")
    return TripLine(trip_a - slope * code_a, slope)


def settle(line, level, start=0, limit=TRIM_LIMIT):
    """Code at which the logic's calibration loop stops, and whether it ran out of codes

    The sampler decides a one while its input (level) lies above its trip. The loop raises the
    code while the sampler decides more ones than zeros and lowers it otherwise, one step a
    count, and stops at the first code whose count has the other sign. Equal counts lower it.
    """
    if not -limit <= start <= limit:
        raise OffsetError(f"start code {start} outside +-{limit}")
    code = start
    rising = level > line.at(code)
    while True:
        step = 1 if rising else -1
        if not -limit <= code + step <= limit:
            return code, True
        code += step
        if (level > line.at(code)) != rising:
            return code, False


def residual_bound(pair, lsbs, trips, failed):
    """Largest residual the loop can leave at any sampler's input, in volts

    A loop that finds its balance stops within one LSB of the sampler's own clocked balance at
    the calibration input, whatever its latch pair adds, and releasing cal then moves every
    sampler's input by the same pair difference. A loop that ran out of codes leaves its trip
    where the trim's last code put it, which only the DC trip gives.
    """
    if not len(lsbs) == len(trips) == len(failed) or not lsbs:
        raise OffsetError("residual bound needs one LSB, trip and flag for each sampler")
    worst = [abs(trip) if out else abs(pair) + lsb for lsb, trip, out in zip(lsbs, trips, failed)]
    return max(worst)


# ngspice in pipe mode, so that a DC sweep can pause while sources are changed
class Session:
    MARK = "offset_session_ready"

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("SPICE_USERINIT_DIR"):
            spice.spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env={**os.environ, "PDK": "ihp-sg13g2"})
        self.solved = 0
        self.send("")

    def send(self, commands):
        """Run control lines and return their output; any simulator error raises"""
        self.process.stdin.write(f"{commands}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise spice.SpiceError(f"ngspice ended in {self.folder}: {''.join(lines[-5:])}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        bad = [line for line in lines if spice.ERROR.search(line)]
        if bad:
            raise spice.SpiceError(f"ngspice failed in {self.folder}: {bad[:5]}")
        return text

    def sweep(self, source, points):
        """Start a DC sweep of points steps and pause after its first point"""
        self.solved = 1
        self.send(f"delete all\nstop after 1\ndc {source} 0 {points} 1")

    def next_point(self):
        """Solve the sweep's next point from the last one"""
        self.solved += 1
        text = self.send(f"delete all\nstop after {self.solved}\nresume")
        if "condition met" not in text:
            raise OffsetError(f"DC sweep ended before point {self.solved}")

    def values(self, expressions):
        """Each named expression at the sweep's last point"""
        if not expressions:
            raise OffsetError("no expression to read")
        # A sweep's first point gives vectors of one value, which ngspice refuses to index.
        lines = [] if self.solved == 1 else [f"let offset_last = length({next(iter(expressions.values()))}) - 1"]
        for name, expression in expressions.items():
            value = f"mean({expression})" if self.solved == 1 else f"({expression})[offset_last]"
            lines += [f"let offset_{name} = {value}", f'echo "{name} = $&offset_{name}"']
        found = spice.measures(self.send("\n".join(lines)))
        missing = [name for name in expressions if name not in found]
        if missing:
            raise OffsetError(f"no value for {missing}")
        return found

    def node_values(self):
        """Every plain node's voltage at the sweep's last point, from an ASCII raw file"""
        path = self.folder / "point.raw"
        path.unlink(missing_ok=True)
        self.send(f"set filetype=ascii\nwrite {path.name}")
        values = last_point(path.read_text() if path.exists() else "")
        nodes = {name[2:-1]: value for name, value in values.items() if name.startswith("v(") and name.endswith(")")}
        return {name: value for name, value in nodes.items()
                if "#" not in name and name not in ("state", "v-sweep") and not name.startswith("offset_")}

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def last_point(text):
    """Vectors of an ASCII raw file at its last point, by name"""
    variables = re.search(r"(?ms)^Variables:\s*\n(.*?)^Values:\s*\n(.*)", text)
    if variables is None:
        raise OffsetError("raw file has no variables or values")
    names = [line.split()[1] for line in variables[1].splitlines() if line.strip()]
    numbers = variables[2].split()
    width = len(names) + 1
    if not names or len(numbers) < width or len(numbers) % width:
        raise OffsetError(f"raw file holds {len(numbers)} numbers for {len(names)} vectors")
    try:
        last = [float(number) for number in numbers[-width + 1:]]
    except ValueError as error:
        raise OffsetError(f"raw file value unreadable: {error}") from None
    return dict(zip(names, last))


# Every bit of the trim sdac has its own NAND output (g), NAND middle node (xg) and unit cell
# (xc), so a unit that the settled code turns on takes the node values of one that was on at
# codes A and B, and one it turns off those of one that was off.
TRIM_BIT_NODE = re.compile(r"^xtrim\.(g|xg|xc)(\d)(\..*)?$")


def clocked_start(base, signed, code):
    """Node values to start the clocked run's op at code, from the DC states

    base holds the sampler deck's values at code B with the input stepped, and signed its
    values at the DC state whose sign bit matches the code's. The trim sdac's nodes come from
    signed, bit by bit. From the DC state's own sdac values at another code direct Newton
    failed at tt, and from these it converged in 10 iterations.
    """
    bits = [(abs(CODE_B) >> bit) & 1 for bit in range(TRIM_BITS)]
    if all(bits) or not any(bits):
        raise OffsetError(f"code B = {CODE_B} has no unit both on and off to copy")
    template = {1: bits.index(1), 0: bits.index(0)}
    start = {name: value for name, value in base.items() if not name.startswith("xtrim.")}
    for name, value in signed.items():
        match = TRIM_BIT_NODE.match(name)
        if not name.startswith("xtrim."):
            continue
        if match is None:
            start[name] = value
            continue
        kind, bit, rest = match[1], int(match[2]), match[3] or ""
        twin = f"xtrim.{kind}{template[(abs(code) >> bit) & 1]}{rest}"
        if twin not in signed:
            raise OffsetError(f"DC state lacks {twin}")
        start[name] = signed[twin]
    return start


# decks
def held_clock(name, positive, negative, start):
    """A sampler clock held with p low, so that the master tracks, running from its trough at start"""
    levels = lane.SAMPLER_CLOCK
    half = levels["swing"] / 2
    sharpness = lane.clock_sharpness(lane.CLOCK_EDGE, CLOCK_PERIOD)
    rise = start + CLOCK_PERIOD / 4
    wave = (f"{half}*tanh({sharpness:.6f}*sin(2*pi*(time-{rise:.6e})/{CLOCK_PERIOD:.6e}))"
            f"/tanh({sharpness:.6f})")
    return clock_pair(name, positive, negative, lane.clock_common(levels), f"time < {start:.6e} ? -{half} : {wave}")


def static_clock(name, positive, negative, vcc):
    """A sampler clock on DC sources, held with p low"""
    common = vcc - lane.SAMPLER_CLOCK["cm_below_vcc"]
    half = lane.SAMPLER_CLOCK["swing"] / 2
    return (f"v{name}p {name}sp 0 {common - half:.6g}\nv{name}n {name}sn 0 {common + half:.6g}\n"
            f"r{name}p {name}sp {positive} 50\nr{name}n {name}sn {negative} 50\n")


def clock_pair(name, positive, negative, common, expression):
    return (f"v{name}p {name}sp {name}mp {common}\nb{name}p {name}mp 0 v = {expression}\n"
            f"v{name}n {name}sn {name}mn {common}\nb{name}n {name}mn 0 v = -({expression})\n"
            f"r{name}p {name}sp {positive} 50\nr{name}n {name}sn {negative} 50\n")


def settings():
    return {"g0": MAIN_TAP_CODE, "b1": B1_CODE, "dly": DELAY_CODE, "trims": [0] * SAMPLERS, "threshold": 0}


def path_circuit(vcc, cal):
    """The lane from the pads to the samplers' preamps, pads at vcm through 50 ohm"""
    front = ("evcm txref 0 xlane.vcm 0 1\nvtxp txsp txref 0\netxn txsn txref txsp txref -1\n"
             "rtxp txsp padp 50\nrtxn txsn padn 50\n")
    clocks = "".join(static_clock(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", vcc) for phase in range(4))
    return (lane.supplies() + front + lane.enable_source(None)
            + f"vcal calset 0 {'{vdd}' if cal else 0}\nrcal calset cal 100\n"
            + lane.lane_instance(lane.all_codes(settings()), "en", cal="cal") + clocks
            + lane.static_clock("ckd", "ckdp", "ckdn", lane.CONVERTER_CLOCK))


def path_stand_ins(text):
    """The cells with each sampler cut to its preamp and each sdac to its reference diode

    A zero-volt source in each stand-in reads the bias current that the real block draws, so
    that the sampler decks can be fed the same currents.
    """
    for name in ("sampler", "sdac"):
        pattern = re.compile(lane.SUBCKT.format(name=name))
        match = pattern.search(text)
        if match is None or len(pattern.findall(text)) != 1:
            raise OffsetError(f"netlist has no single {name} subcircuit to stand in for")
        ports = lane.header_ports(match[1])
        if name == "sampler":
            inp, inn, clkp, clkn, qp, qn, itp, itn, ib, supply, ground = ports
            body = (f"vsense {ib} bias_in 0\nxin {inp} {inn} {itp} {itn} bias_in {supply} {ground} sampler_input\n"
                    f"rqp {qp} {supply} 1k\nrqn {qn} {supply} 1k\nrclkp {clkp} {ground} 1g\nrclkn {clkn} {ground} 1g\n")
        else:
            *inputs, outp, outn, iref, supply, logic, ground = ports
            body = ("".join(f"r{port} {port} {ground} 1g\n" for port in inputs + [outp, outn])
                    + f"vsense {logic} reference 0\n"
                    + f"xref {iref} {iref} reference {logic} sg13_lv_pmos w=4u l=1u ng=1 m=16 "
                    "ad=1.16p as=1.16p pd=8.58u ps=8.58u\n")
        header = f".subckt {name} {' '.join(ports)}{lane.header_params(match[1])}"
        text = text[:match.start()] + f"{header}\n{body}.ends {name}" + text[match.end():]
    return lane.with_stand_ins(text, ["cml2cmos", "deser"])


# Names in the buffer on the input pair's side and on the calibration pair's. They trade places
# when cal falls, and each device's own nodes, its temperature among them, go with it.
CAL_SIDES = (("sin", "scal"), ("tin", "tcal"), ("lin", "lcal"), ("gin", "gcal"), ("ein", "ecn"), ("eip", "ecp"),
             ("xsin", "xscal"), ("xtin", "xtcal"), ("xmsin", "xmscal"), ("xrbin", "xrbcal"), ("xmgin", "xmgcal"),
             ("xmhin", "xmhcal"), ("xrein", "xrecn"), ("xreip", "xrecp"),
             *((f"xqinp{k}", f"xqcalp{k}") for k in range(1, 5)), *((f"xqinn{k}", f"xqcaln{k}") for k in range(1, 5)))
BUFFER = "xlane.xfir.xbuf."
# The idle pair's tail and emitters float on leakage behind the open switch. A .nodeset there
# made direct Newton fail at tt even from the same state's own values, and without one it
# converged in 23 iterations, so the idle side's values are left out.
IDLE_TAIL = ("tin", "ein", "eip")


def released(values, vdd):
    """A guess at the path's node values with cal low, from those with cal high"""
    other = {}
    for first, second in CAL_SIDES:
        other[first], other[second] = second, first
    guess = {}
    for name, value in values.items():
        if name.startswith(BUFFER):
            head, _, rest = name[len(BUFFER):].partition(".")
            if other.get(head, head) in IDLE_TAIL:
                continue
            twin = BUFFER + ".".join(part for part in (other.get(head, head), rest) if part)
            value = values.get(twin, value)
        guess[name] = value
    guess.update({"calset": 0.0, "cal": 0.0})
    if "xlane.xfir.calb" in values:
        guess["xlane.xfir.calb"] = vdd
    return guess


def path_probes():
    names = {"amp_p": "v(xlane.ampp)", "amp_n": "v(xlane.ampn)"}
    names.update({f"tail{k}": f"i(v.xlane.xsmp{k}.vsense)" for k in range(SAMPLERS)})
    names.update({f"reference{k}": f"i(v.xlane.xtrim{k}.vsense)" for k in range(SAMPLERS)})
    names["threshold_reference"] = "i(v.xlane.xthr.vsense)"
    return names


def sample_seed(header, sampler):
    """The header with its seed moved to the sampler's own"""
    pattern = re.compile(r"(?im)^(\.options?\s+seed\s*=\s*)(\d+)\b")
    found = pattern.findall(header)
    if len(found) != 1:
        raise OffsetError(f"header has {len(found)} seed lines, expected one")
    return pattern.sub(lambda match: f"{match[1]}{int(match[2]) * SEED_STRIDE + 1 + sampler}", header)


def code_levels(prefix, code, width, vdd):
    """Voltage on each bit of a signed code, by port"""
    return {port: vdd * bit for port, bit in lane.signed_bits(prefix, code, width).items()}


def code_sources(levels):
    return "".join(f"vcode_{port} {port} 0 {value:.6g}\n" for port, value in levels.items())


def sampler_circuit(sampler, code, feed, drive, clocks, vdd):
    """One sampler with its trim sdac, and the error sampler's threshold sdac at code 0

    feed holds the bias currents read in the path deck; drive gives the two input sources' values.
    """
    text = (lane.supplies() + "ven en 0 {vdd}\n"
            + f"vinp drivep 0 {drive[0]}\nvinn driven 0 {drive[1]}\n"
            + f"rinp drivep inp {AMP_LOAD:g}\nrinn driven inn {AMP_LOAD:g}\n"
            + f"cinp inp 0 {AMP_WIRE:g}\ncinn inn 0 {AMP_WIRE:g}\n"
            + f"itail rail_vcc ib {feed[f'tail{sampler}']:.6g}\nireference iref 0 {feed[f'reference{sampler}']:.6g}\n"
            + code_sources(code_levels("t", code, TRIM_BITS, vdd))
            + "xsmp inp inn ckp ckn sp sn itp itn ib rail_vcc 0 sampler\n"
            + f"xtrim t_s t_0 t_1 t_2 t_3 t_4 t_5 en itp itn iref rail_vcc rail_vdd 0 sdac units={lane.TRIM_UNITS}\n"
            + f"csp sp 0 {SAMPLER_WIRE:g}\ncsn sn 0 {SAMPLER_WIRE:g}\n" + clocks)
    if sampler == SAMPLERS - 1:
        text += (code_sources(code_levels("th", 0, TRIM_BITS - 1, vdd))
                 + f"ithreshold ith 0 {feed['threshold_reference']:.6g}\n"
                 + "xthr th_s th_0 th_1 th_2 th_3 th_4 0 en itp itn ith rail_vcc rail_vdd 0 sdac\n")
    return text


# op settings in order
# The path's first op takes the lane's settings with the corner's lead first. It fails direct
# Newton at tt, and of three settings tried on seed 3 there the lane's lead took 3128 iterations,
# where gmin stepping by factors of 10 and ngspice's own sequence took over 5200.

# Direct Newton from a close start converged in about 25 iterations where it converged at all,
# and a failing attempt took up to 35 s for its 400, so itl1 is 60 here. A failing attempt then
# ended after about 100 iterations. From the swapped cal-high
# values it failed at all 20 seeds at ss and ff_hot, 6 of 20 at tt and none at ff and ss_cold,
# so ss and ff_hot go straight to the settings below.
DIRECT_NEWTON = ("gmin=1e-12 itl1=60", "optran 1 0 0 0 1n 0\n")
NO_DIRECT_LOW = ("ss", "ff_hot")
# With .nodeset values on every node each Newton iteration of the path deck took about six times
# as long (the same 1001 iterations of gmin stepping took 17.5 s against 3.0 s at ss seed 10), so
# the settings after the direct attempt start from the bias block's values alone.

# A sampler deck takes ngspice's own sequence first, direct Newton and then gmin stepping, and
# then the lane's settings with gmin stepping ahead of source stepping. At tt seed 5 two samplers
# failed both ngspice's own sequence and source stepping and converged with gmin stepping.
SAMPLER_ATTEMPTS = ((("gmin=1e-12", ""),)
                    + tuple(setting for setting in lane.LANE_OP_ATTEMPTS if setting[1] == lane.GMIN_STEPPING)
                    + tuple(setting for setting in lane.LANE_OP_ATTEMPTS if setting[1] != lane.GMIN_STEPPING))


class Bench:
    """One sample's calibration: the path deck, then one deck for each sampler"""

    def __init__(self, header, netlist, folder, vdd, vcc, corner="tt", path_attempts=None,
                 sampler_attempts=SAMPLER_ATTEMPTS):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.vdd = vdd
        self.vcc = vcc
        self.netlist = Path(netlist).resolve()
        path_cells = self.folder / "cells_path.sp"
        path_cells.write_text(path_stand_ins(lane.inline_includes(self.netlist)))
        self.lane = lane.Bench(header, path_cells, self.folder)
        self.corner = corner
        self.path_attempts = path_attempts or lane.lane_op_attempts(corner)
        self.sampler_attempts = sampler_attempts
        self.attempts = {}

    def paused(self, name, deck, points, attempts):
        """A DC sweep of points steps, paused after its first, trying each op setting in turn

        deck(options) gives the deck for a setting. Only a failed operating point moves on to the
        next setting; any other error stops.
        """
        for index, (options, stepping) in enumerate(attempts):
            label = name if index == 0 else f"{name}_{index + 1}"
            session = Session(deck(options), self.folder / label, label)
            try:
                if stepping.strip():
                    session.send(stepping.strip())
                session.sweep("vstate", points)
            except spice.SpiceError as error:
                session.close()
                if not any(text in str(error) for text in lane.OP_FAILED):
                    raise
                print(f"offset: {name} operating point failed with {options} {stepping.strip()}", flush=True)
                continue
            self.attempts[name] = index + 1
            return session
        raise spice.SpiceError(f"{name}: no operating point with any of {len(attempts)} settings")

    def path(self):
        """Amplifier output with cal high and low, and the bias currents each sampler draws

        The cal-low state is its own op, because a paused sweep can't follow the buffer's switch
        gates through their flip. It starts from the cal-high node values with the buffer's
        input-pair and calibration-pair nodes swapped, from which direct Newton converges.
        """
        print("offset: path, cal high", flush=True)
        body = path_circuit(self.vcc, True) + "vstate state 0 0\n" + self.lane.bias_state()
        session = self.paused("path", lambda options: self.lane.deck("* path", body + f".options {options}\n"),
                              1, self.path_attempts)
        try:
            high = session.values(path_probes())
            start = session.node_values()
        finally:
            session.close()
        for name, value in high.items():
            if name.startswith(("tail", "reference", "threshold")) and not value > 0:
                raise OffsetError(f"path deck reads {value:.4g} A for {name}")

        print("offset: path, cal low", flush=True)
        guess = "".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(released(start, self.vdd).items()))
        attempts = [(DIRECT_NEWTON, guess)] if self.corner not in NO_DIRECT_LOW else []
        attempts += [(setting, self.lane.bias_state()) for setting in self.path_attempts]
        control = "op\nrusage totiter\nlet amp_p = v(xlane.ampp)\nlet amp_n = v(xlane.ampn)\nprint amp_p amp_n\n"
        for index, ((options, stepping), start) in enumerate(attempts):
            label = "path_low" if index == 0 else f"path_low_{index + 1}"
            body = path_circuit(self.vcc, False) + start + f".options {options}\n.control\n{stepping}{control}.endc\n"
            try:
                log = self.lane.run(label, body)
            except spice.SpiceError as error:
                if not any(text in str(error) for text in lane.OP_FAILED):
                    raise
                print(f"offset: path_low operating point failed with {options} {stepping.strip()}", flush=True)
                continue
            self.attempts["path_low"] = index + 1
            low = spice.measures(log)
            missing = [name for name in ("amp_p", "amp_n") if name not in low]
            if missing:
                raise OffsetError(f"cal-low op lacks {missing}")
            return high, low
        raise spice.SpiceError(f"path_low: no operating point with any of {len(attempts)} settings")

    def sampler_deck(self, sampler, body, options):
        return (f"* sampler {sampler}\n{sample_seed(self.header, sampler)}\n"
                f".options rshunt=1e10 itl1=400 itl2=200 {options}\n.include {self.netlist}\n{body}\n.end\n")

    def states(self, sampler, feed, drive):
        """Trim line, gain and settled code of one sampler, clock held p low so that the master tracks

        The master is read at codes A and B and at code B with the input stepped, each state
        solved from the last in a paused sweep. A state that does not follow from the last gets
        an op of its own. The node values at codes A and B give the clocked run's start
        (clocked_start).
        """
        print(f"offset: sampler {sampler} at codes {CODE_A} and {CODE_B}", flush=True)
        plan = ((CODE_A, 0.0), (CODE_B, 0.0), (CODE_B, INPUT_STEP))
        clock = static_clock("ck", "ckp", "ckn", self.vcc)
        name = f"sampler{sampler}"
        masters, nodes, session = [], [], None
        try:
            for index, (code, level) in enumerate(plan):
                if session is not None:
                    try:
                        session.send(self.code_change(code) + "\n" + self.input_change(drive, level))
                        session.next_point()
                    except spice.SpiceError as error:
                        if not any(text in str(error) for text in lane.OP_FAILED):
                            raise
                        print(f"offset: {name} state {index + 1} does not follow from the last", flush=True)
                        session.close()
                        session = None
                if session is None:
                    body = (sampler_circuit(sampler, code, feed, (drive[0] + level / 2, drive[1] - level / 2),
                                            clock, self.vdd) + "vstate state 0 0\n")
                    session = self.paused(name if index == 0 else f"{name}_state{index + 1}",
                                          lambda options: self.sampler_deck(sampler, body, options),
                                          len(plan), self.sampler_attempts)
                masters.append(session.values({"master": "v(xsmp.mp)-v(xsmp.mn)"})["master"])
                nodes.append(session.node_values() if index != 1 else None)
        finally:
            if session is not None:
                session.close()
        at_a, at_b, stepped = masters
        negative, positive = nodes[0], nodes[2]

        # settle the loop on the line
        gain = (stepped - at_b) / INPUT_STEP
        if not gain > 0:
            raise OffsetError(f"sampler {sampler} gain {gain:.4g} is not positive")
        master_line = trip_line(CODE_A, -at_a, CODE_B, -at_b)
        line = TripLine(master_line.offset / gain, master_line.slope / gain)
        code, out = settle(line, 0.0)
        start = clocked_start(positive, negative if code <= 0 else positive, code)
        return gain, line, code, out, (line.at(code) + line.slope, line.at(code) - line.slope), start

    @staticmethod
    def input_change(drive, level):
        return f"alter vinp dc={drive[0] + level / 2:.9g}\nalter vinn dc={drive[1] - level / 2:.9g}"

    def code_change(self, code):
        return "\n".join(f"alter vcode_{port} dc={value:.6g}"
                         for port, value in code_levels("t", code, TRIM_BITS, self.vdd).items())

    def clocked_run(self, sampler, body, options, stepping, label):
        """One clocked run, again with 1 ps steps if it stops on a too small step"""
        for max_step, folder in ((lane.TRANSIENT_MAX_STEP, label), (FINE_MAX_STEP, f"{label}_fine")):
            control = (lane.TRANSIENT_OPTIONS
                       + f"tran {lane.TRANSIENT_STEP} {CLOCKED_STOP:.6e} 0 {max_step}\n"
                       + "rusage all\nlet decision = v(sp) - v(sn)\n"
                       + f"meas tran above find decision at={HIGH_READ:.6e}\n"
                       + f"meas tran below find decision at={LOW_READ:.6e}\n")
            deck = self.sampler_deck(sampler, body + f".control\n{stepping}{control}.endc\n", options)
            try:
                return spice.run(deck, self.folder / folder, folder)
            except spice.SpiceError as error:
                if "Timestep too small" not in str(error) or max_step == FINE_MAX_STEP:
                    raise
                print(f"offset: {label} stopped on a too small step with {max_step} steps", flush=True)

    def decide(self, sampler, code, feed, drive, levels, start):
        """Clocked decisions at code with the input at levels[0], then at levels[1], from the cal input

        The op starts from .nodeset values of every plain node, from clocked_start.
        """
        print(f"offset: sampler {sampler} clocked at code {code}", flush=True)
        step = HIGH_READ + lane.TX_EDGE
        sources = tuple(f"pwl(0 {level:.9g} {HIGH_READ:.6e} {level:.9g} {step:.6e} {other:.9g})"
                        for level, other in ((drive[0] + levels[0] / 2, drive[0] + levels[1] / 2),
                                             (drive[1] - levels[0] / 2, drive[1] - levels[1] / 2)))
        clock = held_clock("ck", "ckp", "ckn", CLOCK_START)
        body = (sampler_circuit(sampler, code, feed, sources, clock, self.vdd)
                + "".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(start.items()))
                + ".save v(sp) v(sn)\n")
        name = f"clocked{sampler}"
        for index, (options, stepping) in enumerate(self.sampler_attempts):
            label = name if index == 0 else f"{name}_{index + 1}"
            try:
                log = self.clocked_run(sampler, body, options, stepping, label)
            except spice.SpiceError as error:
                if not any(text in str(error) for text in lane.OP_FAILED):
                    raise
                print(f"offset: {name} operating point failed with {options} {stepping.strip()}", flush=True)
                continue
            self.attempts[name] = index + 1
            values = spice.measures(log)
            missing = [key for key in ("above", "below") if key not in values]
            if missing:
                raise OffsetError(f"{name} lacks {missing}")
            return values["above"], values["below"]
        raise spice.SpiceError(f"{name}: no operating point with any of {len(self.sampler_attempts)} settings")

    def calibrate(self):
        """Calibrate every sampler as the logic does, release cal and return the figures

        The path deck gives the amplifier output with cal high and low. Each sampler deck holds the
        input at the cal-high output, reads the trim's code-to-trip line at codes A and B and the
        sampler's gain, and settles the logic's loop on that line. Releasing cal moves the input by
        the path's pair difference. A clocked run at the settled code puts the input one LSB above
        the trip and then one below, and counts the decisions that disagree.
        """
        high, low = self.path()
        drive = (high["amp_p"], high["amp_n"])
        pair = (low["amp_p"] - low["amp_n"]) - (high["amp_p"] - high["amp_n"])
        figures = {"path_mv": 1e3 * (high["amp_p"] - high["amp_n"]), "pair_mv": 1e3 * pair}
        lsbs, trips, failed, disagree = [], [], [], 0
        for k in range(SAMPLERS):
            gain, line, code, out, levels, start = self.states(k, high, drive)
            above, below = self.decide(k, code, high, drive, levels, start)
            disagree += int(above <= 0) + int(below >= 0)
            lsbs.append(line.slope)
            trips.append(line.at(code) - pair)
            failed.append(out)
            figures.update({f"code_s{k}": code, f"cal_fail_s{k}": int(out), f"lsb_s{k}_mv": 1e3 * line.slope,
                            f"sampler_gain_s{k}": gain, f"trip_s{k}_mv": 1e3 * trips[-1]})
        figures.update({"path_op_attempts": self.attempts["path"], "path_low_op_attempts": self.attempts["path_low"],
                        "sampler_op_attempts": max(value for key, value in self.attempts.items()
                                                   if key.startswith(("sampler", "clocked"))),
                        "confirm_disagreements": disagree,
                        "dc_offset_mv": 1e3 * max(abs(trip) for trip in trips),
                        "offset_mv": 1e3 * residual_bound(pair, lsbs, trips, failed)})
        return figures


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def worst_of(results):
    """Largest offset_mv over the runs that gave one, and the seeds whose run failed (None)"""
    values = [value for value in results.values() if value is not None]
    failed = sorted(seed for seed, value in results.items() if value is None)
    if not values:
        raise OffsetError("no run gave an offset")
    return max(values), failed


def by_hand(corner, seed):
    """Figures of one run outside signoff, in build/work, with the same draws as signoff's sample"""
    folder = spice.ROOT / "build" / "work" / f"offset-{corner}-{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text("".join(f".include {path}\n" for path in sorted((spice.ROOT / "circuits").glob("*.sp"))
                             if path.name != "lane.sp"))
    corner_data = spice.corners()[corner]
    return Bench(spice.header(corner, mismatch=True, seed=seed), cells, folder, corner_data["vdd"],
                 corner_data["params"]["vcc"], corner).calibrate()


def cpu_seconds():
    return lane.self_cpu_seconds() + lane.child_cpu_seconds()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of a run by hand")
    parser.add_argument("--samples", type=int, help="run seeds 1 to this many by hand and print the worst")
    args = parser.parse_args()
    if args.samples:
        if not args.corner:
            parser.error("--samples needs --corner")
        results = {}
        for seed in range(1, args.samples + 1):
            print(f"offset: {args.corner} seed {seed}", flush=True)
            before = cpu_seconds()
            try:
                results[seed] = by_hand(args.corner, seed)["offset_mv"]
                report({f"offset_mv_seed{seed}": results[seed], f"cpu_seconds_seed{seed}": cpu_seconds() - before})
            except (spice.SpiceError, OffsetError) as error:
                print(f"offset: seed {seed} failed: {error}", flush=True)
                results[seed] = None
        worst, failed = worst_of(results)
        report({"offset_mv": worst, "failed_runs": len(failed), "bench_cpu_seconds": cpu_seconds()})
        return 1 if failed else 0
    if args.corner:
        figures = by_hand(args.corner, args.seed)
    else:
        folder, cells = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        figures = Bench(header, cells, folder, float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_VCC"]), os.environ["SIGNOFF_CORNER"]).calibrate()
    figures["bench_cpu_seconds"] = cpu_seconds()
    figures["bench_cpu_minutes"] = figures["bench_cpu_seconds"] / 60
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
