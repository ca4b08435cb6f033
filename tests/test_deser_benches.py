"""Known-answer tests of the measurements in the cml2cmos and deserialiser benches

Each bench's own .control section runs on stand-in cells whose timing, levels and currents are set
here, so every figure it prints has a known value.
"""
from pathlib import Path

import pytest

from benches import spice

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


# deserialiser bench stand-ins
# The converters are ideal comparators, so every data and clock pin crosses half supply in the
# middle of its source's 20 ps edge. The deserialiser's data clock ck is clk delayed by exactly
# CLOCK_DELAY_PS, and the register copies sample their data at their clock's crossing unless
# told otherwise.
VDD = 1.2
CLOCK_DELAY_PS = 60
SWEEP_PS = 40
STEP_PS = 7
# crossings are read from time points up to 20 ps apart
SLACK_TOLERANCE_PS = 10
PATTERN_HIGH = (3, 4, 5, 6, 2)
PATTERN_PERIOD = (7, 9, 11, 13, 5)
WORD_START = 13
SWITCH_NS = 9.0
# word A is read at 7.11 and 8.86 ns and its slot 0 closed at 1.52 ns
DIVIDER_PS = 700

# data of stream s change at t0 + s x 100 ps (e0 with d0), the clock rises at t0 + 200 ps, and
# d2 and d3 are captured on the falling edge of ck
EDGE_PS = {"d0": 0, "d1": 100, "d2": 200, "d3": 300, "e0": 0}
CAPTURE_PS = {"d0": 200, "d1": 200, "d2": 400, "d3": 400, "e0": 200}


def expected_slack(stream):
    """Setup and hold slack of one stream with the clock at its nominal phase"""
    setup = (CAPTURE_PS[stream] + CLOCK_DELAY_PS - EDGE_PS[stream]) % 400
    return setup, 400 - setup


def delayed(name, source, target, delay_ps):
    """Exact copy of node source on node target, delay_ps later"""
    # Zero delay takes no line: a femtosecond line stalls the time step under the bench's rshunt.
    if not delay_ps:
        return f"b{name}out {target} vss v=v({source})\n"
    return f"""b{name}in {name}a vss v=v({source})
r{name}s {name}a {name}b 50
t{name} {name}b vss {name}c vss z0=50 td={delay_ps}p
r{name}t {name}c vss 50
b{name}out {target} vss v=2*v({name}c)
"""


def word_bits(word, flips=(), start=WORD_START):
    """Expected bits of word 0 or 1 by output name, with the named outputs inverted

    A place before the data (below zero) holds the inverse of the pattern's periodic value there,
    so it would count as an error if it were compared.
    """
    bits = {}
    for stream in range(5):
        for slot in range(10):
            place = start + 10 * word + slot
            index = place % PATTERN_PERIOD[stream]
            name = f"qe{slot}" if stream == 4 else f"q{4 * slot + stream}"
            bits[name] = int(index < PATTERN_HIGH[stream]) ^ (place < 0)
    for name in flips:
        bits[name] ^= 1
    return bits


def sampler(name, data, gate, delays):
    """Switch and hold capacitor that samples data when gate crosses half supply

    delays = (rise, fall, clock) in ps: a rising data edge reaches the switch rise ps late, a
    falling one fall ps late, and the switch opens clock ps after its gate's crossing.
    """
    rise, fall, clock = delays
    # min follows the later copy on a rising edge and the earlier on a falling one; max the reverse
    pick = "min" if rise >= fall else "max"
    return (delayed(f"{name}r", data, f"{name}dr", rise) + delayed(f"{name}f", data, f"{name}df", fall)
            + delayed(f"{name}g", gate, f"{name}g", clock)
            + f"b{name}d {name}d vss v={pick}(v({name}dr), v({name}df))\n"
            + f"s{name} {name}d {name}x {name}g vss standin_switch\nc{name}x {name}x vss 10f\n")


def deser_cell(flips=(), second_flips=(), late_flip=None, weak_high=None, droop_mv=(0, 0), idle_ua=30,
               flop=(0, 0, 0), latch=(0, 0, 0), delayed_latch=(0, 0, 0), wclk_stuck=False, wb_stuck=False,
               never_capture=False, start=WORD_START, divider_ps=DIVIDER_PS):
    """Stand-in deserialiser and register cells with known outputs

    Word A is on the outputs until SWITCH_NS and word B after, and word A's slot 0 holds pattern
    place start. The named flips invert bits of word A and second_flips bits of word B, late_flip
    inverts one bit of word A from 7.5 ns only, and droop_mv lowers the held level of slot 0 and
    of word latch 0 in stream d1. wclk, wb and pb0 repeat every 4 ns, shifted by divider_ps.
    """
    first, second = word_bits(0, flips, start), word_bits(1, second_flips, start)
    outputs = []
    for name in first:
        level_1 = (0.95 if name == weak_high else VDD) * first[name]
        level_2 = VDD * second[name]
        points = f"0 {level_1} {SWITCH_NS}n {level_1} {SWITCH_NS + 0.05}n {level_2}"
        if name == late_flip:
            flipped = VDD - level_1
            points = f"0 {level_1} 7.5n {level_1} 7.55n {flipped} {SWITCH_NS}n {flipped} {SWITCH_NS + 0.05}n {level_2}"
        outputs.append(f"v{name} {name} vss pwl({points})")
    ports = " ".join(f"q{i}" for i in range(40)) + " " + " ".join(f"qe{i}" for i in range(10))
    slot, word = (VDD - droop / 1000 for droop in droop_mv)
    wclk = "0" if wclk_stuck else f"pulse(0 1.2 {400 + divider_ps}p 20p 20p 1.98n 4n)"
    wb = "1.2" if wb_stuck else f"pulse(1.2 0 {200 + divider_ps}p 20p 20p 200p 4n)"
    threshold = 5 if never_capture else 0.6
    streams = "\n".join(f"x{name} vdd vss standin_stream" for name in ("s0", "s2", "s3", "se"))
    return f"""
.model standin_switch sw vt={threshold} vh=0.01 ron=1 roff=1e12
.subckt standin_slots vdd vss slot=1.2 word=1.2
vsx0 sx0 vss {{slot}}
vwx0 wx0 vss {{word}}
.ends standin_slots
.subckt standin_stream vdd vss slot=1.2 word=1.2
xslots vdd vss standin_slots slot={{slot}} word={{word}}
.ends standin_stream
.subckt deser d0 d1 d2 d3 e0 clk en {ports} wclk vdd vss
{delayed("ck", "clk", "ck", CLOCK_DELAY_PS)}vpb0 pb0 vss pulse(1.2 0 {420 + divider_ps}p 20p 20p 380p 4n)
vwb wb vss {wb}
vwclk wclk vss {wclk}
bidd vdd vss i=v(en) > 0.6 ? 500u : {idle_ua}u
{streams}
xs1 vdd vss standin_stream slot={slot} word={word}
{chr(10).join(outputs)}
.ends deser
.subckt deser_inv a y vdd vss wn=0.3u wp=0.6u
by y vss v=v(vdd)-v(a)
.ends deser_inv
.subckt deser_nand2 a b y vdd vss wn=0.6u wp=0.6u
by y vss v=v(vdd)*(1-(v(a)/v(vdd))*(v(b)/v(vdd)))
.ends deser_nand2
.subckt deser_flop d g gb m q qb vdd vss wn=0.3u wp=0.6u tn=0.45u tp=0.6u tl=0.13u
{sampler("m", "d", "g", flop)}s2 mx sx gb vss standin_switch
cs sx vss 10f
bq q vss v=v(sx)
bqb qb vss v=v(vdd)-v(sx)
bm m vss v=v(vdd)-v(mx)
.ends deser_flop
.subckt deser_latch d g gb x y vdd vss wn=0.3u wp=0.6u tn=0.45u tp=0.6u tl=0.13u
{sampler("l", "d", "g", latch)}bx x vss v=v(lx)
by y vss v=v(vdd)-v(lx)
.ends deser_latch
.subckt deser_delayed_latch d g gb x y vdd vss
{sampler("k", "d", "g", delayed_latch)}bx x vss v=v(vdd)-v(kx)
by y vss v=v(kx)
.ends deser_delayed_latch
.subckt cml2cmos inp inn out ib vcc vdd vss
bout out vss v=v(vdd)*(0.5+0.5*tanh(20*(v(inp)-v(inn))))
rib ib vss 1k
rvcc vcc vss 1meg
.ends cml2cmos
"""


# front register of each stream as the bench names it
REGISTER = {"d0": "rise", "d1": "rise", "d2": "delayed", "d3": "fall", "e0": "rise"}


def slack(values, kind, stream):
    """Slack of one stream as the bench saw it, its register's own figure added back"""
    return values[f"{kind}_ps_{stream}"] + values[f"{REGISTER[stream]}_register_{kind.split('_')[0]}_ps"]


def test_deser_bench_slack_and_words_of_a_known_signal(tmp_path):
    values = run_bench("deser_tb.sp", deser_cell(), tmp_path)
    assert values["errors"] == 0
    assert values["bits_checked"] == 400
    assert values["words_skipped"] == 0
    assert values["read_margin_mv"] == pytest.approx(600, abs=1)
    for edge in set(REGISTER.values()):
        for kind in ("setup", "hold"):
            assert abs(values[f"{edge}_register_{kind}_ps"]) <= STEP_PS, (edge, kind)
    for stream in EDGE_PS:
        setup, hold = expected_slack(stream)
        assert slack(values, "setup_nominal", stream) == pytest.approx(setup, abs=SLACK_TOLERANCE_PS), stream
        assert slack(values, "hold_nominal", stream) == pytest.approx(hold, abs=SLACK_TOLERANCE_PS), stream
        assert slack(values, "setup_margin", stream) == pytest.approx(setup - SWEEP_PS, abs=SLACK_TOLERANCE_PS), stream
        assert slack(values, "hold_margin", stream) == pytest.approx(hold - SWEEP_PS, abs=SLACK_TOLERANCE_PS), stream


# stand-in delay, register whose figures follow from it, its setup and hold, and the margin that
# loses the delay; the other registers' figures must stay zero
REGISTER_CASES = [
    ({"flop": (40, 0, 0)}, "rise", 40, 0, "setup", "d0"),
    ({"flop": (0, 40, 0)}, "rise", 40, 0, "setup", "d0"),
    ({"latch": (0, 0, 30)}, "fall", -30, 30, "hold", "d3"),
    ({"delayed_latch": (40, 0, 0)}, "delayed", 40, 0, "setup", "d2"),
    ({"delayed_latch": (50, 50, 0)}, "delayed", 50, -50, "hold", "d2"),
]


@pytest.mark.parametrize("delays, edge, setup_ps, hold_ps, kind, stream", REGISTER_CASES,
                         ids=["flop_rising_data", "flop_falling_data", "latch_late_capture",
                              "delayed_latch_rising_data", "delayed_latch_both_edges"])
def test_deser_bench_register_figures_of_a_known_delay(tmp_path, delays, edge, setup_ps, hold_ps, kind, stream):
    values = run_bench("deser_tb.sp", deser_cell(**delays), tmp_path)
    assert values[f"{edge}_register_setup_ps"] == pytest.approx(setup_ps, abs=STEP_PS)
    assert values[f"{edge}_register_hold_ps"] == pytest.approx(hold_ps, abs=STEP_PS)
    for other in set(REGISTER.values()) - {edge}:
        assert abs(values[f"{other}_register_setup_ps"]) <= STEP_PS, other
        assert abs(values[f"{other}_register_hold_ps"]) <= STEP_PS, other
    nominal = expected_slack(stream)[0 if kind == "setup" else 1] - SWEEP_PS
    lost = setup_ps if kind == "setup" else hold_ps
    assert slack(values, f"{kind}_margin", stream) == pytest.approx(nominal, abs=SLACK_TOLERANCE_PS)
    assert values[f"{kind}_margin_ps_{stream}"] == pytest.approx(nominal - lost, abs=SLACK_TOLERANCE_PS + STEP_PS)


def test_deser_bench_counts_flipped_bits_a_late_flip_and_a_weak_level(tmp_path):
    cell = deser_cell(flips=("q5", "q22", "qe7"), late_flip="q31", weak_high="q4")
    values = run_bench("deser_tb.sp", cell, tmp_path)
    # word A is read twice in each of the three runs, the late flip once in each
    assert values["errors"] == 3 * 2 * 3 + 3
    assert values["read_margin_mv"] == pytest.approx(350, abs=1)


# Word A starts three places before the data, and with the divider unshifted its slot 0 closes
# at 0.82 ns, less than a clock period after d3's first edge at 0.51 ns.
EARLY_START = -3


def test_deser_bench_skips_a_word_loaded_before_the_data(tmp_path):
    values = run_bench("deser_tb.sp", deser_cell(start=EARLY_START, divider_ps=0), tmp_path)
    assert values["words_skipped"] == 3
    assert values["errors"] == 0
    # every run skips word A and reads word B twice
    assert values["bits_checked"] == 3 * 100


def test_deser_bench_counts_errors_in_the_word_after_a_skipped_one(tmp_path):
    cell = deser_cell(start=EARLY_START, divider_ps=0, second_flips=("q21", "qe4"))
    values = run_bench("deser_tb.sp", cell, tmp_path)
    assert values["words_skipped"] == 3
    assert values["errors"] == 2 * 2 * 3


@pytest.mark.parametrize("droop_mv", [(80, 30), (30, 80)])
def test_deser_bench_hold_droop_and_supply_of_known_nodes(tmp_path, droop_mv):
    values = run_bench("deser_tb.sp", deser_cell(droop_mv=droop_mv), tmp_path)
    assert values["slot_hold_ns"] == pytest.approx(3.60, abs=0.005)
    assert values["word_hold_ns"] == pytest.approx(3.78, abs=0.005)
    assert values["hold_longest_ns"] == pytest.approx(3.78, abs=0.005)
    assert values["storage_droop_mv"] == pytest.approx(80, abs=1)
    assert values["power_active_mw"] == pytest.approx(0.5 * VDD, rel=0.01)
    assert values["power_idle_mw"] == pytest.approx(0.03 * VDD, rel=0.01)
    assert values["idd_idle_ua"] == pytest.approx(30, rel=0.01)
    assert values["wclk_idle_half_period_ns"] == pytest.approx(2.0, abs=0.01)


def test_deser_bench_fails_without_its_cells(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("deser_tb.sp", "", tmp_path)


def test_deser_bench_fails_when_wclk_never_switches(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("deser_tb.sp", deser_cell(wclk_stuck=True), tmp_path)


def test_deser_bench_fails_when_no_word_is_loaded(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("deser_tb.sp", deser_cell(wb_stuck=True), tmp_path)


def test_deser_bench_fails_when_a_register_copy_never_captures(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("deser_tb.sp", deser_cell(never_capture=True), tmp_path)
