"""Crossed corners: their model sections, their data file, and the judging of their figures"""
import math

import pytest

from benches import crossed, spice

FAST_DEVICES_SLOW_RC = {"name": "cross", "process": "ff", "res": "wcs", "cap": "wcs", "hbt": "bcs",
                        "temp": -40, "vdd": 1.26, "params": {"vcc": 2.625}}


def write(tmp_path, text):
    path = tmp_path / "crossed.toml"
    path.write_text(text)
    return path


CHECK = '\n[[check]]\nblock = "bias"\nfigure = "vbc_core"\nmax = 0.4\n'


def crossing_text(name="cross", process="ff", res="wcs", temp=-40, vdd=1.26, vcc=2.625, extra=""):
    return (f'[[crossing]]\nname = "{name}"\nprocess = "{process}"\nres = "{res}"\ncap = "wcs"\nhbt = "bcs"\n'
            f"temp = {temp}\nvdd = {vdd}\nparams = {{vcc = {vcc}}}\n{extra}")


# model sections
def test_header_of_a_crossing_takes_each_key_on_its_own():
    print("header of ff MOS, bcs HBTs and wcs passives at -40 C and high supplies")
    lines = spice.header(FAST_DEVICES_SLOW_RC).splitlines()
    assert any(line.endswith("cornerMOSlv.lib mos_ff") for line in lines)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_wcs") for line in lines)
    assert any(line.endswith("cornerHBT.lib hbt_bcs") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_ff") for line in lines)
    assert ".temp -40" in lines
    assert ".param vdd=1.26" in lines
    assert ".param vcc=2.625" in lines


@pytest.mark.parametrize("name", ["tt", "ss", "ff_hot"])
def test_header_of_a_locked_corner_is_the_same_by_name_or_table(name):
    assert spice.header(spice.corners()[name]) == spice.header(name)


def test_header_refuses_a_section_the_kit_lacks():
    with pytest.raises(ValueError):
        spice.header({**FAST_DEVICES_SLOW_RC, "res": "nokit"})


def test_header_of_a_table_without_its_temperature_fails():
    corner = dict(FAST_DEVICES_SLOW_RC)
    del corner["temp"]
    with pytest.raises(KeyError):
        spice.header(corner)


# data file
def test_committed_crossings_lie_inside_the_ranges_and_off_the_locked_corners():
    crossings, checks = crossed.load()
    print(f"crossings {sorted(crossings)}, {len(checks)} checks")
    assert sorted(crossings) == ["ff_hot_low", "ff_slow_rc", "ss_cold_high", "ss_fast_rc"]
    assert crossings["ff_slow_rc"]["res"] == "wcs" and crossings["ff_slow_rc"]["hbt"] == "bcs"
    assert crossings["ss_fast_rc"]["cap"] == "bcs" and crossings["ss_fast_rc"]["hbt"] == "wcs"
    assert {check["block"] for check in checks} == set(crossed.BLOCKS)


@pytest.mark.parametrize("text", [
    crossing_text(vdd=1.3) + CHECK,
    crossing_text(vcc=2.3) + CHECK,
    crossing_text(temp=125) + CHECK,
    crossing_text(process="ss", res="wcs", temp=-40, vdd=1.14, vcc=2.375).replace('hbt = "bcs"', 'hbt = "wcs"') + CHECK,
    crossing_text(name="ss") + CHECK,
    crossing_text().replace('cap = "wcs"\n', "") + CHECK,
    crossing_text(res="nokit") + CHECK,
    crossing_text() + crossing_text() + CHECK,
    crossing_text(),
    "[[crossing\n",
])
def test_load_refuses_a_bad_crossing(tmp_path, text):
    with pytest.raises((crossed.CrossedError, ValueError)):
        crossed.load(write(tmp_path, text))


@pytest.mark.parametrize("check", [
    '[[check]]\nblock = "nosuch"\nfigure = "x"\nmax = 1\n',
    '[[check]]\nblock = "bias"\nfigure = "x"\nmax = 1\nmin = 0\n',
    '[[check]]\nblock = "bias"\nfigure = "x"\ncenter = 50\n',
    '[[check]]\nblock = "bias"\nfigure = []\nmax = 1\n',
    '[[check]]\nblock = "bias"\nfigure = "x"\nmaximum = 1\n',
])
def test_load_refuses_a_bad_check(tmp_path, check):
    with pytest.raises(crossed.CrossedError):
        crossed.load(write(tmp_path, crossing_text() + check))


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.load(tmp_path / "none.toml")


# judging
def test_max_check_reads_its_excess():
    row = crossed.judge({"figure": "vbc", "max": 0.4}, {"vbc": 0.456}, "ss")
    assert row["status"] == "miss"
    assert row["excess"] == pytest.approx(0.056)
    assert crossed.judge({"figure": "vbc", "max": 0.4}, {"vbc": 0.2}, "ss")["status"] == "met"


def test_min_check_fails_a_value_of_the_wrong_sign():
    check = {"figure": "step", "min": 0}
    assert crossed.judge(check, {"step": 5.0}, "ff")["status"] == "met"
    row = crossed.judge(check, {"step": -5.0}, "ff")
    assert row["status"] == "miss" and row["excess"] == pytest.approx(5.0)


@pytest.mark.parametrize("values", [(48.0, 56.0, 51.0), (56.0, 48.0, 51.0), (51.0, 48.0, 56.0)])
def test_centred_check_keeps_the_farthest_figure_in_any_order(values):
    names = ["duty_mid", "duty_low", "duty_high"]
    figures = dict(zip(names, values))
    row = crossed.judge({"figure": names, "center": 50, "within": 5}, figures, "tt")
    assert row["figure"] == names[values.index(56.0)]
    assert row["status"] == "miss"
    assert row["excess"] == pytest.approx(1.0)


@pytest.mark.parametrize("values", [(41.1, 88.0), (88.0, 41.1)])
def test_min_check_keeps_the_smallest_margin_in_either_order(values):
    figures = {"hold_d0": values[0], "hold_d2": values[1]}
    row = crossed.judge({"figure": ["hold_d0", "hold_d2"], "min": 80}, figures, "ss")
    assert row["value"] == pytest.approx(41.1)
    assert row["excess"] == pytest.approx(38.9)


def test_percent_check_compares_with_tt_on_either_side():
    check = {"figure": "fullscale", "within_pct": 10}
    assert crossed.judge(check, {"fullscale": 91.0}, "ss", {"fullscale": 85.0})["status"] == "met"
    low = crossed.judge(check, {"fullscale": 76.0}, "ff", {"fullscale": 85.0})
    high = crossed.judge(check, {"fullscale": 94.0}, "ff", {"fullscale": 85.0})
    assert low["status"] == high["status"] == "miss"
    assert low["excess"] == pytest.approx(100 * 9 / 85 - 10)
    assert high["excess"] == pytest.approx(100 * 9 / 85 - 10)


def test_percent_check_without_a_tt_figure_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.judge({"figure": "fullscale", "within_pct": 10}, {"fullscale": 85.0}, "ss", {})


@pytest.mark.parametrize("figures", [{}, {"vbc": math.nan}, {"vbc": "0.3"}, {"vbc": 0.3, "other": 1.0}])
def test_missing_or_garbled_figure_is_unmeasured(figures):
    check = {"figure": ["vbc", "vbc2"] if "other" in figures else "vbc", "max": 0.4}
    assert crossed.judge(check, figures, "ss")["status"] == "unmeasured"


def test_check_of_another_process_is_printed_not_judged():
    check = {"figure": "peak", "min": 12, "processes": ["ss"]}
    assert crossed.judge(check, {"peak": 10.0}, "ff")["status"] == "printed"
    assert crossed.judge(check, {"peak": 10.0}, "ss")["status"] == "miss"


def test_outcome_of_a_block():
    assert crossed.outcome([{"status": "met"}, {"status": "printed"}]) == "works"
    assert crossed.outcome([{"status": "met"}, {"status": "miss"}]) == "miss"
    assert crossed.outcome([{"status": "miss"}, {"status": "unmeasured"}]) == "unmeasured"


# delay trim
def test_delay_reach_and_factory_code():
    figures = {f"delay_ps_d{code}": 80.0 + 4.0 * code for code in range(16)}
    figures["factory_dly_code"] = 2
    derived = crossed.delay_figures(figures)
    assert derived["delay_min_ps"] == pytest.approx(80.0)
    assert derived["delay_max_ps"] == pytest.approx(140.0)
    assert derived["nearest_dly_code"] == 5
    assert derived["factory_delay_ps"] == pytest.approx(88.0)


def test_delay_with_a_code_missing_fails():
    figures = {f"delay_ps_d{code}": 100.0 for code in range(15)}
    with pytest.raises(crossed.CrossedError):
        crossed.delay_figures(figures)


# pending rows
def test_pending_rows_and_their_comparison(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\nlane:spec:x  some reason here\ncrossed:bias:ss_cold_high  Vbc 0.457 V against 0.4 V\n")
    rows = crossed.pending_rows(path)
    assert rows == {("bias", "ss_cold_high")}
    problems = crossed.compare_pending({("bias", "ss_cold_high"): "works", ("fir", "ff_hot_low"): "miss",
                                        ("idac", "ff_hot_low"): "works"}, rows)
    assert len(problems) == 2
    assert any("crossed:bias:ss_cold_high works" in problem for problem in problems)
    assert any("crossed:fir:ff_hot_low misses" in problem for problem in problems)


def test_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("crossed:bias\n")
    with pytest.raises(crossed.CrossedError):
        crossed.pending_rows(path)


# earlier results
def test_earlier_results_are_read_back_and_a_missing_run_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"runs": [{"block": "idac", "crossing": "ff_hot_low", "cpu_s": 6.0, "error": null,'
                    ' "figures": {"fullscale_ua": 316.3}}], "tt": {"idac": {"figures": {"fullscale_ua": 314.0},'
                    ' "cpu_s": 4.0, "error": null}}}')
    results = crossed.earlier(path, {("idac", "ff_hot_low"), ("idac", "tt")})
    assert results[("idac", "ff_hot_low")]["figures"]["fullscale_ua"] == pytest.approx(316.3)
    assert results[("idac", "tt")]["figures"]["fullscale_ua"] == pytest.approx(314.0)
    with pytest.raises(crossed.CrossedError):
        crossed.earlier(path, {("sdac", "ff_hot_low")})


def test_earlier_results_that_are_garbled_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"runs": [{"block": "idac"}]')
    with pytest.raises(crossed.CrossedError):
        crossed.earlier(path, {("idac", "ff_hot_low")})
