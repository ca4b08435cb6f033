"""Lane measurements: PRBS, word comparison, eye, energy and peaking"""
import numpy as np


class MeasureError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), starting from a non-zero 7-bit state"""
    if not 0 < state < 128:
        raise MeasureError("PRBS7 state must be 1 to 127")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not a sequence")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def compare(sent, received, min_bits=127):
    """Align received bits to a periodic sent pattern and count errors

    sent is one period of the pattern; received is the concatenated words. The alignment is the
    cyclic offset with the fewest errors, searched without inversion so a flipped polarity counts
    as errors. Returns (errors, bits_compared, offset).
    """
    pattern = _bits(sent, "sent pattern")
    bits = _bits(received, "received bits")
    if bits.size < min_bits:
        raise MeasureError(f"only {bits.size} bits received, {min_bits} needed")
    period = pattern.size
    index = np.arange(bits.size)
    best = None
    for offset in range(period):
        errors = int(np.count_nonzero(pattern[(index + offset) % period] != bits))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best[0], int(bits.size), best[1]


def words_to_bits(words, width=40):
    """Bits in time order from word samples, each a sequence q0..q(width-1) with q0 earliest"""
    rows = [list(word) for word in words]
    if not rows or any(len(row) != width for row in rows):
        raise MeasureError(f"every word must have {width} bits")
    return _bits(np.concatenate(rows), "word bits")


def sample_at(time, value, instants):
    """Linear interpolation of a waveform at given instants, which must lie inside it"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise MeasureError("waveform is empty, ragged or not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is not monotonic")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, value)


def eye(time, value, bits, first, ui, phases=64):
    """Inner eye of a differential NRZ waveform against the bits it carries

    Bit k occupies [first + k*ui, first + (k+1)*ui). At each phase of the UI the opening is the
    lowest one minus the highest zero; height is the largest opening, and width is the share of
    the UI in which every bit is decided right at a threshold of 0 V. Returns (height, width_ui,
    best_phase_ui).
    """
    bits = _bits(bits, "eye bits")
    if ui <= 0:
        raise MeasureError("unit interval must be positive")
    if bits.min() == bits.max():
        raise MeasureError("eye needs both ones and zeros")
    starts = first + ui * np.arange(bits.size)
    fractions = (np.arange(phases) + 0.5) / phases
    openings = np.empty(phases)
    correct = np.empty(phases, dtype=bool)
    for index, fraction in enumerate(fractions):
        samples = sample_at(time, value, starts + fraction * ui)
        ones, zeros = samples[bits == 1], samples[bits == 0]
        openings[index] = ones.min() - zeros.max()
        correct[index] = ones.min() > 0 and zeros.max() < 0
    best = int(np.argmax(openings))
    return float(openings[best]), float(np.count_nonzero(correct) / phases), float(fractions[best])


def mean_power(time, currents_and_volts, start, stop):
    """Average power over [start, stop] from supply currents (A, drawn from the supply) and voltages"""
    time = np.asarray(time, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power window outside the run")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("power window holds fewer than two points")
    total = 0.0
    for current, volts in currents_and_volts:
        current = np.asarray(current, dtype=float)
        if current.size != time.size or not np.all(np.isfinite(current)):
            raise MeasureError("supply current is ragged or not finite")
        total += volts * np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0])
    return total


def energy_pj_per_bit(power_w, bit_rate):
    """Energy per bit in pJ from a mean power in W and a bit rate in bit/s"""
    if not power_w > 0 or not bit_rate > 0:
        raise MeasureError("power and bit rate must be positive")
    return power_w / bit_rate * 1e12


def peaking_db(frequency, magnitude, at=5e9):
    """Gain at a frequency over the gain at the lowest frequency, in dB"""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.size != magnitude.size:
        raise MeasureError("response is empty or ragged")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("response magnitude must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError("peaking frequency outside the response")
    return float(20 * np.log10(np.interp(at, frequency, magnitude) / magnitude[0]))
