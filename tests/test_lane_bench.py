"""Lane bench: sources, word capture and a behavioural lane end to end"""
import sys
from pathlib import Path

import numpy as np
import pytest

from model import lane, measure, spice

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


def test_clock_rises_at_its_delay():
    text = lane.clock_source("ck", "p", "n", 130e-12, lane.SAMPLER_CLOCK)
    fields = text.split("\n")[0].split("pulse(")[1].split()
    delay, edge = float(fields[2]), float(fields[3])
    assert delay + edge / 2 == pytest.approx(130e-12)
    negative = text.split("\n")[1].split("pulse(")[1].split()
    assert float(negative[2]) == delay and float(negative[0].strip("{}").split("-")[1].split("+")[0]) == 1.0
    late = lane.clock_source("ck", "p", "n", 130e-12, lane.SAMPLER_CLOCK, start=1e-9)
    first = float(late.split("\n")[0].split("pulse(")[1].split()[2]) + edge / 2
    assert first == pytest.approx(130e-12 + 3 * lane.CLOCK_PERIOD)


def test_signed_code_bits():
    bits = lane.signed_bits("t0", -5)
    assert bits["t0_s"] == 1 and [bits[f"t0_{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        lane.signed_bits("t0", 64)


# word capture
def test_read_words_on_falling_word_clock():
    time = np.linspace(0, 20e-9, 20001)
    wclk = np.where((time % 4e-9) < 2e-9, 1.2, 0.0)
    word = [index % 2 for index in range(lane.WORD)]
    columns = [np.full(time.size, 1.2 * bit) for bit in word]
    instants, words = lane.read_words(time, wclk, columns, 1.2, (1e-9, 19e-9))
    assert instants == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9, 18e-9], abs=2e-12)
    assert all(sample == word for sample in words)


def test_first_sent_bit_takes_the_period_nearest_the_pipeline():
    start = 0.2e-9
    first_read = start + (300 + lane.WORD + lane.PIPELINE_BITS) * lane.UI
    assert lane.first_sent_bit(first_read, 46, start) == 300
    assert lane.first_sent_bit(first_read + 127 * lane.UI, 46, start) == 427


# the behavioural lane
def behavioural_bench(folder, patch=None):
    blocks, channel, delay = behavioural_blocks.write_all(folder)
    if patch:
        blocks.write_text(patch(blocks.read_text()))
    return lane.Bench(spice.header("tt"), blocks, Path(folder) / "runs", channel, delay, "behavioural lane")


def test_behavioural_lane_carries_prbs(tmp_path):
    figures = lane.run_lane(behavioural_bench(tmp_path), 1.2, 2.5, stress=False)
    assert figures["errors"] == 0
    assert figures["bits_compared"] >= 127
    assert figures["fir_eye_height_mv"] > 100
    assert figures["fir_eye_width_ui"] > 0.5
    assert abs(figures["fir_post_cursor_mv"]) < 0.1 * figures["fir_main_cursor_mv"]
    assert figures["wclk_ran_in_idle"] == 1


def test_behavioural_lane_with_an_inverted_sampler_makes_errors(tmp_path):
    def invert(text):
        return text.replace("bdata data vss v=0.5+0.5*tanh(v(inp,inn)/0.005)",
                            "bdata data vss v=0.5-0.5*tanh(v(inp,inn)/0.005)")
    figures = lane.run_lane(behavioural_bench(tmp_path, invert), 1.2, 2.5, stress=False)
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
