"""Known-answer tests of the lane measurements"""
import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError


# PRBS7
def test_prbs7_period_and_weight():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert max(len(run) for run in "".join(map(str, bits[:127])).split("0")) == 7


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasureError):
        measure.prbs7(10, state=0)


# word comparison
def received_from(pattern, offset, count):
    return pattern[(np.arange(count) + offset) % pattern.size]


def test_compare_finds_offset_and_counts_errors():
    pattern = measure.prbs7(127)
    bits = received_from(pattern, 37, 160).copy()
    assert measure.compare(pattern, bits) == (0, 160, 37)
    bits[[5, 90, 150]] ^= 1
    assert measure.compare(pattern, bits) == (3, 160, 37)


def test_compare_counts_inverted_polarity_as_errors():
    pattern = measure.prbs7(127)
    bits = 1 - received_from(pattern, 0, 160)
    errors, compared, _ = measure.compare(pattern, bits)
    assert compared == 160 and errors > 40


def test_compare_needs_enough_bits_and_clean_input():
    pattern = measure.prbs7(127)
    with pytest.raises(MeasureError):
        measure.compare(pattern, received_from(pattern, 0, 100))
    with pytest.raises(MeasureError):
        measure.compare(pattern, np.full(160, 2))
    with pytest.raises(MeasureError):
        measure.compare(pattern, [])


def test_words_to_bits_keeps_time_order():
    words = [[1] + [0] * 39, [0] * 39 + [1]]
    bits = measure.words_to_bits(words)
    assert bits[0] == 1 and bits[79] == 1 and bits.sum() == 2
    with pytest.raises(MeasureError):
        measure.words_to_bits([[0] * 39])


# eye
def nrz(bits, ui, amplitude, rise, points=40):
    """Trapezoidal NRZ: levels +-amplitude with linear edges of the given length at each bit start"""
    time = np.arange(len(bits) * points) * ui / points
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    index = np.minimum((time // ui).astype(int), len(bits) - 1)
    previous = np.concatenate([[levels[0]], levels[:-1]])[index]
    into = time - index * ui
    weight = np.clip(into / rise, 0, 1) if rise > 0 else np.ones_like(into)
    return time, previous + (levels[index] - previous) * weight


def test_eye_of_clean_nrz():
    bits = measure.prbs7(127)
    ui = 100e-12
    time, value = nrz(bits, ui, 0.1, 0.5 * ui)
    height, width, phase = measure.eye(time, value, bits[1:-1], ui, ui)
    assert height == pytest.approx(0.2, rel=0.02)
    assert width == pytest.approx(0.75, abs=0.03)
    assert 0.5 < phase < 1.0


def test_eye_follows_a_late_edge_and_sees_a_sign_swap():
    bits = measure.prbs7(127)
    ui = 100e-12
    time, value = nrz(bits, ui, 0.1, 0.5 * ui)
    _, _, phase = measure.eye(time, value, bits[1:-1], ui, ui)
    _, _, early_phase = measure.eye(time, value, bits[1:-1], ui - 0.25 * ui, ui)
    assert early_phase - phase == pytest.approx(0.25, abs=0.03)
    flipped, width, _ = measure.eye(time, -value, bits[1:-1], ui, ui)
    assert flipped < 0 and width == 0


def test_eye_with_isi_is_smaller():
    bits = measure.prbs7(127)
    ui = 100e-12
    time, value = nrz(bits, ui, 0.1, 0.5 * ui)
    postcursor = 0.25 * np.concatenate([np.full(40, value[0]), value[:-40]])
    height, _, _ = measure.eye(time, value + postcursor, bits[1:-1], ui, ui)
    assert height == pytest.approx(0.15, rel=0.02)


def test_eye_rejects_bad_input():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 1.0, 1.0, 0.5)
    with pytest.raises(MeasureError):
        measure.eye(time, value, np.ones(20, dtype=int), 1.0, 1.0)
    with pytest.raises(MeasureError):
        measure.eye(time, value, bits, 1.0, 1.0)
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.eye(time, bad, bits[1:-1], 1.0, 1.0)


# power and energy
def test_mean_power_and_energy():
    time = np.linspace(0, 10e-9, 1001)
    vcc_current = np.where(time < 5e-9, 0.04, 0.002)
    vdd_current = np.full(time.size, 0.01)
    active = measure.mean_power(time, [(vcc_current, 2.5), (vdd_current, 1.2)], 1e-9, 4e-9)
    assert active == pytest.approx(0.112, rel=1e-6)
    assert measure.energy_pj_per_bit(active, 10e9) == pytest.approx(11.2, rel=1e-6)
    idle = measure.mean_power(time, [(vcc_current, 2.5), (vdd_current, 1.2)], 6e-9, 9e-9)
    assert idle == pytest.approx(0.017, rel=1e-6)


def test_power_rejects_bad_window_and_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(time, [(np.ones(11), 1.0)], 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(time, [(np.ones(10), 1.0)], 0, 1e-9)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(0.0, 10e9)


# peaking
def test_peaking_of_a_known_response():
    frequency = np.linspace(1e6, 10e9, 1001)
    zero, pole = 1e9, 10e9
    magnitude = np.abs((1 + 1j * frequency / zero) / (1 + 1j * frequency / pole))
    expected = 20 * np.log10(abs((1 + 5j) / (1 + 0.5j)))
    assert measure.peaking_db(frequency, magnitude) == pytest.approx(expected, abs=0.01)
    assert measure.peaking_db(frequency, 1 / magnitude) == pytest.approx(-expected, abs=0.01)


def test_peaking_rejects_bad_response():
    frequency = np.linspace(1e6, 4e9, 10)
    with pytest.raises(MeasureError):
        measure.peaking_db(frequency, np.ones(10))
    with pytest.raises(MeasureError):
        measure.peaking_db(np.linspace(1e6, 10e9, 10), np.zeros(10))
