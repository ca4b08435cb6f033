"""Known-answer tests of the measurements in the FIR benches

Each bench's own .control section, and the pulse script's arithmetic, run on stand-ins whose
answer is known in closed form.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import fir_pulse  # noqa: E402

PORTS = ("inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 "
         "vcm ib0 ibuf ib1 idly vcc vdd vss")

# the amplifier's input as a plain load, for every bench that puts it behind the FIR
AMPLIFIER = """
.subckt cml_amp inp inn outp outn ib vcc vss
rip inp vss 100k
rin inn vss 100k
rib ib vss 1k
rop outp vss 1k
ron outn vss 1k
.ends cml_amp
"""


def run_bench(bench, cell, folder):
    """Run a bench deck with stand-ins in place of the circuit files"""
    lines = (BENCHES / bench).read_text().splitlines()
    print(f"running {bench} on a stand-in", flush=True)
    log = spice.run(f"{lines[0]}\n{spice.header('tt')}{AMPLIFIER}{cell}\n" + "\n".join(lines[1:]) + "\n",
                    folder, Path(bench).stem)
    return spice.measures(log)


def line(name, source, end, delay):
    """An ideal delay of a node's voltage, driven by its own source and ended in 50 ohm"""
    return (f"b{name} {name}x vss v = v({source})\nt{name} {name}x vss {end} vss z0=50 td={delay}p\n"
            f"r{name} {end} vss 50\n")


def code_of(name, bits):
    return " + ".join(f"{2 ** bit}*u(v({name}_{bit}) - 0.6)" for bit in range(bits))


# delay: the main tap's step arrives 30 ps after the input, the delayed tap's 90 ps + 5 ps x dly
def delay_cell(main=30, late=90, step=5, stuck=False, blip=False):
    """Output = main step less b1/63 x 0.8 x the late step, whose delay lines dly_0..dly_3 switch in"""
    stages = "".join(line(f"d{bit}", f"s{bit}", f"d{bit}", step * 2 ** bit)
                     + f"bs{bit + 1} s{bit + 1} vss v = v(dly_{bit}) > 0.6 ? v(d{bit}) : v(s{bit})\n"
                     for bit in range(4))
    late_node = "vss" if stuck else "s4"
    early = ""
    if blip:
        # a 10 ps bump of the delayed tap's full height 40 ps ahead of its step
        early = line("e0", "in", "e0", late - 40) + line("e1", "in", "e1", late - 30)
        late_node = f"{late_node}) + v(e0) - v(e1"
    return f"""
.subckt fir {PORTS}
rib0 ib0 vss 1k
ribuf ibuf vss 1k
rib1 ib1 vss 1k
ridly idly vss 1k
bin in vss v = v(inp) - v(inn)
{line('m', 'in', 'main', main)}{line('l', 'in', 's0', late)}{stages}{early}
bcode code vss v = {code_of('b1', 6)}
bo o vss v = 0.5*v(main) - 0.8*v(code)/63*(v({late_node}))
bop outp vss v = 2 + v(o)/2
bon outn vss v = 2 - v(o)/2
.ends fir
"""


def test_delay_reads_each_code(tmp_path):
    values = run_bench("fir_delay.sp", delay_cell(), tmp_path)
    assert values["main_t50_ps"] == pytest.approx(20 + 12.5 + 30, abs=0.3)
    for code in range(16):
        assert values[f"delay_ps_d{code}"] == pytest.approx(60 + 5 * code, abs=0.3), code


def test_delay_of_an_early_tap_is_negative(tmp_path):
    values = run_bench("fir_delay.sp", delay_cell(main=90, late=30), tmp_path)
    assert values["delay_ps_d0"] == pytest.approx(-60, abs=0.3)
    assert values["delay_ps_d15"] == pytest.approx(15, abs=0.3)


def test_delay_takes_the_last_crossing(tmp_path):
    values = run_bench("fir_delay.sp", delay_cell(blip=True), tmp_path)
    for code in (0, 9):
        assert values[f"delay_ps_d{code}"] == pytest.approx(60 + 5 * code, abs=0.3), code


def test_delay_without_a_delayed_tap_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("fir_delay.sp", delay_cell(stuck=True), tmp_path)


# peaking, chain and range: a stand-in with a known shelf, a known lowpass chain and a tanh input
def shelf_cell(wavy=False, flip=False):
    """Output shelf of 0.25 dB per b1 code, chain gain 0.9 - 0.01 x dly with a pole at 5 GHz x 16 / (16 + dly),
    input compression v0 tanh(vin / v0) with v0 = 0.5 V at b1 = 0 and 0.8 V at b1 = 63"""
    return f"""
.subckt fir {PORTS}
rib0 ib0 vss 1k
ribuf ibuf vss 1k
rib1 ib1 vss 1k
ridly idly vss 1k
rvcc vcc vss 500
rvdd vdd vss 12k
bcode code vss v = {code_of('b1', 6)}
bdly dcode vss v = {code_of('dly', 4)}
{"bg e vss v = (v(inp) - v(inn))*(1 + 0.2*sin(pi*abs(v(inp) - v(inn))/0.3))" if wavy else
 "bg e vss v = (v(inp) - v(inn))*(1 - (v(inp) - v(inn))*(v(inp) - v(inn))/0.09)" if flip else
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


def test_supply_currents_and_common_mode(shelf_values):
    # the amplifier runs on its own supply and its 100 uA is taken out of the VDD figure
    assert shelf_values["fir_icc_ma"] == pytest.approx(5.0, rel=0.002)
    assert shelf_values["fir_idd_ua"] == pytest.approx(100, rel=0.01)
    assert shelf_values["fir_ocm_v"] == pytest.approx(2.5 - 0.8, abs=0.01)


def test_ac_bench_without_the_chain_nodes_fails(tmp_path):
    cell = "\n".join(line for line in shelf_cell().splitlines() if not line.startswith(("bn4p", "bn4n")))
    with pytest.raises(spice.SpiceError):
        run_bench("fir_ac.sp", cell, tmp_path)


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


def test_linear_range_survives_a_gain_that_changes_sign(tmp_path):
    """A gain 1 - x^2 / 0.09 that crosses zero at 300 mV, as a nulled code can"""
    ratio = lambda v: 1 - v * v / 0.09
    lo, hi = 0.01, 0.3
    for _ in range(60):
        mid = (lo + hi) / 2
        if ratio(mid) / ratio(0.01) > 10 ** (-1 / 20):
            lo = mid
        else:
            hi = mid
    values = run_bench("fir_ac.sp", shelf_cell(flip=True), tmp_path)
    assert values["lin_range_mv_c0"] == pytest.approx(lo * 1e3, abs=1.5)


# idle bench: a stand-in that sets every probed node from the mode it sees
TAILS = (["xvcas.vd", "xbuf.sin", "xbuf.scal", "c0"] + [f"xc{k}.c" for k in range(1, 8)]
         + [f"xci.x{side}{bit}.c" for side in "fs" for bit in range(4)]
         + [f"xtap1.xs{bit}.c" for bit in range(6)] + ["xtap1.dc"])
CMOS = (["calb"] + [f"b1b_{bit}" for bit in range(6)] + [f"dlyb_{bit}" for bit in range(4)]
        + [f"{group}{bit}" for group in ("fast", "slow") for bit in range(4)]
        + [f"{group}{bit}" for group in ("sig", "dump") for bit in range(6)] + ["xbuf.lin", "xbuf.lcal"])


def idle_cell(tails, cmos, drop=None):
    """Nodes at the voltage given for each mode, read from ibuf (bias on or off) and cal

    tails and cmos map a node to its (idle, cal, data) volts; the others rest at 0.5 V. Each
    level of a dotted name is a stand-in subcircuit, so the bench finds the node where it looks.
    """
    tree = {}
    for node in TAILS + CMOS:
        if node == drop:
            continue
        *path, name = node.split(".")
        branch = tree
        for part in path:
            branch = branch.setdefault(part, {})
        idle, cal, data = tails.get(node) or cmos.get(node) or (0.5, 0.5, 0.5)
        branch[name] = f"v(ibuf) < 0.05 ? {idle} : (v(cal) > 0.6 ? {cal} : {data})"

    subckts = []

    def body(branch, prefix):
        text = ""
        for name, item in branch.items():
            if isinstance(item, dict):
                child = f"{prefix}_{name}"
                subckts.append(f".subckt {child} ibuf cal vss\n{body(item, child)}.ends {child}\n")
                text += f"{name} ibuf cal vss {child}\n"
            else:
                text += f"b{name} {name} vss v = {item}\n"
        return text

    top = body(tree, "standin")
    return f"""{''.join(subckts)}
.subckt fir {PORTS}
rib0 ib0 vss 1k
ribuf ibuf vss 1k
rib1 ib1 vss 1k
ridly idly vss 1k
rvcc vcc vss 1k
{top}.ends fir
"""


def test_idle_bench_reads_each_mode_in_either_order(tmp_path):
    tails = {"xbuf.sin": (1.31, 0.7, 0.72), "xtap1.dc": (0.9, 1.07, 0.73), "xc5.c": (0.8, 0.6, 0.95)}
    cmos = {"xbuf.lin": (1.4, 0.3, 0.2), "dump5": (0.2, -0.1, 0.3)}
    values = run_bench("fir_idle.sp", idle_cell(tails, cmos), tmp_path / "first")
    assert values["tail_vce_max_v_idle"] == pytest.approx(1.31, abs=1e-3)
    assert values["tail_vce_max_v_cal"] == pytest.approx(1.07, abs=1e-3)
    assert values["tail_vce_max_v_data"] == pytest.approx(0.95, abs=1e-3)
    assert values["lv_span_v_idle"] == pytest.approx(1.4, abs=1e-3)
    assert values["lv_span_v_cal"] == pytest.approx(1.2 + 0.1, abs=1e-3)
    assert values["lv_span_v_data"] == pytest.approx(1.2, abs=1e-3)
    assert values["fir_icc_ma_data"] == pytest.approx(2.5, rel=0.002)

    # the same worst values placed at the other end of each list
    tails = {"xvcas.vd": (0.9, 1.07, 0.73), "xtap1.dc": (1.31, 0.7, 0.72), "xbuf.sin": (0.8, 0.6, 0.95)}
    cmos = {"dump5": (1.4, 0.3, 0.2), "calb": (0.2, -0.1, 0.3)}
    values = run_bench("fir_idle.sp", idle_cell(tails, cmos), tmp_path / "second")
    assert values["tail_vce_max_v_idle"] == pytest.approx(1.31, abs=1e-3)
    assert values["tail_vce_max_v_cal"] == pytest.approx(1.07, abs=1e-3)
    assert values["tail_vce_max_v_data"] == pytest.approx(0.95, abs=1e-3)
    assert values["lv_span_v_idle"] == pytest.approx(1.4, abs=1e-3)
    assert values["lv_span_v_cal"] == pytest.approx(1.3, abs=1e-3)


def test_idle_bench_without_a_tail_node_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("fir_idle.sp", idle_cell({}, {}, drop="xc7.c"), tmp_path)


# review benches: stand-in cells with a known gain, delay and compression
def trim_cells():
    """Each plain stage delays by 25 ps with gain 0.9 x (its mirror voltage / 0.1 V), the mirror is 1 kohm"""
    return """
.subckt fir_diode c b e vss
r1 c e 1k
.ends fir_diode
.subckt fir_vcas vcas vcc vss
r1 vcas vss 1k
.ends fir_vcas
.subckt fir_stage inp inn outp outn bias vcas vcc vss
bin d vss v = 0.9*v(bias)/0.1*(v(inp) - v(inn))
t1 d vss q vss z0=50 td=25p
r1 q vss 50
bop outp vss v = 2 + v(q)/2
bon outn vss v = 2 - v(q)/2
.ends fir_stage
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


# pulse script: arithmetic on pulses built from cursors
UI = fir_pulse.UI
STEP = fir_pulse.STEP


def cursor_pulse(values, peak=3e-9, half_width=0.3 * UI, length=12e-9):
    """Triangles of the given heights one UI apart, each 2 x half_width wide at its base"""
    time = np.arange(0, length, STEP)
    pulse = np.zeros_like(time)
    for index, height in values.items():
        pulse += height * np.clip(1 - np.abs(time - peak - index * UI) / half_width, 0, None)
    return time, pulse


def test_cursors_are_the_pulse_one_ui_apart():
    time, pulse = cursor_pulse({-1: 0.01, 0: 0.1, 1: 0.04, 2: -0.02, 3: 0.005})
    found = fir_pulse.cursors(time, pulse)
    assert found == pytest.approx({-1: 0.01, 0: 0.1, 1: 0.04, 2: -0.02, 3: 0.005}, abs=1e-9)


def test_peak_distortion_eye_of_known_cursors():
    # every cursor shrinks together off the peak, so the best phase is the one nearest the peak,
    # half a phase step away, and the eye stays open for the 0.6 UI that the triangles cover
    time, pulse = cursor_pulse({-1: 0.01, 0: 0.1, 1: 0.03, 2: -0.02, 5: 0.004})
    height, width, at = fir_pulse.peak_distortion_eye(time, pulse)
    nearest = 1 - 0.5 / fir_pulse.PHASES / 0.3
    assert height == pytest.approx(2 * (0.1 - 0.064) * nearest, abs=1e-5)
    assert width == pytest.approx(0.6, abs=1.5 / fir_pulse.PHASES)
    assert at == pytest.approx(3e-9, abs=UI / fir_pulse.PHASES)


def test_closed_eye_has_no_width():
    time, pulse = cursor_pulse({0: 0.1, 1: 0.07, 2: -0.05})
    height, width, _ = fir_pulse.peak_distortion_eye(time, pulse)
    assert height <= 0
    assert width == 0


def test_best_code_from_interpolated_pulses_in_either_direction():
    # h1 falls by 1 mV a code from 40 mV, so code 40 nulls it; and the mirror case at code 23
    for start, best in ((0.040, 40), (0.023, 23)):
        time, main = cursor_pulse({0: 0.1, 1: start, 2: 0.0})
        _, full = cursor_pulse({0: 0.1 - 0.063 * 0.1, 1: start - 0.063, 2: 0.0})
        pulses = {0: main, 32: main + 32 / 63 * (full - main), 63: full}
        code, height, _ = fir_pulse.best_code(time, pulses)
        assert code == best
        nearest = 1 - 0.5 / fir_pulse.PHASES / 0.3
        assert height == pytest.approx(2 * (0.1 - 0.0063 * best / 63) * nearest, abs=1e-5)


def test_interpolation_outside_the_codes_fails():
    time, pulse = cursor_pulse({0: 0.1})
    with pytest.raises(fir_pulse.PulseError):
        fir_pulse.interpolate({8: pulse, 63: pulse}, 0)


def test_fitted_cursors_recover_a_known_channel():
    cursors = {-2: 0.0, -1: 0.012, 0: 0.1, 1: -0.03, 2: 0.008}
    cursors.update({index: 0.002 * 0.5 ** index for index in range(3, 31)})
    symbols = np.where(np.random.default_rng(7).random(127) > 0.5, 1, -1)
    samples = [sum(value * (symbols[n - index] if 0 <= n - index < symbols.size else 0)
                   for index, value in cursors.items()) for n in range(symbols.size)]
    fitted = fir_pulse.fit_cursors(samples, symbols)
    for index in (-1, 0, 1, 2):
        assert fitted[index] == pytest.approx(cursors[index], abs=1e-9), index
    flipped = fir_pulse.fit_cursors(samples, -symbols)
    assert flipped[0] == pytest.approx(-0.1, abs=1e-9)


def test_superposed_pulses_match_the_sum():
    time, pulse = cursor_pulse({0: 0.1, 1: 0.03})
    instants = 3e-9 + UI * np.arange(4)
    assert fir_pulse.superpose(time, pulse, [1, -1, 0, 1], instants) == pytest.approx(
        [0.1, -0.1 + 0.03, -0.03, 0.1], abs=1e-9)


def test_garbled_waveform_fails():
    time = np.linspace(0, 5e-9, 100)
    value = np.zeros_like(time)
    value[40] = np.nan
    with pytest.raises(fir_pulse.PulseError):
        fir_pulse.resample(time, value)
    with pytest.raises(fir_pulse.PulseError):
        fir_pulse.resample(time[time > fir_pulse.START], np.zeros(np.count_nonzero(time > fir_pulse.START)))


def test_tx_edges_are_25_ps_from_20_to_80_percent():
    points = fir_pulse.tx_points([1, 0, -1])
    assert points[1] == (fir_pulse.START, 0.0)
    rise = points[2][0] - points[1][0]
    assert 0.6 * rise == pytest.approx(25e-12)
    assert points[2][1] == fir_pulse.TX_SWING and points[-1][1] == -fir_pulse.TX_SWING
    with pytest.raises(fir_pulse.PulseError):
        fir_pulse.tx_points([2])


# pulse script end to end on behavioural blocks: a lossless channel and a FIR of gain 0.5
FRONT_STAND_INS = """
.subckt rx_pad pad core vcc vss
r1 pad core 1m
.ends rx_pad
.subckt rx_term inp inn vcm vss
rp inp vcm 50
rn inn vcm 50
.ends rx_term
.subckt channel inp inn outp outn vss
rp inp outp 1m
rn inn outn 1m
.ends channel
"""


def test_pulse_through_stand_ins_has_the_known_cursor(tmp_path):
    fir = f"""
.subckt fir {PORTS}
rib0 ib0 vss 1k
ribuf ibuf vss 1k
rib1 ib1 vss 1k
ridly idly vss 1k
bop outp vss v = v(vcm) + 0.25*(v(inp) - v(inn))
bon outn vss v = v(vcm) - 0.25*(v(inp) - v(inn))
.ends fir
"""
    cells = tmp_path / "cells.sp"
    cells.write_text(FRONT_STAND_INS + AMPLIFIER + fir)
    channel = tmp_path / "channel.sp"
    channel.write_text("* stand-in channel is in cells.sp\n")
    bench = fir_pulse.Bench("tt", tmp_path / "run", [cells], channel)
    time, output, pad = bench.pulse(0, 0)
    found = fir_pulse.cursors(time, output)
    # 0.4 V a side behind 50 ohm into 50 ohm is 0.4 V differential at the pad, half of it out
    assert fir_pulse.cursors(time, pad)[0] == pytest.approx(0.4, rel=0.01)
    assert found[0] == pytest.approx(0.2, rel=0.01)
    assert found[1] == pytest.approx(0.0, abs=2e-3) and found[-1] == pytest.approx(0.0, abs=2e-3)
