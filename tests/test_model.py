"""Statistical model: pulses, ISI, eyes, training rules and the model table"""
import numpy as np
import pytest
from scipy.special import ndtri

from benches import measure
from model import eye, table, train
from model import pulse as pulses
from model.pulse import ModelError, Pulse

UI = 100e-12
STEP = 0.1e-12


def staircase(levels, start=0.0, ui=UI):
    """A pulse that holds each level for one UI, from start"""
    per_ui = int(round(ui / STEP))
    return Pulse(start, STEP, np.repeat(np.asarray(levels, dtype=float), per_ui))


def triangle(height, start=0.0, ui=UI):
    """A pulse rising linearly to height over one UI and falling back over the next"""
    times = np.arange(0, 2 * ui + STEP / 2, STEP)
    return Pulse(start, STEP, height * (1 - np.abs(times - ui) / ui))


# pulses
def test_pulse_rejects_bad_samples():
    print("checking pulse validation")
    with pytest.raises(ModelError):
        Pulse(0.0, STEP, [0.1, np.nan, 0.2])
    with pytest.raises(ModelError):
        Pulse(0.0, 0.0, [0.1, 0.2])


def test_cursors_are_one_ui_apart_around_the_instant():
    pulse = staircase([0.01, 0.1, 0.03, -0.02])
    assert pulse.cursors(1.5 * UI, -1, 4, UI) == pytest.approx([0.01, 0.1, 0.03, -0.02])
    assert pulse.at([-UI, 10 * UI]) == pytest.approx([0.0, 0.0])


def test_code_scales_the_delayed_share_alone():
    low = staircase([0.0, 0.1, 0.05, 0.02])
    high = staircase([0.0, 0.1, -0.03, 0.0])
    assert pulses.at_code(low, high, 0).cursors(1.5 * UI, 0, 3, UI) == pytest.approx([0.1, 0.05, 0.02])
    assert pulses.at_code(low, high, 63).cursors(1.5 * UI, 0, 3, UI) == pytest.approx([0.1, -0.03, 0.0])
    assert pulses.at_code(low, high, 21).cursors(1.5 * UI, 0, 3, UI) == pytest.approx(
        [0.1, 0.05 - 0.08 / 3, 0.02 - 0.02 / 3])
    with pytest.raises(ModelError):
        pulses.at_code(low, high, 64)


def test_delay_moves_the_delayed_share_later():
    low = staircase([0.1, 0.0, 0.0, 0.0])
    high = staircase([0.1, -0.05, 0.0, 0.0])
    late = pulses.delayed(high, low, UI)
    assert late.cursors(0.5 * UI, 0, 3, UI) == pytest.approx([0.1, 0.0, -0.05])
    early = pulses.delayed(high, low, -UI)
    assert early.cursors(0.5 * UI, 0, 3, UI) == pytest.approx([0.05, 0.0, 0.0])


def test_between_codes_is_piecewise_linear():
    known = {0: staircase([0.1]), 32: staircase([0.06]), 63: staircase([0.0])}
    assert pulses.between(known, 16).at(0.5 * UI) == pytest.approx(0.08)
    assert pulses.between(known, 48).at(0.5 * UI) == pytest.approx(0.06 * 15 / 31)
    with pytest.raises(ModelError):
        pulses.between({0: staircase([0.1]), 32: staircase([0.06])}, 40)


def test_longer_symbol_is_two_pulses_one_ui_apart():
    longer = pulses.longer_symbol(staircase([0.1, 0.02]), UI)
    assert longer.cursors(0.5 * UI, 0, 3, UI) == pytest.approx([0.1, 0.12, 0.02])


def test_aperture_spreads_a_step_over_its_10_to_90_span():
    times = np.arange(0, 800e-12, STEP)
    wide = Pulse(0.0, STEP, ((times >= 200e-12) & (times < 600e-12)).astype(float))
    seen = pulses.sampled(wide, 30e-12)
    rising = seen.times() < 400e-12
    edge, level = seen.times()[rising], seen.values[rising]
    low = np.interp(0.1, level, edge)
    high = np.interp(0.9, level, edge)
    assert high - low == pytest.approx(30e-12, abs=0.5e-12)
    assert np.interp(0.5, level, edge) == pytest.approx(200e-12, abs=0.5e-12)
    assert np.sum(seen.values) * STEP == pytest.approx(400e-12, rel=1e-6)
    with pytest.raises(ModelError):
        pulses.sampled(wide, 0.0)


def test_superposition_error_sees_a_bent_code():
    low = staircase([0.0, 0.1, 0.05])
    high = staircase([0.0, 0.1, -0.05])
    straight = pulses.at_code(low, high, 32)
    assert pulses.superposition_error(low, straight, high, 32, 1.5 * UI, -1, 3, UI) == pytest.approx(0.0, abs=1e-9)
    bent = staircase([0.0, 0.1, 0.004])
    error = pulses.superposition_error(low, bent, high, 32, 1.5 * UI, -1, 3, UI)
    assert error == pytest.approx(abs(0.004 - (0.05 - 0.1 * 32 / 63)), rel=1e-6)


# ISI
def test_isi_of_two_cursors_has_four_levels():
    print("checking the ISI distribution")
    levels, probability = eye.isi_distribution([0.01, 0.003], 1e-4)
    kept = probability > 1e-12
    assert levels[kept] == pytest.approx([-0.013, -0.007, 0.007, 0.013])
    assert probability[kept] == pytest.approx([0.25] * 4)


def test_isi_keeps_its_mean_and_spread_between_grid_points():
    levels, probability = eye.isi_distribution([0.01013, -0.00337, 0.0021], 1e-4)
    assert np.sum(probability) == pytest.approx(1.0)
    assert np.sum(levels * probability) == pytest.approx(0.0, abs=1e-12)
    variance = 0.01013 ** 2 + 0.00337 ** 2 + 0.0021 ** 2
    assert np.sum(levels ** 2 * probability) == pytest.approx(variance, rel=0.01)
    with pytest.raises(ModelError):
        eye.isi_distribution([0.01, np.inf])


# statistical eye
def test_height_at_probability_follows_the_noise_tail():
    pulse = staircase([0.1, 0.02])
    noise = 1e-3
    statistical = eye.StatisticalEye(pulse, UI, 0.5 * UI, noise, first=0, count=2)
    height, _ = statistical.height(1e-12)
    # the lower edge of the ones: half of them sit at 80 mV
    expected = 2 * (0.08 + noise * ndtri(2e-12))
    assert height == pytest.approx(expected, abs=2e-5)
    louder = eye.StatisticalEye(pulse, UI, 0.5 * UI, 2 * noise, first=0, count=2).height(1e-12)[0]
    assert louder == pytest.approx(2 * (0.08 + 2 * noise * ndtri(2e-12)), abs=2e-5)
    flipped = eye.StatisticalEye(staircase([0.1, -0.02]), UI, 0.5 * UI, noise, first=0, count=2)
    assert flipped.height(1e-12)[0] == pytest.approx(expected, abs=2e-5)


def test_error_rate_of_a_small_eye():
    statistical = eye.StatisticalEye(staircase([0.005, 0.002]), UI, 0.5 * UI, 1e-3, first=0, count=2)
    expected = 0.5 * (ndtr_value(-3.0) + ndtr_value(-7.0))
    assert statistical.error_rate(0.0) == pytest.approx(expected, rel=1e-3)
    # a threshold 1 mV up costs the ones and spares the zeros
    raised = 0.25 * (ndtr_value(-2.0) + ndtr_value(-6.0)) + 0.25 * (ndtr_value(-4.0) + ndtr_value(-8.0))
    assert statistical.error_rate(0.0, 1e-3) == pytest.approx(raised, rel=1e-3)


def ndtr_value(value):
    from scipy.special import ndtr
    return float(ndtr(value))


def test_width_shrinks_with_the_threshold_either_way():
    print("checking the eye width")
    pulse = triangle(0.1)
    statistical = eye.StatisticalEye(pulse, UI, UI, 1e-5, first=-1, count=3)
    assert statistical.width(1e-12, 0.05) == pytest.approx(0.5, abs=1 / 64)
    assert statistical.width(1e-12, -0.05) == pytest.approx(0.5, abs=1 / 64)
    assert statistical.width(1e-12, 0.0) > 0.95
    phases, rates = statistical.bathtub(0.05)
    assert rates[np.argmin(np.abs(phases))] < 1e-12 and rates[0] > 1e-3


def test_jitter_closes_the_eye_at_its_edges():
    pulse = triangle(0.1)
    quiet = eye.StatisticalEye(pulse, UI, UI, 1e-4, 0.0, first=-1, count=3)
    shaky = eye.StatisticalEye(pulse, UI, UI, 1e-4, 5e-12, first=-1, count=3)
    assert shaky.width(1e-12, 0.05) < quiet.width(1e-12, 0.05) - 0.1
    assert shaky.height(1e-12)[0] < quiet.height(1e-12)[0]


def test_statistical_eye_needs_noise():
    with pytest.raises(ModelError):
        eye.StatisticalEye(staircase([0.1]), UI, 0.5 * UI, 0.0)


# deterministic eye
def with_post_cursor(post):
    """A triangle of 100 mV with a second one of post volts one UI behind it"""
    return pulses.combine([1.0, post / 0.1], [triangle(0.1), triangle(0.1).shifted(UI)])


def test_deterministic_eye_of_a_clean_pulse_is_twice_its_height():
    sent = np.resize(measure.prbs7(127), 167)
    height, width, _ = eye.deterministic_eye(triangle(0.1), sent, 40, 127, UI)
    assert height == pytest.approx(0.2, rel=0.02)
    assert width == pytest.approx(1.0)


def test_deterministic_eye_loses_twice_each_post_cursor():
    sent = np.resize(measure.prbs7(127), 167)
    for post in (0.02, -0.02):
        height, _, _ = eye.deterministic_eye(with_post_cursor(post), sent, 40, 127, UI)
        assert height == pytest.approx(2 * (0.1 - 0.02), rel=0.02)
    bigger = eye.deterministic_eye(with_post_cursor(0.04), sent, 40, 127, UI)[0]
    assert bigger == pytest.approx(2 * (0.1 - 0.04), rel=0.02)


def test_deterministic_eye_matches_the_lane_measurement_on_the_same_waveform():
    sent = np.resize(measure.prbs7(127), 167)
    pulse = triangle(0.1, start=2.3 * UI)
    time, wave = eye.superposed(pulse, 2.0 * sent - 1, UI)
    direct = measure.eye(time, wave, sent[40:167], 40 * UI + pulse.peak() - UI / 2, UI)
    assert eye.deterministic_eye(pulse, sent, 40, 127, UI) == pytest.approx(direct)


def test_deterministic_eye_rejects_bits_outside_the_sequence():
    with pytest.raises(ModelError):
        eye.deterministic_eye(staircase([0.1]), np.ones(50, dtype=int), 40, 127, UI)
    with pytest.raises(ModelError):
        eye.superposed(staircase([0.1]), [1, 0, -1], UI)


def test_model_error_is_a_magnitude():
    assert eye.model_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert eye.model_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert eye.model_error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        eye.model_error_pct(100.0, 0.0)


# training rules
def test_b1_settles_at_the_post_cursor_zero():
    print("checking the training rules")
    codes = np.arange(64)
    assert train.b1_code(0.01 - 0.0003 * codes) == 33
    assert train.b1_code(0.01 - 0.0003 * codes + 0.00018) == 34
    assert train.b1_code(np.full(64, 0.001)) == 63
    assert train.b1_code(-0.001 - 0.0003 * codes) == 0
    with pytest.raises(ModelError):
        train.b1_code(np.zeros(63))


def test_calibration_stops_where_the_count_flips():
    code, residual, failed = train.calibrate(-4.6e-3, 1.5e-3)
    assert (code, failed) == (4, False) and residual == pytest.approx(1.4e-3)
    code, residual, failed = train.calibrate(4.6e-3, 1.5e-3)
    assert (code, failed) == (-4, False) and residual == pytest.approx(-1.4e-3)
    code, residual, failed = train.calibrate(-0.2, 1.5e-3)
    assert (code, failed) == (63, True) and residual == pytest.approx(-0.2 + 63 * 1.5e-3)
    with pytest.raises(ModelError):
        train.calibrate(1e-3, 0.0)


def test_threshold_settles_at_the_main_cursor():
    assert train.threshold_code(0.120, 0.5e-3, 8.6e-3) == 14
    assert train.threshold_code(0.120, -0.12, 8.6e-3) == 28
    assert train.threshold_code(0.500, 0.0, 8.6e-3) == 31
    assert train.threshold_code(-0.500, 0.0, 8.6e-3) == -31


# model table
def sample_table(rate="full"):
    cursors = {code: [0.5, 120.0 - code, 40.0 - code, 3.25] for code in range(64)}
    trips = {index: (0.1 * index - 0.2, 1.49) for index in range(5)}
    return table.Table("tt", rate, 1.1, -1, cursors, trips, 8.58)


def test_table_round_trip(tmp_path):
    print("checking the model table")
    path = table.write(tmp_path / "tt_full.txt", sample_table(), "benches/lane.py --model")
    assert path.read_text().startswith("# copper-tap model table, generated by benches/lane.py --model at corner tt")
    back = table.read(path)
    assert back.corner == "tt" and back.rate == "full" and back.ui_ps == 100 and back.cursor_first == -1
    assert back.cursors[63] == pytest.approx([0.5, 57.0, -23.0, 3.25])
    assert back.trips[4] == pytest.approx((0.2, 1.49))
    assert back.threshold_lsb == pytest.approx(8.58) and back.noise_mv == pytest.approx(1.1)
    half = table.read(table.write(tmp_path / "tt_half.txt", sample_table("half"), "test"))
    assert half.ui_ps == 200


def test_table_reads_keys_in_any_order_with_comments(tmp_path):
    lines = table.write(tmp_path / "t.txt", sample_table(), "test").read_text().splitlines()
    shuffled = lines[:2] + list(reversed(lines[2:]))
    shuffled[5] += "   # a comment"
    path = tmp_path / "shuffled.txt"
    path.write_text("\n".join(shuffled + ["cal_trip 2 0.28"]) + "\n")
    back = table.read(path)
    assert back.cursors[0] == pytest.approx([0.5, 120.0, 40.0, 3.25]) and back.cal_trips == {2: 0.28}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("noise_mv 1.1000\n", ""),
    lambda text: text.replace("b1 17 ", "# b1 17 "),
    lambda text: text.replace("b1 5 0.5000 115.0000 35.0000 3.2500", "b1 5 0.5000 115.0000 35.0000"),
    lambda text: text.replace("b1 5 0.5000 115.0000", "b1 5 0.5000 1l5.0000"),
    lambda text: text.replace("trip 3 ", "# trip 3 "),
    lambda text: text.replace("ui_ps 100", "ui_ps 200"),
    lambda text: text + "threshold_lsb 8.6\n",
    lambda text: text + "b1 5 1 2 3 4\n",
    lambda text: text + "offset 3\n",
    lambda text: text.replace("rate full", "rate quarter"),
    lambda text: text.replace("trip 4 0.2000 1.4900", "trip 4 0.2000 nan"),
    lambda text: text.replace("cursors 4", "cursors 5"),
])
def test_table_reader_fails_on_damage(tmp_path, damage):
    text = table.write(tmp_path / "t.txt", sample_table(), "test").read_text()
    path = tmp_path / "damaged.txt"
    path.write_text(damage(text))
    with pytest.raises(ModelError):
        table.read(path)


def test_table_writer_refuses_a_short_table(tmp_path):
    broken = sample_table()
    del broken.cursors[40]
    with pytest.raises(ModelError):
        table.write(tmp_path / "t.txt", broken, "test")
