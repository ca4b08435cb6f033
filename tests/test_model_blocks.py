"""Block-run measurements of the model bench, on waveforms and logs with known answers"""
import numpy as np
import pytest

from benches import blocks, spice
from benches.blocks import BlockError
from model import pulse as pulses

UI = 100e-12
EDGE = blocks.EDGE
PARAMETERS = [-25e-3, 25e-3, 20e-12, 25e-12, 25e-12, 2e-9, 4e-9]


# numbers and decks
def test_spice_numbers_keep_their_scale():
    assert blocks.spice_number("25p") == pytest.approx(25e-12)
    assert blocks.spice_number("-25m") == pytest.approx(-25e-3)
    assert blocks.spice_number("4meg") == pytest.approx(4e6)
    assert blocks.spice_number("2n") == pytest.approx(2e-9)
    assert blocks.spice_number("1.5") == pytest.approx(1.5)
    with pytest.raises(BlockError):
        blocks.spice_number("2x")


def test_ac_deck_drives_the_delay_deck_with_ac():
    print("checking the ac form of the delay deck")
    body, parameters = blocks.ac_delay_deck([3, 7])
    assert "vstepp sp vcm dc 0 ac 0.5\n" in body and "vstepn sn vcm dc 0 ac 0.5 180\n" in body
    assert "pulse(" not in body
    assert body.count(f"ac lin {blocks.AC_POINTS} ") == 3 and "optran 0 1 0 0" in body
    assert "alter vd0 dc=$&vddc\nalter vd1 dc=$&vddc\nalter vd2 dc=0" in body
    assert parameters == pytest.approx(PARAMETERS)


def test_ac_deck_of_the_chain_records_its_ends():
    body, _ = blocks.ac_delay_deck([], chain=6)
    assert body.count(f"ac lin {blocks.AC_POINTS} ") == 1
    assert "v(xf.n0p)-v(xf.n0n)" in body and "v(xf.n4p)-v(xf.n4n)" in body
    assert "alter vd0 dc=0\nalter vd1 dc=$&vddc\nalter vd2 dc=$&vddc\nalter vd3 dc=0" in body


def test_ac_deck_needs_both_step_sources(tmp_path):
    deck = tmp_path / "delay.sp"
    deck.write_text("title\nvstepp sp vcm pulse(-25m 25m 20p 25p 25p 2n 4n)\n.control\n.endc\n")
    with pytest.raises(BlockError):
        blocks.ac_delay_deck([0], deck)


def test_mismatch_header_switches_every_section_and_the_seed():
    text = blocks.mismatch_header(spice.header("ss"), 3)
    assert text.count("_mismatch") == 5 and "dio_ss_mismatch" not in text
    assert "hbt_wcs_mismatch" in text and ".option seed=3" in text and ".option seed=1" not in text
    with pytest.raises(BlockError):
        blocks.mismatch_header(".temp 27\n.option seed=1\n", 2)


# delay from ac responses
def lowpass(frequency, corner=20e9):
    return 1 / (1 + 1j * frequency / corner)


def harmonics():
    return blocks.AC_SPACING * np.arange(1, blocks.AC_POINTS + 1)


def test_periodic_response_of_a_flat_response_is_the_source():
    frequency = harmonics()
    times = np.arange(0, 800e-12, 0.5e-12)
    wave = blocks.periodic_response(frequency, np.ones(frequency.size), PARAMETERS, times)
    expected = blocks.square_wave(times, *PARAMETERS)
    assert np.max(np.abs(wave - expected)[(times > 100e-12)]) < 1e-3
    assert wave[0] == pytest.approx(-25e-3, abs=1e-3)


@pytest.mark.parametrize("delay", [100e-12, 73e-12, -20e-12])
def test_tap_delay_of_a_delayed_copy(delay):
    frequency = harmonics()
    main = lowpass(frequency)
    delayed = main * (1 + 0.8 * np.exp(-2j * np.pi * frequency * delay))
    measured = blocks.tap_delays(frequency, [main, delayed], PARAMETERS, stop=800e-12)
    assert measured[0] == pytest.approx(delay, abs=0.1e-12)


def test_responses_must_be_whole_runs_at_the_harmonics(tmp_path):
    frequency = harmonics()
    rows = np.column_stack([frequency, np.ones(frequency.size), frequency, np.zeros(frequency.size)])
    path = tmp_path / "response.txt"
    np.savetxt(path, np.vstack([rows, rows]))
    found, responses = blocks.read_responses(path, 2)
    assert len(responses) == 2 and responses[1][0] == pytest.approx(1.0)
    with pytest.raises(BlockError):
        blocks.read_responses(path, 3)
    rows[:, 0] *= 1.1
    np.savetxt(path, rows)
    with pytest.raises(BlockError):
        blocks.read_responses(path, 1)


def test_midpoint_crossing_is_the_last_one():
    times = np.arange(0, 100e-12, 1e-12)
    ringing = np.where(times < 30e-12, 0.0, 1.0)
    ringing[50:55] = 0.2
    assert blocks.last_midpoint_crossing(times, ringing) == pytest.approx(54.5e-12, abs=0.5e-12)
    with pytest.raises(BlockError):
        blocks.last_midpoint_crossing(times, np.ones(times.size))


# pulses from a pulse run of a known linear front end
def step_response(tau):
    """Unit-symbol step response: 28 UI of delay, a fast pole and a slow tail"""
    late = np.clip(tau - 28 * UI, 0, None)
    return 0.12 * (1 - np.exp(-late / 30e-12)) + 0.03 * (1 - np.exp(-late / 400e-12))


def unit_pulse(x, length=UI):
    return step_response(x) - step_response(x - length)


def pulse_run_wave(start=0.1e-9, rest=0.013):
    single = start + blocks.STEP_BITS * UI
    double = single + (1 + blocks.SINGLE_BITS) * UI
    time = np.arange(0, double + 40 * UI, 1e-12)
    wave = (rest - step_response(time - (start - EDGE)) + 2 * unit_pulse(time - single)
            + 2 * unit_pulse(time - double, 2 * UI))
    return time, wave, start, single, double


def test_single_pulse_recovers_a_linear_pulse_over_a_settling_level():
    print("checking pulse extraction")
    time, wave, start, single, double = pulse_run_wave()
    found, latency = blocks.single_pulse(time, wave, start, single, double)
    assert latency == pytest.approx(28 * UI + 3.2e-12, abs=2e-12)
    offsets = found.peak() + UI * np.arange(-2, 40)
    assert np.max(np.abs(found.at(offsets) - unit_pulse(offsets))) < 2e-5
    assert found.end() > 60 * UI


def test_single_pulse_sees_a_swapped_sign():
    time, wave, start, single, double = pulse_run_wave()
    flipped = 2 * 0.013 - wave
    found, _ = blocks.single_pulse(time, flipped, start, single, double)
    assert found.at(found.peak()) < 0.02 and np.min(found.values) < -0.08


def test_double_pulse_recovers_the_200_ps_symbol():
    time, wave, start, single, double = pulse_run_wave()
    _, latency = blocks.single_pulse(time, wave, start, single, double)
    found = blocks.double_pulse(time, wave, double, latency)
    offsets = found.peak() + 2 * UI * np.arange(-1, 4)
    assert np.max(np.abs(found.at(offsets) - unit_pulse(offsets, 2 * UI))) < 3e-4
    summed = pulses.longer_symbol(blocks.single_pulse(time, wave, start, single, double)[0], UI)
    assert np.max(np.abs(found.at(offsets) - summed.at(offsets))) < 3e-4


def test_double_pulse_needs_its_record():
    time, wave, start, single, double = pulse_run_wave()
    keep = time < double + 30 * UI
    with pytest.raises(BlockError):
        blocks.double_pulse(time[keep], wave[keep], double, 28 * UI)


def test_geometric_tail_carries_on_the_decay():
    per_ui = 10
    values = 0.5 ** (np.arange(80) / per_ui)
    longer = blocks.geometric_tail(values, per_ui, 6, 3)
    assert longer.size == 110
    assert longer[-1] == pytest.approx(0.5 ** (109 / per_ui), rel=1e-6)
    with pytest.raises(BlockError):
        blocks.geometric_tail(values[:20], per_ui, 6, 3)


# trip points
def sweep_table(trips, gain=0.37, level=2.3):
    low, high, step = blocks.TRIP_SWEEP
    sweep = np.arange(low, high + step / 2, step)
    table = {"v-sweep": sweep}
    for index, trip in enumerate(trips):
        output = gain * (2 * sweep - trip)
        table[f"v(i{index}p)"] = level + output / 2
        table[f"v(i{index}n)"] = level - output / 2
    return table


def test_crossings_give_each_trip_and_the_gain():
    trips = [-3e-3, 0.0, 2.2e-3, 46e-3, 266e-3]
    found, gain = blocks.crossings(sweep_table(trips), range(5))
    assert found == pytest.approx(trips, abs=1e-9)
    assert gain == pytest.approx(0.37)
    found, _ = blocks.crossings(sweep_table(trips))
    assert found == pytest.approx([-3e-3, 266e-3], abs=1e-9)


class TripBench:
    """Writes each trip run's sweep and converges only with the settings not listed as failing"""

    def __init__(self, folder, failing, trips):
        self.folder, self.failing, self.trips = folder, failing, trips
        self.op_attempts, self.tried = {}, {}

    def bias_state(self):
        return ""

    def run_from_op(self, name, circuit, control, attempts):
        self.tried[name] = list(attempts)
        index = next(index for index, setting in enumerate(attempts) if setting not in self.failing.get(name, ()))
        self.op_attempts[name] = index + 1
        table = sweep_table(self.trips[name])
        columns = ["v-sweep"] + [f"v(i{sampler}{side})" for sampler in (0, 4) for side in "pn"]
        (self.folder / name).mkdir(parents=True)
        np.savetxt(self.folder / name / "sweep.txt", np.column_stack([table[column] for column in columns]),
                   header=" ".join(columns), comments="")


def test_trip_runs_keep_every_op_setting_with_the_one_that_worked_first(tmp_path):
    source, gmin, coarse = blocks.TRIP_OP_ATTEMPTS
    trips = {"trip_zero": [1e-3, 0, 0, 0, -2e-3], "trip_raised": [47.5e-3, 0, 0, 0, 264e-3]}
    bench = TripBench(tmp_path, {"trip_zero": (source,), "trip_raised": (gmin,)}, trips)
    found = blocks.trip_points(bench, 2.15)
    assert bench.tried["trip_raised"] == [gmin, source, coarse]
    assert bench.op_attempts == {"trip_zero": 2, "trip_raised": 2}
    assert found.lsbs[0] == pytest.approx(46.5e-3 / 31, rel=1e-6)
    assert found.threshold_lsb == pytest.approx(266e-3 / 31, rel=1e-6)
    assert found.trips == pytest.approx([1e-3] * 4 + [-2e-3], abs=1e-9)


def test_crossings_fail_on_a_missing_or_falling_crossing():
    with pytest.raises(BlockError):
        blocks.crossings(sweep_table([0.0, 0.0, 0.0, 0.0, 0.5]))
    table = sweep_table([0.0] * 5)
    table["v(i4p)"], table["v(i4n)"] = table["v(i4n)"], table["v(i4p)"]
    with pytest.raises(BlockError):
        blocks.crossings(table)


# sampler timing from its deck's printout
class PrintingBench:
    def __init__(self, log):
        self.log = log

    def run(self, name, body, header=None, netlist=None):
        return self.log


TIMING_LOG = """pattern_errors = 0
clock_to_q_ps = 27.47
flip_late_ps = 309.94
flip_early_ps = 279.98
aperture_ps = 29.96
sampling_instant_ps = -15.04
"""


def test_sampler_timing_reads_its_deck():
    timing = blocks.sampler_timing(PrintingBench(TIMING_LOG))
    assert timing.aperture == pytest.approx(29.96e-12)
    assert timing.sampling_instant == pytest.approx(-15.04e-12)
    assert timing.clock_to_q == pytest.approx(27.47e-12)


@pytest.mark.parametrize("log", [
    TIMING_LOG.replace("aperture_ps = 29.96\n", ""),
    TIMING_LOG.replace("pattern_errors = 0", "pattern_errors = 2"),
    TIMING_LOG.replace("flip_late_ps = 309.94", "flip_late_ps = 359.5"),
    TIMING_LOG.replace("aperture_ps = 29.96", "aperture_ps = -29.96"),
])
def test_sampler_timing_fails_on_a_bad_printout(log):
    with pytest.raises(BlockError):
        blocks.sampler_timing(PrintingBench(log))


# wake
def test_settle_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    since = 1e-9
    value = 1e-3 * (1 + 2 * np.exp(-np.clip(time - since, 0, None) / 100e-9))
    assert blocks.settle_time(time, value, since) == pytest.approx(100e-9 * np.log(200), rel=0.01)
    falling = 1e-3 * (1 - 0.5 * np.exp(-np.clip(time - since, 0, None) / 100e-9))
    assert blocks.settle_time(time, falling, since) == pytest.approx(100e-9 * np.log(50), rel=0.01)


def test_settle_time_is_none_while_still_settling():
    time = np.linspace(0, 2e-6, 20001)
    value = 1e-3 * (1 + np.exp(-time / 1e-6))
    assert blocks.settle_time(time, value, 1e-9) is None
    with pytest.raises(BlockError):
        blocks.settle_time(time[:5], value[:5], 0.0)
    with pytest.raises(BlockError):
        blocks.settle_time(time, np.where(time > 1e-6, np.nan, value), 1e-9)
