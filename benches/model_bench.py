"""Model bench: block runs and the statistical eye at both rates"""
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import blocks, lane, measure, spice
from model import eye, table, train
from model import pulse as pulses

UI = lane.UI
RATES = {"full": UI, "half": 2 * UI}
CODES = pulses.CODES
MID_CODE = 32

# assumptions the model states
EYE_PROBABILITY = 1e-12
CLOCK_JITTER = 1e-12      # rms, assumed for the sampling clocks, which the bench draws ideal
SPREAD_SIGMAS = 3

# cursor spans: the statistical eye's, and the table's for the logic
EYE_CURSORS = {"full": (-2, 40), "half": (-2, 20)}
TABLE_CURSORS = {"full": (-1, 12), "half": (-1, 8)}
CHECK_CURSORS = (-1, 7)
CHECK_LONG = (-1, 4)

# Superposition in the code holds while the mid code's cursors lie within this of the line from
# code 0 to 63; a miss falls back to piecewise-linear through the three codes simulated.
SUPERPOSITION_LIMIT = 2e-3

# wake: the deserialiser's fill as the lane bench takes it, and the logic's 2:1 stage and PRBS
# checker, taken as two of its 80-bit words at 125 MHz
DESER_LATENCY = (lane.WORD + lane.PIPELINE_BITS) * UI
LOGIC_LATENCY = 2 * 80 * UI

PRBS_PREAMBLE = lane.PREAMBLE_BITS
PRBS_BITS = 127


@dataclass
class Blocks:
    """Every block parameter the model takes, from this corner's runs"""
    delay_code: int
    delays: dict
    fir: dict               # b1 code -> 100 ps Pulse at the FIR output
    amp: dict               # b1 code -> 100 ps Pulse at the samplers' input
    fir_long: dict          # b1 code -> 200 ps Pulse
    amp_long: dict
    linear: dict            # "fir" and "sampler" -> superposition in the code held at the mid code
    timing: blocks.SamplerTiming
    noise_fir: float        # V rms at the FIR output
    noise_sampler: float    # V rms, input-referred at the sampler input
    trips: blocks.Trips
    spread: float           # rms of the delay chain's delay over mismatch seeds
    common: float = 0.0     # the amplifier's output common level at b1 = 0, V


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def measure_blocks(bench):
    """Block runs of the corner; prints their figures and returns Blocks"""
    figures = {}

    # delay code at the factory trim point
    code, delays = blocks.delay_code(bench)
    figures.update({"delay_code": code, "delay_ps": 1e12 * delays[code]})
    settings = {"g0": lane.MAIN_TAP_CODE, "b1": 0, "dly": code, "trims": [0] * 5, "threshold": 0}

    # pulses at codes 0 and 63, and the mid code for superposition
    fir, amp, fir_long, amp_long, long_errors, commons = {}, {}, {}, {}, [], {}
    for b1 in (0, CODES - 1, MID_CODE):
        run = blocks.pulse_run(bench, {**settings, "b1": b1}, f"pulse_b1_{b1}")
        commons[b1] = run.common
        for wave, store, long_store in ((run.fir, fir, fir_long), (run.amp, amp, amp_long)):
            store[b1], latency = blocks.single_pulse(run.time, wave, run.start, run.single, run.double)
            long_store[b1] = blocks.double_pulse(run.time, wave, run.double, latency)
            summed = pulses.longer_symbol(store[b1], UI)
            instant = summed.peak()
            long_errors.append(np.max(np.abs(long_store[b1].cursors(instant, *CHECK_LONG, 2 * UI)
                                             - summed.cursors(instant, *CHECK_LONG, 2 * UI))))
    figures["long_symbol_superposition_mv"] = 1e3 * max(long_errors)

    # superposition in the code at the mid code, at each output
    linear = {}
    for where, store in (("fir", fir), ("sampler", amp)):
        error = pulses.superposition_error(store[0], store[MID_CODE], store[CODES - 1], MID_CODE,
                                           store[MID_CODE].peak(), *CHECK_CURSORS, UI)
        linear[where] = error <= SUPERPOSITION_LIMIT
        figures.update({f"superposition_{where}_mv": 1e3 * error, f"superposition_{where}_holds": int(linear[where])})
    figures["superposition_limit_mv"] = 1e3 * SUPERPOSITION_LIMIT
    report(figures)

    # sampler, noise, trips and the delay cell's spread
    timing = blocks.sampler_timing(bench)
    noise = blocks.noise(bench, settings)
    trips = blocks.trip_points(bench, commons[0])
    spread = blocks.delay_spread(bench, code)
    spread_rms = float(np.std(list(spread.values()), ddof=1))
    figures = {"aperture_ps": 1e12 * timing.aperture, "sampling_instant_ps": 1e12 * timing.sampling_instant,
               "clock_to_q_ps": 1e12 * timing.clock_to_q, "noise_fir_mv": 1e3 * noise["fir"],
               "noise_sampler_mv": 1e3 * noise["preamp"] / trips.preamp_gain, "preamp_gain": trips.preamp_gain,
               "threshold_lsb_mv": 1e3 * trips.threshold_lsb, "delay_spread_ps": 1e12 * spread_rms,
               "delay_spread_seeds": len(spread)}
    for index, (trip, lsb) in enumerate(zip(trips.trips, trips.lsbs)):
        figures[f"trip{index}_mv"] = 1e3 * trip
        figures[f"trim_lsb{index}_mv"] = 1e3 * lsb
    report(figures)
    return Blocks(code, delays, fir, amp, fir_long, amp_long, linear, timing, noise["fir"],
                  noise["preamp"] / trips.preamp_gain, trips, spread_rms, commons[0])


class Lane:
    """The model's lane at one rate: pulses for every b1 code and the samplers' levels"""

    def __init__(self, parts, rate, delay=0.0):
        self.parts, self.rate, self.ui = parts, rate, RATES[rate]
        self.delay = delay
        self.cache = {}

    def pulse(self, where, code):
        """Pulse at the FIR output ("fir") or as the samplers see it ("sampler") at a b1 code

        Pulses are linear in the code from 0 to 63 where superposition held at the mid code, and
        piecewise linear through the three codes simulated where it did not. A delay moves the
        delayed tap's share, the pulse less the one at code 0.
        """
        key = (where, code)
        if key not in self.cache:
            if self.rate == "half":
                store = self.parts.fir_long if where == "fir" else self.parts.amp_long
            else:
                store = self.parts.fir if where == "fir" else self.parts.amp
            if self.parts.linear[where]:
                found = pulses.at_code(store[0], store[CODES - 1], code)
            else:
                found = pulses.between(store, code)
            if self.delay:
                found = pulses.delayed(found, store[0], self.delay)
            if where == "sampler":
                found = pulses.sampled(found, self.parts.timing.aperture)
            self.cache[key] = found
        return self.cache[key]

    def train(self):
        """b1 by the sign-sign LMS rule at a sampling instant on the trained code's peak

        The clocks sample at the peak of the samplers' pulse at the trained code, and the code
        depends on the instant, so the two are found together, starting from the mid code.
        """
        code = MID_CODE
        for _ in range(6):
            instant = self.pulse("sampler", code).peak()
            post = [self.pulse("sampler", candidate).at(instant + self.ui) for candidate in range(CODES)]
            found = train.b1_code(post)
            if found == code:
                return code, instant
            code = found
        return code, self.pulse("sampler", code).peak()

    def calibrate(self):
        """Trim code, residual and cal_fail of each sampler"""
        trips = self.parts.trips
        return [train.calibrate(trip, lsb) for trip, lsb in zip(trips.trips, trips.lsbs)]


def rate_figures(parts, rate, folder, table_out, corner):
    """Training, eyes and error-rate estimate at one rate; prints and returns the figures"""
    lane_model = Lane(parts, rate)
    ui = lane_model.ui
    b1, instant = lane_model.train()
    trims = lane_model.calibrate()
    error_trip = parts.trips.trips[4] + trims[4][0] * parts.trips.lsbs[4]
    sampler_pulse = lane_model.pulse("sampler", b1)
    main = sampler_pulse.at(instant)
    threshold = train.threshold_code(main, error_trip, parts.trips.threshold_lsb)
    figures = {f"{rate}_b1_code": b1, f"{rate}_threshold_code": threshold,
               f"{rate}_main_cursor_mv": 1e3 * main, f"{rate}_post_cursor_mv": 1e3 * sampler_pulse.at(instant + ui)}
    for index, (code, residual, failed) in enumerate(trims):
        figures[f"{rate}_trim{index}_code"] = code
    figures[f"{rate}_offset_residual_mv"] = 1e3 * max(abs(residual) for _, residual, _ in trims)
    figures[f"{rate}_cal_fail"] = int(any(failed for *_, failed in trims))

    # eye at the FIR output, nominal and with the delayed tap moved by the cell's spread
    first, count = EYE_CURSORS[rate]
    heights = {}
    for sign in (0, 1, -1):
        shifted = Lane(parts, rate, sign * SPREAD_SIGMAS * parts.spread) if sign else lane_model
        code = shifted.train()[0] if sign else b1
        fir_pulse = shifted.pulse("fir", code)
        statistical = eye.StatisticalEye(fir_pulse, ui, fir_pulse.peak(), parts.noise_fir, CLOCK_JITTER, first, count)
        heights[sign] = statistical.height(EYE_PROBABILITY)[0]
        if not sign:
            figures[f"{rate}_eye_width_ui"] = statistical.width(EYE_PROBABILITY)
    figures[f"{rate}_eye_height_nominal_mv"] = 1e3 * heights[0]
    figures[f"{rate}_eye_height_mv"] = 1e3 * min(heights.values())

    # eye over PRBS7 at the FIR output, without noise, as the lane bench measures the transistors
    sent = np.resize(measure.prbs7(127), PRBS_PREAMBLE + PRBS_BITS)
    height, width, _ = eye.deterministic_eye(lane_model.pulse("fir", b1), sent, PRBS_PREAMBLE, PRBS_BITS, ui)
    figures.update({f"{rate}_prbs_eye_height_mv": 1e3 * height, f"{rate}_prbs_eye_width_ui": width})

    # eye and error rate at the sampler input, deciding at the worst residual offset
    offset = max((residual for _, residual, _ in trims), key=abs)
    sampler_eye = eye.StatisticalEye(sampler_pulse, ui, instant, parts.noise_sampler, CLOCK_JITTER, first, count)
    figures[f"{rate}_sampler_eye_height_mv"] = 1e3 * sampler_eye.height(EYE_PROBABILITY)[0]
    figures[f"{rate}_sampler_eye_width_ui"] = sampler_eye.width(EYE_PROBABILITY, offset)
    estimate = sampler_eye.error_rate(0.0, offset)
    figures[f"{rate}_log10_ber_estimate"] = float(np.log10(max(estimate, 1e-300)))
    report(figures)
    if estimate < 1e-300:
        print(f"model: the {rate}-rate error-rate estimate lies below 1e-300, where double precision ends", flush=True)

    # bathtub at the sampler input, and the table for the logic
    phases, rates = sampler_eye.bathtub(offset)
    assumed = f"# noise {1e3 * parts.noise_sampler:.2f} mV rms, jitter {1e12 * CLOCK_JITTER:.2g} ps rms\n"
    np.savetxt(Path(folder) / f"bathtub_{rate}.csv", np.column_stack([phases, np.maximum(rates, 1e-300)]),
               delimiter=",", header=assumed + "phase_ui,ber_estimate", comments="")
    if table_out:
        write_table(lane_model, instant, trims, corner, table_out)
    return figures


def write_table(lane_model, instant, trims, corner, folder):
    """The model table of one rate for the logic's harness, in mV; returns its path"""
    first, count = TABLE_CURSORS[lane_model.rate]
    parts = lane_model.parts
    cursors = {code: list(1e3 * lane_model.pulse("sampler", code).cursors(instant, first, count, lane_model.ui))
               for code in range(CODES)}
    trips = {index: (1e3 * trip, 1e3 * lsb) for index, (trip, lsb) in enumerate(zip(parts.trips.trips, parts.trips.lsbs))}
    noise = 1e3 * parts.noise_sampler
    model_table = table.Table(corner, lane_model.rate, noise, first, cursors, trips, 1e3 * parts.trips.threshold_lsb)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = table.write(Path(folder) / f"{corner}_{lane_model.rate}.txt", model_table, "benches/lane.py --model")
    print(f"model: wrote {path}", flush=True)
    return path


def model_against_transistors(parts, b1, sent, first_bit, count, transistor_height):
    """The model's FIR-output eye over the transistor run's own bits and b1 code, and its error

    sent holds every bit the lane's transmitter sent, first_bit and count the bits the lane bench
    compared, and transistor_height the lane's fir_eye_height in volts. Both eyes come from
    benches/measure.py's eye(), the model's on the superposed pulse without noise.
    """
    pulse = Lane(parts, "full").pulse("fir", b1)
    height = eye.deterministic_eye(pulse, sent, first_bit, count, UI)[0]
    return {"model_fir_eye_height_mv": 1e3 * height,
            "eye_model_error_pct": eye.model_error_pct(height, transistor_height)}


def wake_figures(bench, parts, codes):
    """Time from en rising to error-free data: the tails' settling, then the deserialiser and logic"""
    settings = {"g0": lane.MAIN_TAP_CODE, "b1": codes["b1"], "dly": parts.delay_code, "trims": codes["trims"],
                "threshold": codes["threshold"]}
    settle, attempts = blocks.wake(bench, settings)
    settled = all(value is not None for value in settle.values())
    # A supply still settling at the end of the run leaves only a lower bound, the run's length.
    bound = blocks.WAKE_RUN - blocks.WAKE_AT
    settle = {name: bound if value is None else value for name, value in settle.items()}
    slowest = max(settle.values())
    figures = {f"wake_settle_{name}_ns": 1e9 * value for name, value in settle.items()}
    figures.update({"wake_attempts": attempts, "wake_settled": int(settled), "wake_settle_ns": 1e9 * slowest, "wake_deser_ns": 1e9 * DESER_LATENCY,
                    "wake_logic_ns": 1e9 * LOGIC_LATENCY, "wake_ns": 1e9 * (slowest + DESER_LATENCY + LOGIC_LATENCY)})
    if not settled:
        print("model: a supply was still settling at the end of the wake run; wake_ns is a lower bound", flush=True)
    report(figures)
    return figures


def bench_from(environment, corner):
    """The bench and corner that signoff sets, or the named corner with every cell of the project"""
    if "SIGNOFF_HEADER" in environment:
        return (lane.Bench(Path(environment["SIGNOFF_HEADER"]).read_text(), environment["SIGNOFF_NETLIST"],
                           environment["SIGNOFF_DIR"]), environment["SIGNOFF_CORNER"])
    folder = lane.ROOT / "build" / "work" / f"model-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text("".join(f".include {path}\n" for path in sorted((lane.ROOT / "circuits").glob("*.sp"))
                             if path.name != "lane.sp"))
    return lane.Bench(spice.header(corner), cells, folder / "runs"), corner


def run_model(bench, corner, table_out=None):
    """Block runs, the model at both rates and the wake time at one corner"""
    figures = {}
    parts = measure_blocks(bench)
    report({"eye_probability": EYE_PROBABILITY, "jitter_ps": 1e12 * CLOCK_JITTER})
    for rate in RATES:
        figures.update(rate_figures(parts, rate, bench.folder, table_out or bench.folder / "tables", corner))
    codes = {"b1": figures["full_b1_code"], "threshold": figures["full_threshold_code"],
             "trims": [figures[f"full_trim{index}_code"] for index in range(5)]}
    figures.update(wake_figures(bench, parts, codes))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    figures["bench_cpu_minutes"] = usage / 60
    report({"bench_cpu_minutes": figures["bench_cpu_minutes"]})
    return figures
