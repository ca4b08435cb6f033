"""Statistical and deterministic eyes from a pulse response"""
import numpy as np
from numpy.polynomial.hermite_e import hermegauss
from scipy.special import ndtr

from benches import measure
from model.pulse import ModelError

PHASES = 64
RESOLUTION = 50e-6        # voltage grid of the ISI distribution
NOISE_REACH = 9           # noise tails beyond this many sigma are taken as 0 or 1 for the eye's edges
FULL_REACH = 40           # and for error rates, where double precision ends
BISECTIONS = 32
JITTER_NODES = 9


def isi_distribution(cursors, resolution=RESOLUTION):
    """Distribution of sum over k of h[k] d[k], each d[k] +1 or -1 with probability 1/2

    Each cursor's two-point distribution is convolved in turn into a histogram on a grid of
    resolution volts; a value between two grid points is split between them, which keeps the mean.
    Returns the grid's levels, rising, and their probabilities.
    """
    cursors = np.asarray(cursors, dtype=float)
    if not np.all(np.isfinite(cursors)):
        raise ModelError("cursors must be finite")
    reach = int(np.ceil(np.sum(np.abs(cursors)) / resolution)) + 2
    probability = np.zeros(2 * reach + 1)
    probability[reach] = 1.0
    for cursor in np.abs(cursors):
        bins = cursor / resolution
        whole = int(np.floor(bins))
        part = bins - whole
        spread = np.zeros_like(probability)
        for shift, share in ((whole, 0.5 * (1 - part)), (whole + 1, 0.5 * part)):
            if share == 0:
                continue
            if shift == 0:
                spread += 2 * share * probability
                continue
            spread[shift:] += share * probability[:-shift]
            spread[:-shift] += share * probability[shift:]
        probability = spread
    levels = resolution * (np.arange(probability.size) - reach)
    keep = probability > 0
    return levels[keep], probability[keep]


class StatisticalEye:
    """Eye of NRZ data through a pulse response, with Gaussian noise and sampling jitter

    At phase p (in UI, from -0.5 to 0.5 about the reference instant) the received value of a bit
    d is d h[0](p) + ISI(p) + n, where the ISI is the sum of the other cursors times independent
    random bits and n is Gaussian with rms noise. The sampling instant itself moves by a Gaussian
    jitter of rms jitter, so each distribution is the jitter-weighted mixture of the distributions
    at nearby phases. Cursors from first to first + count - 1 are taken.
    """

    def __init__(self, pulse, ui, reference, noise, jitter=0.0, first=-1, count=24, phases=PHASES,
                 resolution=RESOLUTION):
        if not noise > 0:
            raise ModelError("the statistical eye needs a noise above zero; use deterministic_eye without it")
        if jitter < 0 or ui <= 0 or not 0 >= first > -count:
            raise ModelError("jitter, ui or the cursor span is out of range")
        self.pulse, self.ui, self.reference = pulse, ui, reference
        self.noise, self.jitter = noise, jitter
        self.first, self.count, self.resolution = first, count, resolution
        self.phases = (np.arange(phases) + 0.5) / phases - 0.5
        nodes, weights = hermegauss(JITTER_NODES) if jitter > 0 else (np.zeros(1), np.ones(1))
        self.offsets = jitter * nodes
        self.weights = weights / weights.sum()
        self.cache = {}
        self.span = 2 * (np.sum(np.abs(self.cursors(0.0))) + 10 * noise)

    def cursors(self, phase):
        return self.pulse.cursors(self.reference + phase * self.ui, self.first, self.count, self.ui)

    def components(self, phase):
        """(weight, main cursor, ISI levels, their probabilities and running sum) for each jitter node"""
        if phase not in self.cache:
            parts = []
            for offset, weight in zip(self.offsets, self.weights):
                cursors = self.cursors(phase + offset / self.ui)
                main = cursors[-self.first]
                levels, probability = isi_distribution(np.delete(cursors, -self.first), self.resolution)
                cumulative = np.concatenate([[0.0], np.cumsum(probability)])
                parts.append((weight, main, levels, probability, cumulative))
            self.cache[phase] = parts
        return self.cache[phase]

    def below(self, phase, level, bit, reach=NOISE_REACH):
        """Probability that the received value of bit (1 or 0) lies below level

        P(v < level) = sum over ISI levels x of P(x) Phi((level - signal - x) / noise), the sum
        over each jitter node weighted by that node's weight. ISI levels further than reach noise
        sigmas from level count as wholly below or wholly above it.
        """
        total = 0.0
        for weight, main, isi, probability, cumulative in self.components(phase):
            centre = level - (main if bit else -main)
            low = np.searchsorted(isi, centre - reach * self.noise)
            high = np.searchsorted(isi, centre + reach * self.noise)
            inside = np.sum(probability[low:high] * ndtr((centre - isi[low:high]) / self.noise))
            total += weight * (cumulative[low] + inside)
        return float(total)

    def error_rate(self, phase, threshold=0.0):
        """Estimated bit error rate at a phase, for equiprobable bits and a decision threshold

        A zero lies above the threshold as often as a one lies below its negation, because the ISI
        and the noise are symmetric; taking it so keeps the small probability from cancelling.
        """
        return 0.5 * (self.below(phase, threshold, 1, FULL_REACH) + self.below(phase, -threshold, 1, FULL_REACH))

    def lowest_one(self, phase, probability):
        """Level below which a one falls with the given probability

        The ISI and the noise are symmetric, so the highest zero is the same level negated and the
        opening at the phase is twice this level.
        """
        low, high = -self.span, self.span
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if self.below(phase, middle, 1) < probability:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def height(self, probability):
        """Largest opening over the phases at the given probability, as (height, phase)

        Every fourth phase is tried, then the phases around the best of them.
        """
        openings = {}

        def opening(index):
            if index not in openings:
                openings[index] = 2 * self.lowest_one(self.phases[index], probability)
            return openings[index]

        coarse = max(range(0, self.phases.size, 4), key=opening)
        best = max(range(max(0, coarse - 3), min(self.phases.size, coarse + 4)), key=opening)
        return float(openings[best]), float(self.phases[best])

    def bathtub(self, threshold=0.0):
        """Phases and the estimated error rate at each"""
        return self.phases.copy(), np.array([self.error_rate(phase, threshold) for phase in self.phases])

    def width(self, probability, threshold=0.0):
        """Share of the UI in which the estimated error rate stays at or below probability"""
        return float(np.mean(self.bathtub(threshold)[1] <= probability))


def superposed(pulse, symbols, ui, step=None):
    """Waveform of a symbol sequence, sum of symbol[n] x pulse(t - n ui), symbols +1 or -1

    The line rests at zero before the first symbol, as the lane's transmitter does.
    """
    symbols = np.asarray(symbols, dtype=float)
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.abs(symbols) == 1):
        raise ModelError("symbols must be a sequence of +1 and -1")
    step = step or pulse.step
    time = np.arange(0.0, symbols.size * ui + pulse.end(), step)
    wave = np.zeros(time.size)
    for index, symbol in enumerate(symbols):
        wave += symbol * pulse.at(time - index * ui)
    return time, wave


def deterministic_eye(pulse, sent, first_bit, count, ui, phases=PHASES):
    """Eye of a pulse response over given bits, by benches/measure.py's eye(), without noise

    sent holds every bit from the first one the transmitter sent (1 or 0); the eye is taken over
    bits first_bit to first_bit + count - 1, with each bit's UI centred on the pulse's peak, as the
    lane bench centres the transistor run's. Returns (height, width_ui, best_phase_ui).
    """
    sent = np.asarray(sent)
    if not 0 <= first_bit < first_bit + count <= sent.size:
        raise ModelError("compared bits lie outside the sent bits")
    time, wave = superposed(pulse, 2 * sent.astype(float) - 1, ui)
    first = first_bit * ui + pulse.peak() - ui / 2
    return measure.eye(time, wave, sent[first_bit:first_bit + count], first, ui, phases)


def model_error_pct(model_height, transistor_height):
    """|model - transistors| / transistors x 100, for eye heights from the same bits"""
    if not transistor_height > 0:
        raise ModelError(f"transistor eye height {transistor_height:g} leaves nothing to compare with")
    return abs(model_height - transistor_height) / transistor_height * 100
