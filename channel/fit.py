#!/usr/bin/env python3
"""Host channel ladder fit"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402

NETLIST = ROOT / "channel" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
BUILD = ROOT / "build" / "channel"
WORK = ROOT / "build" / "work" / "channel"

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi
PORT = 50.0

# stripline laminate, FR4 class, Djordjevic-Sarkar dispersion
DK_1G = 4.0
DF_1G = 0.02
DEBYE_LOW = 1e4
DEBYE_HIGH = 1e12

# trace, 5 mil wide, half-ounce copper
WIDTH = 127e-6
THICKNESS = 17.5e-6
RESISTIVITY = 1.72e-8
# The skin coefficient carries the return path and foil roughness as one factor on Rs/w.
SKIN_FACTOR = 1.2

# coupled pair, odd and even mode impedance per side
Z_ODD = 50.0
Z_EVEN = 57.0

# edge connector per side, shunt C, series R-L, shunt C
CONNECTOR_C = 0.15e-12
CONNECTOR_L = 0.55e-9
CONNECTOR_R = 0.05

TARGET_DB = -14.0
TARGET_HZ = 5e9

# ladder size
SECTIONS = 10
SKIN_RUNGS = 2
DIELECTRIC_BRANCHES = 3

# fit and check band
F_LOW = 10e6
F_HIGH = 15e9

# pulse, open-circuit differential volts, 50 % width and 0-100 % edges
PULSE_VOLTS = 1.0
PULSE_WIDTH = 100e-12
PULSE_EDGE = 25e-12
PULSE_START = 100e-12

# tolerances of the check
AC_MAX_DB = 1.0
AC_MAX_DEG = 15.0
AC_PHASE_HZ = 10e9
RETURN_MAX = 0.1
PEAK_MAX_PCT = 5.0
SHAPE_MAX_PCT = 3.0
DELAY_MAX_PS = 5.0
LOSS_WINDOW_DB = 0.5

# pulse reference grid and compare window
GRID_STEP_HZ = 10e6
GRID_TOP_HZ = 50e9
GRID_POINTS = 2 ** 17
WINDOW_BEFORE = 0.3e-9
WINDOW_AFTER = 2.5e-9
ALIGN_RANGE = 30e-12
ALIGN_STEP = 0.25e-12


class CheckError(ValueError):
    pass


# laminate and conductor per metre

def permittivity(freq):
    """Complex relative permittivity, eps' - j eps''"""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    w1, w2 = 2 * np.pi * DEBYE_LOW, 2 * np.pi * DEBYE_HIGH
    shape = np.log((w2 + 1j * w) / (w1 + 1j * w)) / np.log(w2 / w1)
    at_1g = np.log((w2 + 2j * np.pi * 1e9) / (w1 + 2j * np.pi * 1e9)) / np.log(w2 / w1)
    delta = DF_1G * DK_1G / -at_1g.imag
    infinity = DK_1G - delta * at_1g.real
    return infinity + delta * shape


def internal_impedance(freq):
    """Series resistance and internal inductance per metre of one conductor"""
    freq = np.asarray(freq, dtype=float)
    dc = RESISTIVITY / (WIDTH * THICKNESS)
    # Match R_dc sqrt(f / 2 f_skin) to the skin resistance at high frequency.
    f_skin = (dc * WIDTH / SKIN_FACTOR) ** 2 / (2 * np.pi * MU0 * RESISTIVITY)
    return dc * np.sqrt(1 + 1j * freq / f_skin)


def mode_line(freq, impedance):
    """Propagation constant and characteristic impedance of one mode"""
    w = 2 * np.pi * freq
    velocity = LIGHT / np.sqrt(DK_1G)
    inductance = impedance / velocity
    capacitance = 1 / (impedance * velocity)
    series = internal_impedance(freq) + 1j * w * inductance
    shunt = 1j * w * capacitance * permittivity(freq) / DK_1G
    return np.sqrt(series * shunt), np.sqrt(series / shunt)


# scikit-rf target

def mode_network(freq, impedance, length):
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    gamma, characteristic = mode_line(freq, impedance)
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=PORT, z0=characteristic, gamma=gamma)
    line = media.line(length, unit="m")
    connector = (media.shunt_capacitor(CONNECTOR_C) ** media.resistor(CONNECTOR_R)
                 ** media.inductor(CONNECTOR_L) ** media.shunt_capacitor(CONNECTOR_C))
    return line ** connector


def channel_network(freq, length):
    """Four-port of the pair, ports inp, inn, outp, outn, 50 ohm each"""
    odd = mode_network(freq, Z_ODD, length).s
    even = mode_network(freq, Z_EVEN, length).s
    s = np.zeros((len(freq), 4, 4), dtype=complex)
    for i, (row_p, row_n) in enumerate(((0, 1), (2, 3))):
        for j, (col_p, col_n) in enumerate(((0, 1), (2, 3))):
            same = (even[:, i, j] + odd[:, i, j]) / 2
            cross = (even[:, i, j] - odd[:, i, j]) / 2
            s[:, row_p, col_p] = s[:, row_n, col_n] = same
            s[:, row_p, col_n] = s[:, row_n, col_p] = cross
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=PORT)
    network.se2gmm(p=2)
    return network


def channel_length():
    """Length that puts SDD21 at the target loss at 5 GHz"""
    def excess(length):
        s = channel_network(np.array([TARGET_HZ]), length).s
        return 20 * np.log10(abs(s[0, 1, 0])) - TARGET_DB
    return brentq(excess, 0.05, 2.0, xtol=1e-6)


def target(freq, length):
    """SDD21, SDD11 and SCC21 of the target"""
    freq = np.asarray(freq, dtype=float)
    s = channel_network(freq, length).s
    return s[:, 1, 0], s[:, 0, 0], s[:, 3, 2]


def line_delay(length):
    return length * np.sqrt(DK_1G) / LIGHT


# ladder, odd mode per side, analytic

def ladder_values(x):
    """Element values of one section from the fit vector"""
    values = np.exp(x)
    names = ["inductance", "capacitance", "skin_top"]
    names += [f"rung{k}_{unit}" for k in range(SKIN_RUNGS) for unit in ("r", "l")]
    names += [f"branch{k}_{unit}" for k in range(DIELECTRIC_BRANCHES) for unit in ("r", "c")]
    names += ["delay"]
    return dict(zip(names, values))


def section_impedances(values, freq):
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    admittance = 1 / values["skin_top"] + 0j
    for k in range(SKIN_RUNGS):
        admittance = admittance + 1 / (values[f"rung{k}_r"] + 1j * w * values[f"rung{k}_l"])
    series = 1j * w * values["inductance"] + 1 / admittance
    shunt = 1j * w * values["capacitance"] + 0j
    for k in range(DIELECTRIC_BRANCHES):
        shunt = shunt + 1 / (values[f"branch{k}_r"] + 1 / (1j * w * values[f"branch{k}_c"]))
    return series, shunt


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]]).transpose(2, 0, 1)


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]]).transpose(2, 0, 1)


def ladder_abcd(values, freq):
    """Delay line, pi ladder and connector in the odd mode"""
    freq = np.asarray(freq, dtype=float)
    w = 2 * np.pi * freq
    series, shunt = section_impedances(values, freq)
    theta = w * values["delay"]
    delay = np.array([[np.cos(theta), 1j * PORT * np.sin(theta)],
                      [1j * np.sin(theta) / PORT, np.cos(theta)]], dtype=complex).transpose(2, 0, 1)
    chain = delay @ abcd_shunt(shunt / 2)
    step = abcd_series(series) @ abcd_shunt(shunt)
    for _ in range(SECTIONS - 1):
        chain = chain @ step
    chain = chain @ abcd_series(series) @ abcd_shunt(shunt / 2)
    connector = (abcd_shunt(1j * w * CONNECTOR_C) @ abcd_series(CONNECTOR_R + 1j * w * CONNECTOR_L)
                 @ abcd_shunt(1j * w * CONNECTOR_C))
    return chain @ connector


def abcd_to_s(m):
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    denominator = a + b / PORT + c * PORT + d
    return 2 / denominator, (a + b / PORT - c * PORT - d) / denominator


def initial_vector(length):
    """Start from the line's own losses shared over the sections"""
    ladder_delay = 100e-12
    step = ladder_delay / SECTIONS
    total_r = RESISTIVITY / (WIDTH * THICKNESS) * length
    x = [np.log(Z_ODD * step), np.log(0.6 * step / Z_ODD), np.log(8 * total_r / SECTIONS)]
    for k in range(SKIN_RUNGS):
        x += [np.log(2 * total_r / SECTIONS * 3 ** k), np.log(total_r / SECTIONS / (2 * np.pi * 30e6 * 10 ** k))]
    for k in range(DIELECTRIC_BRANCHES):
        c = 0.3 * step / Z_ODD
        x += [np.log(1 / (2 * np.pi * 2e9 * 5 ** k * c)), np.log(c)]
    x += [np.log(line_delay(length) - ladder_delay)]
    return np.array(x)


def fit_frequencies():
    return np.unique(np.concatenate([np.geomspace(F_LOW, 1e9, 40), np.linspace(0.1e9, F_HIGH, 150)]))


def fit_ladder(length):
    freq = fit_frequencies()
    sdd21, sdd11, _ = target(freq, length)
    reference = np.log(sdd21)
    unwrap_ref = np.unwrap(np.angle(sdd21))

    def residual(x):
        s21, s11 = abcd_to_s(ladder_abcd(ladder_values(x), freq))
        gain = np.log(abs(s21)) - reference.real
        phase = np.unwrap(np.angle(s21)) - unwrap_ref
        match = abs(s11 - sdd11)
        return np.concatenate([gain * 3, phase, match])

    print(f"fit: {SECTIONS} sections, {len(freq)} points", flush=True)
    result = least_squares(residual, initial_vector(length), method="lm", max_nfev=4000, x_scale=1.0)
    print(f"fit: cost {result.cost:.4g} after {result.nfev} evaluations", flush=True)
    return result.x


# netlist

def netlist(x, length):
    """Subcircuit text of the coupled ladder"""
    values = ladder_values(x)
    ratio = Z_EVEN / Z_ODD
    odd_l = values["inductance"]
    self_l = odd_l * (1 + ratio) / 2
    coupling = (ratio - 1) / (ratio + 1)
    ground = 1 / ratio
    mutual = (1 - ground) / 2

    def g(value):
        return f"{value:.6g}"

    lines = [
        "* generated by channel/fit.py from its scikit-rf target, do not edit",
        f"* host stripline {length * 1e3:.1f} mm, Dk {DK_1G}, Df {DF_1G}, Zodd {Z_ODD:g} ohm, Zeven {Z_EVEN:g} ohm",
        f"* {SECTIONS} sections with {SKIN_RUNGS} skin rungs and {DIELECTRIC_BRANCHES} dielectric branches, then the edge connector",
        ".subckt channel inp inn outp outn vss",
        "",
        "* lossless delay",
        f"tdelayp inp vss s0p vss z0={g(PORT)} td={g(values['delay'])} rel=10",
        f"tdelayn inn vss s0n vss z0={g(PORT)} td={g(values['delay'])} rel=10",
    ]
    for i in range(SECTIONS + 1):
        scale = 0.5 if i in (0, SECTIONS) else 1.0
        if i > 0:
            lines += ["", f"* section {i}"]
            for side in "pn":
                lines.append(f"l{i}{side} s{i - 1}{side} m{i}{side} {g(self_l)}")
                lines.append(f"r{i}{side} m{i}{side} s{i}{side} {g(values['skin_top'])}")
                for k in range(SKIN_RUNGS):
                    lines.append(f"r{i}{side}k{k} m{i}{side} x{i}{side}{k} {g(values[f'rung{k}_r'])}")
                    lines.append(f"l{i}{side}k{k} x{i}{side}{k} s{i}{side} {g(values[f'rung{k}_l'])}")
            lines.append(f"k{i} l{i}p l{i}n {g(coupling)}")
        else:
            lines += ["", "* input shunt"]
        for side in "pn":
            lines.append(f"c{i}{side} s{i}{side} vss {g(values['capacitance'] * ground * scale)}")
            for k in range(DIELECTRIC_BRANCHES):
                lines.append(f"r{i}{side}d{k} s{i}{side} y{i}{side}{k} {g(values[f'branch{k}_r'] / (ground * scale))}")
                lines.append(f"c{i}{side}d{k} y{i}{side}{k} vss {g(values[f'branch{k}_c'] * ground * scale)}")
        lines.append(f"c{i}m s{i}p s{i}n {g(values['capacitance'] * mutual * scale)}")
        for k in range(DIELECTRIC_BRANCHES):
            lines.append(f"r{i}md{k} s{i}p y{i}m{k} {g(values[f'branch{k}_r'] / (mutual * scale))}")
            lines.append(f"c{i}md{k} y{i}m{k} s{i}n {g(values[f'branch{k}_c'] * mutual * scale)}")
    lines += ["", "* edge connector"]
    for side in "pn":
        lines += [
            f"cconnector{side} s{SECTIONS}{side} vss {g(CONNECTOR_C)}",
            f"rconnector{side} s{SECTIONS}{side} w{side} {g(CONNECTOR_R)}",
            f"lconnector{side} w{side} out{side} {g(CONNECTOR_L)}",
            f"cconnectorout{side} out{side} vss {g(CONNECTOR_C)}",
        ]
    lines += [".ends channel", ""]
    return "\n".join(lines)


# ngspice runs and their parsing

def read_columns(path, count):
    """Numeric table written by wrdata, with exactly count columns"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no simulator output {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise CheckError(f"empty simulator output {path}")
    try:
        table = np.array([[float(item) for item in row] for row in rows])
    except ValueError as error:
        raise CheckError(f"unparsed line in {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != count:
        raise CheckError(f"{path} has rows of the wrong width")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path} holds a value that is not finite")
    return table


def ac_deck(path):
    return f"""* channel ac
.include {Path(path).resolve()}
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac 0.5 180
rdsp dp dinp {PORT}
rdsn dn dinn {PORT}
xdiff dinp dinn doutp doutn 0 channel
rdlp doutp 0 {PORT}
rdln doutn 0 {PORT}
vcp cp 0 dc 0 ac 0.5
vcn cn 0 dc 0 ac 0.5
rcsp cp cinp {PORT}
rcsn cn cinn {PORT}
xcommon cinp cinn coutp coutn 0 channel
rclp coutp 0 {PORT}
rcln coutn 0 {PORT}
.control
ac dec 100 {F_LOW:g} {F_HIGH:g}
let sdd21 = 2 * (v(doutp) - v(doutn))
let sdd11 = 2 * (v(dinp) - v(dinn)) - 1
let scc21 = 2 * (v(coutp) + v(coutn))
wrdata ac.txt sdd21 sdd11 scc21
ac lin 1 {TARGET_HZ:g} {TARGET_HZ:g}
let spot = db(2 * (v(doutp) - v(doutn)))
print spot
.endc
.end
"""


def tran_deck(path, stop):
    top = PULSE_WIDTH - PULSE_EDGE
    volts = PULSE_VOLTS / 2
    return f"""* channel pulse
.include {Path(path).resolve()}
vp sp 0 pulse(0 {volts:g} {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {top:g} 1)
vn sn 0 pulse(0 {-volts:g} {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {top:g} 1)
rsp sp inp {PORT}
rsn sn inn {PORT}
xchannel inp inn outp outn 0 channel
rlp outp 0 {PORT}
rln outn 0 {PORT}
.control
tran 0.5p {stop:g} 0 1p
let vout = v(outp) - v(outn)
wrdata tran.txt vout
rusage time
rusage tranpoints
.endc
.end
"""


def fresh(folder, name):
    """Remove an old output so that a run which writes nothing can't pass on it"""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / name).unlink(missing_ok=True)


def simulate_ac(path, folder):
    fresh(folder, "ac.txt")
    log = spice.run(ac_deck(path), folder, "ac")
    return parse_ac(folder, log)


def parse_ac(folder, log):
    """Mixed-mode responses over the whole band and the loss at 5 GHz"""
    table = read_columns(Path(folder) / "ac.txt", 9)
    freq = table[:, 0]
    if freq[0] > F_LOW * 1.001 or freq[-1] < F_HIGH * 0.999:
        raise CheckError("ac output does not cover the band")
    sdd21 = table[:, 1] + 1j * table[:, 2]
    sdd11 = table[:, 4] + 1j * table[:, 5]
    scc21 = table[:, 7] + 1j * table[:, 8]
    spot = spice.measures(log).get("spot")
    if spot is None or not np.isfinite(spot):
        raise CheckError("no SDD21 at 5 GHz in the ac log")
    return freq, sdd21, sdd11, scc21, spot


def simulate_pulse(path, stop, folder):
    fresh(folder, "tran.txt")
    log = spice.run(tran_deck(path, stop), folder, "tran")
    table = read_columns(Path(folder) / "tran.txt", 2)
    seconds = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    points = re.search(r"Transient timepoints = (\d+)", log)
    if not seconds or not points:
        raise CheckError("no run statistics in the transient log")
    return table[:, 0], table[:, 1], {"tran_analysis_s": float(seconds[1]), "tran_points": int(points[1])}


def size(text):
    """Element and node count of a subcircuit"""
    elements = [line.split() for line in text.splitlines()
                if line.strip() and line[0] not in "*." and line[0].lower() != "k"]
    nodes = {node for fields in elements for node in fields[1:3] + (fields[3:5] if fields[0][0].lower() == "t" else [])}
    return {"elements": len(elements), "nodes": len(nodes - {"vss"})}


# target pulse by FFT

def pulse_spectrum(freq):
    """Open-circuit differential source of the trapezoid pulse"""
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return (PULSE_VOLTS * PULSE_WIDTH * np.sinc(freq * PULSE_WIDTH) * np.sinc(freq * PULSE_EDGE)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_grid():
    return np.arange(0, GRID_TOP_HZ + GRID_STEP_HZ / 2, GRID_STEP_HZ)


def pulse_from_response(freq, sdd21):
    """Differential output into 50 ohm per side of a response on the pulse grid"""
    spectrum = sdd21 * pulse_spectrum(freq) / 2
    wave = np.fft.irfft(spectrum, n=GRID_POINTS) * GRID_POINTS * GRID_STEP_HZ
    time = np.arange(GRID_POINTS) / (GRID_POINTS * GRID_STEP_HZ)
    return time, wave


def reference_pulse(length):
    """Target pulse, with the DC point taken at 1 kHz"""
    freq = pulse_grid()
    points = freq.copy()
    points[0] = 1e3
    sdd21, _, _ = target(points, length)
    return pulse_from_response(freq, sdd21)


# comparisons

def _finite(*arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0:
            raise CheckError("empty response")
        if not np.all(np.isfinite(array)):
            raise CheckError("response holds a value that is not finite")


def compare_ac(freq, model, reference, model_return=None, reference_return=None):
    """Worst gain and phase error of a transfer function, and of the return loss if given"""
    freq, model, reference = (np.asarray(a) for a in (freq, model, reference))
    _finite(freq, model, reference)
    if not (freq.shape == model.shape == reference.shape):
        raise CheckError("responses of unequal length")
    if np.any(np.diff(freq) <= 0):
        raise CheckError("frequencies not ascending")
    if np.any(model == 0) or np.any(reference == 0):
        raise CheckError("zero response")
    gain = 20 * np.log10(abs(model / reference))
    phase = np.degrees(np.angle(model / reference))
    band = freq <= AC_PHASE_HZ
    figures = {
        "gain_error_db": float(np.max(abs(gain))),
        "phase_error_deg": float(np.max(abs(phase[band]))) if band.any() else float("nan"),
    }
    ok = figures["gain_error_db"] <= AC_MAX_DB and figures["phase_error_deg"] <= AC_MAX_DEG
    if model_return is not None:
        _finite(model_return, reference_return)
        figures["return_error"] = float(np.max(abs(np.asarray(model_return) - np.asarray(reference_return))))
        ok = ok and figures["return_error"] <= RETURN_MAX
    return ok, figures


def compare_pulse(time, wave, reference_time, reference):
    """Peak, delay and RMS shape error of a pulse against its reference"""
    time, wave, reference_time, reference = (np.asarray(a, dtype=float) for a in (time, wave, reference_time, reference))
    _finite(time, wave, reference_time, reference)
    if time.shape != wave.shape or reference_time.shape != reference.shape:
        raise CheckError("time and value of unequal length")
    if len(time) < 10 or np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise CheckError("time not ascending")
    peak_index = int(np.argmax(reference))
    peak = reference[peak_index]
    if peak <= 0:
        raise CheckError("reference pulse has no positive peak")
    start = reference_time[peak_index] - WINDOW_BEFORE
    stop = reference_time[peak_index] + WINDOW_AFTER
    if time[0] > start - ALIGN_RANGE or time[-1] < stop + ALIGN_RANGE:
        raise CheckError("pulse does not cover the compare window")
    window = (reference_time >= start) & (reference_time <= stop)
    grid = reference_time[window]
    expected = reference[window]
    shifts = np.arange(-ALIGN_RANGE, ALIGN_RANGE + ALIGN_STEP / 2, ALIGN_STEP)
    errors = [np.sqrt(np.mean((np.interp(grid + shift, time, wave) - expected) ** 2)) for shift in shifts]
    best = int(np.argmin(errors))
    in_window = (time >= start - ALIGN_RANGE) & (time <= stop + ALIGN_RANGE)
    figures = {
        "pulse_peak_mv": float(np.max(wave[in_window]) * 1e3),
        "pulse_reference_peak_mv": float(peak * 1e3),
        "pulse_delay_error_ps": float(shifts[best] * 1e12),
        "pulse_shape_error_pct": float(errors[best] / peak * 100),
    }
    figures["pulse_peak_error_pct"] = (figures["pulse_peak_mv"] / figures["pulse_reference_peak_mv"] - 1) * 100
    ok = (abs(figures["pulse_peak_error_pct"]) <= PEAK_MAX_PCT
          and figures["pulse_shape_error_pct"] <= SHAPE_MAX_PCT
          and abs(figures["pulse_delay_error_ps"]) <= DELAY_MAX_PS
          and 0 < best < len(shifts) - 1)
    return ok, figures


# check of a netlist

def check(path=NETLIST, folder=WORK):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    if "generated by channel/fit.py" not in path.read_text().splitlines()[0]:
        raise CheckError(f"{path} does not name its generator")

    print("check: target length", flush=True)
    length = channel_length()

    print("check: ngspice ac", flush=True)
    freq, sdd21, sdd11, scc21, spot = simulate_ac(path, folder)
    target21, target11, target_common = target(freq, length)
    ac_ok, ac_figures = compare_ac(freq, sdd21, target21, sdd11, target11)
    _finite(scc21)
    common = 20 * np.log10(abs(scc21 / target_common))

    print("check: ngspice pulse against FFT of the target", flush=True)
    reference_time, reference = reference_pulse(length)
    stop = reference_time[np.argmax(reference)] + WINDOW_AFTER + 0.2e-9
    time, wave, cost = simulate_pulse(path, stop, folder)
    pulse_ok, pulse_figures = compare_pulse(time, wave, reference_time, reference)

    loss_ok = abs(spot - TARGET_DB) <= LOSS_WINDOW_DB
    common_ok = bool(np.max(abs(common)) <= AC_MAX_DB)
    figures = {
        "length_mm": length * 1e3,
        "sections": SECTIONS,
        "sdd21_5g_db": spot,
        "target_sdd21_5g_db": float(20 * np.log10(abs(target(np.array([TARGET_HZ]), length)[0][0]))),
        "sdd21_error_db": ac_figures["gain_error_db"],
        "sdd21_phase_error_deg": ac_figures["phase_error_deg"],
        "sdd11_error": ac_figures["return_error"],
        "scc21_error_db": float(np.max(abs(common))),
        **pulse_figures,
        **size(path.read_text()),
        **cost,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    verdicts = {"loss": loss_ok, "ac": ac_ok, "common": common_ok, "pulse": pulse_ok}
    for name, good in verdicts.items():
        print(f"check {name}: {'pass' if good else 'FAIL'}")
    plot_data = (freq, sdd21, target21, time, wave, reference_time, reference)
    return all(verdicts.values()), figures, plot_data


def plot(plot_data, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, sdd21, target21, time, wave, reference_time, reference = plot_data
    figure, (loss_axis, pulse_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    loss_axis.plot(freq / 1e9, 20 * np.log10(abs(target21)), label="scikit-rf target")
    loss_axis.plot(freq / 1e9, 20 * np.log10(abs(sdd21)), "--", label="ladder, ngspice")
    loss_axis.plot([TARGET_HZ / 1e9], [TARGET_DB], "o", color="black", markersize=4)
    loss_axis.set_xlabel("frequency (GHz)")
    loss_axis.set_ylabel("SDD21 (dB)")
    loss_axis.grid(True, alpha=0.4)
    loss_axis.legend(fontsize=8)
    peak = reference_time[np.argmax(reference)]
    window = (reference_time > peak - 0.5e-9) & (reference_time < peak + 2e-9)
    pulse_axis.plot(reference_time[window] * 1e9, reference[window] * 1e3, label="FFT of target")
    shown = (time > peak - 0.5e-9) & (time < peak + 2e-9)
    pulse_axis.plot(time[shown] * 1e9, wave[shown] * 1e3, "--", label="ladder, ngspice")
    pulse_axis.set_xlabel("time (ns)")
    pulse_axis.set_ylabel("differential output (mV)")
    pulse_axis.grid(True, alpha=0.4)
    pulse_axis.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Fit or check the host channel ladder")
    parser.add_argument("--check", action="store_true", help="check the committed channel.sp only")
    arguments = parser.parse_args()

    if not arguments.check:
        print("fit: target length", flush=True)
        length = channel_length()
        print(f"fit: {length * 1e3:.1f} mm for {TARGET_DB:g} dB at 5 GHz", flush=True)
        x = fit_ladder(length)
        BUILD.mkdir(parents=True, exist_ok=True)
        np.savetxt(BUILD / "ladder.txt", np.exp(x), header=" ".join(ladder_values(x)))
        NETLIST.write_text(netlist(x, length))
        print(f"fit: wrote {NETLIST.relative_to(ROOT)}", flush=True)

    try:
        ok, _, plot_data = check()
    except (CheckError, spice.SpiceError) as error:
        print(f"check: FAIL, {error}")
        return 1
    if not arguments.check:
        plot(plot_data)
        print(f"fit: wrote {PLOT.relative_to(ROOT)}", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
