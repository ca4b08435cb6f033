"""Model bench flow on a stand-in front end whose pulses are known"""
import numpy as np
import pytest

from benches import blocks, measure, model_bench
from model import eye, table
from model import pulse as pulses

UI = 100e-12
STEP = 1e-12
MAIN = 0.10
POST = 0.045
WEIGHT = 0.9      # delayed tap at code 63 against the main tap


def channel_pulse(length=UI):
    """A smooth pulse of 1 UI (or longer) whose tail decays by half every UI"""
    times = np.arange(0, 40 * UI, STEP)
    shape = np.exp(-0.5 * ((times - 3 * UI) / (0.35 * UI)) ** 2)
    tail = np.where(times > 3 * UI, POST / MAIN * 0.5 ** ((times - 4 * UI) / UI), 0.0)
    single = pulses.Pulse(0.0, STEP, MAIN * (shape + np.clip(tail, 0, POST / MAIN) * (times > 3.5 * UI)))
    return single if length == UI else pulses.longer_symbol(single, UI)


def front_end(gain, length=UI):
    """Pulses at codes 0, 32 and 63 of a FIR whose delayed tap subtracts WEIGHT x code / 63"""
    main = channel_pulse(length)
    delayed = main.shifted(UI)
    return {code: pulses.combine([gain, -gain * WEIGHT * code / 63], [main, delayed]) for code in (0, 32, 63)}


def stand_in_parts():
    trips = blocks.Trips([0.3e-3, -0.2e-3, 0.0, 1.1e-3, -2.4e-3], [1.49e-3] * 5, 8.6e-3, 0.37)
    timing = blocks.SamplerTiming(30e-12, -15e-12, 27.5e-12)
    return model_bench.Blocks(6, {6: 100e-12}, front_end(1.0), front_end(1.3), front_end(1.0, 2 * UI),
                              front_end(1.3, 2 * UI), {"fir": True, "sampler": True}, timing, 1.0e-3, 1.5e-3,
                              trips, 0.5e-12)


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print("running the model at full rate on the stand-in front end", flush=True)
    return folder, model_bench.rate_figures(stand_in_parts(), "full", folder, folder / "tables", "tt")


def test_b1_zeroes_the_first_post_cursor(full):
    _, figures = full
    # h1 = channel h1 less WEIGHT x code / 63 x main, through the aperture, at the sampling instant
    lane = model_bench.Lane(stand_in_parts(), "full")
    code, instant = lane.train()
    seen = pulses.sampled(channel_pulse(), 30e-12)
    main_at, post_at = seen.at(instant), seen.at(instant + UI)
    assert figures["full_b1_code"] == code
    assert code == pytest.approx(63 * post_at / (WEIGHT * main_at), abs=1)
    assert abs(figures["full_post_cursor_mv"]) < 1e3 * 1.3 * WEIGHT * main_at / 63


def test_trims_leave_under_one_lsb(full):
    _, figures = full
    assert figures["full_offset_residual_mv"] <= 1.49 + 1e-9
    assert figures["full_trim4_code"] == 2 and figures["full_trim3_code"] == -1
    assert figures["full_cal_fail"] == 0


def test_eyes_and_estimate_are_sound(full):
    _, figures = full
    assert 0 < figures["full_eye_height_mv"] <= figures["full_eye_height_nominal_mv"]
    assert figures["full_eye_height_nominal_mv"] < figures["full_prbs_eye_height_mv"]
    assert figures["full_prbs_eye_height_mv"] < 2e3 * MAIN
    assert 0 < figures["full_eye_width_ui"] <= 1 and 0 < figures["full_sampler_eye_width_ui"] <= 1
    assert figures["full_log10_ber_estimate"] < -12


def test_table_is_written_and_reads_back(full):
    folder, figures = full
    model_table = table.read(folder / "tables" / "tt_full.txt")
    assert model_table.rate == "full" and model_table.cursor_first == -1
    assert model_table.noise_mv == pytest.approx(1.5)
    assert model_table.trips[4] == pytest.approx((-2.4, 1.49))
    assert model_table.threshold_lsb == pytest.approx(8.6)
    code = figures["full_b1_code"]
    assert model_table.cursors[code][1] == pytest.approx(figures["full_main_cursor_mv"], rel=1e-3)
    assert model_table.cursors[0][2] > model_table.cursors[63][2]
    assert (folder / "bathtub_full.csv").exists()


def test_half_rate_uses_the_200_ps_pulses(tmp_path):
    print("running the model at half rate on the stand-in front end", flush=True)
    figures = model_bench.rate_figures(stand_in_parts(), "half", tmp_path, None, "tt")
    assert not (tmp_path / "tables").exists()
    lane = model_bench.Lane(stand_in_parts(), "half")
    assert lane.ui == 2 * UI
    assert figures["half_main_cursor_mv"] > 1.2e3 * MAIN
    assert figures["half_eye_height_mv"] > 0


def test_model_against_transistors_on_the_same_bits():
    parts = stand_in_parts()
    sent = np.resize(measure.prbs7(127), 300)
    pulse = model_bench.Lane(parts, "full").pulse("fir", 40)
    height = eye.deterministic_eye(pulse, sent, 57, 160, UI)[0]
    figures = model_bench.model_against_transistors(parts, 40, sent, 57, 160, 0.9 * height)
    assert figures["model_fir_eye_height_mv"] == pytest.approx(1e3 * height)
    assert figures["eye_model_error_pct"] == pytest.approx(100 / 9, rel=1e-6)
    lower = model_bench.model_against_transistors(parts, 40, sent, 57, 160, 1.1 * height)
    assert lower["eye_model_error_pct"] == pytest.approx(10 / 1.1, rel=1e-6)
    other_code = model_bench.model_against_transistors(parts, 10, sent, 57, 160, height)
    assert other_code["eye_model_error_pct"] > 1
