"""Known-answer tests of the measurements in the bias, idac, amplifier and power-up benches

Each bench's own .control section runs on a stand-in cell whose answer is known in closed form.
"""
import math
from pathlib import Path

import pytest

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def run_bench(bench, cells, folder, edit=None):
    """Run a bench deck with stand-in cells in place of the circuit files"""
    lines = (BENCHES / bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    if edit:
        body = edit(body)
    print(f"running {bench} on a stand-in", flush=True)
    log = spice.run(f"{lines[0]}\n{spice.header('tt')}{cells}\n{body}\n", folder, Path(bench).stem)
    return spice.measures(log)


# idac: a stand-in dac whose steps are 5 uA except where a test moves them
def dac_cell(errors):
    """Ideal 5 uA-per-code dac plus a shift of errors[k] lsb for every code >= k"""
    code = " + ".join(f"{2 ** k}*u(v(b{k}) - 0.6)" for k in range(6))
    shifts = "".join(f" + {shift}*u(v(code_sum) - {k - 0.5})" for k, shift in errors.items())
    return f"""
.subckt idac b0 b1 b2 b3 b4 b5 en iout iref vdd vss
bcode code_sum 0 v = {code}
bout vdd iout i = 5u*u(v(en) - 0.6)*(v(code_sum){shifts})
rref iref vdd 30k
.ends idac
"""


def expected_dnl(errors):
    steps = [1.0 + errors.get(k, 0.0) for k in range(1, 64)]
    lsb = sum(steps) / 63
    return max(abs(step / lsb - 1) for step in steps)


def test_idac_dnl_matches_a_half_lsb_step(tmp_path):
    errors = {32: 0.5}
    values = run_bench("idac_dc.sp", dac_cell(errors), tmp_path)
    assert values["dnl_max_lsb"] == pytest.approx(expected_dnl(errors), abs=0.005)
    assert values["fullscale_ua"] == pytest.approx(317.5, rel=0.002)
    assert values["lsb_ua"] == pytest.approx(317.5 / 63, rel=0.002)
    assert values["step_min_ua"] > 4.9
    assert values["idle_iout_ua"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("errors", [{20: 0.6, 40: -0.3}, {20: -0.3, 40: 0.6}])
def test_idac_dnl_picks_the_largest_in_either_order(tmp_path, errors):
    values = run_bench("idac_dc.sp", dac_cell(errors), tmp_path)
    assert values["dnl_max_lsb"] == pytest.approx(expected_dnl(errors), abs=0.005)
    assert values["dnl_max_lsb"] > 0.55


def test_idac_non_monotonic_step_reads_negative(tmp_path):
    values = run_bench("idac_dc.sp", dac_cell({16: -1.5}), tmp_path)
    assert values["step_min_ua"] == pytest.approx(-2.5, abs=0.05)


def test_idac_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("idac_dc.sp", "", tmp_path)


# amplifier: gain 2.5, a 1 dB-compressing tanh with a 0.5 V limit, one pole at 7.96 GHz into
# 30 fF of wire and five 34 fF sampler stand-ins
AMP_GAIN = 2.5
AMP_LIMIT = 0.5
AMP_POLE_HZ = 1 / (2 * math.pi * 100 * 200e-15)


def amp_cell(vce_stage1, vce_stage2, idle_tail1=1.05, idle_tail2=0.95):
    """Stand-in amplifier whose tails sit at 0.7 and 0.9 V while ib is on and at idle_tail1 and idle_tail2 off"""
    return f"""
.subckt cml_amp inp inn outp outn ib vcc vss
bod od 0 v = {AMP_LIMIT}*tanh({AMP_GAIN}*(v(inp) - v(inn))/{AMP_LIMIT})
bp sp 0 v = v(vcc) - 0.3 + v(od)/2
bn sn 0 v = v(vcc) - 0.3 - v(od)/2
rp sp outp 100
rn sn outn 100
rib ib vss 8k
bcc vcc vss i = 2m*u(v(ib) - 0.1) + 20u
* internal nodes the stress checks read
vs1n s1n vss 2.0
vs1p s1p vss 2.0
ve1p e1p vss {2.0 - vce_stage1}
ve1n e1n vss {2.0 - vce_stage1}
be2p e2p 0 v = v(outn) - {vce_stage2}
be2n e2n 0 v = v(outp) - {vce_stage2}
bm1 m1 vss v = {idle_tail1} + (0.7 - {idle_tail1})*u(v(ib) - 0.1)
bm2 m2 vss v = {idle_tail2} + (0.9 - {idle_tail2})*u(v(ib) - 0.1)
.ends cml_amp

.subckt sampler_input inp inn itp itn ib vcc vss
cp inp vss 34f
cn inn vss 34f
rtp itp vcc 1k
rtn itn vcc 1k
rib ib vss 8k
.ends sampler_input

.subckt bias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd vss
bamp vdd iamp i = 100u*u(v(en) - 0.6)
.ends bias
"""


def expected_compression_db():
    vin = AMP_LIMIT / AMP_GAIN * math.atanh(0.25 / AMP_LIMIT)
    return 20 * math.log10(AMP_GAIN * vin / 0.25)


def test_amp_gain_bandwidth_and_compression(tmp_path):
    values = run_bench("cml_amp_tb.sp", amp_cell(1.1, 0.9), tmp_path)
    assert values["gain"] == pytest.approx(AMP_GAIN, rel=0.01)
    assert values["bw_ghz"] == pytest.approx(AMP_POLE_HZ / 1e9, rel=0.03)
    assert values["peaking_db"] == pytest.approx(0, abs=0.01)
    assert values["droop5_db"] == pytest.approx(10 * math.log10(1 + (5e9 / AMP_POLE_HZ) ** 2), abs=0.03)
    assert values["comp_db"] == pytest.approx(expected_compression_db(), abs=0.03)
    assert values["ocm_drop"] == pytest.approx(0.3, abs=0.002)
    assert values["icc_ma"] == pytest.approx(2.02, rel=0.002)
    assert values["vce_tail"] == pytest.approx(0.9, abs=0.001)


def test_amp_input_sits_on_the_fir_cm(tmp_path):
    values = run_bench("cml_amp_tb.sp", amp_cell(1.1, 0.9), tmp_path)
    print("the fit gives 0.84 x 2.5 V + 0.008 V at 27 C")
    assert values["icm"] == pytest.approx(2.108, abs=0.001)


@pytest.mark.parametrize("stage1, stage2", [(1.1, 0.9), (0.9, 1.1)])
def test_amp_stress_keeps_the_worst_stage_in_either_order(tmp_path, stage1, stage2):
    values = run_bench("cml_amp_tb.sp", amp_cell(stage1, stage2), tmp_path)
    assert values["vce_sig"] == pytest.approx(1.1, abs=0.002)


@pytest.mark.parametrize("tail1, tail2", [(1.05, 0.95), (0.95, 1.05)])
def test_amp_idle_keeps_the_higher_tail_in_either_order(tmp_path, tail1, tail2):
    values = run_bench("cml_amp_tb.sp", amp_cell(1.1, 0.9, tail1, tail2), tmp_path)
    assert values["vce_tail_idle"] == pytest.approx(1.05, abs=0.001)
    assert values["vce_tail"] == pytest.approx(0.9, abs=0.001)
    assert values["icc_idle_ua"] == pytest.approx(20, rel=0.002)
    assert values["vce_sig_idle"] == pytest.approx(1.1, abs=0.002)
    print("idle inputs at vcc against the stand-in's 2.0 V stage 1 collectors")
    assert values["vbc_idle"] == pytest.approx(0.5, abs=0.002)


def test_amp_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("cml_amp_tb.sp", "", tmp_path)


# power-up: an ideal 1.7 V centre tap charges 100 nF through 50 + 50 ohm per side
def powerup_cells(term_p=50, term_n=50):
    return f"""
.subckt rx_pad pad core vcc vss
rroute pad core 1m
.ends rx_pad

.subckt rx_term inp inn vcm vss
rp inp vcm {term_p}
rn inn vcm {term_n}
.ends rx_term

.subckt bias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd vss
vdrive vcm vss dc 1.7 pwl(0 0 10n 1.7)
* internal nodes the stress checks read
vpa pa vss 0.7
ve2 e2 vss 0.1
vd1 d1 vss 0.75
vn5 n5 vss 0.75
vk5 k5 vss 0.5
.ends bias
"""


def test_powerup_settle_and_peak_match_the_rc(tmp_path):
    values = run_bench("powerup.sp", powerup_cells(), tmp_path)
    tau = 100 * 100e-9
    assert values["vcm_settle_us"] == pytest.approx(tau * math.log(0.85 / 0.01) * 1e6, rel=0.02)
    assert values["vcm_peak_ma"] == pytest.approx(2 * 1.7 / 100 * 1e3, rel=0.02)
    assert values["vcm_final"] == pytest.approx(1.7, abs=0.002)
    assert values["term_peak_ma"] == pytest.approx(1.7 / 100 * 1e3, rel=0.02)


@pytest.mark.parametrize("term_p, term_n", [(50, 70), (70, 50)])
def test_powerup_termination_peak_keeps_the_larger_side(tmp_path, term_p, term_n):
    values = run_bench("powerup.sp", powerup_cells(term_p, term_n), tmp_path)
    print("the 50 ohm side draws 1.7 V over 100 ohm, the 70 ohm side over 120 ohm")
    assert values["term_peak_ma"] == pytest.approx(17.0, rel=0.02)
    assert values["vcm_peak_ma"] == pytest.approx(17.0 + 1.7 / 120 * 1e3, rel=0.02)


def test_powerup_bench_fails_without_its_cells(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("powerup.sp", "", tmp_path)


# bias: distinct ideal currents on each output, so a swapped ammeter or sign shows
EN_EDGE_NS = 0.05
ICK_SETTLE_NS = 100


def bias_cell(leak_buf=0.0, leak_c4=0.0, wake_buf_ns=1.0, wake_amp_ns=2.0, ick_fall_pct=0.0, ick_rise_pct=0.0,
              stress=None):
    """Ideal outputs; leak_buf and leak_c4 stay on in idle, in uA

    ibuf and iamp follow en through RC delays of wake_buf_ns and wake_amp_ns. ick steps by ick_fall_pct
    down as en falls and ick_rise_pct up as it rises, then settles back with a 100 ns time constant.
    stress sets the core nodes the stress checks read, in V.
    """
    nodes = {"pa": 0.0, "e2": 0.0, "pg": 0.0, "e3": 0.0, "d1": 0.0, "n5": 0.0, "k5": 0.0, **(stress or {})}
    sources = "".join(f"v{name} {name} vss {value}\n" for name, value in nodes.items())
    return f"""
.subckt rx_term inp inn vcm vss
rp inp vcm 50
rn inn vcm 50
.ends rx_term

.subckt bias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd vss
rwbuf en enbuf 1k
cwbuf enbuf vss {wake_buf_ns}p
rwamp en enamp 1k
cwamp enamp vss {wake_amp_ns}p
rslow en enslow 1k
cslow enslow vss {ICK_SETTLE_NS}p
bbuf vdd ibuf i = 101u*v(enbuf)/1.2 + {leak_buf}u
bb1 vdd ib1 i = 102u*u(v(en) - 0.6)
bdly vdd idly i = 103u*u(v(en) - 0.6)
bamp vdd iamp i = 104u*v(enamp)/1.2
bs0 vdd is0 i = 105u*u(v(en) - 0.6)
bs1 vdd is1 i = 100u*u(v(en) - 0.6)
bs2 vdd is2 i = 100u*u(v(en) - 0.6)
bs3 vdd is3 i = 100u*u(v(en) - 0.6)
bs4 vdd is4 i = 106u*u(v(en) - 0.6)
bc0 vdd ic0 i = 107u*u(v(en) - 0.6)
bc1 vdd ic1 i = 100u*u(v(en) - 0.6)
bc2 vdd ic2 i = 100u*u(v(en) - 0.6)
bc3 vdd ic3 i = 100u*u(v(en) - 0.6)
bc4 vdd ic4 i = 108u*u(v(en) - 0.6) + {leak_c4}u
bck vdd ick i = 109u*(1 + {ick_rise_pct / 100}*max(v(en) - v(enslow), 0)/1.2
+ - {ick_fall_pct / 100}*max(v(enslow) - v(en), 0)/1.2)
irg irg vss 21u
it0 it0 vss 22u
it1 it1 vss 20u
it2 it2 vss 20u
it3 it3 vss 20u
it4 it4 vss 23u
ith ith vss 124u
rvcm vcc vcm 1k
rload vcm vss 2.125k
* internal nodes the stress checks read
{sources}.ends bias
"""


def wake_ns(tau_ns):
    """Time from en's midpoint until an RC copy of en's linear edge reaches 90 %"""
    start = tau_ns * math.log(10 * tau_ns * (math.exp(EN_EDGE_NS / tau_ns) - 1) / EN_EDGE_NS)
    return start - EN_EDGE_NS / 2


def test_bias_bench_reads_each_output(tmp_path):
    values = run_bench("bias_tb.sp", bias_cell(), tmp_path)
    expected = {"ibuf_ua": 101, "ib1_ua": 102, "idly_ua": 103, "iamp_ua": 104, "is0_ua": 105,
                "is4_ua": 106, "ic0_ua": 107, "ic4_ua": 108, "ick_ua": 109, "irg_ua": 21,
                "it0_ua": 22, "it4_ua": 23, "ith_ua": 124}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name
    assert values["idle_gated_max_ua"] == pytest.approx(0, abs=1e-3)
    assert values["idle_ick_ua"] == pytest.approx(109, rel=1e-3)
    assert values["idle_ith_ua"] == pytest.approx(124, rel=1e-3)
    assert values["vcm_drop_mv"] == pytest.approx(800, abs=1)
    assert values["ick_step_pct"] == pytest.approx(0, abs=1e-3)
    print("the bench's 2 ns steps put the wake 2 to 3 % early against the closed form")
    assert values["wake_ibuf_ns"] == pytest.approx(wake_ns(1.0), rel=0.05)
    assert values["wake_iamp_ns"] == pytest.approx(wake_ns(2.0), rel=0.05)


@pytest.mark.parametrize("leak_buf, leak_c4", [(3.0, 5.0), (5.0, 3.0)])
def test_bias_idle_keeps_the_largest_leak_in_either_order(tmp_path, leak_buf, leak_c4):
    values = run_bench("bias_tb.sp", bias_cell(leak_buf, leak_c4), tmp_path)
    assert values["idle_gated_max_ua"] == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("fall, rise", [(3.0, 5.0), (5.0, 3.0)])
def test_bias_ick_step_keeps_the_larger_edge_in_either_order(tmp_path, fall, rise):
    values = run_bench("bias_tb.sp", bias_cell(ick_fall_pct=fall, ick_rise_pct=rise), tmp_path)
    print("ick's 100 ns settle takes back 0.025 % of the step during en's 50 ps edge")
    assert values["ick_step_pct"] == pytest.approx(5.0 * (1 - EN_EDGE_NS / 2 / ICK_SETTLE_NS), abs=0.01)


@pytest.mark.parametrize("pa, pg", [(0.7, 0.9), (0.9, 0.7)])
def test_bias_stress_keeps_the_worst_ptat_branch_in_either_order(tmp_path, pa, pg):
    stress = {"pa": pa, "pg": pg, "d1": 1.0, "n5": 0.75, "k5": 0.5}
    values = run_bench("bias_tb.sp", bias_cell(stress=stress), tmp_path)
    assert values["vce_core"] == pytest.approx(0.9, abs=1e-3)
    assert values["vbc_core"] == pytest.approx(0.3, abs=1e-3)


def test_bias_bench_fails_without_its_cells(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("bias_tb.sp", "", tmp_path)



# slow vdd ramp: the same core nodes, read over the whole ramp
@pytest.mark.parametrize("pa, pg", [(0.7, 0.9), (0.9, 0.7)])
def test_bias_ramp_keeps_the_worst_ptat_branch_in_either_order(tmp_path, pa, pg):
    stress = {"pa": pa, "pg": pg, "d1": 1.0, "n5": 0.75, "k5": 0.5}
    values = run_bench("bias_ramp.sp", bias_cell(stress=stress), tmp_path)
    assert values["ramp_vce_core"] == pytest.approx(0.9, abs=1e-3)
    assert values["ramp_vbc_core"] == pytest.approx(0.3, abs=1e-3)


def test_bias_ramp_reads_the_ctat_device(tmp_path):
    stress = {"pa": 0.9, "pg": 0.9, "d1": 1.0, "n5": 0.75, "k5": 0.3}
    values = run_bench("bias_ramp.sp", bias_cell(stress=stress), tmp_path)
    assert values["ramp_vbc_core"] == pytest.approx(0.45, abs=1e-3)


def test_bias_ramp_keeps_a_peak_in_mid_ramp(tmp_path):
    peak = "pwl(0 0.5 50u 0.5 50.5u 1.2 52u 1.2 52.5u 0.5)"
    stress = {"pa": 0.8, "pg": 0.9, "d1": peak, "n5": 0.5, "k5": 0.5}
    values = run_bench("bias_ramp.sp", bias_cell(stress=stress), tmp_path)
    print("d1 rests 0.3 V below pa and peaks 0.4 V above it for 2 us")
    assert values["ramp_vbc_core"] == pytest.approx(0.4, abs=1e-3)


def test_bias_ramp_fails_without_its_cells(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("bias_ramp.sp", "", tmp_path)
