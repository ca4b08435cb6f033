"""Known-answer tests of the tail and idle figures in the sampler bench

The bench runs on a stand-in sampler whose internal nodes are held by sources, so the tail, cascode
and idle figures it prints are known. The idle copy is told apart by its inputs, which the bench
ties to VCC.
"""
from pathlib import Path

import pytest

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sampler_tb.sp"

# the stand-in holds ib at this level in both copies
IB = 0.75


def run_bench(cells, folder):
    """Run the sampler bench with stand-in cells in place of the circuit files"""
    lines = BENCH.read_text().splitlines()
    print("running sampler_tb.sp on a stand-in", flush=True)
    log = spice.run(f"{lines[0]}\n{spice.header('tt')}{cells}\n" + "\n".join(lines[1:]) + "\n", folder, BENCH.stem)
    return spice.measures(log)


def level(active, idle):
    """B-source expression: the active level while the inputs sit below VCC, the idle one at VCC"""
    return f"v = v(inp) > vcc_level - 0.1 ? {idle} : {active}"


def sampler_cell(preamp=(0.5, 1.1), master=(0.7, 0.9), slave=(0.6, 1.0), cascode_drain=1.0, idle_load=100e3):
    """Sampler whose tail nodes sit at (active, idle) levels, with a square-wave output"""
    return f"""
.param vcc_level=2.5
.subckt sampler_input inp inn itp itn ib vcc vss
bpt pt vss {level(*preamp)}
vpc pc vss {cascode_drain}
vib ib vss {IB}
cin inp vss 2f
cinn inn vss 2f
ritp vcc itp 400
ritn vcc itn 400
.ends sampler_input

.subckt sampler inp inn clkp clkn qp qn itp itn ib vcc vss
xin inp inn itp itn ib vcc vss sampler_input
bmt mt vss {level(*master)}
bst st vss {level(*slave)}
vqp qp vss pulse(2.2 2.5 0 10p 10p 190p 400p)
vqn qn vss pulse(2.5 2.2 0 10p 10p 190p 400p)
cclkp clkp vss 10f
cclkn clkn vss 10f
rload vcc vss {idle_load}
.ends sampler

.subckt sdac s b0 b1 b2 b3 b4 b5 en outp outn iref vcc vdd vss params: units=16
riref vdd iref 10k
rvdd vdd vss 100k
.ends sdac
"""


def test_sampler_tail_figures_of_a_known_cell(tmp_path):
    values = run_bench(sampler_cell(), tmp_path)
    assert values["tail_vce_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert values["tail_vbc_max_v"] == pytest.approx(IB - 0.5, abs=1e-3)
    assert values["cascode_vds_min_v"] == pytest.approx(0.5, abs=1e-3)
    assert values["idle_tail_vce_max_v"] == pytest.approx(1.1, abs=1e-3)
    assert values["idle_vcc_current_ua"] == pytest.approx(25.0, rel=0.01)


@pytest.mark.parametrize("preamp, master, slave, active_max, active_min, idle_max", [
    ((0.5, 1.1), (0.7, 0.9), (0.6, 1.0), 0.7, 0.5, 1.1),
    ((0.7, 0.9), (0.6, 1.0), (0.5, 1.1), 0.7, 0.5, 1.1),
    ((0.6, 1.0), (0.5, 1.1), (0.7, 0.9), 0.7, 0.5, 1.1),
])
def test_sampler_tail_worst_in_any_order(tmp_path, preamp, master, slave, active_max, active_min, idle_max):
    values = run_bench(sampler_cell(preamp, master, slave), tmp_path)
    assert values["tail_vce_max_v"] == pytest.approx(active_max, abs=1e-3)
    assert values["tail_vbc_max_v"] == pytest.approx(IB - active_min, abs=1e-3)
    assert values["idle_tail_vce_max_v"] == pytest.approx(idle_max, abs=1e-3)


def test_sampler_cascode_drain_below_its_source(tmp_path):
    values = run_bench(sampler_cell(cascode_drain=0.3), tmp_path)
    assert values["cascode_vds_min_v"] == pytest.approx(-0.2, abs=1e-3)


def test_sampler_idle_current_follows_its_load(tmp_path):
    values = run_bench(sampler_cell(idle_load=50e3), tmp_path)
    assert values["idle_vcc_current_ua"] == pytest.approx(50.0, rel=0.01)


def test_sampler_bench_fails_without_its_cell(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("", tmp_path)
