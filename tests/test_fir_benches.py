"""Known-answer tests of the measurements in the FIR benches

Each bench's own .control section runs on a stand-in fir whose answer is known in closed form.
"""
import math
from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PORTS = ("inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 "
         "vcm ib0 ibuf ib1 idly vcc vdd vss")


def run_bench(bench, cell, folder):
    """Run a bench deck with a stand-in fir in place of the circuit files"""
    lines = (BENCHES / bench).read_text().splitlines()
    print(f"running {bench} on a stand-in", flush=True)
    log = spice.run(f"{lines[0]}\n{spice.header('tt')}{cell}\n" + "\n".join(lines[1:]) + "\n", folder, Path(bench).stem)
    return spice.measures(log)


# delay: a stand-in whose delayed tap input trails the main tap input by 60 ps + 5 ps x dly code
def delay_cell(swap=False, stuck=False):
    """Ideal lines of 60, 5, 10, 20 and 40 ps, the last four switched in by dly_0..dly_3

    Each line is driven by its own source and ends in 50 ohm, so no line sees a reflection.
    """
    stages = []
    for k in range(4):
        stages.append(f"bx{k} x{k} vss v = v(s{k})\nt{k} x{k} vss d{k} vss z0=50 td={5 * 2 ** k}p\nrt{k} d{k} vss 50\n"
                      f"bs{k + 1} s{k + 1} vss v = v(dly_{k}) > 0.6 ? v(d{k}) : v(s{k})")
    late = "vss" if stuck else "s4"
    early, late = (late, "direct") if swap else ("direct", late)
    return f"""
.subckt fir {PORTS}
rib0 ib0 vss 1k
ribuf ibuf vss 1k
rib1 ib1 vss 1k
ridly idly vss 1k
rop outp vss 1k
ron outn vss 1k
bdirect direct vss v = v(inp) - v(inn)
bbase base vss v = v(inp) - v(inn)
tbase base vss s0 vss z0=50 td=60p
rbase s0 vss 50
{chr(10).join(stages)}
bn0p n0p vss v = v(vcm) + v({early})/2
bn0n n0n vss v = v(vcm) - v({early})/2
bn4p n4p vss v = v(vcm) + v({late})/2
bn4n n4n vss v = v(vcm) - v({late})/2
.ends fir
"""


def test_delay_reads_each_code(tmp_path):
    values = run_bench("fir_delay.sp", delay_cell(), tmp_path)
    for code in range(16):
        assert values[f"delay_ps_d{code}"] == pytest.approx(60 + 5 * code, abs=0.3), code


def test_delay_of_an_early_tap_is_negative(tmp_path):
    values = run_bench("fir_delay.sp", delay_cell(swap=True), tmp_path)
    assert values["delay_ps_d0"] == pytest.approx(-60, abs=0.3)
    assert values["delay_ps_d15"] == pytest.approx(-135, abs=0.3)


def test_delay_without_a_step_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("fir_delay.sp", delay_cell(stuck=True), tmp_path)


# peaking, chain and range: a stand-in with a known shelf, a known lowpass chain and a tanh input
def shelf_cell(wavy=False):
    """Output shelf of 0.25 dB per b1 code, chain gain 0.9 - 0.01 x dly with a pole at 5 GHz x 16 / (16 + dly),
    input compression v0 tanh(vin / v0) with v0 = 0.5 V at b1 = 0 and 0.8 V at b1 = 63"""
    bits = lambda name, n: " + ".join(f"{2 ** k}*u(v({name}_{k}) - 0.6)" for k in range(n))
    return f"""
.subckt fir {PORTS}
rib0 ib0 vss 1k
ribuf ibuf vss 1k
rib1 ib1 vss 1k
ridly idly vss 1k
rvcc vcc vss 500
rvdd vdd vss 12k
bcode code vss v = {bits('b1', 6)}
bdly dcode vss v = {bits('dly', 4)}
{"bg e vss v = (v(inp) - v(inn))*(1 + 0.2*sin(pi*abs(v(inp) - v(inn))/0.3))" if wavy else
 "bg e vss v = (0.5 + 0.3*v(code)/63)*tanh((v(inp) - v(inn))/(0.5 + 0.3*v(code)/63))"}
r1 e o 100
c1 e o 10p
b2 o vss i = v(o)*(pow(10, 0.0125*v(code)) - 1)/100
bop outp vss v = v(vcm) + v(o)/2
bon outn vss v = v(vcm) - v(o)/2
bn0p n0p vss v = v(vcm) + (v(inp) - v(inn))/2
bn0n n0n vss v = v(vcm) - (v(inp) - v(inn))/2
bch ch vss v = (0.9 - 0.01*v(dcode))*(v(inp) - v(inn))
bch1 ch c4 i = v(ch, c4)/(1k*(1 + v(dcode)/16))
cch c4 vss {1e15 / (2 * math.pi * 1e3 * 5e9)}f
bn4p n4p vss v = v(vcm) + v(c4)/2
bn4n n4n vss v = v(vcm) - v(c4)/2
.ends fir
"""


def shelf_peak_db(code):
    """Exact 5 GHz over DC ratio of the stand-in's r1, c1 and code-set conductance"""
    g2 = (10 ** (0.0125 * code) - 1) / 100
    z1 = 1 / (1 / 100 + 2j * math.pi * 5e9 * 10e-12)
    h5 = abs(1 / (1 + z1 * g2))
    z1dc = 1 / (1 / 100 + 2j * math.pi * 1e6 * 10e-12)
    hdc = abs(1 / (1 + z1dc * g2))
    return 20 * math.log10(h5 / hdc)


def tanh_range_mv(v0):
    """Input at which v0 tanh(x / v0) has lost 1 dB against its slope at zero"""
    lo, hi = 1e-6, 3.0
    for _ in range(100):
        mid = (lo + hi) / 2
        if math.tanh(mid) / mid > 10 ** (-1 / 20):
            lo = mid
        else:
            hi = mid
    return lo * v0 * 1e3


@pytest.fixture(scope="module")
def shelf_values(tmp_path_factory):
    return run_bench("fir_ac.sp", shelf_cell(), tmp_path_factory.mktemp("fir_ac"))


def test_peaking_follows_the_shelf(shelf_values):
    for code in (0, 1, 8, 32, 63):
        assert shelf_values[f"peak_db_c{code:02d}"] == pytest.approx(shelf_peak_db(code), abs=0.02), code
    assert shelf_values["peak_max_db"] == pytest.approx(shelf_peak_db(63), abs=0.02)
    assert shelf_values["peak_min_db"] == pytest.approx(0, abs=0.02)
    assert shelf_values["fir_gain_dc_c63"] == pytest.approx(10 ** (-0.0125 * 63), rel=0.01)


def test_chain_gain_and_phase(shelf_values):
    for dly in (0, 7, 15):
        pole = 5e9 * 16 / (16 + dly)
        gain = 0.9 - 0.01 * dly
        assert shelf_values[f"chain_dc_gain_d{dly}"] == pytest.approx(gain, rel=0.002), dly
        assert shelf_values[f"chain_g5_d{dly}"] == pytest.approx(gain / math.hypot(1, 5e9 / pole), rel=0.005), dly
        assert shelf_values[f"chain_ph5_deg_d{dly}"] == pytest.approx(-math.degrees(math.atan(5e9 / pole)), abs=0.2), dly


def test_linear_range_of_each_code(shelf_values):
    assert shelf_values["lin_range_mv_c0"] == pytest.approx(tanh_range_mv(0.5), abs=2)
    assert shelf_values["lin_range_mv_c63"] == pytest.approx(tanh_range_mv(0.8), abs=2)


def test_linear_error_at_400_mv(shelf_values):
    for code, v0 in ((0, 0.5), (63, 0.8)):
        scale = 10 ** (-0.0125 * code)
        small = v0 * math.tanh(0.01 / v0) / 0.01
        expected = scale * (0.4 * small - v0 * math.tanh(0.4 / v0)) * 1e3
        assert shelf_values[f"lin_error_mv_c{code:d}"] == pytest.approx(expected, rel=0.01), code


def test_supply_currents(shelf_values):
    assert shelf_values["fir_icc_ma"] == pytest.approx(5.0, rel=0.002)
    assert shelf_values["fir_idd_ua"] == pytest.approx(100, rel=0.01)


def test_ac_bench_without_the_chain_nodes_fails(tmp_path):
    cell = "\n".join(line for line in shelf_cell().splitlines() if not line.startswith(("bn4p", "bn4n")))
    with pytest.raises(spice.SpiceError):
        run_bench("fir_ac.sp", cell, tmp_path)


# review benches: stand-in cells with a known gain, delay and compression
def trim_cells():
    """Each plain cell delays by 25 ps with gain 0.9 x (its mirror voltage / 0.1 V), the mirror is 1 kohm"""
    return """
.subckt fir_diode c b e vss
r1 c e 1k
.ends fir_diode
.subckt fir_cell1 inp inn outp outn bias vcc vss
bin d vss v = 0.9*v(bias)/0.1*(v(inp) - v(inn))
t1 d vss q vss z0=50 td=25p
r1 q vss 50
bop outp vss v = 2 + v(q)/2
bon outn vss v = 2 - v(q)/2
.ends fir_cell1
"""


def test_trim_bench_reads_delay_and_gain(tmp_path):
    values = run_bench("fir_tb_trim.sp", trim_cells(), tmp_path)
    for pct in (70, 100, 130):
        assert values[f"trim_delay_ps_tail{pct}"] == pytest.approx(100, abs=0.3), pct
        assert values[f"trim_gain_tail{pct}"] == pytest.approx((0.9 * pct / 100) ** 4, rel=0.002), pct


def weight_cells():
    """Tap of weight code / 63 x 1.5 with compression 0.3 tanh(vin / 0.3), driving its own outputs"""
    bits = " + ".join(f"{2 ** k}*u(v(sig{k}) - 0.5)" for k in range(6))
    return f"""
.subckt fir_diode c b e vss
r1 c e 1k
.ends fir_diode
.subckt fir_vcas vcas vcc vss
r1 vcas vss 1k
.ends fir_vcas
.subckt fir_inv a y vdd vss
b1 y vss v = v(a) > 0.6 ? 0 : v(vdd)
.ends fir_inv
.subckt fir_switch master line sel selb vdd vss params: w=1u
b1 line vss v = v(sel) > 0.6 ? 1 : 0
.ends fir_switch
.subckt fir_tap1 inp inn outp outn sig0 sig1 sig2 sig3 sig4 sig5 dump0 dump1 dump2 dump3 dump4 dump5 vcas vcc vss
bcode code vss v = {bits}
bout o vss v = 1.5*v(code)/63*0.3*tanh((v(inp) - v(inn))/0.3)
bop outp vss v = 2 - v(o)/2
bon outn vss v = 2 + v(o)/2
.ends fir_tap1
"""


def test_weight_bench_reads_slice_gain_and_range(tmp_path):
    values = run_bench("fir_tb_weight.sp", weight_cells(), tmp_path)
    assert values["weight_gain_slice_code63"] == pytest.approx(1.5, rel=0.002)
    assert values["weight_gain_slice_code32"] == pytest.approx(1.5 * 32 / 63, rel=0.002)
    assert values["weight_range_mv_slice_code63"] == pytest.approx(tanh_range_mv(0.3), abs=2)
    assert values["weight_range_mv_slice_code32"] == pytest.approx(tanh_range_mv(0.3), abs=2)


def test_linear_range_takes_the_first_crossing(tmp_path):
    """A gain that rises past 1 dB near 60 mV and falls back below it later"""
    ratio = lambda v: 1 + 0.2 * math.sin(math.pi * v / 0.3)
    lo, hi = 0.01, 0.15
    for _ in range(60):
        mid = (lo + hi) / 2
        if ratio(mid) / ratio(0.01) < 10 ** (1 / 20):
            lo = mid
        else:
            hi = mid
    values = run_bench("fir_ac.sp", shelf_cell(wavy=True), tmp_path)
    assert values["lin_range_mv_c0"] == pytest.approx(lo * 1e3, abs=1.5)
