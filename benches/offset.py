#!/usr/bin/env python3
"""Sampler offset after whole-path calibration"""
import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, spice  # noqa: E402

SAMPLERS = 5
CLOCK_RAMP = 4            # DC points over which a clock at rest balanced goes to p low
TRIM_BITS = 6
TRIM_LIMIT = 2 ** TRIM_BITS - 1
CODE_A, CODE_B = -40, 40
PAD_STEP = 0.01           # differential pad step for the path and sampler gains, volts
B1_CODE = 45              # the lowest delayed-tap code the lane's search found at any corner
DELAY_CODE = 8
MAIN_TAP_CODE = lane.MAIN_TAP_CODE

# clocked run, seconds from its operating point
CLOCK_PERIOD = lane.CLOCK_PERIOD
HOLD_FROM = 20e-12        # a clock at rest balanced goes to p low from here
HOLD_EDGE = 50e-12
CLOCK_START = 100e-12     # the clocks leave their trough
# The FIR peaks at 5 GHz, so a pad step overshoots about three times at the sampler and takes
# some 350 ps to settle within a tenth of an LSB.
LEVEL_SETTLE = 400e-12
SLAVE_DELAY = 60e-12      # decision edge to a readable slave output
HIGH_READ = CLOCK_START + CLOCK_PERIOD / 4 + 3 * lane.UI + SLAVE_DELAY
LOW_READ = HIGH_READ + LEVEL_SETTLE + CLOCK_PERIOD + SLAVE_DELAY
CLOCKED_STOP = LOW_READ + 40e-12


class OffsetError(RuntimeError):
    pass


# trim loop, shared with the model's block runs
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


def trip_from_master(master, gain):
    """Trip point relative to the sampler's present input, from its tracking master's output

    A master that tracks its preamp gives master = gain * (input - trip) near balance.
    """
    if not gain > 0:
        raise OffsetError(f"sampler gain {gain:.4g} is not positive")
    return -master / gain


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
        lines = [f"let offset_last = length({next(iter(expressions.values()))}) - 1"]
        for name, expression in expressions.items():
            lines += [f"let offset_{name} = ({expression})[offset_last]", f'echo "{name} = $&offset_{name}"']
        found = spice.measures(self.send("\n".join(lines)))
        missing = [name for name in expressions if name not in found]
        if missing:
            raise OffsetError(f"no value for {missing}")
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


# decks
def held_clock(name, positive, negative, start, phase, balanced):
    """A sampler clock for the clocked run

    It rests balanced at the op, or held with p low, and is held with p low from HOLD_FROM so
    that the master tracks. From its trough after start it runs, phase k rising a quarter
    period plus k UI after start.
    """
    levels = lane.SAMPLER_CLOCK
    half = levels["swing"] / 2
    sharpness = lane.clock_sharpness(lane.CLOCK_EDGE, CLOCK_PERIOD)
    trough = start + phase * lane.UI
    rise = trough + CLOCK_PERIOD / 4
    wave = (f"{half}*tanh({sharpness:.6f}*sin(2*pi*(time-{rise:.6e})/{CLOCK_PERIOD:.6e}))"
            f"/tanh({sharpness:.6f})")
    hold = f"-{half}*min(max((time-{HOLD_FROM:.6e})/{HOLD_EDGE:.6e}, 0), 1)" if balanced else f"-{half}"
    return clock_pair(name, positive, negative, lane.clock_common(levels), f"time < {trough:.6e} ? {hold} : {wave}")


def static_clock(name, positive, negative, vcc, low):
    """A sampler clock on DC sources, a fraction low of its half swing below balance on the p side"""
    common = vcc - lane.SAMPLER_CLOCK["cm_below_vcc"]
    half = lane.SAMPLER_CLOCK["swing"] / 2
    return (f"v{name}p {name}sp 0 {common - low * half:.6g}\nv{name}n {name}sn 0 {common + low * half:.6g}\n"
            f"r{name}p {name}sp {positive} 50\nr{name}n {name}sn {negative} 50\n")


def clock_levels(vcc, low):
    """alter lines that move every sampler clock to a fraction low of its half swing"""
    common = vcc - lane.SAMPLER_CLOCK["cm_below_vcc"]
    half = lane.SAMPLER_CLOCK["swing"] / 2
    return "\n".join(f"alter vck{phase}p dc={common - low * half:.6g}\nalter vck{phase}n dc={common + low * half:.6g}"
                     for phase in range(4))


def clock_pair(name, positive, negative, common, expression):
    return (f"v{name}p {name}sp {name}mp {common}\nb{name}p {name}mp 0 v = {expression}\n"
            f"v{name}n {name}sn {name}mn {common}\nb{name}n {name}mn 0 v = -({expression})\n"
            f"r{name}p {name}sp {positive} 50\nr{name}n {name}sn {negative} 50\n")


def settings(trims):
    return {"g0": MAIN_TAP_CODE, "b1": B1_CODE, "dly": DELAY_CODE, "trims": list(trims), "threshold": 0}


def circuit(trims, cal, pads, clocks):
    """The lane with its converters and deserialiser stood in

    The pads are driven from 50 ohm sources that sit at vcm, as the AC-coupled host does at rest,
    so that DC steps reach them. pads is the differential source as a SPICE value for vtxp.
    """
    front = (f"evcm txref 0 xlane.vcm 0 1\nvtxp txsp txref {pads}\netxn txsn txref txsp txref -1\n"
             "rtxp txsp padp 50\nrtxn txsn padn 50\n")
    return (lane.supplies() + front + lane.enable_source(None)
            + f"vcal calset 0 {'{vdd}' if cal else 0}\nrcal calset cal 100\n"
            + lane.lane_instance(lane.all_codes(settings(trims)), "en", cal="cal") + clocks
            + lane.static_clock("ckd", "ckdp", "ckdn", lane.CONVERTER_CLOCK))


def probes():
    names = {f"master{k}": f"v(xlane.xsmp{k}.mp)-v(xlane.xsmp{k}.mn)" for k in range(SAMPLERS)}
    names["amp"] = "v(xlane.ampp)-v(xlane.ampn)"
    return names


SLAVE_NODES = [f"xlane.s{k}{side}" for k in range(SAMPLERS) for side in "pn"]


def trim_sources(trims, vdd):
    """Source values that set every sampler's trim bits"""
    values = {}
    for sampler, code in enumerate(trims):
        for port, bit in lane.signed_bits(f"t{sampler}", code).items():
            values[f"vcode_{port}"] = vdd * bit
    return values


def level_pwl(high, low):
    """The p side's source: high from the op, stepped to low just after the high decisions are read"""
    return f"pwl(0 {high:.6g} {HIGH_READ:.6e} {high:.6g} {HIGH_READ + lane.TX_EDGE:.6e} {low:.6g})"


class Bench:
    def __init__(self, header, netlist, folder, vdd, vcc, op_attempts=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.vcc = vcc
        self.cells = self.folder / "cells_offset.sp"
        self.cells.write_text(lane.with_stand_ins(lane.inline_includes(netlist), ["cml2cmos", "deser"]))
        self.lane = lane.Bench(header, self.cells, self.folder)
        self.op_attempts = op_attempts or OP_ATTEMPTS
        self.attempts = {}

    def paused(self, name, body, points):
        """A DC sweep of points steps paused after its first, trying each op attempt in turn

        body(start) gives the deck's body for an attempt's start. Only a failed operating point
        moves on to the next attempt; any other error stops.
        """
        for index, (options, stepping, start) in enumerate(self.op_attempts):
            label = name if index == 0 else f"{name}_{index + 1}"
            session = Session(self.lane.deck(f"* {label}", body(start) + f".options {options}\n"),
                              self.folder / label, label)
            try:
                session.send(stepping.strip())
                session.sweep("vstate", points)
                session.send("rusage totiter")
            except spice.SpiceError as error:
                session.close()
                if not any(text in str(error) for text in lane.OP_FAILED):
                    raise
                print(f"offset: {name} operating point failed with {options} from {start}", flush=True)
                continue
            self.attempts[name] = index + 1
            return session, start
        raise spice.SpiceError(f"{name}: no operating point with any of {len(self.op_attempts)} attempts")

    def states(self):
        """Masters and amplifier output at the DC states of the calibration, clocks held so the masters track

        Cal high at codes A and B, cal low at code B, and cal low at code B with the pad step.
        Every master stays far from its balance there, so each slave holds a definite state and
        each point converges from the last.
        """
        names = probes()
        saved = sorted(set(re.findall(r"v\([^)]*\)", " ".join(names.values()))))

        def body(start):
            clocks = "".join(static_clock(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", self.vcc, start.clock_low)
                             for phase in range(4))
            return (circuit([start.code] * SAMPLERS, True, 0, clocks) + "vstate state 0 0\n" + self.lane.bias_state()
                    + f".save v(state) {' '.join(saved + [f'v({node})' for node in SLAVE_NODES])}\n")

        session, start = self.paused("states", body, 6 + CLOCK_RAMP)
        order = (start.code, CODE_B if start.code == CODE_A else CODE_A)
        states = {}
        try:
            # A clock at rest balanced goes to p low point by point. Otherwise the first code is
            # solved once more, because a vector of one point can't be indexed.
            for step in range(1, CLOCK_RAMP + 1 if start.clock_low < 1 else 2):
                if start.clock_low < 1:
                    session.send(clock_levels(self.vcc, step / CLOCK_RAMP))
                session.next_point()
            print(f"offset: cal high, trims at {order[0]}", flush=True)
            states[order[0]] = session.values(names)

            print(f"offset: cal high, trims at {order[1]}", flush=True)
            session.send("\n".join(f"alter {source} dc={value:.6g}"
                                   for source, value in trim_sources([order[1]] * SAMPLERS, self.vdd).items()))
            session.next_point()
            states[order[1]] = session.values(names)
            if order[1] != CODE_B:
                session.send("\n".join(f"alter {source} dc={value:.6g}"
                                       for source, value in trim_sources([CODE_B] * SAMPLERS, self.vdd).items()))
                session.next_point()

            print("offset: cal low, trims at code B", flush=True)
            session.send("alter vcal dc=0")
            session.next_point()
            states["data_b"] = session.values(names)

            print("offset: pad step", flush=True)
            session.send(f"alter vtxp dc={PAD_STEP:.6g}")
            session.next_point()
            states["step_b"] = session.values(names)
            slaves = session.values({node.replace(".", "_"): f"v({node})" for node in SLAVE_NODES})
        finally:
            session.close()
        states["cal_a"], states["cal_b"] = states.pop(CODE_A), states.pop(CODE_B)
        return states, {node: slaves[node.replace(".", "_")] for node in SLAVE_NODES}

    def calibrate(self):
        """Calibrate as the logic does, release cal and return the figures

        Each trim's code-to-trip line comes from the DC states at codes A and B with cal high, in
        master units, and the logic's loop is settled on it. Releasing cal moves every line by the
        same input step, the difference between the calibration pair and the input pair, read at
        code B. The DC trips leave out each master's own latch pair, which the tracking master
        never switches on, so one clocked run puts the input one LSB above the highest trip and
        one below the lowest and counts the decisions that disagree.
        """
        states, slaves = self.states()
        lines = [trip_line(CODE_A, -states["cal_a"][f"master{k}"], CODE_B, -states["cal_b"][f"master{k}"])
                 for k in range(SAMPLERS)]
        settled = [settle(line, 0.0) for line in lines]
        codes = [code for code, _ in settled]
        print(f"offset: settled codes {codes}", flush=True)

        # gains, LSBs and the trips after release
        data, step = states["data_b"], states["step_b"]
        swing = step["amp"] - data["amp"]
        path_gain = swing / PAD_STEP
        if not path_gain > 0:
            raise OffsetError(f"pad to sampler gain {path_gain:.4g} is not positive")
        gains = [(step[f"master{k}"] - data[f"master{k}"]) / swing for k in range(SAMPLERS)]
        release = [states["cal_b"][f"master{k}"] - data[f"master{k}"] for k in range(SAMPLERS)]
        # each master's tracked output after release at its settled code, from the trim line
        released = [-(lines[k].at(codes[k]) + release[k]) for k in range(SAMPLERS)]
        trips = [trip_from_master(master, gain) for master, gain in zip(released, gains)]
        lsbs = [line.slope / gain for line, gain in zip(lines, gains)]
        pair = data["amp"] - states["cal_b"]["amp"]

        # clocked decisions one LSB above the highest trip and one below the lowest
        high = max(trips) + max(lsbs)
        low = min(trips) - max(lsbs)
        above, below = self.decide(codes, high / path_gain, low / path_gain, slaves)

        figures = {"states_op_attempts": self.attempts["states"], "clocked_op_attempts": self.attempts["clocked"],
                   "path_gain": path_gain, "pair_mv": 1e3 * pair}
        for k in range(SAMPLERS):
            figures[f"code_s{k}"] = codes[k]
            figures[f"cal_fail_s{k}"] = int(settled[k][1])
            figures[f"lsb_s{k}_mv"] = 1e3 * lsbs[k]
            figures[f"sampler_gain_s{k}"] = gains[k]
            figures[f"trip_s{k}_mv"] = 1e3 * trips[k]
        disagree = sum(int(above[k] <= 0) + int(below[k] >= 0) for k in range(SAMPLERS))
        figures.update({"confirm_high_mv": 1e3 * high, "confirm_low_mv": 1e3 * low,
                        "confirm_disagreements": disagree,
                        "dc_offset_mv": 1e3 * max(abs(trip) for trip in trips),
                        "offset_mv": 1e3 * residual_bound(pair, lsbs, trips, [failed for _, failed in settled])})
        return figures

    def decide(self, codes, high, low, slaves):
        """Each sampler's clocked decision with the pad source at high, then at low, cal low

        The op starts from the slaves' outputs at code B, because a slave that holds a nearly
        balanced master is a hard operating point of its own.
        """
        print("offset: clocked decisions at +-1 LSB of input", flush=True)
        measures = "".join(f"let decision{k} = v(xlane.s{k}p) - v(xlane.s{k}n)\n"
                           f"meas tran above{k} find decision{k} at={HIGH_READ:.6e}\n"
                           f"meas tran below{k} find decision{k} at={LOW_READ:.6e}\n"
                           for k in range(SAMPLERS))
        saved = " ".join(f"v({node})" for node in SLAVE_NODES)
        control = (lane.TRANSIENT_OPTIONS
                   + f"tran {lane.TRANSIENT_STEP} {CLOCKED_STOP:.6e} 0 {lane.TRANSIENT_MAX_STEP}\n"
                   + "rusage totiter\n" + measures)
        log = None
        for index, (options, stepping, start) in enumerate(self.op_attempts):
            clocks = "".join(held_clock(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", CLOCK_START, phase,
                                        start.clock_low < 1) for phase in range(4))
            body = (circuit(codes, False, level_pwl(high, low), clocks) + self.lane.bias_state()
                    + "".join(f".nodeset v({node})={value:.6g}\n" for node, value in slaves.items())
                    + f".save {saved}\n.options {options}\n.control\n{stepping}{control}.endc\n")
            try:
                log = self.lane.run("clocked" if index == 0 else f"clocked_{index + 1}", body)
            except spice.SpiceError as error:
                if not any(text in str(error) for text in lane.OP_FAILED):
                    raise
                print(f"offset: clocked operating point failed with {options} from {start}", flush=True)
                continue
            self.attempts["clocked"] = index + 1
            break
        if log is None:
            raise spice.SpiceError(f"clocked: no operating point with any of {len(self.op_attempts)} attempts")
        values = spice.measures(log)
        missing = [name for k in range(SAMPLERS) for name in (f"above{k}", f"below{k}") if name not in values]
        if missing:
            raise OffsetError(f"clocked run lacks {missing}")
        return [values[f"above{k}"] for k in range(SAMPLERS)], [values[f"below{k}"] for k in range(SAMPLERS)]


# op settings in order: gmin stepping first, which converged at tt, then the lane's list
@dataclass(frozen=True)
class Start:
    """Where an op attempt starts: the trims' code and how far below balance the clocks' p sides sit"""
    code: int
    clock_low: float

    def __str__(self):
        return f"code {self.code} with the clocks {'held low' if self.clock_low == 1 else 'balanced'}"


# Op attempts in order. Whether gmin stepping got through moved with the mismatch sample, the
# trims' code and the clocks' rest: at tt seed 2 every setting failed at code -40 with the
# clocks held low and +63 converged, and at seed 3 -40 converged with the clocks balanced.
OP_ATTEMPTS = tuple((options, stepping, Start(code, low))
                    for options, stepping in (("gmin=1e-9", lane.GMIN_STEPPING), ("gmin=1e-10", lane.GMIN_STEPPING))
                    for code, low in ((CODE_A, 1.0), (CODE_A, 0.0), (CODE_B, 1.0), (CODE_B, 0.0)))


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
                 corner_data["params"]["vcc"]).calibrate()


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
            try:
                results[seed] = by_hand(args.corner, seed)["offset_mv"]
                report({f"offset_mv_seed{seed}": results[seed]})
            except (spice.SpiceError, OffsetError) as error:
                print(f"offset: seed {seed} failed: {error}", flush=True)
                results[seed] = None
        worst, failed = worst_of(results)
        report({"offset_mv": worst, "failed_runs": len(failed),
                "bench_cpu_seconds": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime})
        return 1 if failed else 0
    if args.corner:
        figures = by_hand(args.corner, args.seed)
    else:
        folder, cells = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        figures = Bench(header, cells, folder, float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_VCC"])).calibrate()
    figures["bench_cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
