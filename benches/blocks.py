"""Block runs for the statistical model"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lane, measure, spice
from model.pulse import Pulse

ROOT = spice.ROOT
UI = lane.UI
EDGE = lane.TX_EDGE

# pulse runs: a step from rest to -1, an isolated +1, then a 200 ps +1
STEP_BITS = 20
SINGLE_BITS = 22
LATENCY_BITS = 32         # channel, pads and FIR take about 28 UI at tt
RECORD_BITS = 8           # kept after the last symbol arrives
TAIL_FIT_BITS = 6         # last stretch of the step whose decay is carried on
# The lane's 4 ps limit guards clock edges, and pulse runs hold their clocks. At code 63 and tt,
# 5 ps moved no cursor by more than 0.3 mV and took a fifth less time.
PULSE_MAX_STEP = "5p"

# delay per trim code, from ac runs of the FIR delay deck's circuit
DELAY_DECK = ROOT / "benches" / "fir_delay.sp"
AC_POINTS = 200
AC_SPACING = 250e6        # harmonics of the deck's 4 ns square wave

# sampler timing deck
SAMPLER_DECK = ROOT / "benches" / "sampler_timing.sp"

# noise
NOISE_START = 10e6
NOISE_STOP = 100e9

# mismatch seeds of the delay cell's spread
SPREAD_SEEDS = (1, 2, 3)

# wake from idle
WAKE_AT = 1e-9
WAKE_RUN = 1.2e-6
# Transient settings tried in turn while a run stops on a too small step. At ff_hot and b1 = 48
# the default reltol stopped 15 ns after en rose with 5 ns and 2 ns steps alike, and reltol 1e-4
# ran; 0.5 ns steps ran as well and gave the same settling times within 1 ns.
WAKE_ATTEMPTS = (("2n", "reltol=1e-4"), ("500p", "reltol=1e-4"))
WAKE_TOLERANCE = 0.01
WAKE_SUPPLIES = ("cc_bias", "dd_bias", "cc_fir", "cc_amp", "cc_smp", "dd_dac")


class BlockError(measure.MeasureError):
    pass


# delay per trim code
def ac_delay_deck(codes, path=DELAY_DECK, chain=None):
    """The FIR delay deck's circuit with its step sources driven by ac, and one ac run per code

    The first run is the main tap alone at b1 = 0, then b1 = 63 at each dly code. Every run
    appends its differential response to response.txt. With chain set to a dly code, one run at
    b1 = 63 and that code records the chain's start and end (n0 and n4 of the FIR) instead.
    Returns the deck body and the step source's pulse parameters.
    """
    text = Path(path).read_text().split("\n", 1)[1]
    circuit = text.split("\n.control", 1)[0]
    pulses = re.findall(r"(?m)^vstep([pn]) (\S+) (\S+) pulse\(([^)]*)\)\s*$", circuit)
    if sorted(side for side, *_ in pulses) != ["n", "p"]:
        raise BlockError(f"{path} has no vstepp and vstepn pulse sources")
    for side, plus, minus, _ in pulses:
        phase = " 180" if side == "n" else ""
        circuit = re.sub(rf"(?m)^vstep{side} .*$", f"vstep{side} {plus} {minus} dc 0 ac 0.5{phase}", circuit)
    parameters = [spice_number(word) for word in dict((side, shape) for side, _, _, shape in pulses)["p"].split()]

    sweep = f"ac lin {AC_POINTS} {AC_SPACING:.6e} {AC_POINTS * AC_SPACING:.6e}\n"

    def record(positive, negative):
        return (f"let hr = real(v({positive})-v({negative}))\nlet hi = imag(v({positive})-v({negative}))\n"
                "wrdata response.txt hr hi\n")

    def code_bits(code):
        return "".join(f"alter vd{bit} dc={'$&vddc' if (code >> bit) & 1 else 0}\n" for bit in range(4))

    # Skip direct Newton: it fails on the FIR's idle slices and costs 400 iterations before gmin stepping.
    control = ".control\nset appendwrite\n" + lane.GMIN_STEPPING
    if chain is not None:
        circuit += "\n.save v(xf.n0p) v(xf.n0n) v(xf.n4p) v(xf.n4n)"
        control += "".join(f"alter vb{bit} dc=$&vddc\n" for bit in range(6)) + code_bits(chain)
        control += sweep + record("xf.n0p", "xf.n0n") + record("xf.n4p", "xf.n4n")
    else:
        control += sweep + record("outp", "outn")
        control += "".join(f"alter vb{bit} dc=$&vddc\n" for bit in range(6))
        for code in codes:
            control += code_bits(code) + sweep + record("outp", "outn")
    return circuit + "\n" + control + "rusage all\n.endc\n", parameters


def spice_number(word):
    """A SPICE number with its scale suffix"""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", word.lower())
    if match is None:
        raise BlockError(f"unreadable number {word}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, None: 1.0}[match[2]]
    return float(match[1]) * scale


def read_responses(path, count):
    """Frequency and complex response of each ac run that response.txt holds"""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (count * AC_POINTS, 4):
        raise BlockError(f"{path} holds {data.shape[0]} rows, {count * AC_POINTS} expected")
    blocks = data.reshape(count, AC_POINTS, 4)
    frequency = blocks[0, :, 0]
    if not np.allclose(frequency, AC_SPACING * np.arange(1, AC_POINTS + 1), rtol=1e-6):
        raise BlockError("ac frequencies are not the square wave's harmonics")
    return frequency, [block[:, 1] + 1j * block[:, 3] for block in blocks]


def square_wave(times, low, high, delay, rise, fall, width, period):
    """A SPICE pulse source's value at the given times, repeated every period"""
    local = (np.asarray(times) - delay) % period
    value = np.full(local.shape, float(high))
    value = np.where(local < rise, low + (high - low) * local / rise, value)
    falling = (local >= rise + width) & (local < rise + width + fall)
    value = np.where(falling, high - (high - low) * (local - rise - width) / fall, value)
    return np.where(local >= rise + width + fall, low, value)


def periodic_response(frequency, response, parameters, times, samples=16384):
    """Steady-state output of a linear response to the deck's periodic pulse source

    The source is expanded in a Fourier series over its period, each harmonic is multiplied by the
    response at that frequency, and the series is summed at the given times. frequency must hold
    the harmonics 1, 2, ... of the period.
    """
    low, high, delay, rise, fall, width, period = parameters
    grid = np.arange(samples) * period / samples
    spectrum = np.fft.rfft(square_wave(grid, low, high, delay, rise, fall, width, period)) / samples
    harmonics = np.rint(np.asarray(frequency) * period).astype(int)
    if harmonics[0] != 1 or np.any(np.diff(harmonics) != 1) or harmonics[-1] >= samples // 2:
        raise BlockError("response is not sampled at the source's harmonics")
    phase = np.exp(2j * np.pi * np.outer(times, frequency))
    dc = spectrum[0].real * response[0].real
    return dc + 2 * np.real(phase @ (spectrum[harmonics] * response))


def last_midpoint_crossing(times, value):
    """Time of the last upward crossing of a step's midpoint, between its first and last value"""
    if value[-1] == value[0]:
        raise BlockError("step has no height")
    share = (value - value[0]) / (value[-1] - value[0]) - 0.5
    below = np.nonzero(share < 0)[0]
    if below.size == 0 or below[-1] + 1 >= share.size:
        raise BlockError("step never crosses its midpoint")
    index = below[-1]
    return times[index] - share[index] * (times[index + 1] - times[index]) / (share[index + 1] - share[index])


def tap_delays(frequency, responses, parameters, stop=800e-12, step=0.5e-12):
    """Delay from the main tap's step to the delayed tap's, for each response after the first

    As in benches/fir_delay.sp, each step is timed at its last midpoint crossing, and the delayed
    tap's share is the response less the main tap's.
    """
    times = np.arange(0, stop, step)
    main = periodic_response(frequency, responses[0], parameters, times)
    reference = last_midpoint_crossing(times, main)
    return [last_midpoint_crossing(times, periodic_response(frequency, response, parameters, times) - main)
            - reference for response in responses[1:]]


def delay_per_code(bench, header, name="delay_ac", codes=range(16)):
    """Tap-to-tap delay in seconds for each dly code, at the header's conditions"""
    codes = list(codes)
    body, parameters = ac_delay_deck(codes)
    bench.run(name, body, header)
    frequency, responses = read_responses(bench.folder / name / "response.txt", len(codes) + 1)
    return dict(zip(codes, tap_delays(frequency, responses, parameters)))


def delay_code(bench):
    """Delay code nearest 100 ps, at this process at 27 C and nominal supplies"""
    delays = delay_per_code(bench, lane.trim_header(bench.header))
    return min(delays, key=lambda code: abs(delays[code] - UI)), delays


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and one seed"""
    text, count = re.subn(r"(?m)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?\s*$",
                          r"\1_mismatch", header)
    if count != 5:
        raise BlockError(f"header has {count} of the five model sections that carry mismatch")
    text, count = re.subn(r"(?m)^\.option\s+seed=\S*\s*$", f".option seed={seed}", text)
    if count != 1:
        raise BlockError("header has no single .option seed line")
    return text


def delay_spread(bench, code, seeds=SPREAD_SEEDS):
    """Delay of the delay chain, buffer output to the delayed tap's input, at one code for each seed

    One ac run a seed, at b1 = 63 and the trimmed code, times the step at the chain's end
    against the step at its start. The chain holds the delay cells, whose spread the model takes.
    """
    body, parameters = ac_delay_deck([], chain=code)
    delays = {}
    for seed in seeds:
        name = f"spread_{seed}"
        bench.run(name, body, mismatch_header(bench.header, seed))
        frequency, responses = read_responses(bench.folder / name / "response.txt", 2)
        times = np.arange(0, 800e-12, 0.5e-12)
        start, end = (last_midpoint_crossing(times, periodic_response(frequency, response, parameters, times))
                      for response in responses)
        delays[seed] = end - start
    return delays


# pulse runs on the front end
@dataclass
class PulseRun:
    time: np.ndarray
    fir: np.ndarray
    amp: np.ndarray
    start: float          # the step to -1 ends here
    single: float         # the isolated +1 is sent here
    double: float         # the 200 ps +1 is sent here
    common: float         # the amplifier's output common level at the operating point


def pulse_bits():
    """Bits of a pulse run, 1 for +1 and 0 for -1, ending on a -1 that the transmitter then holds"""
    return np.array([0] * STEP_BITS + [1] + [0] * SINGLE_BITS + [1, 1, 0])


def front_start(bench):
    """Start of every front-end run: the bias block's .nodeset values and straight gmin stepping

    Direct Newton failed on the front end's op after 400 iterations at tt. .nodeset values of every
    node from one op let a pulse run at that op's code converge in 13 iterations, but at another
    code, and at ss at any code, the op fell to gmin stepping with every node held and took up to
    57 s of a 70 s run.
    """
    return bench.bias_state(), lane.GMIN_STEPPING


def pulse_run(bench, settings, name):
    """A step to -1, an isolated +1 and a 200 ps +1 through channel, pads, FIR and amplifier"""
    bits = pulse_bits()
    start = 0.1e-9
    stop = start + (len(bits) - 1 + LATENCY_BITS + RECORD_BITS) * UI
    circuit = bench.pulse_circuit(bits, start, settings)
    nodes, stepping = front_start(bench)
    probes = "v(xlane.firp) v(xlane.firn) v(xlane.ampp) v(xlane.ampn)"
    body = (circuit + nodes + f".save {probes}\n"
            + ".control\n" + stepping + "set wr_singlescale\nset wr_vecnames\n" + lane.TRANSIENT_OPTIONS
            + f"tran {lane.TRANSIENT_STEP} {stop:.6e} 0 {PULSE_MAX_STEP}\nrusage all\n"
            + f"wrdata pulse.txt {probes}\n.endc\n")
    bench.run(name, body, netlist=bench.front_end())
    table = lane.read_table(bench.folder / name / "pulse.txt")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise BlockError(f"{name} ends at {table['time'][-1]:.3e} s")
    fir = table["v(xlane.firp)"] - table["v(xlane.firn)"]
    amp = table["v(xlane.ampp)"] - table["v(xlane.ampn)"]
    common = (table["v(xlane.ampp)"][0] + table["v(xlane.ampn)"][0]) / 2
    return PulseRun(table["time"], fir, amp, start, start + STEP_BITS * UI, start + (STEP_BITS + 1 + SINGLE_BITS) * UI,
                    common)


# pulses from a pulse run
def uniform(time, value, step=1e-12):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def geometric_tail(values, per_ui, fit_bits, extra_bits):
    """values continued by extra_bits UI, each UI the one before times the decay of the last fit_bits

    The decay per UI is the ratio of the last half of the fit stretch to the first half, in mean
    magnitude, taken per UI and held under 0.95.
    """
    half = fit_bits // 2 * per_ui
    if values.size < 2 * half or half == 0:
        raise BlockError("pulse record too short to carry its tail on")
    later = np.mean(np.abs(values[-half:]))
    earlier = np.mean(np.abs(values[-2 * half:-half]))
    ratio = 0.0 if earlier == 0 else min(0.95, (later / earlier) ** (1 / (fit_bits // 2)))
    last = values[-per_ui:]
    pieces = [values]
    for _ in range(extra_bits):
        last = last * ratio
        pieces.append(last)
    return np.concatenate(pieces)


def step_arrival(grid, settling, after):
    """First time after a given instant at which a step's response passes 10 % of its largest value"""
    mask = grid > after
    if not np.any(mask):
        raise BlockError("no response after the step")
    size = np.max(np.abs(settling[mask]))
    if size == 0:
        raise BlockError("the step never arrives")
    index = np.nonzero(mask & (np.abs(settling) > 0.1 * size))[0]
    return float(grid[index[0]])


def single_pulse(time, wave, start, single, following=None, ui=UI, edge=EDGE, step=1e-12, tail_bits=34):
    """The isolated +1's pulse, over the -1 level that the step to -1 would have reached

    The line rests at its op level until the step to -1, whose response S (per unit symbol) is
    read until the +1 arrives and carried on past it by its own geometric decay. The -1 level under
    the +1 is rest - S, and the pulse is half the waveform over it until the following symbol, sent
    at following, arrives (default the end of the run). The pulse's own tail is carried on by tail_bits UI in the same way. Returns the Pulse, timed from the +1's send instant, and
    the latency from a symbol's send instant to its arrival.
    """
    grid, value = uniform(time, wave, step)
    per_ui = int(round(ui / step))
    rest = value[grid < start].mean()
    settling = rest - value

    # the step's response until the +1 arrives
    step_time = start - edge
    arrival = step_arrival(grid, settling, start)
    latency = arrival - step_time
    known = (grid >= step_time) & (grid < single + latency - ui)
    response = settling[known]
    if response.size < (TAIL_FIT_BITS + 2) * per_ui:
        raise BlockError("step stretch too short for its tail")
    needed = int(np.ceil((grid[-1] - grid[known][-1]) / ui)) + 1
    pulse_part = response[per_ui:] - response[:-per_ui]
    pulse_part = geometric_tail(pulse_part, per_ui, TAIL_FIT_BITS, needed)
    settled = np.empty(response.size + needed * per_ui)
    settled[:response.size] = response
    for index in range(response.size, settled.size):
        settled[index] = settled[index - per_ui] + pulse_part[index - per_ui]
    offset = int(np.nonzero(known)[0][0])
    base = rest - settled[np.clip(np.arange(grid.size) - offset, 0, settled.size - 1)]

    # the +1 over it
    first = single + latency - 3 * ui
    stop = grid[-1] if following is None else following + latency - ui
    window = (grid >= first) & (grid < stop)
    pulse_values = (value[window] - base[window]) / 2
    pulse_values = geometric_tail(pulse_values, per_ui, TAIL_FIT_BITS, tail_bits)
    return Pulse(float(grid[window][0] - single), step, pulse_values), latency


def double_pulse(time, wave, double, latency, ui=UI, step=1e-12, tail_bits=40):
    """The 200 ps +1's pulse, over a -1 level fitted as a line just ahead of it

    The record ends a few UI after the symbol arrives, and the pulse's tail is carried on from
    there by its own geometric decay.
    """
    grid, value = uniform(time, wave, step)
    arrival = double + latency
    ahead = (grid > arrival - 5 * ui) & (grid < arrival - 0.5 * ui)
    if np.count_nonzero(ahead) < 10 or grid[-1] < arrival + RECORD_BITS * ui:
        raise BlockError("pulse run too short around its 200 ps symbol")
    slope, level = np.polyfit(grid[ahead] - arrival, value[ahead], 1)
    window = grid >= arrival - 3 * ui
    values = (value[window] - level - slope * (grid[window] - arrival)) / 2
    return Pulse(float(grid[window][0] - double), step, geometric_tail(values, int(round(ui / step)),
                                                                          TAIL_FIT_BITS, tail_bits))


# sampler timing
@dataclass
class SamplerTiming:
    aperture: float         # span of 10 to 90 % of the sampling weight
    sampling_instant: float  # from the clock's crossing
    clock_to_q: float


SEARCH_WINDOW = (250e-12, 340e-12)


def sampler_timing(bench, deck=SAMPLER_DECK):
    """Aperture, sampling instant and clock-to-q of one sampler from benches/sampler_timing.sp"""
    body = re.sub(r"(?mi)^\.end\s*$", "", Path(deck).read_text().split("\n", 1)[1])
    values = spice.measures(bench.run("sampler_timing", body))
    names = ("pattern_errors", "clock_to_q_ps", "aperture_ps", "sampling_instant_ps", "flip_late_ps", "flip_early_ps")
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"sampler timing deck printed no {', '.join(missing)}")
    if values["pattern_errors"] != 0:
        raise BlockError(f"sampler decided {values['pattern_errors']:g} bits of its pattern wrong")
    low, high = (1e12 * edge for edge in SEARCH_WINDOW)
    for name in ("flip_late_ps", "flip_early_ps"):
        if not low + 1 < values[name] < high - 1:
            raise BlockError(f"{name} = {values[name]:g} ps lies at the end of the search")
    if not values["aperture_ps"] > 0:
        raise BlockError(f"aperture reads {values['aperture_ps']:g} ps")
    return SamplerTiming(1e-12 * values["aperture_ps"], 1e-12 * values["sampling_instant_ps"],
                         1e-12 * values["clock_to_q_ps"])


# noise at the FIR output and at the first data sampler's preamp output
def noise(bench, settings):
    """Integrated output noise in V rms at the FIR output and at sampler 0's preamp output

    The front end rests at its operating point, and ngspice's default solver is used, because KLU
    breaks .noise.
    """
    bits = np.zeros(2, dtype=int)
    circuit = bench.pulse_circuit(bits, 1e-6, settings)
    circuit, count = re.subn(r"(?m)^vtxp (\S+) 0 pwl\(", r"vtxp \1 0 dc 0 ac 1 pwl(", circuit)
    if count != 1:
        raise BlockError("front end has no single transmitter source vtxp")
    sweep = f"dec 20 {NOISE_START:.6e} {NOISE_STOP:.6e}"
    control = ""
    for name, output in (("fir", "v(xlane.firp,xlane.firn)"), ("preamp", "v(xlane.i0p,xlane.i0n)")):
        control += f"noise {output} vtxp {sweep}\nlet {name}_noise_v = onoise_total\nprint {name}_noise_v\n"
    nodes, stepping = front_start(bench)
    log = bench.run("noise", circuit + nodes + ".control\n" + stepping + control + ".endc\n", netlist=bench.front_end())
    values = {}
    for name in ("fir", "preamp"):
        match = re.search(rf"^{name}_noise_v\s*=\s*([-+0-9.eE]+)", log, re.M)
        if match is None:
            raise BlockError(f"noise run printed no {name}_noise_v")
        values[name] = float(match[1])
        if not 0 < values[name] < 0.1:
            raise BlockError(f"{name} noise reads {values[name]:.3g} V")
    return values


# trip points at the samplers' inputs
SAMPLERS = 5
SIMULATED = (0, 4)        # the first data sampler and the error sampler
TRIP_CODE = 31
# The preamps are linear past +-250 mV, so 20 mV steps of differential input place each crossing
# within microvolts; the sweep covers the largest trip, the threshold's at code +31.
TRIP_SWEEP = (-0.01, 0.19, 0.01)
# The trip deck's op failed direct Newton at every corner. Source stepping failed at tt and ss,
# where gmin stepping took 1015 and 5500 iterations, and converged at ss_cold in 3792, where gmin
# stepping took 16000. At ss the deck with codes +31 failed both and converged with gmin stepping
# that stops at 1 nS in steps of 3, in 7 s; 1 nA a volt is far below the preamps' currents. The
# second run starts with the setting that worked and keeps the others behind it.
TRIP_OP_ATTEMPTS = (("gmin=1e-12", lane.SOURCE_STEPPING), ("gmin=1e-12", lane.GMIN_STEPPING),
                    ("gmin=1e-9 gminfactor=3", lane.GMIN_STEPPING))


@dataclass
class Trips:
    trips: list             # trip at trim code 0 of samplers 0 to 4, V at the sampler input
    lsbs: list              # trim LSB of each sampler, V per code
    threshold_lsb: float    # V per threshold code, at the error sampler's input
    preamp_gain: float      # sampler 0's preamp, differential out over differential in


def trip_deck(common, trims, threshold, start=""):
    """Preamps 0 and 4 on one input, each with its trim DAC, and the error sampler's threshold DAC

    trims gives the trim codes of samplers 0 and 4. The bias outputs of samplers 1 to 3 rest on
    the loads of lane.bias_alone. start holds .nodeset lines for the bias block's nodes. Returns
    the circuit and the lines of its control block after the op's setting.
    """
    sinks = [f"is{index}" for index in SIMULATED] + [f"it{index}" for index in SIMULATED] + ["ith"]
    lines = [lane.bias_alone(loaded=sinks) + start]
    for index, trim in zip(SIMULATED, trims):
        bits = lane.signed_bits(f"t{index}", trim)
        ports = [f"t{index}_s"] + [f"t{index}_{bit}" for bit in range(6)]
        lines += [f"v{port} {port} 0 {'{vdd}' if bits[port] else 0}" for port in ports]
        lines.append(f"xtrim{index} {' '.join(ports)} en i{index}p i{index}n it{index} rail_vcc rail_vdd 0 sdac "
                     f"units={lane.TRIM_UNITS}")
        lines.append(f"xin{index} inp inn i{index}p i{index}n is{index} rail_vcc 0 sampler_input")
    bits = lane.signed_bits("th", threshold, 5)
    ports = ["th_s"] + [f"th_{bit}" for bit in range(5)]
    lines += [f"v{port} {port} 0 {'{vdd}' if bits[port] else 0}" for port in ports]
    lines.append(f"xthr {' '.join(ports)} 0 en i4p i4n ith rail_vcc rail_vdd 0 sdac")
    lines += [f"vcm cm 0 {common:.4f}", "vin inp cm 0", "ein inn cm inp cm -1"]
    outputs = " ".join(f"v(i{index}p) v(i{index}n)" for index in SIMULATED)
    low, high, step = TRIP_SWEEP
    control = ["set wr_singlescale", "set wr_vecnames", f"dc vin {low} {high} {step}",
               f"wrdata sweep.txt {outputs}", "rusage all"]
    return "\n".join(lines) + "\n", "\n".join(control) + "\n"


def crossings(table, samplers=SIMULATED):
    """Differential input at which each named preamp's outputs cross, and the first one's gain there"""
    sweep = 2 * table["v-sweep"]
    trips, gain = [], None
    for index in samplers:
        output = table[f"v(i{index}p)"] - table[f"v(i{index}n)"]
        rising = np.nonzero((output[:-1] <= 0) & (output[1:] > 0))[0]
        if rising.size != 1 or np.count_nonzero((output[:-1] > 0) & (output[1:] <= 0)):
            raise BlockError(f"sampler {index}'s preamp does not rise through zero once in the sweep")
        at = rising[0]
        slope = (output[at + 1] - output[at]) / (sweep[at + 1] - sweep[at])
        trips.append(float(sweep[at] - output[at] / slope))
        if gain is None:
            gain = float(slope)
    return trips, gain


def trip_points(bench, common):
    """Trips at trim code 0, trim LSBs and the threshold LSB, from DC sweeps of the preamps

    The LSBs are taken from code 0 to code +31, which must raise the trip. The data samplers are
    one circuit on bias branches of the same design, and the nominal netlist has no mismatch, so
    samplers 1 to 3 take sampler 0's trip and LSB, and the error sampler its trim LSB; with all five
    preamps and DACs in the deck at tt they agreed within a nanovolt and 2 ppm.
    """
    runs, attempts = {}, TRIP_OP_ATTEMPTS
    for name, trims, threshold in (("trip_zero", [0, 0], 0), ("trip_raised", [TRIP_CODE, 0], TRIP_CODE)):
        circuit, control = trip_deck(common, trims, threshold, bias_start(bench))
        bench.run_from_op(name, circuit, control, attempts=attempts)
        worked = attempts[bench.op_attempts[name] - 1]
        attempts = (worked,) + tuple(setting for setting in attempts if setting != worked)
        runs[name] = crossings(read_sweep(bench.folder / name / "sweep.txt"))
    (zero, error_zero), gain = runs["trip_zero"]
    raised, threshold_raised = runs["trip_raised"][0]
    lsb = (raised - zero) / TRIP_CODE
    threshold_lsb = (threshold_raised - error_zero) / TRIP_CODE
    if min(lsb, threshold_lsb) <= 0:
        raise BlockError("a positive code does not raise its sampler's trip")
    return Trips([zero] * (SAMPLERS - 1) + [error_zero], [lsb] * SAMPLERS, threshold_lsb, gain)


def bias_start(bench):
    """The lane's .nodeset values of the bias block, renamed for the block alone"""
    return bench.bias_state().replace("v(xlane.", "v(")


def read_sweep(path):
    """Columns of a DC sweep's wrdata file, by lower-case name, the sweep as 'v-sweep'"""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no sweep file {path}")
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or len(table) < 3:
        raise BlockError(f"sweep file {path} does not match its header")
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    columns["v-sweep"] = table[:, 0]
    return columns


# wake from idle
def settle_time(time, value, since, tolerance=WAKE_TOLERANCE):
    """Time after since at which value last leaves tolerance of its final value

    The final value is the mean over the last tenth of the record. Returns None when the value is
    still outside tolerance in the last fifth, where the record cannot tell.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.size != value.size or not np.all(np.isfinite(value)):
        raise BlockError("wake record is short, ragged or not finite")
    span = time[-1] - since
    final = value[time >= time[-1] - span / 10].mean()
    if final == 0:
        raise BlockError("wake record settles at zero")
    outside = np.nonzero((time >= since) & (np.abs(value - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    last = time[min(outside[-1] + 1, time.size - 1)]
    if last > time[-1] - span / 5:
        return None
    return float(last - since)


def wake(bench, settings):
    """Settle time of each block's supply current after en rises, from the front end's idle point

    A supply still settling near the end of the run reads None. Returns the times and how many
    transient settings were tried.
    """
    enable = (f"ven enable 0 pwl(0 0 {WAKE_AT:.6e} 0 {WAKE_AT + 50e-12:.6e} {{vdd}})\n"
              "ren enable en 100\n")
    circuit = (lane.supplies() + lane.bench_front(np.zeros(2, dtype=int), 2 * WAKE_RUN, idle_level=0.0)
               + enable + lane.lane_instance(lane.all_codes(settings), "en") + "\n" + bench.quiet_clocks())
    probes = " ".join(f"i(v.xlane.vi{name})" for name in WAKE_SUPPLIES)
    for index, (step, options) in enumerate(WAKE_ATTEMPTS):
        name = "wake" if index == 0 else f"wake_{index + 1}"
        control = ("set wr_singlescale\nset wr_vecnames\n" + lane.TRANSIENT_OPTIONS
                   + (f"option {options}\n" if options else "")
                   + f"tran 10p {WAKE_RUN:.6e} 0 {step}\nrusage all\nwrdata wake.txt {probes}\n")
        try:
            bench.run_from_op(name, circuit + bench.bias_state() + f".save {probes}\n", control,
                              netlist=bench.front_end(), attempts=lane.IDLE_OP_ATTEMPTS)
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error) or index == len(WAKE_ATTEMPTS) - 1:
                raise
            print(f"model: wake run stopped on a too small step with {step} steps {options}", flush=True)
            continue
        table = lane.read_table(bench.folder / name / "wake.txt")
        settle = {supply: settle_time(table["time"], table[f"i(v.xlane.vi{supply})"], WAKE_AT)
                  for supply in WAKE_SUPPLIES}
        return settle, index + 1
