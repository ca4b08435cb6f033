#!/usr/bin/env python3
"""FIR pulse response behind the channel"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spice  # noqa: E402

ROOT = spice.ROOT
UI = 100e-12
STEP = 1e-12
TX_SWING = 0.4
TX_EDGE = 25e-12 / 0.6
START = 0.2e-9
CHANNEL_SETTLE = 3e-9
PULSE_BITS = 50
CURSORS = range(-1, 4)
EYE_CURSORS = (-3, 40)
PHASES = 64
DELAY_TARGET = 100.0
R2_LIMIT_MV = 5.0
PRBS_BITS = 127
FIT_CURSORS = (-2, 30)


class PulseError(ValueError):
    pass


# waveforms
def tx_points(symbols, start=START, swing=TX_SWING, edge=TX_EDGE):
    """PWL points of the p side for symbols of +1, -1 or 0, resting at 0 before start"""
    points, level = [(0.0, 0.0)], 0.0
    for index, symbol in enumerate(symbols):
        if symbol not in (-1, 0, 1):
            raise PulseError(f"symbol {symbol} is not -1, 0 or +1")
        new = swing * symbol
        if new != level:
            points += [(start + index * UI, level), (start + index * UI + edge, new)]
            level = new
    points.append((start + (len(symbols) + 1) * UI, level))
    return points


def pwl(points, scale=1.0):
    return " ".join(f"{time:.6e} {scale * value:.6f}" for time, value in points)


def resample(time, value, step=STEP):
    """A waveform on a uniform grid, relative to its level before the first symbol"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.size != value.size or not np.all(np.isfinite(value)):
        raise PulseError("waveform is short, ragged or not finite")
    if np.any(np.diff(time) <= 0):
        raise PulseError("waveform time does not rise")
    rest = time < START
    if not np.any(rest):
        raise PulseError("waveform has no rest level before the first symbol")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value) - value[rest].mean()


# cursors and eye
def peak_time(time, pulse):
    return float(time[int(np.argmax(pulse))])


def cursors(time, pulse, at=None, span=CURSORS):
    """Pulse samples one UI apart around its peak (or around a given main-cursor time)"""
    at = peak_time(time, pulse) if at is None else at
    instants = at + UI * np.asarray(list(span), dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise PulseError("cursor outside the waveform")
    return dict(zip(span, np.interp(instants, time, pulse)))


def peak_distortion_eye(time, pulse, phases=PHASES, span=EYE_CURSORS):
    """Worst-case eye of a pulse, as (height, width in UI, main-cursor time)

    At each phase within half a UI of the peak the opening is twice the main cursor less every
    other cursor's magnitude. Height is the largest opening, width the share of phases that open.
    """
    peak = peak_time(time, pulse)
    first, last = span
    offsets = UI * np.arange(first, last + 1)
    main = list(range(first, last + 1)).index(0)
    openings, instants = [], []
    for fraction in (np.arange(phases) + 0.5) / phases - 0.5:
        at = peak + fraction * UI
        samples = np.interp(at + offsets, time, pulse, left=np.nan, right=np.nan)
        if not np.all(np.isfinite(samples)):
            raise PulseError("eye needs the pulse from three UI before to forty after its peak")
        openings.append(2 * (samples[main] - (np.abs(samples).sum() - abs(samples[main]))))
        instants.append(at)
    openings = np.asarray(openings)
    best = int(np.argmax(openings))
    return float(openings[best]), float(np.count_nonzero(openings > 0) / phases), float(instants[best])


def interpolate(pulses, code):
    """Pulse at any code from the simulated codes around it, linear in the code"""
    codes = sorted(pulses)
    if code in pulses:
        return pulses[code]
    if not codes[0] < code < codes[-1]:
        raise PulseError(f"code {code} is outside the simulated codes")
    upper = next(known for known in codes if known > code)
    lower = max(known for known in codes if known < code)
    weight = (code - lower) / (upper - lower)
    return (1 - weight) * pulses[lower] + weight * pulses[upper]


def best_code(time, pulses, codes=range(64)):
    """Code whose interpolated pulse has the highest peak-distortion eye, with that eye"""
    results = []
    for code in codes:
        height, width, _ = peak_distortion_eye(time, interpolate(pulses, code))
        results.append((height, code, width))
    height, code, width = max(results)
    return code, height, width


# superposition check
def superpose(time, pulse, symbols, instants):
    """Samples of the sum of one shifted pulse per symbol"""
    total = np.zeros(len(instants))
    for index, symbol in enumerate(symbols):
        if symbol:
            total += symbol * np.interp(np.asarray(instants) - index * UI, time, pulse, left=0.0, right=0.0)
    return total


def fit_cursors(samples, symbols, span=FIT_CURSORS):
    """Least-squares cursors of a linear channel from one sample per symbol"""
    samples = np.asarray(samples, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if samples.size != symbols.size or not np.all(np.isfinite(samples)):
        raise PulseError("samples and symbols differ in length or are not finite")
    first, last = span
    columns = []
    for shift in range(first, last + 1):
        column = np.zeros(symbols.size)
        if shift >= 0:
            column[shift:] = symbols[:symbols.size - shift]
        else:
            column[:shift] = symbols[-shift:]
        columns.append(column)
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise PulseError("symbols are too short or too regular to fit the cursors")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    return dict(zip(range(first, last + 1), solution))


# decks
def trim_header(corner):
    """The corner's process at 27 C and nominal supplies, where the delay code is chosen"""
    header = spice.header(corner)
    header = re.sub(r"(?m)^\.temp .*$", ".temp 27", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", ".param vdd=1.2", header)
    return re.sub(r"(?m)^\.param vcc=.*$", ".param vcc=2.5", header)


def includes(cells, channel):
    return "".join(f".include {Path(path).resolve()}\n" for path in list(cells) + [channel])


def pulse_body(symbols, b1, dly, stop):
    """TX, channel, coupling, pads, termination, FIR and the amplifier's input"""
    points = tx_points(symbols)
    codes = [f"vb{bit} b1_{bit} 0 {'{vdd}' if (b1 >> bit) & 1 else 0}" for bit in range(6)]
    codes += [f"vd{bit} dly_{bit} 0 {'{vdd}' if (dly >> bit) & 1 else 0}" for bit in range(4)]
    return f"""vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vss vss 0 0

* transmitter, 50 ohm a side with 200 fF
vtxp txsp 0 pwl({pwl(points)})
vtxn txsn 0 pwl({pwl(points, -1.0)})
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f

* channel, host coupling, pads and termination
xchan txp txn chp chn 0 channel
ccp chp padp 100n
ccn chn padn 100n
xpadp padp inp vcc vss rx_pad
xpadn padn inn vcc vss rx_pad
xterm inp inn vcm vss rx_term
cwip inp vss 20f
cwin inn vss 20f
vcmsrc vcmx 0 {{vcc-0.8}}
rcm vcmx vcm 10

* bias stand-in, PTAT over an rppd resistor like the bias block
bptat ptat 0 v=0.26*(temper+273.15)/300.15
xrref ptat sense 0 rppd w=1u l=9.844u
vsense sense 0 0
fib0 vdd ib0 vsense 1.6
fibuf vdd ibuf vsense 1
fib1 vdd ib1 vsense 1
fidly vdd idly vsense 1

* codes
vcal cal 0 0
{chr(10).join(codes)}

xf inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly vcc vdd vss fir

* next stage, the amplifier's input behind 10 fF of wire, its outputs on 45 fF
cwp outp 0 10f
cwn outn 0 10f
xamp outp outn ampp ampn iamp vcc vss cml_amp
iiamp vdd iamp 100u
cap ampp 0 45f
can ampn 0 45f

.save v(outp) v(outn) v(inp) v(inn)
.control
set wr_singlescale
set wr_vecnames
* Gear integration, because the trapezoidal rule took ten Newton iterations a step at ss
option method=gear
tran 1p {stop:.6e} 0 2p
wrdata wave.txt v(outp)-v(outn) v(inp)-v(inn)
.endc
"""


class Bench:
    def __init__(self, corner, folder, cells, channel):
        self.corner = corner
        self.folder = Path(folder)
        self.cells = cells
        self.channel = channel

    def run(self, name, body, header=None):
        print(f"fir_pulse: running {name} at {self.corner}", flush=True)
        deck = f"* {name}\n{header or spice.header(self.corner)}{includes(self.cells, self.channel)}{body}\n.end\n"
        return spice.run(deck, self.folder / name, name)

    def delay_code(self):
        """Trim code nearest 100 ps at this process, 27 C and nominal supplies"""
        lines = (ROOT / "benches" / "fir_delay.sp").read_text().splitlines()
        body = re.sub(r"(?mi)^\.end\s*$", "", "\n".join(lines[1:]))
        values = spice.measures(self.run("delay_trim", body, trim_header(self.corner)))
        delays = {int(name[len("delay_ps_d"):]): value for name, value in values.items()
                  if name.startswith("delay_ps_d")}
        if sorted(delays) != list(range(16)):
            raise PulseError(f"delay deck gave codes {sorted(delays)}")
        return min(delays, key=lambda code: abs(delays[code] - DELAY_TARGET)), delays

    def wave(self, name, symbols, b1, dly):
        stop = START + CHANNEL_SETTLE + (len(symbols) + 1) * UI
        self.run(name, pulse_body(symbols, b1, dly, stop))
        data = np.loadtxt(self.folder / name / "wave.txt", skiprows=1)
        if data.ndim != 2 or data.shape[1] < 3:
            raise PulseError(f"{name}: waveform file lacks its columns")
        time, output = resample(data[:, 0], data[:, 1])
        _, pad = resample(data[:, 0], data[:, 2])
        return time, output, pad

    def pulse(self, b1, dly):
        symbols = [1] + [0] * PULSE_BITS
        return self.wave(f"pulse_b{b1}_d{dly}", symbols, b1, dly)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--dir", help="run folder (default build/work/fir_pulse-CORNER)")
    parser.add_argument("--cells", nargs="*", help="circuit files (default: every circuits/*.sp but lane.sp)")
    parser.add_argument("--channel", default=str(ROOT / "channel" / "channel.sp"))
    parser.add_argument("--codes", default="0,16,32,48,63", help="b1 codes to simulate")
    parser.add_argument("--dly", type=int, help="delay code (default: nearest 100 ps at 27 C)")
    parser.add_argument("--prbs", action="store_true", help="compare PRBS7 runs with the superposed pulses")
    args = parser.parse_args()

    cells = args.cells if args.cells is not None else [
        path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.name != "lane.sp"]
    folder = args.dir or ROOT / "build" / "work" / f"fir_pulse-{args.corner}"
    bench = Bench(args.corner, folder, cells, args.channel)
    codes = sorted({int(code) for code in args.codes.split(",")})
    if codes[0] != 0 or codes[-1] != 63:
        sys.exit("fir_pulse: the codes must include 0 and 63")

    # pick the delay code
    dly = args.dly
    if dly is None:
        dly, delays = bench.delay_code()
        report("delay_ps", delays[dly])
    report("dly_code", dly)

    # simulate a pulse at each code
    pulses, pad = {}, None
    for code in codes:
        time, pulses[code], pad = bench.pulse(code, dly)
        for index, value in cursors(time, pulses[code]).items():
            report(f"h{index}_mv_c{code}".replace("-", "m"), 1e3 * value)
    for index, value in cursors(time, pad).items():
        report(f"pad_h{index}_mv".replace("-", "m"), 1e3 * value)

    # find the best code by superposition, then run it
    code, height, width = best_code(time, pulses)
    report("best_code", code)
    report("superposed_eye_mv", 1e3 * height)
    if code not in pulses:
        time, pulses[code], _ = bench.pulse(code, dly)
    height, width, _ = peak_distortion_eye(time, pulses[code])
    for index, value in cursors(time, pulses[code]).items():
        report(f"h{index}_mv_best".replace("-", "m"), 1e3 * value)
    report("eye_height_mv", 1e3 * height)
    report("eye_width_ui", width)

    # compare PRBS7 runs with the superposed pulses at the strongest and a mid code
    if args.prbs:
        symbols = [1 if bit else -1 for bit in measure.prbs7(PRBS_BITS)]
        count = len(symbols)
        for code in (63, 32):
            if code not in pulses:
                time, pulses[code], _ = bench.pulse(code, dly)
            wave_time, wave, _ = bench.wave(f"prbs_b{code}_d{dly}", symbols + [0], code, dly)
            main = peak_time(time, pulses[code])
            instants = main + UI * np.arange(count)
            samples = np.interp(instants, wave_time, wave)
            predicted = superpose(time, pulses[code], symbols, instants)
            fitted = fit_cursors(samples, symbols)
            pulse_cursors = cursors(time, pulses[code])
            error = max(abs(fitted[index] - pulse_cursors[index]) for index in CURSORS)
            report(f"r2_cursor_error_mv_c{code}", 1e3 * error)
            report(f"r2_sample_error_mv_c{code}", 1e3 * np.max(np.abs(samples - predicted)))
            report(f"r2_peak_mv_c{code}", 1e3 * np.max(np.abs(samples)))
            print(f"fir_pulse: code {code} cursors within {R2_LIMIT_MV:g} mV of the pulse: "
                  f"{'yes' if 1e3 * error <= R2_LIMIT_MV else 'no'}", flush=True)


if __name__ == "__main__":
    main()
