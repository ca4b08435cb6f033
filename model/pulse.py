"""Pulse responses of the lane"""
from dataclasses import dataclass

import numpy as np

CODES = 64
# 10 to 90 % of a Gaussian's weight lies within +-1.2816 sigma
GAUSS_10_90 = 2 * 1.2815516


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    """Response to one +1 symbol against -1s, as half its swing over the -1 level, in volts

    The samples lie on a uniform grid from time start, which is counted from the instant the
    symbol is sent. Outside the grid the pulse is zero.
    """
    start: float
    step: float
    values: np.ndarray

    def __post_init__(self):
        values = np.asarray(self.values, dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise ModelError("pulse needs two or more finite samples")
        if not self.step > 0:
            raise ModelError("pulse grid step must be positive")
        object.__setattr__(self, "values", values)

    def times(self):
        return self.start + self.step * np.arange(self.values.size)

    def at(self, instants):
        return np.interp(np.asarray(instants, dtype=float), self.times(), self.values, left=0.0, right=0.0)

    def peak(self):
        """Time of the largest sample"""
        return float(self.times()[int(np.argmax(self.values))])

    def cursors(self, instant, first, count, ui):
        """h[first], h[first + 1], ... sampled one ui apart, with h[0] at instant"""
        return self.at(instant + ui * (first + np.arange(count)))

    def end(self):
        return float(self.times()[-1])

    def like(self, values):
        return Pulse(self.start, self.step, values)

    def shifted(self, delay):
        """The same pulse, later by delay"""
        return Pulse(self.start + delay, self.step, self.values)


def combine(weights, pulses):
    """sum of weight x pulse, on a grid that spans them all"""
    step = pulses[0].step
    if any(abs(pulse.step - step) > 1e-6 * step for pulse in pulses):
        raise ModelError("pulses to combine have different grid steps")
    start = min(pulse.start for pulse in pulses)
    count = int(round((max(pulse.end() for pulse in pulses) - start) / step)) + 1
    times = start + step * np.arange(count)
    return Pulse(start, step, sum(weight * pulse.at(times) for weight, pulse in zip(weights, pulses)))


def at_code(low, high, code):
    """Pulse at b1 code from the pulses at codes 0 and 63, the delayed tap's share scaling with the code"""
    if not 0 <= code < CODES:
        raise ModelError(f"b1 code {code} outside 0 to {CODES - 1}")
    share = combine([1.0, -1.0], [high, low])
    return combine([1.0, code / (CODES - 1)], [low, share])


def delayed(pulse, low, delay):
    """The pulse with the delayed tap's share, the pulse less the one at code 0, moved by delay

    This is how a delay cell's spread moves the pulse.
    """
    share = combine([1.0, -1.0], [pulse, low])
    return combine([1.0, 1.0], [low, share.shifted(delay)])


def between(pulses, code):
    """Pulse at b1 code, piecewise linear between the simulated codes around it"""
    codes = sorted(pulses)
    if code in pulses:
        return pulses[code]
    if not codes[0] < code < codes[-1]:
        raise ModelError(f"b1 code {code} outside the simulated codes {codes}")
    upper = min(known for known in codes if known > code)
    lower = max(known for known in codes if known < code)
    weight = (code - lower) / (upper - lower)
    return combine([1 - weight, weight], [pulses[lower], pulses[upper]])


def longer_symbol(pulse, ui):
    """Pulse of a symbol twice as long, the sum of two pulses one ui apart (a linear front end)"""
    return combine([1.0, 1.0], [pulse, pulse.shifted(ui)])


def sampled(pulse, aperture):
    """The pulse as a sampler with a Gaussian aperture sees it

    aperture is the span holding 10 to 90 % of the sampling weight, as sampler_timing.sp measures
    it; the weight is centred on the sampling instant.
    """
    if not aperture > 0:
        raise ModelError("aperture must be positive")
    sigma = aperture / GAUSS_10_90
    half = int(np.ceil(4 * sigma / pulse.step))
    offsets = pulse.step * np.arange(-half, half + 1)
    weight = np.exp(-0.5 * (offsets / sigma) ** 2)
    filtered = np.convolve(pulse.values, weight / weight.sum(), mode="full")
    return Pulse(pulse.start - half * pulse.step, pulse.step, filtered)


def superposition_error(low, middle, high, code, instant, first, count, ui):
    """Largest cursor difference between the simulated pulse at a mid code and the line from 0 to 63"""
    line = at_code(low, high, code)
    return float(np.max(np.abs(middle.cursors(instant, first, count, ui) - line.cursors(instant, first, count, ui))))
