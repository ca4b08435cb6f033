"""Offset bench: the trim loop's arithmetic, its ngspice session and the whole bench on stand-ins"""
import math
import sys
from pathlib import Path

import pytest

from benches import offset, spice

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import offset_blocks  # noqa: E402


# trip line and trim loop
def test_trip_line_through_two_codes():
    line = offset.trip_line(-40, -0.05, 40, 0.07)
    assert line.slope == pytest.approx(0.0015)
    assert line.offset == pytest.approx(0.01)
    assert line.at(10) == pytest.approx(0.025)
    assert line.code_for(0.0) == pytest.approx(-20 / 3)


def test_trip_line_in_either_order():
    swapped, line = offset.trip_line(40, 0.07, -40, -0.05), offset.trip_line(-40, -0.05, 40, 0.07)
    assert (swapped.offset, swapped.slope) == pytest.approx((line.offset, line.slope))


def test_trip_line_refuses_a_swapped_sign_and_one_code():
    with pytest.raises(offset.OffsetError):
        offset.trip_line(-40, 0.07, 40, -0.05)
    with pytest.raises(offset.OffsetError):
        offset.trip_line(-40, 0.01, 40, 0.01)
    with pytest.raises(offset.OffsetError):
        offset.trip_line(5, 0.01, 5, 0.02)


@pytest.mark.parametrize("level, expected", [(0.0, -7), (0.02, 7), (0.0145, 3), (0.0155, 4)])
def test_settle_stops_past_the_balance(level, expected):
    line = offset.TripLine(0.01, 0.0015)
    print(f"balance at {line.code_for(level):.2f}, loop stops at {expected}")
    assert offset.settle(line, level) == (expected, False)


def test_settle_lowers_on_equal_counts():
    line = offset.TripLine(0.0, 0.001)
    assert offset.settle(line, 0.0) == (-1, False)
    assert offset.settle(line, 0.003, start=3) == (2, False)


def test_settle_from_a_start_code_on_either_side():
    line = offset.TripLine(0.0, 0.001)
    assert offset.settle(line, 0.0105, start=20) == (10, False)
    assert offset.settle(line, 0.0105, start=-20) == (11, False)


def test_settle_runs_out_of_codes_at_either_end():
    assert offset.settle(offset.TripLine(0.1, 0.001), 0.0) == (-63, True)
    assert offset.settle(offset.TripLine(-0.1, 0.001), 0.0) == (63, True)
    with pytest.raises(offset.OffsetError):
        offset.settle(offset.TripLine(0.0, 0.001), 0.0, start=64)


def test_code_levels_set_the_sign_for_positive_codes():
    levels = offset.code_levels("t", 5, 6, 1.2)
    assert levels["t_s"] == 1.2 and levels["t_0"] == 1.2 and levels["t_2"] == 1.2 and levels["t_1"] == 0.0
    levels = offset.code_levels("t", -3, 6, 1.2)
    assert levels["t_s"] == 0.0 and levels["t_0"] == 1.2 and levels["t_1"] == 1.2
    assert all(offset.code_levels("t", 63, 6, 1.2)[f"t_{bit}"] == 1.2 for bit in range(6))
    assert sorted(offset.code_levels("th", 0, 5, 1.2)) == ["th_0", "th_1", "th_2", "th_3", "th_4", "th_s"]
    with pytest.raises(ValueError):
        offset.code_levels("t", 64, 6, 1.2)


def test_each_sampler_gets_its_own_seed():
    header = "* corner tt\n.option seed=7\n.temp 27\n"
    seeds = [offset.sample_seed(header, k) for k in range(offset.SAMPLERS)]
    assert ".option seed=701\n" in seeds[0] and ".option seed=705\n" in seeds[4]
    assert len(set(seeds)) == offset.SAMPLERS
    assert ".option seed=1203 reltol=1e-4\n" in offset.sample_seed(".option seed=12 reltol=1e-4\n", 2)
    with pytest.raises(offset.OffsetError):
        offset.sample_seed("* corner tt\n.temp 27\n", 0)
    with pytest.raises(offset.OffsetError):
        offset.sample_seed(header + ".options seed=8\n", 0)


def test_released_swaps_the_buffer_sides_and_drops_the_idle_tail():
    buffer = offset.BUFFER
    high = {buffer + "tcal": 0.9, buffer + "tin": 1.5, buffer + "ecn": 1.1, buffer + "ein": 1.5,
            buffer + "gin": 0.0, buffer + "gcal": 2.5, buffer + "xqinp1.t": 0.0, buffer + "xqcalp1.t": 0.2,
            buffer + "top": 2.3, "xlane.ampp": 2.1, "xlane.xfir.calb": 0.0, "cal": 1.2, "calset": 1.2}
    low = offset.released(high, 1.2)
    print(low)
    assert low[buffer + "tin"] == 0.9 and low[buffer + "ein"] == 1.1
    assert buffer + "tcal" not in low and buffer + "ecn" not in low
    assert low[buffer + "gin"] == 2.5 and low[buffer + "gcal"] == 0.0
    assert low[buffer + "xqinp1.t"] == 0.2 and low[buffer + "xqcalp1.t"] == 0.0
    assert low[buffer + "top"] == 2.3 and low["xlane.ampp"] == 2.1
    assert low["xlane.xfir.calb"] == 1.2 and low["cal"] == 0.0 and low["calset"] == 0.0


CODE_B_BITS = tuple(bit for bit in range(offset.TRIM_BITS) if (abs(offset.CODE_B) >> bit) & 1)


def trim_state(on_bits, sign):
    """sdac node values with the given units on, as a DC state would hold them"""
    values = {"xtrim.sp": sign, "xtrim.dac": 0.68}
    for bit in range(offset.TRIM_BITS):
        values[f"xtrim.g{bit}"] = 0.0 if bit in on_bits else 1.2
        values[f"xtrim.xc{bit}.d"] = 0.69 if bit in on_bits else 1.2
    return values


def test_clocked_start_copies_each_unit_from_one_in_the_same_state():
    base = {"sp": 1.0, "xsmp.mp": 2.0, **trim_state(CODE_B_BITS, 2.3)}
    negative = {"sp": 0.5, **trim_state(CODE_B_BITS, 2.1)}
    start = offset.clocked_start(base, negative, -9)
    assert start["sp"] == 1.0 and start["xsmp.mp"] == 2.0 and start["xtrim.sp"] == 2.1
    assert [start[f"xtrim.g{bit}"] for bit in range(6)] == [0.0, 1.2, 1.2, 0.0, 1.2, 1.2]
    assert [start[f"xtrim.xc{bit}.d"] for bit in range(6)] == [0.69, 1.2, 1.2, 0.69, 1.2, 1.2]
    start = offset.clocked_start(base, base, 48)
    assert [start[f"xtrim.g{bit}"] for bit in range(6)] == [1.2, 1.2, 1.2, 1.2, 0.0, 0.0]
    assert start["xtrim.sp"] == 2.3


def test_clocked_start_refuses_a_state_without_the_unit_to_copy():
    state = trim_state(CODE_B_BITS, 2.3)
    del state["xtrim.xc0.d"]
    with pytest.raises(offset.OffsetError):
        offset.clocked_start(state, state, 8)


def test_residual_bound_keeps_the_worst_sampler_in_either_order():
    lsbs, trips = [1.5e-3, 1.8e-3], [0.4e-3, -0.2e-3]
    assert offset.residual_bound(0.7e-3, lsbs, trips, [False, False]) == pytest.approx(2.5e-3)
    assert offset.residual_bound(0.7e-3, lsbs[::-1], trips[::-1], [False, False]) == pytest.approx(2.5e-3)
    assert offset.residual_bound(-0.7e-3, lsbs, trips, [False, False]) == pytest.approx(2.5e-3)


def test_residual_bound_takes_the_trip_of_a_trim_that_ran_out():
    lsbs, trips = [1.5e-3, 1.8e-3], [0.4e-3, 10.4e-3]
    assert offset.residual_bound(0.7e-3, lsbs, trips, [False, True]) == pytest.approx(10.4e-3)
    assert offset.residual_bound(0.7e-3, lsbs[::-1], trips[::-1], [True, False]) == pytest.approx(10.4e-3)
    with pytest.raises(offset.OffsetError):
        offset.residual_bound(0.7e-3, lsbs, trips[:1], [False])


def test_worst_of_seeds_in_either_order_and_with_failures():
    assert offset.worst_of({1: 2.4, 2: 10.4, 3: 3.2}) == (10.4, [])
    assert offset.worst_of({1: 10.4, 2: 2.4, 3: None}) == (10.4, [3])
    with pytest.raises(offset.OffsetError):
        offset.worst_of({1: None})


# ngspice session
DIVIDER = """* divider
v0 state 0 0
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
c1 b 0 0.1p
.end
"""


def test_session_pauses_a_sweep_between_points(tmp_path):
    session = offset.Session(DIVIDER, tmp_path / "sweep", "divider")
    try:
        session.sweep("v0", 4)
        session.next_point()
        assert session.values({"b": "v(b)"})["b"] == pytest.approx(0.5)
        session.send("alter v1 dc=3")
        session.next_point()
        assert session.values({"b": "v(b)", "twice": "2*v(b)"}) == pytest.approx({"b": 1.5, "twice": 3.0})
        session.send("alter v1 dc=-1")
        session.next_point()
        assert session.values({"b": "v(b)"})["b"] == pytest.approx(-0.5)
    finally:
        session.close()


def test_session_reads_the_first_point_of_a_sweep(tmp_path):
    session = offset.Session(DIVIDER, tmp_path / "first", "divider")
    try:
        session.sweep("v0", 2)
        assert session.values({"b": "v(b)", "a": "v(a)"}) == pytest.approx({"b": 0.5, "a": 1.0})
        assert session.node_values() == pytest.approx({"a": 1.0, "b": 0.5})
        session.send("alter v1 dc=2")
        session.next_point()
        assert session.values({"b": "v(b)"})["b"] == pytest.approx(1.0)
    finally:
        session.close()


def test_session_fails_on_a_simulator_error_and_a_missing_value(tmp_path):
    session = offset.Session(DIVIDER, tmp_path / "bad", "divider")
    try:
        with pytest.raises(spice.SpiceError):
            session.send("alter nosuch dc=1\nfrobnicate")
        session.sweep("v0", 2)
        session.next_point()
        with pytest.raises((spice.SpiceError, offset.OffsetError)):
            session.values({"x": "v(nosuch)"})
    finally:
        session.close()


def test_session_fails_past_the_end_of_its_sweep(tmp_path):
    session = offset.Session(DIVIDER, tmp_path / "short", "divider")
    try:
        session.sweep("v0", 1)
        session.next_point()
        with pytest.raises(offset.OffsetError):
            session.next_point()
    finally:
        session.close()


RAW = """Title: * divider
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(b)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t0.0
\t0.5
\t-5e-4
 1\t1.0
\t1.5
\t-1.5e-3
"""


def test_last_point_reads_the_last_row():
    assert offset.last_point(RAW) == pytest.approx({"v(v-sweep)": 1.0, "v(b)": 1.5, "i(v1)": -1.5e-3})


@pytest.mark.parametrize("garbled", [RAW.replace("\t-1.5e-3\n", ""), RAW.replace("1.5\n", "1.5x\n"),
                                     RAW.split("Values:")[0], ""])
def test_last_point_refuses_a_garbled_raw_file(garbled):
    with pytest.raises(offset.OffsetError):
        offset.last_point(garbled)


def test_session_reads_every_node_at_the_last_point(tmp_path):
    session = offset.Session(DIVIDER, tmp_path / "nodes", "divider")
    try:
        session.sweep("v0", 3)
        session.next_point()
        session.send("alter v1 dc=3")
        session.next_point()
        assert session.node_values() == pytest.approx({"a": 3.0, "b": 1.5})
    finally:
        session.close()


# the whole bench on stand-ins with a known residual
def stand_in_bench(folder, **offsets):
    cells = offset_blocks.write(folder / "blocks.sp", **offsets)
    return offset.Bench(spice.header("tt"), cells, folder / "runs", 1.2, 2.5)


def at_sampler(value):
    """A FIR input offset at the sampler input, through the stand-in amplifier's tanh"""
    return 0.3 * math.tanh(offset_blocks.AMP_GAIN * offset_blocks.FIR_GAIN * value / 0.3)


def expected(cal_offset, data_offset):
    """Settled code, trip after release and pair difference of the stand-ins"""
    line = offset.TripLine(0.0, offset_blocks.trim_step())
    code, _ = offset.settle(line, at_sampler(cal_offset))
    return code, line.at(code) - at_sampler(data_offset), at_sampler(data_offset) - at_sampler(cal_offset)


@pytest.mark.parametrize("cal_offset, data_offset", [(4e-3, 6e-3), (-4e-3, -6e-3), (6e-3, 4e-3)])
def test_bench_finds_the_known_residual(tmp_path, cal_offset, data_offset):
    figures = stand_in_bench(tmp_path, cal_offset=cal_offset, data_offset=data_offset).calibrate()
    code, trip, pair = expected(cal_offset, data_offset)
    bound = abs(pair) + offset_blocks.trim_step()
    print(f"cal {cal_offset * 1e3} mV, data {data_offset * 1e3} mV: code {figures['code_s0']:g} (expected {code}), "
          f"trip {figures['trip_s0_mv']:.3f} mV (expected {trip * 1e3:.3f}), "
          f"offset {figures['offset_mv']:.3f} mV (expected {bound * 1e3:.3f})")
    for k in range(offset.SAMPLERS):
        assert figures[f"code_s{k}"] == code
        assert figures[f"trip_s{k}_mv"] == pytest.approx(1e3 * trip, abs=0.02)
        assert figures[f"lsb_s{k}_mv"] == pytest.approx(1e3 * offset_blocks.trim_step(), rel=0.01)
        assert figures[f"sampler_gain_s{k}"] == pytest.approx(offset_blocks.MASTER_GAIN, rel=0.01)
    assert figures["pair_mv"] == pytest.approx(1e3 * pair, abs=0.02)
    assert figures["dc_offset_mv"] == pytest.approx(1e3 * abs(trip), abs=0.02)
    assert figures["offset_mv"] == pytest.approx(1e3 * bound, abs=0.05)
    assert figures["confirm_disagreements"] == 0


def test_bench_reports_a_trim_that_runs_out(tmp_path):
    figures = stand_in_bench(tmp_path, cal_offset=-0.15, data_offset=-0.15).calibrate()
    print(f"codes {figures['code_s0']:g}, offset {figures['offset_mv']:.2f} mV")
    assert figures["code_s0"] == -offset.TRIM_LIMIT
    assert figures["cal_fail_s0"] == 1
    assert figures["offset_mv"] == pytest.approx(abs(figures["trip_s0_mv"]), rel=1e-6)
    assert figures["offset_mv"] > 20


@pytest.mark.parametrize("latch_offset", [6.4e-3, -6.4e-3])
def test_confirmation_catches_a_clocked_trip_two_lsb_off(tmp_path, latch_offset):
    figures = stand_in_bench(tmp_path, cal_offset=4e-3, data_offset=6e-3, latch_offset=latch_offset).calibrate()
    print(f"latch offset {latch_offset * 1e3} mV: {figures['confirm_disagreements']:g} disagreements")
    assert figures["confirm_disagreements"] == offset.SAMPLERS


def test_bench_refuses_a_swapped_trim(tmp_path):
    with pytest.raises(offset.OffsetError):
        stand_in_bench(tmp_path, cal_offset=4e-3, data_offset=6e-3, swapped=True).calibrate()


def test_bench_fails_without_its_blocks(tmp_path):
    cells = tmp_path / "empty.sp"
    cells.write_text("* no blocks\n")
    with pytest.raises(Exception):
        offset.Bench(spice.header("tt"), cells, tmp_path / "runs", 1.2, 2.5).calibrate()



class FakeRuns:
    """spice.run stand-in that stops every deck with the listed max steps on a too small step"""

    def __init__(self, stopping, message="doAnalyses: TRAN:  Timestep too small; time = 5e-10"):
        self.stopping, self.message, self.decks = stopping, message, []

    def __call__(self, deck, folder, name):
        self.decks.append(deck)
        step = deck.split("tran ")[1].split()[3]
        if step in self.stopping:
            raise spice.SpiceError(f"ngspice failed on {name}: rc=1 ['{self.message}']")
        return f"above = 0.1\nbelow = -0.1\nstep {step}\n"


def clocked_bench(tmp_path):
    from types import SimpleNamespace
    return SimpleNamespace(folder=tmp_path, sampler_deck=lambda sampler, body, options: body)


def test_clocked_run_reruns_a_too_small_step_at_one_ps(tmp_path, monkeypatch):
    runs = FakeRuns({"4p"})
    monkeypatch.setattr(spice, "run", runs)
    log = offset.Bench.clocked_run(clocked_bench(tmp_path), 0, "* body\n", "", "", "clocked0")
    print(f"decks run: {len(runs.decks)}")
    assert log.endswith("step 1p\n")
    assert [deck.split("tran ")[1].split()[3] for deck in runs.decks] == ["4p", "1p"]


def test_clocked_run_keeps_a_run_that_needs_no_rerun(tmp_path, monkeypatch):
    runs = FakeRuns(set())
    monkeypatch.setattr(spice, "run", runs)
    assert offset.Bench.clocked_run(clocked_bench(tmp_path), 0, "* body\n", "", "", "clocked0").endswith("step 4p\n")
    assert len(runs.decks) == 1


@pytest.mark.parametrize("stopping, message", [({"4p", "1p"}, "doAnalyses: TRAN:  Timestep too small"),
                                               ({"4p"}, "Error: measure above failed")])
def test_clocked_run_fails_when_the_rerun_stops_or_the_error_is_another(tmp_path, monkeypatch, stopping, message):
    monkeypatch.setattr(spice, "run", FakeRuns(stopping, message))
    with pytest.raises(spice.SpiceError):
        offset.Bench.clocked_run(clocked_bench(tmp_path), 0, "* body\n", "", "", "clocked0")
