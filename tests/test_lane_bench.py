"""Lane bench: sources, word capture and a behavioural lane end to end"""
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, lane, measure, model_bench, spice

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import behavioural_blocks  # noqa: E402


# bench sources
def test_tx_edges_are_25_ps_from_20_to_80_percent():
    points = lane.tx_pwl([0, 1, 1, 0], 1e-9)
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    rise = points[1:3]
    assert rise[0][0] == pytest.approx(1e-9 + lane.UI)
    assert 0.6 * (rise[1][0] - rise[0][0]) == pytest.approx(25e-12)
    assert levels[0] == -lane.TX_SWING and max(levels) == lane.TX_SWING
    assert times == sorted(times)


def test_tx_rests_at_idle_level_before_data():
    points = lane.tx_pwl([1, 0], 1e-9, idle_level=0.0)
    assert points[0] == (0.0, 0.0)
    assert points[2] == (1e-9, lane.TX_SWING)


def clock_run(folder, delay, start):
    """The clock source alone into open 50 ohm ends, with its crossing and 20 to 80 % edge measured"""
    text = lane.clock_source("ck", "p", "n", delay, lane.SAMPLER_CLOCK, start=start)
    deck = f"""* clock source
.param vcc=2.5
{text}
.control
tran 0.2p 3n 0 0.2p
let d = v(p) - v(n)
meas tran cross when d=1e-9 rise=1
meas tran fall when d=-1e-9 fall=1 td={delay + 20e-12:.4e}
meas tran t20 when d=-0.12 rise=1
meas tran t80 when d=0.12 rise=1
meas tran rest find v(p) at=0.1n
meas tran rest_n find v(n) at=0.1n
meas tran high max v(p)
meas tran low min v(p)
.endc
.end
"""
    return spice.measures(spice.run(deck, folder, "clock"))


def test_clock_rises_at_its_delay_with_20_ps_edges(tmp_path):
    values = clock_run(tmp_path, 330e-12, 0.0)
    assert values["cross"] == pytest.approx(330e-12, abs=0.3e-12)
    assert values["fall"] - values["cross"] == pytest.approx(lane.CLOCK_PERIOD / 2, abs=0.3e-12)
    assert values["t80"] - values["t20"] == pytest.approx(lane.CLOCK_EDGE, abs=0.5e-12)
    assert values["rest"] == pytest.approx(2.5 - 1.0, abs=1e-6)
    assert values["rest_n"] == pytest.approx(2.5 - 1.0, abs=1e-6)
    assert values["high"] == pytest.approx(2.5 - 1.0 + 0.1, abs=1e-4)
    assert values["low"] == pytest.approx(2.5 - 1.0 - 0.1, abs=1e-4)


def test_static_clock_rests_balanced(tmp_path):
    text = lane.static_clock("ck", "p", "n", lane.CONVERTER_CLOCK)
    deck = (f"* held clock\n.param vcc=2.5\n{text}rp p 0 1g\nrn n 0 1g\n"
            ".control\nop\nlet vp = v(p)\nlet vn = v(n)\nprint vp vn\n.endc\n.end\n")
    values = spice.measures(spice.run(deck, tmp_path, "held"))
    assert values["vp"] == pytest.approx(2.5 - 0.14, abs=1e-6)
    assert values["vn"] == pytest.approx(2.5 - 0.14, abs=1e-6)


def test_clock_waits_for_its_start(tmp_path):
    values = clock_run(tmp_path, 130e-12, 1e-9)
    assert values["cross"] == pytest.approx(130e-12 + 3 * lane.CLOCK_PERIOD, abs=0.3e-12)


def test_signed_code_bits():
    bits = lane.signed_bits("t0", -5)
    assert bits["t0_s"] == 0 and [bits[f"t0_{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    bits = lane.signed_bits("t0", 6)
    assert bits["t0_s"] == 1 and [bits[f"t0_{k}"] for k in range(6)] == [0, 1, 1, 0, 0, 0]
    assert lane.signed_bits("th", 0, 5)["th_s"] == 0
    with pytest.raises(ValueError):
        lane.signed_bits("t0", 64)


def test_stepped_codes_start_at_zero_and_step_to_the_lane_codes():
    settings = {"g0": 32, "b1": 49, "dly": 6, "trims": [1, 0, -2, 0, 0], "threshold": 14}
    text = lane.lane_instance(lane.all_codes(settings), "en", start_codes=lane.all_codes(lane.op_settings(settings)))
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("vcode_")}
    # b1 and the zero trims stay put; the set bits of trim 0, trim 2 and the threshold step up
    assert sources["vcode_b1_0"].endswith(" {vdd}") and sources["vcode_t1_0"].endswith(" 0")
    low, high = lane.CODE_STEP
    for port in ("t0_s", "t0_0", "t2_1", "th_s", "th_1", "th_2", "th_3"):
        assert f"pwl(0 0 {low:.6e} 0 {high:.6e} {{vdd}})" in sources[f"vcode_{port}"], port
    for port in ("t2_s", "th_0", "th_4"):
        assert "pwl" not in sources[f"vcode_{port}"], port
    assert "pwl" not in lane.lane_instance(lane.all_codes(settings), "en")


# word capture
def test_read_words_on_falling_word_clock():
    time = np.linspace(0, 20e-9, 20001)
    wclk = np.where((time % 4e-9) < 2e-9, 1.2, 0.0)
    word = [index % 2 for index in range(lane.WORD)]
    columns = [np.full(time.size, 1.2 * bit) for bit in word]
    instants, words = lane.read_words(time, wclk, columns, 1.2, (1e-9, 19e-9))
    assert instants == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9, 18e-9], abs=2e-12)
    assert all(sample == word for sample in words)


def test_rising_edges_count_a_clock_that_stops():
    time = np.linspace(0, 4e-9, 4001)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * time / lane.CLOCK_PERIOD))
    assert len(lane.rising_edges(time, clock, 0.6, (0.05e-9, 3.95e-9))) == 9
    assert len(lane.rising_edges(time, -clock, -0.6, (0.05e-9, 3.95e-9))) == 10
    stopped = np.where(time < 2e-9, clock, 0.0)
    assert len(lane.rising_edges(time, stopped, 0.6, (0.05e-9, 3.95e-9))) == 4
    assert lane.rising_edges(time, np.zeros_like(time), 0.6, (0, 4e-9)) == []


def test_idle_supply_power_averages_the_end_of_the_idle_run():
    time = np.linspace(0, lane.IDLE_RUN, 301)
    vcc_current = np.where(time < lane.IDLE_RUN - lane.IDLE_AVERAGE, -9e-3, -2e-3)
    table = {"time": time, "i(vvcc)": vcc_current, "i(vvdd)": np.full(301, -1e-3)}
    assert lane.idle_supply_power(table, 1.2, 2.5) == pytest.approx(2e-3 * 2.5 + 1e-3 * 1.2, rel=0.02)
    swapped = {"time": time, "i(vvcc)": np.full(301, -1e-3), "i(vvdd)": vcc_current}
    assert lane.idle_supply_power(swapped, 1.2, 2.5) == pytest.approx(1e-3 * 2.5 + 2e-3 * 1.2, rel=0.02)
    with pytest.raises(measure.MeasureError):
        lane.idle_supply_power({"time": time, "i(vvcc)": vcc_current}, 1.2, 2.5)
    with pytest.raises(measure.MeasureError):
        lane.idle_supply_power({key: value[:150] for key, value in table.items()}, 1.2, 2.5)


def test_compare_range_counts_every_sent_bit_after_the_preamble_once():
    sent = measure.prbs7(300)
    firsts = [24, 64, 104, 144, 184]
    words = [list(sent[first:first + lane.WORD]) for first in firsts]
    errors, slots = lane.compare_range(sent, words, firsts, 40, 200)
    assert errors == 0
    assert [len(word_slots) for word_slots in slots] == [24, 40, 40, 40, 16]
    assert slots[0][0] == 16 and slots[-1][-1] == 15
    words[0][16] ^= 1
    words[0][15] ^= 1
    words[4][16] ^= 1
    assert lane.compare_range(sent, words, firsts, 40, 200)[0] == 1
    with pytest.raises(measure.MeasureError):
        lane.compare_range(sent, [words[0][:-1]], firsts[:1], 40, 200)


def test_word_first_bits_follow_the_word_clock():
    instants = [12.16e-9, 16.16e-9, 24.16e-9]
    assert lane.word_first_bits(instants, 24) == [24, 64, 144]
    assert lane.word_first_bits(instants, 64, 1) == [24, 64, 144]
    with pytest.raises(measure.MeasureError):
        lane.word_first_bits([12.16e-9, 12.5e-9], 24)


def test_repeat_period_carries_a_clock_on():
    time = np.linspace(0, 2e-9, 2001)
    clock = np.sin(2 * np.pi * time / lane.CLOCK_PERIOD + 0.3)
    longer, value = lane.repeat_period(time, clock, lane.CLOCK_PERIOD, 5e-9)
    assert longer[-1] >= 5e-9 and np.all(np.diff(longer) > 0)
    later = longer > 2e-9
    assert value[later] == pytest.approx(np.sin(2 * np.pi * longer[later] / lane.CLOCK_PERIOD + 0.3), abs=1e-9)
    same = lane.repeat_period(time, clock, lane.CLOCK_PERIOD, 1e-9)
    assert len(same[0]) == len(time)
    with pytest.raises(measure.MeasureError):
        lane.repeat_period(time[:100], clock[:100], lane.CLOCK_PERIOD, 5e-9)


def test_op_attempts_lead_with_the_corner_setting():
    assert lane.lane_op_attempts("ff")[0] == lane.LANE_OP_ATTEMPTS[0]
    assert lane.lane_op_attempts("ss")[0] == lane.DEFAULT_LEAD
    assert lane.idle_op_attempts("tt")[0] == lane.DEFAULT_LEAD
    for corner in ("tt", "ss", "ff", "ss_cold", "ff_hot", None):
        assert sorted(lane.lane_op_attempts(corner)) == sorted(lane.LANE_OP_ATTEMPTS)
        assert sorted(lane.idle_op_attempts(corner)) == sorted(lane.IDLE_OP_ATTEMPTS)
    with pytest.raises(ValueError):
        lane.ordered_attempts("tt", lane.LANE_OP_ATTEMPTS, {"tt": ("gmin=1", lane.GMIN_STEPPING)})


def test_cpu_minutes_by_part_splits_the_lane_run():
    bench = lane.Bench("", "cells.sp", "runs")
    bench.cpu_seconds = {"delay_ac": 60, "pulse_b1_0": 30, "trip_zero_2": 12, "spread_3": 18, "lane": 12,
                         "lane_2": 120, "deser": 84, "deser_loads": 6, "idle": 30, "deser_idle": 6,
                         "trip_trim_p31": 6}
    bench.op_attempts = {"lane": 2}
    bench.analysis_seconds = {"lane": (100.0, 75.0)}
    parts = lane.cpu_minutes_by_part(bench)
    assert parts["blocks_cpu_minutes"] == pytest.approx(2.0)
    assert parts["lane_run_cpu_minutes"] == pytest.approx(1.5)
    assert parts["lane_op_cpu_minutes"] == pytest.approx(0.7)
    assert parts["deser_cpu_minutes"] == pytest.approx(1.5)
    assert parts["idle_cpu_minutes"] == pytest.approx(0.6)
    assert parts["trips_cpu_minutes"] == pytest.approx(0.1)
    assert parts["transistor_cpu_minutes"] == pytest.approx(0.7 + 1.5 + 1.5 + 0.6)
    assert lane.run_part("op_lane_rest_2") == "points" and lane.run_part("unknown") == "other"


def test_cpu_minutes_by_part_splits_the_fine_lane_run():
    bench = lane.Bench("", "cells.sp", "runs")
    bench.cpu_seconds = {"lane": 60, "lane_fine": 120, "lane_fine_2": 60}
    bench.lane_name = lane.FINE_LANE
    bench.op_attempts = {lane.FINE_LANE: 2}
    bench.analysis_seconds = {lane.FINE_LANE: (100.0, 50.0)}
    parts = lane.cpu_minutes_by_part(bench)
    assert parts["lane_run_cpu_minutes"] == pytest.approx(0.5)
    assert parts["lane_op_cpu_minutes"] == pytest.approx(3.5)


def test_analysis_seconds_reads_rusage():
    log = "Total analysis time (seconds) = 350.9\nMatrix load time = 266\nTransient analysis time = 332.1\n"
    assert lane.analysis_seconds(log) == (pytest.approx(350.9), pytest.approx(332.1))
    assert lane.analysis_seconds("no times") == (0.0, 0.0)


def test_first_sent_bit_takes_the_period_nearest_the_pipeline():
    start = 0.2e-9
    first_read = start + (300 + lane.WORD + lane.PIPELINE_BITS) * lane.UI
    assert lane.first_sent_bit(first_read, 46, start) == 300
    assert lane.first_sent_bit(first_read + 127 * lane.UI, 46, start) == 427


# the behavioural lane
def behavioural_bench(folder, patch=None):
    cells, channel, _ = behavioural_blocks.write_all(folder)
    if patch:
        cells.write_text(patch(cells.read_text()))
    bench = lane.Bench(spice.header("tt"), cells, Path(folder) / "runs", channel, "behavioural lane", "tt")
    bench.register_pins = behavioural_blocks.REGISTER_PINS
    return bench


# One trim code is 3.2 uA into the stand-in preamp's 1 mS, 3.2 mV at its input. The table states
# a threshold LSB of 12 mV, so the amplifier's 287 mV main cursor lies within the threshold's 31
# codes as it does in the transistor lane; with 3.2 mV the threshold sat at 31 and b1 drifted to
# 22 against the model's 1. The behavioural error sampler ignores its threshold.
BEHAVIOURAL_LSB = 3.2e-3
BEHAVIOURAL_THRESHOLD_LSB = 12e-3


def behavioural_blocks_of(bench):
    """The model's blocks for the behavioural lane: its own pulse runs, stand-in sampler figures"""
    print("pulse runs of the behavioural lane at b1 = 0, 63 and 32", flush=True)
    settings = {"g0": lane.MAIN_TAP_CODE, "b1": 0, "dly": 6, "trims": [0] * 5, "threshold": 0}
    fir, amp, fir_long, amp_long, commons = {}, {}, {}, {}, {}
    for b1 in (0, 63, 32):
        run = blocks.pulse_run(bench, {**settings, "b1": b1}, f"pulse_b1_{b1}")
        commons[b1] = run.common
        for wave, store, long_store in ((run.fir, fir, fir_long), (run.amp, amp, amp_long)):
            store[b1], latency = blocks.single_pulse(run.time, wave, run.start, run.single, run.double)
            long_store[b1] = blocks.double_pulse(run.time, wave, run.double, latency)
    trips = blocks.Trips([0.0] * 5, [BEHAVIOURAL_LSB] * 5, BEHAVIOURAL_THRESHOLD_LSB, 1.0)
    timing = blocks.SamplerTiming(30e-12, -15e-12, 28e-12)
    return model_bench.Blocks(6, {6: 100e-12}, fir, amp, fir_long, amp_long, {"fir": True, "sampler": True},
                              timing, 0.5e-3, 0.5e-3, trips, 0.5e-12, commons[0])


def run_behavioural(folder, patch=None, wake=False):
    return lane.run_lane(behavioural_bench(folder, patch), 1.2, 2.5, wake=wake, blocks_of=behavioural_blocks_of)


@pytest.fixture(scope="module")
def behavioural(tmp_path_factory):
    print("running the behavioural lane on the logic's codes", flush=True)
    return run_behavioural(tmp_path_factory.mktemp("behavioural"))


def test_behavioural_lane_carries_prbs(behavioural):
    figures = behavioural
    assert figures["errors"] == 0
    assert figures["bits_compared"] == lane.COMPARED_BITS
    assert figures["error_bits_compared"] == lane.COMPARED_BITS // 4
    assert figures["fir_eye_height_mv"] > 100
    assert figures["fir_eye_width_ui"] > 0.5
    assert figures["wclk_ran_in_idle"] == 1 and figures["idle_run_wclk_edges"] == 2
    assert figures["idle_op_attempts"] >= 1 and 0 <= figures["idle_ratio_pct"] < 100
    assert figures["bench_cpu_minutes"] >= figures["transistor_cpu_minutes"] > 0
    # 31 units of 3.2 uA against the stand-in preamp's 1 mS
    assert figures["threshold_full_scale_mv"] == pytest.approx(99.2, rel=0.02)
    # The stand-in's registers take the port clock, 200 ps after d0, d2 and e0 arrive and 100 ps
    # after d1 and d3.
    for name, setup in (("d0", 200), ("d1", 100), ("d2", 200), ("d3", 100), ("e0", 200)):
        assert figures[f"{name}_setup_ps"] == pytest.approx(setup, abs=15), name
        assert figures[f"{name}_hold_ps"] == pytest.approx(400 - setup, abs=15), name
    assert figures["register_setup_min_ps"] == min(figures["d1_setup_ps"], figures["d3_setup_ps"])


def test_behavioural_lane_runs_on_the_logic_codes(behavioural):
    figures = behavioural
    assert figures["codes_from_logic"] == 1 and figures["logic_cal_fail"] == 0
    # b1 nulls the first post-cursor at the samplers, within one code's share of the main tap
    assert abs(figures["amp_post_cursor_mv"]) < 0.05 * figures["amp_main_cursor_mv"]
    assert abs(figures["b1_code"] - figures["model_b1_code"]) <= 2
    # the threshold sits at the main cursor, unless it runs out of codes
    expected = min(31, round(figures["amp_main_cursor_mv"] / 1e3 / BEHAVIOURAL_THRESHOLD_LSB))
    assert abs(figures["threshold_code"] - expected) <= 2
    # the behavioural error sampler ignores its threshold, so it agrees with the data
    assert figures["error_bits_disagree"] == 0
    assert 0 < figures["error_ones_above_threshold"] <= lane.COMPARED_BITS // 4
    assert figures["data_trip_worst_lsb"] <= 1.0 + 1e-6
    assert figures["eye_model_error_pct"] < 20
    assert figures["model_cpu_minutes"] > 0 and figures["logic_cpu_minutes"] >= 0


def test_behavioural_lane_wakes_with_its_clock_path_running(tmp_path):
    figures = run_behavioural(tmp_path, wake=True)
    assert figures["errors"] == 0 and figures["bits_compared"] == lane.COMPARED_BITS
    assert figures["wclk_ran_in_idle"] == 1 and figures["clkd_edges_idle"] >= lane.IDLE_BITS // 4 - 1
    assert "idle_ratio_pct" not in figures


def test_behavioural_clock_path_that_stops_in_idle_is_seen(tmp_path):
    def stop_clock_in_idle(text):
        text = text.replace("bick pdd ick i=100u", "bick pdd ick i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))")
        return text.replace("bout out vss v=v(pdd)*(0.5+0.5*tanh(v(inp,inn)/0.03))",
                            "bout out vss v=v(pdd)*(0.5+0.5*tanh(v(inp,inn)/0.03))*(0.5+0.5*tanh((v(ib)-0.25)/0.02))")
    figures = run_behavioural(tmp_path, stop_clock_in_idle)
    assert figures["errors"] == 0
    assert figures["idle_run_wclk_edges"] == 0 and figures["wclk_ran_in_idle"] == 0


def test_behavioural_lane_with_an_inverted_sampler_makes_errors(tmp_path):
    def invert(text):
        return text.replace("bdata data vss v=0.5+0.5*tanh(v(inp,inn)/0.005)",
                            "bdata data vss v=0.5-0.5*tanh(v(inp,inn)/0.005)")
    figures = run_behavioural(tmp_path, invert)
    assert figures["errors"] > 20


# device stress from an operating point
LISTING = """
  1372 : q.x1.xq1.qnpn13g2 c1 b1 e1 x1.xq1.s1 x1.xq1.t x1.xq1:npn13g2_nx_vbic dtemp= 0 m=1
  1372 : q.x1.xq2.qnpn13g2 e1 bt 0 x1.xq2.s1 x1.xq2.t x1.xq2:npn13g2_nx_vbic dtemp= 0 m=1
  1380 : n.x1.xm1.nsg13_lv_nmos d1 g1 0 0 x1.xm1:sg13g2_lv_nmos_psp w= 1e-06
  1390 : n.x1.xr1.nr1 c1 vcc x1.xr1.bn x1.xr1:res_rppd w= 1e-06
c1 = 2.1
b1 = 1.9
e1 = 1.05
bt = 0.8
d1 = 0.4
g1 = 1.25
vcc = 2.5
"""


def test_device_stress_splits_signal_and_tail():
    figures = lane.device_stress(LISTING)
    assert figures["vce_max_signal_v"] == pytest.approx(1.05)
    assert figures["vce_max_tail_v"] == pytest.approx(1.05)
    assert figures["vbc_max_v"] == pytest.approx(-0.2)
    assert figures["lv_gate_max_v"] == pytest.approx(1.25)
    assert figures["lv_terminal_max_v"] == pytest.approx(1.25)


def test_device_stress_sees_a_higher_collector_in_either_order():
    swapped = LISTING.replace("c1 = 2.1", "c1 = 2.6")
    assert lane.device_stress(swapped)["vce_max_signal_v"] == pytest.approx(1.55)
    reordered = LISTING.replace("e1 = 1.05", "e1 = 0.95").replace("c1 = 2.1", "c1 = 1.7")
    figures = lane.device_stress(reordered)
    assert figures["vce_max_signal_v"] == pytest.approx(0.75)
    assert figures["vbc_max_v"] == pytest.approx(0.2)


def test_device_stress_fails_on_a_missing_node():
    with pytest.raises(measure.MeasureError):
        lane.device_stress(LISTING.replace("bt = 0.8\n", ""))
    with pytest.raises(measure.MeasureError):
        lane.device_stress("no devices here")


# stand-ins and operating points
NETLIST = """* two blocks
.subckt sampler inp inn clkp clkn qp qn itp itn ib vcc vss
q1 qp inp e npn
.ends sampler
.subckt deser d0 d1 clk en q0 q1
+ wclk vdd vss
m1 q0 d0 vss vss nmos
.ends deser
.subckt keep a b
r1 a b 1k
.ends keep
"""


def test_stand_ins_keep_ports_and_replace_bodies():
    text = lane.with_stand_ins(NETLIST, ["sampler", "deser"])
    assert ".subckt sampler inp inn clkp clkn qp qn itp itn ib vcc vss\nxin inp inn itp itn ib vcc vss sampler_input" in text
    assert "q1 qp inp e npn" not in text and "m1 q0 d0" not in text
    deser = text[text.index(".subckt deser"):text.index(".ends deser")]
    assert deser.split("\n")[0] == ".subckt deser d0 d1 clk en q0 q1 wclk vdd vss"
    assert "rq0 q0 vss 1k" in deser and "rwclk wclk vss 1k" in deser and "rd0 d0 vss 1g" in deser
    assert "r1 a b 1k" in text


def test_stand_in_keeps_the_subckt_parameters():
    netlist = (".subckt sdac s b0 en outp outn iref vcc vdd vss params: units=16\n"
               "q1 outp s e npn\n.ends sdac\n")
    text = lane.with_stand_ins(netlist, ["sdac"])
    assert text.startswith(".subckt sdac s b0 en outp outn iref vcc vdd vss params: units=16\n")
    assert "q1 outp" not in text
    assert lane.header_params("a b c\n") == ""


def test_trim_instances_of_the_lane_use_the_bench_units():
    text = (spice.ROOT / "circuits" / "lane.sp").read_text()
    trims = [line for line in text.splitlines() if line.startswith("xtrim")]
    assert len(trims) == 5
    assert all(line.endswith(f" sdac units={lane.TRIM_UNITS}") for line in trims)
    threshold = [line for line in text.splitlines() if line.startswith("xthr")]
    assert len(threshold) == 1 and "units" not in threshold[0]


def test_stand_in_of_a_missing_or_doubled_block_fails():
    with pytest.raises(measure.MeasureError):
        lane.with_stand_ins(NETLIST, ["cml2cmos"])
    with pytest.raises(measure.MeasureError):
        lane.with_stand_ins(NETLIST + NETLIST, ["sampler"])


def test_node_values_take_plain_nodes_only():
    log = "xlane.firp = 2.1\nxlane.xq1#c = 1.0\nvcc = 2.5\n"
    assert lane.node_values(log) == {"xlane.firp": 2.1, "vcc": 2.5}
    assert lane.node_voltage(log, "xlane.firp") == pytest.approx(2.1)
    with pytest.raises(measure.MeasureError):
        lane.node_voltage(log, "xlane.ampp")


# error sampler against the phase-0 data bits
def test_error_words_against_phase_zero_bits():
    # phase-0 bits alternate by word slot, the other phases carry their complement
    word = [(index // 4) % 2 if index % 4 == 0 else 1 - (index // 4) % 2 for index in range(lane.WORD)]
    phase_zero = [word[4 * index] for index in range(lane.ERROR_WORD)]
    assert lane.error_disagreements([word, word], [phase_zero, phase_zero]) == 0
    flipped = [1 - bit for bit in phase_zero]
    assert lane.error_disagreements([word, word], [phase_zero, flipped]) == lane.ERROR_WORD
    one_wrong = phase_zero[:3] + [1 - phase_zero[3]] + phase_zero[4:]
    assert lane.error_disagreements([word], [one_wrong]) == 1
    assert lane.error_disagreements([word], [one_wrong], [range(13, 40)]) == 0
    assert lane.error_disagreements([word], [one_wrong], [range(12, 13)]) == 1
    with pytest.raises(measure.MeasureError):
        lane.error_disagreements([word], [])
    with pytest.raises(measure.MeasureError):
        lane.error_disagreements([word], [phase_zero[:-1]])


def test_error_words_against_a_threshold_of_either_sign():
    word = [(index // 4) % 2 if index % 4 == 0 else 1 - (index // 4) % 2 for index in range(lane.WORD)]
    phase_zero = [word[4 * index] for index in range(lane.ERROR_WORD)]
    # above a positive threshold: every data 1 may read 0, but no data 0 may read 1
    ones_low = [0] * lane.ERROR_WORD
    assert lane.error_disagreements([word], [ones_low], threshold=12) == 0
    assert lane.error_disagreements([word], [ones_low], threshold=-12) == lane.ERROR_WORD // 2
    assert lane.error_disagreements([word], [ones_low], threshold=0) == lane.ERROR_WORD // 2
    zeros_high = [1] * lane.ERROR_WORD
    assert lane.error_disagreements([word], [zeros_high], threshold=12) == lane.ERROR_WORD // 2
    assert lane.error_disagreements([word], [zeros_high], threshold=-12) == 0
    assert lane.error_ones_above([word], [phase_zero]) == lane.ERROR_WORD // 2
    assert lane.error_ones_above([word], [ones_low]) == 0
    with pytest.raises(measure.MeasureError):
        lane.error_ones_above([word], [])


# the logic's codes
TRAINED = """b1_code = 47
threshold_code = 15
trim0_code = -1
trim1_code = 1
trim2_code = -2
trim3_code = 0
trim4_code = -1
g0_code = 32
dly_code = 6
cal_fail = 0
locked = 1
words = 19690
"""


def test_training_output_is_read():
    codes = lane.parse_training(TRAINED)
    assert codes["b1_code"] == 47 and codes["threshold_code"] == 15 and codes["trim2_code"] == -2
    assert lane.settings_from(codes) == {"g0": 32, "b1": 47, "dly": 6, "trims": [-1, 1, -2, 0, -1], "threshold": 15}


@pytest.mark.parametrize("text", [
    TRAINED.replace("trim3_code = 0\n", ""),
    TRAINED + "b1_code = 12\n",
    TRAINED.replace("threshold_code = 15", "threshold_code = fifteen"),
    TRAINED + "warning: table read twice\n",
    TRAINED.replace("words = 19690", "words = 19690.5"),
    "",
])
def test_garbled_or_missing_training_output_fails(text):
    with pytest.raises(measure.MeasureError):
        lane.parse_training(text)


def fake_training(folder, output, status=0):
    script = Path(folder) / "train"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\nexit {status}\n")
    script.chmod(0o755)
    return script


def test_training_runs_the_harness(tmp_path):
    script = fake_training(tmp_path, TRAINED)
    assert lane.train_codes(tmp_path / "table.txt", 32, 6, script)["b1_code"] == 47


def test_training_that_cannot_run_or_did_not_lock_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no training binary"):
        lane.train_codes(tmp_path / "table.txt", 32, 6, tmp_path / "missing")
    (tmp_path / "crash").mkdir()
    crashed = fake_training(tmp_path / "crash", "", 1)
    with pytest.raises(measure.MeasureError, match="exited with 1"):
        lane.train_codes(tmp_path / "table.txt", 32, 6, crashed)
    (tmp_path / "open").mkdir()
    unlocked = fake_training(tmp_path / "open", TRAINED.replace("locked = 1", "locked = 0"))
    with pytest.raises(measure.MeasureError, match="did not lock"):
        lane.train_codes(tmp_path / "table.txt", 32, 6, unlocked)
    (tmp_path / "other").mkdir()
    other = fake_training(tmp_path / "other", TRAINED)
    with pytest.raises(measure.MeasureError, match="not 32 and 7"):
        lane.train_codes(tmp_path / "table.txt", 32, 7, other)


def test_real_harness_trains_on_a_model_table(tmp_path):
    if not lane.TRAIN_BINARY.is_file():
        pytest.fail(f"{lane.TRAIN_BINARY} is not built; make logic-build builds it")
    table = Path(__file__).parent / "cases" / "model_tables" / "tt_full.txt"
    codes = lane.train_codes(table, 32, 6)
    assert codes["locked"] == 1 and codes["g0_code"] == 32 and codes["dly_code"] == 6
    assert 0 < codes["b1_code"] < 63


# error threshold's full scale at the sampler input
THRESHOLD_BLOCKS = """
.subckt sdac s b0 b1 b2 b3 b4 b5 en outp outn iref pcc pdd vss params: units=16
bp outp vss i = v(s) > 0.6 ? 100u/31*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/v(pdd) : 0
bn outn vss i = v(s) < 0.6 ? 100u/31*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/v(pdd) : 0
rref pdd iref 10k
.ends sdac

.subckt sampler_input inp inn itp itn ib pcc vss
rlp pcc itp 1k
rln pcc itn 1k
gin itn vss inp inn {gm}
rib ib vss 5k
.ends sampler_input
"""


def threshold_bench(folder, gm="1m", swap=False):
    """Bias from the behavioural lane, a 100 uA signed DAC and a preamp of gm into 1 kohm loads"""
    blocks = THRESHOLD_BLOCKS.replace("{gm}", gm)
    if swap:
        blocks = blocks.replace("v(s) < 0.6", "v(s) > 0.7").replace("v(s) > 0.6", "v(s) < 0.7")
    bias = behavioural_blocks.ANALOG[behavioural_blocks.ANALOG.index(".subckt bias"):]
    bias = bias[:bias.index(".ends bias")] + ".ends bias\n"
    path = Path(folder) / "blocks.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bias + blocks)
    return lane.Bench(spice.header("tt"), path, Path(folder) / "runs")


def test_threshold_full_scale_is_current_over_gm(tmp_path):
    # 100 uA against 1 mS balances at 100 mV of differential input
    assert threshold_bench(tmp_path).threshold_full_scale(2.2) == pytest.approx(0.1, rel=0.02)
    assert threshold_bench(tmp_path / "half", gm="2m").threshold_full_scale(2.2) == pytest.approx(0.05, rel=0.02)


def test_threshold_full_scale_keeps_a_swapped_sign(tmp_path):
    assert threshold_bench(tmp_path, swap=True).threshold_full_scale(2.2) == pytest.approx(-0.1, rel=0.02)


def test_trip_point_rises_with_the_code(tmp_path):
    bench = threshold_bench(tmp_path)
    trips = [bench.trip_point(2.2, "threshold", code) for code in (-31, -10, 0, 10, 31)]
    assert trips == pytest.approx([-0.1, -0.1 * 10 / 31, 0.0, 0.1 * 10 / 31, 0.1], abs=2e-3)
    assert bench.trip_point(2.2, "trim", 31) == pytest.approx(0.1, rel=0.02)
    swapped = threshold_bench(tmp_path / "swap", swap=True)
    assert swapped.trip_point(2.2, "trim", 31) == pytest.approx(-0.1, rel=0.02)
    with pytest.raises(ValueError):
        bench.trip_point(2.2, "gain", 31)


def test_error_sampler_trip_carries_its_trim_and_threshold(tmp_path):
    bench = threshold_bench(tmp_path)
    # 3.2 uA a code into 1 mS: threshold +10 and trim -3 leave 7 codes, 22.4 mV
    assert bench.trip_point(2.2, "threshold", 10, trim=-3) == pytest.approx(0.0224, abs=1e-3)
    assert bench.trip_point(2.2, "threshold", -10, trim=3) == pytest.approx(-0.0224, abs=1e-3)
    with pytest.raises(ValueError):
        bench.trip_point(2.2, "trim", 10, trim=3)


def test_sampler_trips_take_each_sampler_code(tmp_path):
    bench = threshold_bench(tmp_path)
    settings = {"trims": [2, -1, 0, 1, -3], "threshold": 20}
    trips = lane.sampler_trips(bench, 2.2, settings)
    assert trips == pytest.approx([0.0064, -0.0032, 0.0, 0.0032, 0.0544], abs=5e-4)
    parts = model_bench.Blocks(6, {}, {}, {}, {}, {}, {}, None, 0.0, 0.0,
                               blocks.Trips([0.0] * 5, [3.2e-3] * 5, 3.2e-3, 1.0), 0.0)
    figures = lane.trip_figures(trips, parts)
    assert figures["sampler4_trip_mv"] == pytest.approx(54.4, abs=0.5)
    # the worst data sampler, 2 LSB off, whether it comes first or last and whatever its sign
    assert figures["data_trip_worst_lsb"] == pytest.approx(2.0, abs=0.1)
    reversed_trips = trips[3::-1] + trips[4:]
    assert lane.trip_figures(reversed_trips, parts)["data_trip_worst_lsb"] == pytest.approx(2.0, abs=0.1)
    negative = [-trip for trip in trips]
    assert lane.trip_figures(negative, parts)["data_trip_worst_lsb"] == pytest.approx(2.0, abs=0.1)


def test_threshold_out_of_the_sweep_fails(tmp_path):
    with pytest.raises((measure.MeasureError, spice.SpiceError)):
        threshold_bench(tmp_path, gm="0.1m").threshold_full_scale(2.2)


def test_device_stress_takes_the_worst_of_several_logs():
    cmos = """
  12 : n.xdes.xm1.nsg13_lv_nmos q0 ck 0 0 xdes.xm1:sg13g2_lv_nmos_psp w= 1e-06
q0 = 1.2
ck = 1.31
"""
    figures = lane.device_stress(LISTING, cmos)
    assert figures["lv_gate_max_v"] == pytest.approx(1.31)
    assert figures["lv_terminal_max_v"] == pytest.approx(1.31)
    assert lane.device_stress(cmos, LISTING) == figures
    assert figures["vce_max_signal_v"] == pytest.approx(1.05)
    with pytest.raises(measure.MeasureError):
        lane.device_stress(cmos)


# the lane run's two parts
def test_deser_loads_read_each_input_capacitance(tmp_path):
    bench = behavioural_bench(tmp_path)
    loads = bench.deser_loads()
    assert sorted(loads) == sorted(lane.DESER_INPUTS)
    assert all(value == pytest.approx(4e-15, rel=1e-6) for value in loads.values())


def test_deser_loads_fail_on_an_input_without_load(tmp_path):
    bench = behavioural_bench(tmp_path, lambda text: text.replace("cin_clk clk vss 4f\n", ""))
    with pytest.raises(measure.MeasureError):
        bench.deser_loads()


def test_merge_parts_adds_the_deser_current_and_takes_its_outputs():
    time = np.linspace(0, 1e-9, 11)
    first = {"time": time, "i(vvdd)": np.full(11, -2e-3), "v(xlane.firp)": np.full(11, 2.0)}
    second = {"time": np.linspace(0, 1e-9, 6), "i(vvdd)": np.full(6, -1e-3),
              "v(q0)": np.linspace(0, 1.2, 6), "v(wclk)": np.linspace(1.2, 0, 6)}
    table, names = lane.merge_parts(first, second, ["q0", "wclk"])
    column = {name: table[:, index] for index, name in enumerate(names)}
    assert names[0] == "time"
    assert column["i(vvdd)"] == pytest.approx(np.full(11, -3e-3))
    assert column["i(v.xlane.vidd_des)"] == pytest.approx(np.full(11, -1e-3))
    assert column["v(q0)"][5] == pytest.approx(0.6)
    assert column["v(wclk)"][5] == pytest.approx(0.6)
    assert column["v(xlane.firp)"] == pytest.approx(np.full(11, 2.0))


def test_merge_parts_holds_the_first_values_of_a_late_deser_run():
    time = np.linspace(0, 1e-9, 11)
    first = {"time": time, "i(vvdd)": np.full(11, -2e-3)}
    second = {"time": np.linspace(0.5e-9, 1e-9, 6), "i(vvdd)": np.linspace(-1e-3, -2e-3, 6),
              "v(q0)": np.linspace(1.2, 0, 6)}
    table, names = lane.merge_parts(first, second, ["q0"])
    column = {name: table[:, index] for index, name in enumerate(names)}
    assert column["i(v.xlane.vidd_des)"][:6] == pytest.approx(np.full(6, -1e-3))
    assert column["v(q0)"][2] == pytest.approx(1.2) and column["v(q0)"][10] == pytest.approx(0)


def test_from_instant_starts_at_the_value_there():
    time, value = lane.from_instant([0, 1e-9, 2e-9], [0, 1.2, 0], 0.5e-9)
    assert time.tolist() == pytest.approx([0.5e-9, 1e-9, 2e-9])
    assert value.tolist() == pytest.approx([0.6, 1.2, 0])
    with pytest.raises(measure.MeasureError):
        lane.from_instant([0, 1e-9], [0, 1], 2e-9)


def test_merge_parts_fails_when_the_deser_run_is_short():
    time = np.linspace(0, 1e-9, 11)
    first = {"time": time, "i(vvdd)": np.zeros(11)}
    second = {"time": np.linspace(0, 0.5e-9, 6), "i(vvdd)": np.zeros(6), "v(q0)": np.zeros(6)}
    with pytest.raises(measure.MeasureError):
        lane.merge_parts(first, second, ["q0"])


def test_read_table_by_name_and_its_failures(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) i(vvdd)\n0 1 -1\n1e-9 2 -2\n")
    columns = lane.read_table(path)
    assert columns["v(a)"] == pytest.approx([1, 2])
    assert columns["time"] == pytest.approx([0, 1e-9])
    path.write_text("time v(a) i(vvdd)\n0 1\n1e-9 2\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        lane.read_table(path)
    with pytest.raises(measure.MeasureError):
        lane.read_table(tmp_path / "missing.txt")


def test_recorded_waveform_plays_back(tmp_path):
    time = np.array([0, 1e-9, 1.05e-9, 2e-9])
    value = np.array([0, 0, 1.2, 1.2])
    deck = ("* playback\n" + lane.pwl_source("bd0", "d0", time, value)
            + "rload d0 0 1k\n.control\ntran 10p 2e-9\nmeas tran half when v(d0)=0.6 rise=1\n"
              "meas tran late find v(d0) at=1.5n\n.endc\n.end\n")
    values = spice.measures(spice.run(deck, tmp_path, "playback"))
    assert values["half"] == pytest.approx(1.025e-9, abs=1e-12)
    assert values["late"] == pytest.approx(1.2, abs=1e-6)


def test_lane_state_holds_the_deser_inputs_at_the_rest_of_the_lane(tmp_path):
    bench = behavioural_bench(tmp_path)
    settings = {"g0": 32, "b1": 20, "dly": 6, "trims": [0] * 5, "threshold": 0}
    rest, deser = bench.lane_state("op", settings, lane.enable_source(None))
    assert lane.node_voltage(rest, "en") == pytest.approx(1.2, abs=1e-3)
    assert lane.node_voltage(deser, "en") == pytest.approx(lane.node_voltage(rest, "en"), abs=1e-6)
    assert lane.node_voltage(deser, "clk") == pytest.approx(lane.node_voltage(rest, "xlane.clkd"), abs=1e-6)


def scripted_runs(bench, outcomes, monkeypatch):
    """Replace the bench's simulator call by a list of outcomes: a log, or an error message"""
    calls = []

    def run(name, body, header=None, netlist=None):
        calls.append((name, body))
        outcome = outcomes[len(calls) - 1]
        if outcome.startswith("Error"):
            raise spice.SpiceError(outcome)
        (bench.folder / name).mkdir(parents=True, exist_ok=True)
        (bench.folder / name / "out.txt").write_text(outcome)
        return outcome

    monkeypatch.setattr(bench, "run", run)
    return calls


def test_idle_deser_figures_average_the_last_word_and_count_wclk():
    time = np.linspace(0, lane.DESER_IDLE_RUN, 9001)
    wclk = np.where((time % (lane.WORD * lane.UI)) < 2e-9, 0.0, 1.2)
    current = np.where(time < 4e-9, -2e-3, -0.5e-3)
    power, edges = lane.idle_deser_figures({"time": time, "v(wclk)": wclk, "i(vvdd)": current}, 1.2)
    assert power == pytest.approx(0.5e-3 * 1.2, rel=1e-3)
    assert edges == 2
    stopped = np.where(time < 2e-9, wclk, 1.2)
    assert lane.idle_deser_figures({"time": time, "v(wclk)": stopped, "i(vvdd)": current}, 1.2)[1] == 0
    with pytest.raises(measure.MeasureError):
        lane.idle_deser_figures({"time": time[:4000], "v(wclk)": wclk[:4000], "i(vvdd)": current[:4000]}, 1.2)
    with pytest.raises(measure.MeasureError):
        lane.idle_deser_figures({"time": time, "v(wclk)": wclk}, 1.2)


def test_lane_op_takes_the_first_setting_that_converges(tmp_path, monkeypatch):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs")
    failed = "Error: The operating point could not be simulated successfully."
    calls = scripted_runs(bench, [failed, failed, "converged"], monkeypatch)
    assert bench.run_from_op("lane", "* circuit\n", "tran 1p 2p\n") == "converged"
    assert bench.op_attempts["lane"] == 3
    assert [f".options {options}\n" in body and start in body
            for (_, body), (options, start) in zip(calls, lane.LANE_OP_ATTEMPTS)] == [True] * 3
    assert lane.SOURCE_STEPPING in calls[0][1] and lane.GMIN_STEPPING in calls[1][1]
    assert (tmp_path / "runs" / "lane" / "out.txt").read_text() == "converged"


def test_lane_run_that_stops_on_a_small_step_runs_again_with_fine_steps(tmp_path, monkeypatch):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs", corner="tt")
    bench.deser_stood_in = tmp_path / "cells_without_deser.sp"
    controls = {}

    def run_from_op(name, circuit, control, netlist=None, attempts=None):
        controls[name] = control
        if name == "lane":
            raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small; time = 1.11e-08")
        (bench.folder / name).mkdir(parents=True)
        (bench.folder / name / "lane.txt").write_text("time v(a)\n0 1\n1e-9 2\n")
        bench.op_attempts[name] = 1

    monkeypatch.setattr(bench, "run_from_op", run_from_op)
    table = bench.lane_transient("", "v(a)", 1e-9)
    assert bench.lane_name == lane.FINE_LANE and list(table["v(a)"]) == [1, 2]
    assert " 0 5p\n" in controls["lane"] and " 0 4p\n" in controls[lane.FINE_LANE]


def test_lane_run_at_ff_starts_with_fine_steps(tmp_path, monkeypatch):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs", corner="ff")
    bench.deser_stood_in = tmp_path / "cells_without_deser.sp"
    tried = []

    def run_from_op(name, circuit, control, netlist=None, attempts=None):
        tried.append(name)
        if name == lane.FINE_LANE:
            raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small")
        (bench.folder / name).mkdir(parents=True)
        (bench.folder / name / "lane.txt").write_text("time v(a)\n0 1\n1e-9 2\n")
        bench.op_attempts[name] = 1

    monkeypatch.setattr(bench, "run_from_op", run_from_op)
    bench.lane_transient("", "v(a)", 1e-9)
    assert tried == [lane.FINE_LANE, "lane"] and bench.lane_name == "lane"


def test_lane_run_stops_on_other_errors_and_a_second_small_step(tmp_path, monkeypatch):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs", corner="ff")
    bench.deser_stood_in = tmp_path / "cells_without_deser.sp"

    def always(message):
        def run_from_op(name, circuit, control, netlist=None, attempts=None):
            raise spice.SpiceError(message)
        return run_from_op

    monkeypatch.setattr(bench, "run_from_op", always("doAnalyses: TRAN:  Timestep too small"))
    with pytest.raises(spice.SpiceError):
        bench.lane_transient("", "v(a)", 1e-9)
    monkeypatch.setattr(bench, "run_from_op", always("Error: no such vector v(a)"))
    with pytest.raises(spice.SpiceError, match="no such vector"):
        bench.lane_transient("", "v(a)", 1e-9)


def test_idle_op_tries_its_own_setting_first(tmp_path, monkeypatch):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs")
    failed = "Error: The operating point could not be simulated successfully."
    calls = scripted_runs(bench, [failed, "converged"], monkeypatch)
    assert bench.run_from_op("idle", "* circuit\n", "tran 1p 2p\n", attempts=lane.IDLE_OP_ATTEMPTS) == "converged"
    assert ".options gmin=1e-8\n" in calls[0][1] and lane.GMIN_STEPPING in calls[0][1]
    assert ".options gmin=1e-9\n" in calls[1][1] and lane.SOURCE_STEPPING in calls[1][1]
    assert bench.op_attempts["idle"] == 2


def test_lane_op_stops_on_other_errors_and_after_the_last_setting(tmp_path, monkeypatch):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs")
    scripted_runs(bench, ["Error: Timestep too small"], monkeypatch)
    with pytest.raises(spice.SpiceError, match="Timestep"):
        bench.run_from_op("lane", "* circuit\n", "tran 1p 2p\n")
    failed = "Error: Transient op failed, timestep too small"
    scripted_runs(bench, [failed] * len(lane.LANE_OP_ATTEMPTS), monkeypatch)
    with pytest.raises(spice.SpiceError, match="no operating point"):
        bench.run_from_op("lane", "* circuit\n", "tran 1p 2p\n")


def test_simplify_keeps_corners_and_drops_flat_points():
    time = np.linspace(0, 10e-9, 1001)
    value = np.clip((time - 4e-9) / 0.1e-9, 0, 1) * 1.2
    kept = lane.simplify(time, value, 2e-3)
    assert len(kept) < 10
    assert {0, 400, 410, 1000} <= set(kept.tolist())
    rebuilt = np.interp(time, time[kept], value[kept])
    assert np.max(np.abs(rebuilt - value)) <= 2e-3
    wiggle = value + 5e-3 * np.sin(2 * np.pi * time / 1e-9)
    assert len(lane.simplify(time, wiggle, 2e-3)) > 20


def test_cpu_seconds_add_user_and_system_time(monkeypatch):
    class Usage:
        def __init__(self, user, system):
            self.ru_utime, self.ru_stime = user, system

    usages = {lane.resource.RUSAGE_SELF: Usage(3.0, 1.0), lane.resource.RUSAGE_CHILDREN: Usage(20.0, 6.0)}
    monkeypatch.setattr(lane.resource, "getrusage", lambda who: usages[who])
    assert lane.self_cpu_seconds() == pytest.approx(4.0)
    assert lane.child_cpu_seconds() == pytest.approx(26.0)
