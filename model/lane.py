#!/usr/bin/env python3
"""copper-tap lane bench"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, spice  # noqa: E402

ROOT = spice.ROOT
UI = 100e-12
WORD = 40

# bench transmitter
TX_SWING = 0.4            # open-circuit volts per side, 1.6 Vppd differential
TX_EDGE = 25e-12 / 0.6    # 0 to 100 % ramp of a 25 ps 20-80 % edge
PAD_CAP = 200e-15
COUPLING = 100e-9

# bench clocks: CML levels below VCC, 50 ohm per side
CLOCK_PERIOD = 4 * UI
CLOCK_EDGE = 20e-12 / 0.6
SAMPLER_CLOCK = {"cm_below_vcc": 1.0, "swing": 0.2}     # sampler latch clock, single-ended peak to peak
CONVERTER_CLOCK = {"cm_below_vcc": 0.14, "swing": 0.27}  # the level of a sampler output

# run plan, in bits of 100 ps
LEAD_BITS = 40            # channel delay and start-up, not compared
CLOCK_START_BITS = 36     # data reaches the samplers after about 30 UI
PULSE_LEAD = 25           # bits of -1 ahead of the isolated +1
ACTIVE_BITS = 230
IDLE_BITS = 40
WAKE_BITS = 20

CODE_BITS = {"g0": 6, "b1": 6, "dly": 4}

# The trapezoidal rule stalled the lane's transient at a clock edge, so transients run with gear
# at reltol 2e-3. Set only for the transient, because the operating point failed with them.
TRANSIENT_OPTIONS = "option method=gear\noption reltol=2e-3\n"
LANE_START = 0.2e-9
WORD_SETTLE = 6e-9        # deserialiser pipeline fill before words are compared
IDLE_SETTLE = 2e-9        # end of the idle stretch that is averaged
PIPELINE_BITS = 60

# timing of the blocks, from their own benches
SAMPLER_APERTURE = -15e-12   # clock crossing to sampling instant, sampler_tb at tt
SAMPLER_CLOCK_TO_Q = 28e-12
DESER_CLOCK_AFTER_D0 = 200e-12   # deser_tb clock_phase
MAIN_TAP_CODE = 32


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


def clock_levels(levels):
    """High and low levels of a CML clock side, as expressions of vcc"""
    return (f"{{vcc-{levels['cm_below_vcc']}+{levels['swing'] / 2}}}",
            f"{{vcc-{levels['cm_below_vcc']}-{levels['swing'] / 2}}}")


def clock_source(name, positive, negative, delay, levels, period=CLOCK_PERIOD, start=0.0):
    """Differential CML clock from pulse sources behind 50 ohm

    The p side rises at delay (modulo the period), no earlier than start; before its first edge
    the clock rests with p low and n high.
    """
    high, low = clock_levels(levels)
    width = period / 2 - CLOCK_EDGE
    first = delay % period
    while first - CLOCK_EDGE / 2 < start:
        first += period
    timing = f"{first - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {width:.6e} {period:.6e}"
    return (f"v{name}p {name}sp 0 pulse({low} {high} {timing})\n"
            f"v{name}n {name}sn 0 pulse({high} {low} {timing})\n"
            f"r{name}p {name}sp {positive} 50\n"
            f"r{name}n {name}sn {negative} 50\n")


def static_clock(name, positive, negative, levels):
    """A clock held with p low, for runs that need no sampling"""
    high, low = clock_levels(levels)
    return (f"v{name}p {name}sp 0 {low}\nv{name}n {name}sn 0 {high}\n"
            f"r{name}p {name}sp {positive} 50\nr{name}n {name}sn {negative} 50\n")


def code_bits(name, code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {name}={code} outside {width} bits")
    return {f"{name}_{bit}": (code >> bit) & 1 for bit in range(width)}


def signed_bits(name, code, width=6):
    if not -(2 ** width) < code < 2 ** width:
        raise ValueError(f"signed code {name}={code} outside {width} bits")
    bits = {f"{name}_s": int(code < 0)}
    bits.update(code_bits(name, abs(code), width))
    return bits


def lane_ports():
    text = (ROOT / "circuits" / "lane.sp").read_text()
    body = re.search(r"^\.subckt lane(.*?)(?=^[^+])", text, re.S | re.M)[1]
    return body.replace("+", " ").split()


def lane_instance(codes, en, cal="0", start_codes=None):
    """The lane's instance line with a source for each code bit; codes maps port name to 0 or 1

    Each bit starts at its start_codes value (default: its own) and moves to its code between
    0.1 and 0.6 ns, as a register write would, so runs that start from a shared operating point
    begin exactly there.
    """
    start_codes = start_codes or codes
    ports, sources = [], []
    for port in lane_ports():
        if port in codes:
            node = f"code_{port}"
            first = "{vdd}" if start_codes[port] else "0"
            last = "{vdd}" if codes[port] else "0"
            sources.append(f"vcode_{port} {node} 0 pwl(0 {first} 0.1n {first} 0.6n {last})")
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
    """en from a register stand-in behind 100 ohm, high but for an optional (from, to) stretch"""
    if idle is None:
        return "ven enable 0 {vdd}\nren enable en 100\n"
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


def initial_conditions(log, skip_prefix="xlane.xdes."):
    """.ic lines for every plain node voltage printed after an op, leaving out one block's nodes"""
    lines = []
    for name, value in PLAIN_NODE.findall(log.lower()):
        if name.startswith(skip_prefix) or "#" in name:
            continue
        lines.append(f".ic v({name})={float(value):.6g}")
    if len(lines) < 10:
        raise measure.MeasureError("operating point printed too few node voltages")
    return "\n".join(lines) + "\n"


def inline_includes(path):
    """A netlist's text with its .include lines replaced by the files they name, recursively"""
    path = Path(path)

    def expand(match):
        name = match[1].strip("\"'")
        return inline_includes((path.parent / name) if not Path(name).is_absolute() else name)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", expand, path.read_text())


def deser_stand_in():
    """The deserialiser's ports with nothing behind them, for the operating point of the rest

    Its inputs are CMOS gates, so they draw no DC current and the rest of the lane's operating
    point does not depend on it. Each output rests on 1 kohm and each input on 1 Gohm to vss;
    outputs left on 1 Gohm kept the operating point from converging.
    """
    inputs = ["d0", "d1", "d2", "d3", "e0", "clk", "en"]
    outputs = [f"q{index}" for index in range(WORD)] + [f"qe{index}" for index in range(10)] + ["wclk"]
    ports = " ".join(inputs + outputs) + " vdd vss"
    body = "".join(f"r{name} {name} vss 1k\n" for name in outputs)
    body += "".join(f"r{name} {name} vss 1g\n" for name in inputs)
    return f".subckt deser {ports}\n{body}.ends deser\n"


class Bench:
    """One corner's lane runs in one folder"""

    def __init__(self, header, netlist, folder, channel=None, delay_deck=None, label="transistor lane"):
        self.label = label
        self.header = header
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.channel = Path(channel or ROOT / "channel" / "channel.sp")
        self.delay_deck = Path(delay_deck or ROOT / "benches" / "fir_delay.sp")
        self.operating_point = None
        self.start_codes = None

    def deck(self, title, body, header=None, netlist=None):
        # A 10 Gohm shunt on every node and more DC iterations let the whole lane's operating
        # point converge; the shunts draw under a nanoampere a node.
        return (f"{title}\n{header or self.header}\n.options rshunt=1e10 itl1=400 itl2=200\n.include {netlist or self.netlist}\n"
                f".include {self.channel}\n.include {ROOT / 'circuits' / 'lane.sp'}\n{body}\n.end\n")

    def run(self, name, body, header=None, netlist=None):
        print(f"lane: running {name}", flush=True)
        return spice.run(self.deck(f"* {name}", body, header, netlist), self.folder / name, name)

    def without_deser(self):
        """The cells with the deserialiser replaced by its stand-in, written once per bench"""
        path = self.folder / "cells_without_deser.sp"
        if not path.exists():
            cells = inline_includes(self.netlist)
            cells, count = re.subn(r"(?ims)^\.subckt deser\s.*?^\.ends\b[^\n]*$", deser_stand_in(), cells)
            if count != 1:
                raise measure.MeasureError("netlist has no deser subcircuit to stand in for")
            self.folder.mkdir(parents=True, exist_ok=True)
            path.write_text(cells)
        return path

    def start_state(self, circuit):
        """Initial conditions from one operating point of everything but the deserialiser

        The deserialiser's dynamic registers have no reliable DC solution with the clock held, so
        every transient starts with uic from the rest of the lane's operating point, and the
        registers settle within their first clock cycles. The point is solved once, for the first
        run, at the start codes that every run's code bits begin from, because it converged slowly
        or not at all at some other codes.
        """
        if self.operating_point is None:
            self.operating_point = self.run("op_lane", circuit + ".control\nop\nlisting expand\nprint all\n.endc\n",
                                            netlist=self.without_deser())
        return initial_conditions(self.operating_point)

    # delay trim
    def delay_code(self):
        """Delay code nearest 100 ps, found at this process at 27 C and nominal supplies"""
        bench = self.delay_deck.read_text().split("\n", 1)[1]
        bench = re.sub(r"(?mi)^\.end\s*$", "", bench)
        log = self.run("delay_trim", bench, trim_header(self.header))
        values = spice.measures(log)
        delays = {int(key[len("delay_ps_d"):]): value for key, value in values.items()
                  if key.startswith("delay_ps_d")}
        if len(delays) != 2 ** CODE_BITS["dly"]:
            raise measure.MeasureError(f"delay trim deck gave {len(delays)} codes")
        code = min(delays, key=lambda key: abs(delays[key] - 100.0))
        return code, delays

    # pulse response and tap search
    def pulse(self, settings, name):
        """Isolated +1 among -1s through channel, pads, FIR and amplifier

        The line rests at 0 V, as in the lane run, so both share one operating point; it steps to
        -1 at once and sends the +1 PULSE_LEAD bits later.
        """
        bits = np.zeros(PULSE_LEAD + 55, dtype=int)
        bits[PULSE_LEAD] = 1
        start = 0.1e-9
        codes = all_codes(settings)
        circuit = (supplies() + bench_front(bits, start, idle_level=0.0) + enable_source(None)
                   + lane_instance(codes, "en", start_codes=self.start_codes) + "\n" + self.quiet_clocks())
        body = (circuit + self.start_state(circuit)
                + ".save v(xlane.firp) v(xlane.firn) v(xlane.ampp) v(xlane.ampn)\n"
                + ".control\nset wr_singlescale\nset wr_vecnames\n"
                + TRANSIENT_OPTIONS + f"tran 1p {start + len(bits) * UI:.6e} 0 4p uic\n"
                + "wrdata pulse.txt v(xlane.firp) v(xlane.firn) v(xlane.ampp) v(xlane.ampn)\n.endc\n")
        # The clocks are held, so the converters and deserialiser do nothing here; their stand-in
        # keeps the run short. The transient's own operating point failed where op converges, so
        # it starts from op's solution.
        self.run(name, body, netlist=self.without_deser())
        data = np.loadtxt(self.folder / name / "pulse.txt", skiprows=1)
        time = data[:, 0]
        fir = data[:, 1] - data[:, 2]
        amp = data[:, 3] - data[:, 4]
        sent = start + PULSE_LEAD * UI
        return time, fir, amp, sent

    @staticmethod
    def cursors(time, value, sent):
        """Main cursor time and the pulse's first post-cursor, relative to the settled -1 level

        The -1 step from rest arrives first; the +1 follows PULSE_LEAD bits after it, so the peak
        is searched from half that lead after the step's arrival, and the -1 level is taken just
        ahead of the peak, before its precursor.
        """
        start = sent - PULSE_LEAD * UI
        rest = value[time <= start].mean() if np.any(time <= start) else value[0]
        after = time > start
        low = np.min(value[after])
        arrived = time[after][np.argmax(value[after] < (rest + low) / 2)]
        window = (time > arrived + PULSE_LEAD * UI / 2) & (time < arrived + PULSE_LEAD * UI + 20 * UI)
        if not np.any(window):
            raise measure.MeasureError("pulse run too short for its cursor")
        peak_index = np.argmax(np.where(window, value, -np.inf))
        peak_time = time[peak_index]
        base_mask = (time > peak_time - 4 * UI) & (time < peak_time - 1.5 * UI)
        if not np.any(base_mask):
            raise measure.MeasureError("pulse run too short for a baseline")
        base = value[base_mask].mean()
        main = (value[peak_index] - base) / 2
        post = (measure.sample_at(time, value, [peak_time + UI])[0] - base) / 2
        return peak_time, main, post

    def quiet_clocks(self):
        """Clocks held still: with no data at their inputs the latches would sit exactly balanced"""
        return "".join(static_clock(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", SAMPLER_CLOCK)
                       for phase in range(4)) + static_clock("ckd", "ckdp", "ckdn", CONVERTER_CLOCK)

    def tap_code(self, settings):
        """Delayed-tap code that zeroes the first post-cursor at the FIR output

        The post-cursor falls as b1 rises. It is taken at codes 0 and 63, the zero is interpolated,
        and the interpolated code and its neighbour on the far side of zero are simulated to pick
        the one nearer zero. Returns the code and the pulse runs by code.
        """
        pulses, posts = {}, {}

        def post_at(code):
            if code not in posts:
                pulses[code] = self.pulse({**settings, "b1": code}, f"pulse_b1_{code}")
                time, fir, _, sent = pulses[code]
                posts[code] = self.cursors(time, fir, sent)[2]
            return posts[code]

        low, high = post_at(0), post_at(63)
        if low <= 0:
            return 0, pulses
        if high >= 0:
            return 63, pulses
        guess = int(np.clip(round(63 * low / (low - high)), 1, 62))
        neighbour = guess + 1 if post_at(guess) > 0 else guess - 1
        post_at(neighbour)
        return min(posts, key=lambda code: abs(posts[code])), pulses

    # operating points, active and idle
    def stress(self):
        """Device voltages at the shared operating point (active, b1 = 0)"""
        if self.operating_point is None:
            raise measure.MeasureError("no operating point has been solved yet")
        return device_stress(self.operating_point)

    # the whole lane
    def lane(self, settings, sample_delay, converter_delay):
        bits = measure.prbs7(127)
        total_bits = LEAD_BITS + ACTIVE_BITS + IDLE_BITS + WAKE_BITS
        sent = np.resize(bits, total_bits)
        start = LANE_START
        idle_from = start + (LEAD_BITS + ACTIVE_BITS) * UI
        idle_to = idle_from + IDLE_BITS * UI
        stop = idle_to + WAKE_BITS * UI
        enable = enable_source((idle_from, idle_to))
        # Clocks start once data reaches the samplers, so no latch decides on a balanced input.
        clocks_from = start + CLOCK_START_BITS * UI
        clocks = "".join(clock_source(f"ck{phase}", f"ck{phase}p", f"ck{phase}n", sample_delay + phase * UI,
                                      SAMPLER_CLOCK, start=clocks_from) for phase in range(4))
        clocks += clock_source("ckd", "ckdp", "ckdn", converter_delay, CONVERTER_CLOCK, start=clocks_from)
        words = " ".join(f"v(q{index})" for index in range(WORD))
        currents = ("i(vvcc) i(vvdd) " + " ".join(
            f"i(v.xlane.vi{supply}_{block})" for supply, block in BLOCK_SUPPLIES))
        probes = f"v(wclk) v(xlane.firp) v(xlane.firn) {words} {currents}"
        circuit = (supplies() + bench_front(sent, start, idle_level=0.0) + enable
                   + lane_instance(all_codes(settings), "en", start_codes=self.start_codes) + "\n" + clocks)
        body = (circuit + self.start_state(circuit)
                + f".save {probes}\n"
                + ".control\nset wr_singlescale\nset wr_vecnames\n"
                + TRANSIENT_OPTIONS + f"tran 1p {stop:.6e} 0 4p uic\n"
                + f"wrdata lane.txt {probes}\n.endc\n")
        self.run("lane", body)
        table = np.loadtxt(self.folder / "lane" / "lane.txt", skiprows=1)
        names = (self.folder / "lane" / "lane.txt").read_text().split("\n", 1)[0].split()
        return {"table": table, "names": names, "sent": sent, "start": start,
                "idle_from": idle_from, "idle_to": idle_to, "stop": stop}


# device stress at an operating point
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*([qn])\.(\S+)\s+(.*)$", re.M)
NODE_VALUE = re.compile(r"^(\S+) = ([-+0-9.eE]+)\s*$", re.M)
TAIL_EMITTER = 0.15        # emitters this close to vss belong to tails and mirrors


def device_stress(log):
    """Largest HBT and sg13_lv terminal voltages from 'listing expand' and 'print all' after an op

    HBTs whose emitter sits within TAIL_EMITTER of vss count as tails and mirrors, the rest as
    signal devices. Returns a dict of figures in volts.
    """
    volts = {name.lower(): float(value) for name, value in NODE_VALUE.findall(log)}
    volts["0"] = 0.0

    def node(name):
        if name.lower() not in volts:
            raise measure.MeasureError(f"no operating-point voltage for node {name}")
        return volts[name.lower()]

    signal, tail, base_collector, gate, terminal = [], [], [], [], []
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


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-after", choices=["trim", "taps"], help="end after a step, while designing")
    args = parser.parse_args()
    bench = Bench(Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"],
                  os.environ["SIGNOFF_DIR"])
    run_lane(bench, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]), args.stop_after)
    return 0


def run_lane(bench, vdd, vcc, stop_after=None, stress=True):
    """Trim, tap search and the whole lane at one corner; prints and returns the figures"""
    figures = {}

    # delay trim at 27 C
    delay_code, delays = bench.delay_code()
    figures.update({"delay_code": delay_code, "delay_ps": delays[delay_code]})
    report(figures)
    if stop_after == "trim":
        return figures

    # delayed tap by post-cursor search
    settings = {"g0": MAIN_TAP_CODE, "b1": 0, "dly": delay_code, "trims": [0] * 5, "threshold": 0}
    bench.start_codes = all_codes(settings)
    b1, pulses = bench.tap_code(settings)
    settings["b1"] = b1
    time, fir, amp, sent = pulses[b1]
    fir_peak, fir_main, fir_post = bench.cursors(time, fir, sent)
    amp_peak, amp_main, amp_post = bench.cursors(time, amp, sent)
    taps = {"b1_code": b1, "codes_from_logic": 0, "fir_main_cursor_mv": 1e3 * fir_main,
            "fir_post_cursor_mv": 1e3 * fir_post, "amp_main_cursor_mv": 1e3 * amp_main}
    report(taps)
    figures.update(taps)
    if stop_after == "taps":
        return figures

    # device voltages, active and idle
    if stress:
        values = {f"active_{key}": value for key, value in bench.stress().items()}
        report(values)
        figures.update(values)

    # clocks from the amplifier's cursor
    latency = amp_peak - sent
    sample_delay = LANE_START + latency - SAMPLER_APERTURE
    converter_delay = sample_delay + SAMPLER_CLOCK_TO_Q + DESER_CLOCK_AFTER_D0
    report({"latency_ps": 1e12 * latency})
    figures["latency_ps"] = 1e12 * latency

    # whole lane
    run = bench.lane(settings, sample_delay, converter_delay)
    lane_figures = evaluate(run, vdd, vcc, fir_peak - sent)
    eye_plot(run, bench.folder / "eye.png",
             f"FIR output, {lane_figures['bits_compared']} PRBS7 bits, {bench.label}")
    report(lane_figures)
    figures.update(lane_figures)
    return figures


def column(run, name):
    names = [word.lower() for word in run["names"]]
    if name.lower() not in names:
        raise measure.MeasureError(f"lane output lacks {name}")
    return run["table"][:, names.index(name.lower())]


def evaluate(run, vdd, vcc, fir_latency):
    """Bits, eye, energy and idle figures of one lane run"""
    time = run["table"][:, 0]
    figures = {}

    # words in the active stretch
    window = (run["start"] + LEAD_BITS * UI + WORD_SETTLE, run["idle_from"])
    columns = [column(run, f"v(q{index})") for index in range(WORD)]
    instants, words = read_words(time, column(run, "v(wclk)"), columns, vdd, window)
    received = measure.words_to_bits(words)
    pattern = measure.prbs7(127)
    errors, compared, offset = measure.compare(pattern, received)
    figures.update({"errors": errors, "bits_compared": compared, "words_compared": len(words)})

    # the same bits at the FIR output
    first_bit = first_sent_bit(instants[0], offset, run["start"])
    bits = run["sent"][first_bit:first_bit + compared]
    fir = column(run, "v(xlane.firp)") - column(run, "v(xlane.firn)")
    first = run["start"] + first_bit * UI + fir_latency - UI / 2
    height, width, _ = measure.eye(time, fir, bits, first, UI)
    figures.update({"fir_eye_height_mv": 1e3 * height, "fir_eye_width_ui": width})
    run["eye"] = (time, fir, first, compared)

    # power, active and idle
    supply = [(-column(run, "i(vvcc)"), vcc), (-column(run, "i(vvdd)"), vdd)]
    active = measure.mean_power(time, supply, instants[0] - WORD * UI, instants[-1])
    idle = measure.mean_power(time, supply, run["idle_to"] - IDLE_SETTLE, run["idle_to"])
    figures.update({"active_mw": 1e3 * active, "idle_mw": 1e3 * idle,
                    "energy_pj_per_bit": measure.energy_pj_per_bit(active, 1 / UI),
                    "idle_ratio_pct": 100 * idle / active})
    for supply_name, block in BLOCK_SUPPLIES:
        current = column(run, f"i(v.xlane.vi{supply_name}_{block})")
        mask = (time >= instants[0] - WORD * UI) & (time <= instants[-1])
        figures[f"i{supply_name}_{block}_ma"] = 1e3 * abs(float(np.mean(current[mask])))

    # word clock through idle
    wclk = column(run, "v(wclk)") > vdd / 2
    edges = np.nonzero(wclk[:-1] & ~wclk[1:])[0]
    in_idle = [index for index in edges if run["idle_from"] <= time[index] <= run["idle_to"]]
    expected = int((run["idle_to"] - run["idle_from"]) // (10 * CLOCK_PERIOD))
    figures.update({"wclk_edges_idle": len(in_idle), "wclk_ran_in_idle": int(len(in_idle) >= expected)})
    return figures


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
