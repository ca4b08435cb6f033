"""Operating-point bench at the ends of every code"""
import pytest

from benches import lane, measure, op_ends, spice

LISTING = """
  1372 : q.x1.xq1.qnpn13g2 c1 b1 e1 x1.xq1.s1 x1.xq1.t x1.xq1:npn13g2_nx_vbic dtemp= 0 m=1
  1373 : q.x1.xq2.qnpn13g2 c1 e1 e1 x1.xq2.s1 x1.xq2.t x1.xq2:npn13g2_nx_vbic dtemp= 0 m=1
  1380 : n.x1.xm1.nsg13_lv_nmos d1 g1 0 0 x1.xm1:sg13g2_lv_nmos_psp w= 1e-06
c1 = 2.1
b1 = 1.9
e1 = 1.05
d1 = 0.4
g1 = 1.25
"""


def test_base_emitter_volts_of_each_hbt():
    volts = op_ends.base_emitter_volts(LISTING)
    assert volts == {"x1.xq1.qnpn13g2": pytest.approx(0.85), "x1.xq2.qnpn13g2": pytest.approx(0.0)}
    swapped = LISTING.replace("b1 = 1.9", "b1 = 0.9")
    assert op_ends.base_emitter_volts(swapped)["x1.xq1.qnpn13g2"] == pytest.approx(-0.15)


def test_base_emitter_volts_fail_on_a_missing_node_or_no_hbt():
    with pytest.raises(measure.MeasureError):
        op_ends.base_emitter_volts(LISTING.replace("e1 = 1.05\n", ""))
    with pytest.raises(measure.MeasureError):
        op_ends.base_emitter_volts("c1 = 2.1\n")


def test_ends_cover_both_ends_of_every_code():
    low, high = op_ends.ENDS["low"], op_ends.ENDS["high"]
    for code, width in lane.CODE_BITS.items():
        assert {low[code], high[code]} == {0, 2 ** width - 1}
    assert set(low["trims"]) == {-63} and set(high["trims"]) == {63}
    assert {low["threshold"], high["threshold"]} == {-31, 31}
    lane.all_codes(low)
    lane.all_codes(high)


def test_run_ends_reports_an_end_that_fails(tmp_path, monkeypatch, capsys):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs")

    def lane_state(name, settings, enable):
        if name == "op_high":
            raise spice.SpiceError("op_high_rest: no operating point with any of 7 settings")
        bench.op_attempts[f"{name}_rest"] = 2
        return LISTING, ""

    monkeypatch.setattr(bench, "lane_state", lane_state)
    figures, failed = op_ends.run_ends(bench)
    assert failed == ["high"]
    assert figures["low_converged"] == 1 and figures["high_converged"] == 0
    assert figures["low_op_attempts"] == 2 and figures["low_hbts_below_100mv"] == 1
    assert "x1.xq2.qnpn13g2 at Vbe 0 mV" in capsys.readouterr().out
