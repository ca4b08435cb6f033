"""Front register setup and hold from the lane's deserialiser run"""
import numpy as np
import pytest

from benches import lane, measure

VDD = 1.2
PS = 1e-12
TIME = np.arange(0.0, 30e-9, 1 * PS)


def toggling(edges, high_first=False, time=TIME, edge=10 * PS):
    """A CMOS waveform that changes level at each given instant, crossing VDD/2 exactly there"""
    level = np.full(time.size, 1.0 if high_first else 0.0)
    sign = -1.0 if high_first else 1.0
    for instant in sorted(edges):
        level += sign * np.clip((time - instant) / edge + 0.5, 0.0, 1.0)
        sign = -sign
    return VDD * level


# crossings
def test_crossings_interpolate_and_take_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 0.4, 1.0])
    assert lane.crossings(time, value, 0.5, 1) == pytest.approx([0.5, 19 / 6])
    assert lane.crossings(time, value, 0.5, -1) == pytest.approx([1.5])
    assert lane.crossings(time, value, 0.5) == pytest.approx([0.5, 1.5, 19 / 6])


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([1.0])),
])
def test_crossings_of_a_garbled_waveform_fail(time, value):
    with pytest.raises(measure.MeasureError):
        lane.crossings(time, value, 0.5)


# one register
CLOCK = toggling([300 * PS + period * 400 * PS + half * 200 * PS for period in range(60) for half in (0, 1)])
DATA = toggling([100 * PS, 520 * PS, 1000 * PS, 1400 * PS])
WINDOW = (0.0, 1200 * PS)


def test_rising_capture_takes_known_setup_and_hold():
    # captures at 300, 700 and 1100 ps: setups 200, 180 and 100, holds 220, 300 and 300
    setup, hold, captures = lane.register_timing(TIME, DATA, CLOCK, VDD / 2, "rise", WINDOW)
    assert captures == 3
    assert setup == pytest.approx(100 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(220 * PS, abs=0.5 * PS)


def test_falling_capture_takes_its_own_edges():
    # captures at 500, 900 and 1300 ps: setups 400, 380 and 300, holds 20, 100 and 100
    setup, hold, captures = lane.register_timing(TIME, DATA, CLOCK, VDD / 2, "fall", (0.0, 1400 * PS))
    assert captures == 3
    assert setup == pytest.approx(300 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(20 * PS, abs=0.5 * PS)


def test_smallest_setup_and_hold_in_either_order():
    # captures at 300 and 700 ps, the tight one first and then last
    early = toggling([250 * PS, 380 * PS, 560 * PS, 790 * PS])
    late = toggling([140 * PS, 330 * PS, 650 * PS, 720 * PS])
    window = (0.0, 800 * PS)
    assert lane.register_timing(TIME, early, CLOCK, VDD / 2, "rise", window)[:2] == pytest.approx(
        (50 * PS, 80 * PS), abs=0.5 * PS)
    assert lane.register_timing(TIME, late, CLOCK, VDD / 2, "rise", window)[:2] == pytest.approx(
        (50 * PS, 20 * PS), abs=0.5 * PS)


def test_register_timing_fails_without_edges_or_data_changes():
    with pytest.raises(measure.MeasureError, match="no capturing"):
        lane.register_timing(TIME, DATA, np.zeros(TIME.size), VDD / 2, "rise", WINDOW)
    with pytest.raises(measure.MeasureError, match="does not change"):
        lane.register_timing(TIME, np.full(TIME.size, VDD), CLOCK, VDD / 2, "rise", WINDOW)
    with pytest.raises(measure.MeasureError, match="neither"):
        lane.register_timing(TIME, DATA, CLOCK, VDD / 2, "both", WINDOW)


@pytest.mark.parametrize("delay", [35 * PS, 250 * PS, 430 * PS])
@pytest.mark.parametrize("rests_high", [False, True])
def test_converter_delay_is_taken_from_the_clock_start(delay, rests_high):
    source_first = 1.228e-9
    rises = [source_first + delay + period * 400 * PS for period in range(40)]
    falls = [rise - 200 * PS for rise in rises] + [rises[-1] + 200 * PS]
    clock = toggling(rises + falls, high_first=rests_high) if rests_high else toggling(rises + falls[1:])
    assert lane.converter_delay_of(TIME, clock, VDD / 2, source_first) == pytest.approx(delay, abs=0.5 * PS)


def test_converter_clock_that_never_rises_fails():
    with pytest.raises(measure.MeasureError, match="never rises"):
        lane.converter_delay_of(TIME, np.zeros(TIME.size), VDD / 2, 1e-9)


# the five registers in a lane run
SAMPLE_DELAY = 0.5e-9
CONVERTER = 30 * PS
CLOCK_TO_CK = 100 * PS
FIRST_BIT, COUNT = 40, 160
PINS = {"d0": ("d0", "ck", "rise"), "d1": ("d1", "ck", "rise"), "d2": ("d2", "ck", "fall"),
        "d3": ("d3", "ck", "fall"), "e0": ("e0", "ck", "rise")}


def synthetic_run(shifts=None, pins=PINS, drop=None, converter=CONVERTER):
    """A lane run whose every stream changes on every one of its bits, each shifted by shifts[name]

    The converter clock rises 200 ps after d0's data arrives, and ck follows it by CLOCK_TO_CK.
    """
    shifts = shifts or {}
    converter_delay = SAMPLE_DELAY + lane.SAMPLER_CLOCK_TO_Q + lane.DESER_CLOCK_AFTER_D0
    clocks_from = 1e-9
    first = lane.first_rise(converter_delay, clocks_from)
    port_edges = [first + converter + period * lane.CLOCK_PERIOD + half * lane.CLOCK_PERIOD / 2
                  for period in range(70) for half in (0, 1)]
    arrival = SAMPLE_DELAY + lane.SAMPLER_CLOCK_TO_Q + converter
    columns = {"time": TIME, "v(ck)": toggling([edge + CLOCK_TO_CK for edge in port_edges])}
    for name, phase in lane.REGISTER_PHASE.items():
        changes = [arrival + bit * lane.UI + shifts.get(name, 0.0) for bit in range(phase, 280, 4)]
        columns[f"v({name})"] = toggling(changes)
    if drop:
        del columns[drop]
    table = np.column_stack([TIME, toggling(port_edges)])
    return {"deser": columns, "table": table, "names": ["time", f"v({lane.DESER_NETS['clk']})"],
            "sample_delay": SAMPLE_DELAY, "converter_delay": converter_delay, "clocks_from": clocks_from,
            "register_pins": pins}


@pytest.mark.parametrize("converter", [CONVERTER, 250 * PS])
def test_each_register_takes_its_own_edge(converter):
    figures = lane.register_figures(synthetic_run(converter=converter), VDD, FIRST_BIT, COUNT)
    # rising capture 300 ps after d0 and e0 arrive, 200 after d1; falling 300 after d2, 200 after d3
    expected = {"d0": (300, 100), "d1": (200, 200), "d2": (300, 100), "d3": (200, 200), "e0": (300, 100)}
    for name, (setup, hold) in expected.items():
        assert figures[f"{name}_setup_ps"] == pytest.approx(setup, abs=0.5), name
        assert figures[f"{name}_hold_ps"] == pytest.approx(hold, abs=0.5), name
    assert figures["register_setup_min_ps"] == pytest.approx(200, abs=0.5)
    assert figures["register_hold_min_ps"] == pytest.approx(100, abs=0.5)
    assert figures["converter_delay_ps"] == pytest.approx(1e12 * converter, abs=0.5)


@pytest.mark.parametrize("tight", ["d0", "e0", "d3"])
def test_smallest_register_is_found_wherever_it_is(tight):
    # a late data edge shortens setup by 160 ps and stretches hold by as much
    figures = lane.register_figures(synthetic_run({tight: 160 * PS}), VDD, FIRST_BIT, COUNT)
    assert figures["register_setup_min_ps"] == pytest.approx(figures[f"{tight}_setup_ps"])
    assert figures[f"{tight}_setup_ps"] < 150
    assert figures["register_hold_min_ps"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("converter", [CONVERTER, 250 * PS])
def test_only_compared_bits_count(converter):
    # glitches 20 ps before the captures just ahead of and just after the compared bits are left out
    run = synthetic_run(converter=converter)
    arrival = SAMPLE_DELAY + lane.SAMPLER_CLOCK_TO_Q + converter
    glitches = [arrival + bit * lane.UI + 280 * PS for bit in (FIRST_BIT - 4, FIRST_BIT + COUNT)]
    changes = [arrival + bit * lane.UI for bit in range(0, 280, 4)]
    changes += glitches + [glitch + 10 * PS for glitch in glitches]
    run["deser"]["v(d0)"] = toggling(changes)
    assert lane.register_figures(run, VDD, FIRST_BIT, COUNT)["d0_setup_ps"] == pytest.approx(300, abs=0.5)


def test_missing_pin_or_clock_fails():
    with pytest.raises(measure.MeasureError, match="lacks v\\(d2\\)"):
        lane.register_figures(synthetic_run(drop="v(d2)"), VDD, FIRST_BIT, COUNT)
    with pytest.raises(measure.MeasureError, match="lacks v\\(ck\\)"):
        lane.register_figures(synthetic_run(drop="v(ck)"), VDD, FIRST_BIT, COUNT)


def test_missing_capture_fails():
    run = synthetic_run()
    clock = run["deser"]["v(ck)"].copy()
    stuck = (TIME > 10e-9) & (TIME < 10.4e-9)
    clock[stuck] = 0.0
    run["deser"]["v(ck)"] = clock
    with pytest.raises(measure.MeasureError, match="capturing edges"):
        lane.register_figures(run, VDD, FIRST_BIT, COUNT)


def test_garbled_register_waveform_fails():
    run = synthetic_run()
    run["deser"]["v(d1)"] = run["deser"]["v(d1)"].copy()
    run["deser"]["v(d1)"][5000] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        lane.register_figures(run, VDD, FIRST_BIT, COUNT)
