"""Known-answer tests of the return-loss bench

The bench's own .control section runs on stand-in cells: a pad of known capacitance, a plain
termination and a receiver that draws nothing, so that sdd11 follows in closed form.
"""
import math
from pathlib import Path

import pytest

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rl.sp"
WIRE = 20e-15


def cells(resistance=50.0, pad=200e-15, trap=None):
    """Stand-ins with the bench's ports; trap = (hertz, ohm) adds a series LC from each pad to ground"""
    if trap:
        frequency, resistance_trap = trap
        inductance = 1e-9
        capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
        trap_lines = (f"rtrap pad t1 {resistance_trap}\nltrap t1 t2 {inductance}\n"
                      f"ctrap t2 vss {capacitance:.6e}\n")
    else:
        trap_lines = ""
    return f"""
.subckt rx_pad pad core vcc vss
rroute pad core 1m
cpad pad vss {pad:.6e}
{trap_lines}.ends rx_pad

.subckt rx_term inp inn vcm vss
rp inp vcm {resistance}
rn inn vcm {resistance}
.ends rx_term

.subckt bias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd vss
vcm vcm vss 1.7
rbuf ibuf vss 1k
rb1 ib1 vss 1k
rdly idly vss 1k
ramp iamp vss 1k
rrg irg vss 1k
.ends bias

.subckt idac b0 b1 b2 b3 b4 b5 en iout iref vdd vss
rout iout vss 1k
.ends idac

.subckt fir inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3
+ vcm ib0 ibuf ib1 idly vcc vdd vss
rinp inp vss 1g
rinn inn vss 1g
routp outp vss 1k
routn outn vss 1k
.ends fir

.subckt cml_amp inp inn outp outn ib vcc vss
routp outp vss 1k
routn outn vss 1k
.ends cml_amp
"""


def run(folder, stand_ins):
    lines = BENCH.read_text().splitlines()
    print(f"running {BENCH.name} on a stand-in", flush=True)
    log = spice.run(f"{lines[0]}\n{spice.header('tt')}{stand_ins}\n" + "\n".join(lines[1:]) + "\n", folder, "rl")
    return spice.measures(log)


def expected_rl_db(frequency, resistance=50.0, pad=200e-15, trap=None):
    """Return loss of two resistors to an ac ground, each with its pad and wire capacitance"""
    admittance = 1 / resistance + 2j * math.pi * frequency * (pad + WIRE)
    if trap:
        trap_hz, trap_ohm = trap
        inductance = 1e-9
        capacitance = 1 / ((2 * math.pi * trap_hz) ** 2 * inductance)
        omega = 2 * math.pi * frequency
        admittance += 1 / (trap_ohm + 1j * omega * inductance + 1 / (1j * omega * capacitance))
    side = 1 / admittance
    reflection = (2 * side - 100) / (2 * side + 100)
    return -20 * math.log10(abs(reflection))


def bench_frequencies():
    """The bench's ac points, 40 a decade from 50 MHz to 5 GHz"""
    return [50e6 * 10 ** (step / 40) for step in range(81)]


def test_capacitive_pad_gives_its_closed_form(tmp_path):
    values = run(tmp_path, cells())
    print(f"rl_min_db {values['rl_min_db']:.3f}, expected {expected_rl_db(5e9):.3f}")
    assert values["rl_min_db"] == pytest.approx(expected_rl_db(5e9), abs=0.05)
    assert values["rl_5g_db"] == pytest.approx(expected_rl_db(5e9), abs=0.05)
    assert values["rl_min_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert values["zdiff_50meg_ohm"] == pytest.approx(100.0, rel=0.01)
    assert values["pad_cm_v"] == pytest.approx(1.7, abs=1e-3)


def test_twice_the_pad_capacitance_reads_lower(tmp_path):
    values = run(tmp_path, cells(pad=400e-15))
    assert values["rl_min_db"] == pytest.approx(expected_rl_db(5e9, pad=400e-15), abs=0.05)
    assert values["rl_min_db"] < expected_rl_db(5e9) - 4


@pytest.mark.parametrize("resistance", [40.0, 62.5])
def test_termination_off_its_value(tmp_path, resistance):
    values = run(tmp_path, cells(resistance=resistance, pad=1e-18))
    mismatch = min(expected_rl_db(frequency, resistance, 1e-18) for frequency in bench_frequencies())
    print(f"{resistance} ohm a side: {values['rl_min_db']:.3f} dB against {mismatch:.3f} dB")
    assert values["rl_min_db"] == pytest.approx(mismatch, abs=0.05)
    assert values["zdiff_50meg_ohm"] == pytest.approx(2 * resistance, rel=0.01)


@pytest.mark.parametrize("trap_hz", [0.6e9, 3e9])
def test_worst_frequency_is_found_early_or_late(tmp_path, trap_hz):
    values = run(tmp_path, cells(trap=(trap_hz, 20.0)))
    curve = {frequency: expected_rl_db(frequency, trap=(trap_hz, 20.0)) for frequency in bench_frequencies()}
    worst = min(curve, key=curve.get)
    print(f"trap at {trap_hz / 1e9} GHz: worst {values['rl_min_db']:.2f} dB at {values['rl_min_ghz']:.3f} GHz, "
          f"expected {curve[worst]:.2f} dB at {worst / 1e9:.3f} GHz")
    assert values["rl_min_ghz"] == pytest.approx(worst / 1e9, rel=1e-3)
    assert values["rl_min_db"] == pytest.approx(curve[worst], abs=0.05)
    assert values["rl_min_db"] < values["rl_5g_db"] - 1


def test_bench_fails_without_its_cells(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "")


def test_closed_form_helper():
    assert expected_rl_db(1e3, pad=1e-18) > 80
    assert expected_rl_db(1e3, resistance=25.0, pad=1e-18) == pytest.approx(-20 * math.log10(1 / 3), abs=1e-6)
