"""A positive threshold or trim code raises the sampler's trip point on the transistors"""
import pytest

from benches import sign, spice, lane


@pytest.fixture(scope="module")
def trips(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sign")
    cells = folder / "cells.sp"
    cells.write_text("".join(f".include {path}\n" for path in sorted((spice.ROOT / "circuits").glob("*.sp"))
                             if path.name != "lane.sp"))
    print("running the sign bench at tt", flush=True)
    return sign.trips(lane.Bench(spice.header("tt"), cells, folder / "runs"), 2.5)


@pytest.mark.parametrize("dac", ["threshold", "trim"])
def test_positive_code_raises_the_trip(trips, dac):
    assert trips[(dac, -31)] < -0.02
    assert abs(trips[(dac, 0)]) < 0.002
    assert trips[(dac, 31)] > 0.02


def test_full_scales_match_the_plan(trips):
    # threshold LSB near 8.6 mV (266 mV at code 31), trim LSB near 2.0 mV
    assert trips[("threshold", 31)] == pytest.approx(0.266, rel=0.15)
    assert trips[("trim", 31)] == pytest.approx(31 * 2.0e-3, rel=0.3)
