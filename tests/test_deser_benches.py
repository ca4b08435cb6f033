"""Known-answer tests of the measurements in the cml2cmos bench

The bench's own .control section runs on a stand-in converter whose output edges come a set time
after the bench clock's crossings, so its delay, duty, current and gate figures are known.
"""
from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# the bench clock crosses upward at 110 ps + n x 400 ps and downward 200 ps later
CROSS_RISE_PS = 110
HALF_PERIOD_PS = 200
PERIOD_PS = 400


def run_bench(bench, cells, folder):
    """Run a bench deck with stand-in cells in place of the circuit files"""
    lines = (BENCHES / bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    print(f"running {bench} on a stand-in", flush=True)
    log = spice.run(f"{lines[0]}\n{spice.header('tt')}{cells}\n{body}\n", folder, Path(bench).stem)
    return spice.measures(log)


# mirror collectors (tail, follower sinks, CMOS bias) of the stand-in, active and idle
MIRRORS = {"tail": (0.8, 0.9), "fps": (0.7, 0.85), "fns": (0.6, 0.95), "pb": (0.5, 0.75)}


def converter_cell(rise_ps, fall_ps, gate_p=1.0, gate_n=1.0, mirrors=MIRRORS):
    """Converter whose output rises rise_ps after the input's upward crossing and falls fall_ps
    after its downward crossing, drawing 200 uA from vcc and 500 uA from vdd

    Its mirror collectors sit at their active level while ib carries current and at their idle
    level while the bench holds ib low.
    """
    start = CROSS_RISE_PS + rise_ps - 5
    width = HALF_PERIOD_PS - rise_ps + fall_ps - 10
    levels = "".join(f"b{node} {node} vss v = v(ib) > 0.05 ? {active} : {idle}\n"
                     for node, (active, idle) in mirrors.items())
    return f"""
.subckt cml2cmos inp inn out ib vcc vdd vss
vout out vss pulse(0 1.2 {start}p 10p 10p {width}p {PERIOD_PS}p)
vmp mp vss {gate_p}
vmn mn vss {gate_n}
vcp cp vss 2.3
vemit emit vss 1.4
vfp fp vss 1.5
vfn fn vss 1.55
{levels}rib ib vss 1k
rvcc vcc vss 12.5k
rvdd vdd vss 2.4k
.ends cml2cmos
"""


def test_cml2cmos_delay_and_duty_of_known_edges(tmp_path):
    values = run_bench("cml2cmos_tb.sp", converter_cell(150, 130), tmp_path)
    assert values["delay_rise_ps"] == pytest.approx(150, abs=2)
    assert values["delay_fall_ps"] == pytest.approx(130, abs=2)
    assert values["delay_ps"] == pytest.approx(140, abs=2)
    assert values["duty_mid_pct"] == pytest.approx(45, abs=0.5)
    assert values["period_ps"] == pytest.approx(400, abs=1)


def test_cml2cmos_duty_follows_swapped_edges(tmp_path):
    values = run_bench("cml2cmos_tb.sp", converter_cell(130, 150), tmp_path)
    assert values["delay_rise_ps"] == pytest.approx(130, abs=2)
    assert values["delay_fall_ps"] == pytest.approx(150, abs=2)
    assert values["duty_mid_pct"] == pytest.approx(55, abs=0.5)
    assert values["duty_low_pct"] == pytest.approx(55, abs=0.5)


def test_cml2cmos_currents_of_a_resistive_cell(tmp_path):
    values = run_bench("cml2cmos_tb.sp", converter_cell(150, 150), tmp_path)
    assert values["vcc_current_ua"] == pytest.approx(200, rel=0.01)
    assert values["vdd_current_ua"] == pytest.approx(500, rel=0.01)
    assert values["power_uw"] == pytest.approx(200 * 2.5 + 500 * 1.2, rel=0.01)


@pytest.mark.parametrize("gate_p, gate_n", [(1.1, 0.9), (0.9, 1.1)])
def test_cml2cmos_gate_maximum_in_either_order(tmp_path, gate_p, gate_n):
    values = run_bench("cml2cmos_tb.sp", converter_cell(150, 150, gate_p, gate_n), tmp_path)
    assert values["gate_max_active"] == pytest.approx(1.1, abs=0.001)
    assert values["gate_max_idle"] == pytest.approx(1.1, abs=0.001)


def test_cml2cmos_mirror_figures_of_a_known_cell(tmp_path):
    values = run_bench("cml2cmos_tb.sp", converter_cell(150, 150), tmp_path)
    assert values["vce_mirror_active"] == pytest.approx(0.8, abs=1e-3)
    assert values["vce_mirror_idle"] == pytest.approx(0.95, abs=1e-3)
    assert values["vbc_mirror_low"] == pytest.approx(0.1 - 0.5, abs=0.005)
    assert values["vds_cascode_low"] == pytest.approx(1.4 - 0.8, abs=1e-3)
    assert values["vce_tail_idle"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("order", [("tail", "fps", "fns", "pb"), ("pb", "fns", "fps", "tail"),
                                   ("fns", "pb", "tail", "fps")])
def test_cml2cmos_mirror_worst_in_any_order(tmp_path, order):
    levels = [(0.8, 0.9), (0.7, 0.85), (0.6, 0.95), (0.5, 0.75)]
    mirrors = dict(zip(order, levels))
    values = run_bench("cml2cmos_tb.sp", converter_cell(150, 150, mirrors=mirrors), tmp_path)
    assert values["vce_mirror_active"] == pytest.approx(0.8, abs=1e-3)
    assert values["vce_mirror_idle"] == pytest.approx(0.95, abs=1e-3)
    assert values["vbc_mirror_low"] == pytest.approx(0.1 - 0.5, abs=0.005)
    drains = {"tail": 1.4, "fps": 1.5, "fns": 1.55}
    headroom = min(drains[node] - mirrors[node][0] for node in drains)
    assert values["vds_cascode_low"] == pytest.approx(headroom, abs=1e-3)


def test_cml2cmos_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("cml2cmos_tb.sp", "", tmp_path)


def test_cml2cmos_bench_fails_when_the_output_never_switches(tmp_path):
    stuck = converter_cell(150, 150).replace("vout out vss pulse(0 1.2", "vout out vss pulse(0 0")
    with pytest.raises(spice.SpiceError):
        run_bench("cml2cmos_tb.sp", stuck, tmp_path)
