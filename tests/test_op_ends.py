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


def test_start_currents_copy_each_dac_on_its_side():
    lines = op_ends.start_currents({"g0": 10, "trims": [4, -2, 0, 63, -63], "threshold": 10}).splitlines()
    sources = {line.split()[0]: line.split() for line in lines}
    assert sources["vstart"][3] == "1"
    assert sources["gstart0"][1] == "xlane.i0p" and float(sources["gstart0"][5]) == pytest.approx(5e-6)
    assert sources["gstart1"][1] == "xlane.i1n" and float(sources["gstart1"][5]) == pytest.approx(2.5e-6)
    assert "gstart2" not in sources
    assert sources["gstart3"][1] == "xlane.i3p" and float(sources["gstart3"][5]) == pytest.approx(78.75e-6)
    assert sources["gstart4"][1] == "xlane.i4n" and float(sources["gstart4"][5]) == pytest.approx(78.75e-6 - 73e-6)
    assert sources["gstartcore"][1] == "xlane.xbias.pa" and float(sources["gstartcore"][5]) == pytest.approx(5e-6)
    assert sources["gstartmain"][1] == "xlane.ib0" and float(sources["gstartmain"][5]) == pytest.approx(24e-6)


def test_start_currents_add_the_threshold_on_the_error_sampler_alone():
    lines = op_ends.start_currents({"g0": 0, "trims": [0] * 5, "threshold": -31}).splitlines()
    samplers = [line for line in lines if line.startswith("gstart") and not line.startswith("gstartcore")]
    assert samplers == ["gstart4 xlane.i4n 0 vstart 0 0.0002263"]


SWEEP = """ v-sweep  xlane.d0  en  vvcc#branch
 1.0  0.1  1.2  -1e-3
 0.5  0.2  1.2  -1e-3
 1.1e-16  0.3  1.2  -2e-3
"""


def test_final_point_reads_the_last_row(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    values = op_ends.final_point(path, 3)
    assert values["xlane.d0"] == pytest.approx(0.3) and values["en"] == pytest.approx(1.2)
    assert values["vvcc#branch"] == pytest.approx(-2e-3)


def test_final_point_fails_on_a_bad_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    with pytest.raises(measure.MeasureError):
        op_ends.final_point(path, 3)
    path.write_text(SWEEP)
    with pytest.raises(measure.MeasureError):
        op_ends.final_point(path, 4)
    path.write_text(SWEEP.replace("1.1e-16", "0.45"))
    with pytest.raises(measure.MeasureError):
        op_ends.final_point(path, 3)
    path.write_text(SWEEP.replace("0.3  1.2", "0.3"))
    with pytest.raises(measure.MeasureError):
        op_ends.final_point(path, 3)
    path.write_text(SWEEP.replace("0.3", "nan?"))
    with pytest.raises(measure.MeasureError):
        op_ends.final_point(path, 3)
    path.write_text(SWEEP.replace("0.3", "nan"))
    with pytest.raises(measure.MeasureError):
        op_ends.final_point(path, 3)
    path.write_text(SWEEP.replace(" v-sweep", " time"))
    with pytest.raises(measure.MeasureError):
        op_ends.final_point(path, 3)


def test_run_ends_reports_an_end_that_fails(tmp_path, monkeypatch, capsys):
    bench = lane.Bench("", tmp_path / "cells.sp", tmp_path / "runs")

    def started_state(bench, name, settings):
        if name == "op_high":
            raise spice.SpiceError("op_high_rest: no operating point with any of 7 settings")
        bench.op_attempts[f"{name}_rest"] = 2
        return LISTING

    monkeypatch.setattr(op_ends, "started_state", started_state)
    figures, failed = op_ends.run_ends(bench)
    assert failed == ["high"]
    assert figures["low_converged"] == 1 and figures["high_converged"] == 0
    assert figures["low_op_attempts"] == 2 and figures["low_hbts_below_100mv"] == 1
    assert "x1.xq2.qnpn13g2 at Vbe 0 mV" in capsys.readouterr().out
