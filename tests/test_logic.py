"""Logic: training binary, bench runner, reset test, trace plot and synthesis"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.logic import plot_trace, run
from model import table as model_table

ROOT = Path(__file__).resolve().parents[1]
TRAIN = ROOT / "build" / "logic" / "train"
TABLES = ROOT / "tests" / "cases" / "model_tables"
NAMES = ["b1_code", "threshold_code"] + [f"trim{n}_code" for n in range(5)] + [
    "g0_code", "dly_code", "cal_fail", "locked", "words"]


def train(*args):
    assert TRAIN.exists(), "build/logic/train is missing, make build makes it"
    print("running train", *args, flush=True)
    return subprocess.run([str(TRAIN), *map(str, args)], capture_output=True, text=True, timeout=120)


def printed(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        assert name not in values
        values[name] = int(value)
    return values


def table_ideals(path):
    """b1 code nearest the h1 null and each trim's ideal code, read straight from a table"""
    h1, trips, lsbs, cal = {}, {}, {}, {}
    first = None
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words[:1] == ["cursor_first"]:
            first = int(words[1])
        elif words[:1] == ["b1"]:
            h1[int(words[1])] = words[2:]
        elif words[:1] == ["trip"]:
            trips[int(words[1])], lsbs[int(words[1])] = float(words[2]), float(words[3])
        elif words[:1] == ["cal_trip"]:
            cal[int(words[1])] = float(words[2])
    null = min(h1, key=lambda code: abs(float(h1[code][1 - first])))
    trims = [round(-cal.get(n, trips[n]) / lsbs[n]) for n in range(5)]
    return null, trims


# training binary
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_train_converges_on_a_table(corner):
    table = TABLES / f"{corner}_full.txt"
    result = train(table, "--g0", 20, "--dly", 6, "--seed", 3)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert list(values) == NAMES
    null, trims = table_ideals(table)
    assert values["locked"] == 1 and values["cal_fail"] == 0
    assert abs(values["b1_code"] - null) <= 3
    for sampler, ideal in enumerate(trims):
        assert abs(values[f"trim{sampler}_code"] - ideal) <= 1
    assert 0 < values["threshold_code"] <= 31
    assert values["g0_code"] == 20 and values["dly_code"] == 6
    assert 16384 < values["words"] < 16384 + 20000


def test_train_repeats_with_its_seed():
    first = train(TABLES / "ff_full.txt", "--seed", 5)
    second = train(TABLES / "ff_full.txt", "--seed", 5)
    assert first.returncode == 0 and first.stdout == second.stdout


def test_train_refuses_a_garbled_table(tmp_path):
    text = (TABLES / "tt_full.txt").read_text()
    cases = {
        "missing_key": re.sub(r"^threshold_lsb.*$", "", text, flags=re.M),
        "missing_code": re.sub(r"^b1 17 .*$", "", text, flags=re.M),
        "short_line": re.sub(r"^(b1 30 \S+ \S+ \S+) .*$", r"\1", text, flags=re.M),
        "bad_number": re.sub(r"^noise_mv .*$", "noise_mv 1,0", text, flags=re.M),
    }
    for name, body in cases.items():
        assert body != text
        path = tmp_path / f"{name}.txt"
        path.write_text(body)
        result = train(path)
        assert result.returncode != 0, name
        assert result.stdout == "" and str(path) in result.stderr
    assert train(tmp_path / "absent.txt").returncode != 0
    assert train(TABLES / "tt_full.txt", "--g0", 64).returncode != 0
    assert train().returncode != 0


# bench runner
def test_figures_are_read_exactly_once():
    assert run.figures("x\nfailures = 0\nchecks = 12\n", ["failures", "checks"]) == {"failures": 0, "checks": 12}
    for text in ("checks = 12\n", "failures = 0\nfailures = 1\nchecks = 2\n", "failures = none\nchecks = 2\n"):
        with pytest.raises(run.BenchError):
            run.figures(text, ["failures", "checks"])


def test_reset_test_counts_a_register_left_unreset(tmp_path):
    assert run.reset_test(ROOT / "rtl", tmp_path / "clean") == {"unknown_outputs": 0}
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "word_pair.sv"
    text = source.read_text()
    line = "            data        <= '0;\n"
    assert text.count(line) == 1
    source.write_text(text.replace(line, ""))
    assert run.reset_test(rtl, tmp_path / "unreset") == {"unknown_outputs": 80}


def test_reset_test_fails_on_rtl_that_does_not_compile(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "sequencer.sv").write_text("module sequencer (\n")
    with pytest.raises(run.BenchError):
        run.reset_test(rtl, tmp_path / "broken")


# training trace
TRACE = """# make logic, corner tt, full rate, table tt_full.txt, noise seed 11
# copper-tap model table: the project's own stand-in
word,cal,b1,threshold,trim0,trim1,trim2,trim3,trim4
1,0,32,0,0,0,0,0,0
100,1,32,0,1,-1,0,0,0
200,0,40,12,1,-1,0,0,0
"""


def test_trace_reads_and_plots(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE)
    run_name, table_line, trace = plot_trace.read_trace(path)
    assert run_name.startswith("make logic, corner tt")
    assert "stand-in" in table_line
    assert list(trace["b1"]) == [32, 32, 40] and list(trace["trim1"]) == [0, -1, -1]
    plot_trace.plot(path, tmp_path / "trace.png")
    assert (tmp_path / "trace.png").stat().st_size > 1000


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("200,0,40", "200,0,x"),
    lambda text: text.replace("trim4\n", "trim\n"),
    lambda text: text.replace("200,0,40,12,1,-1,0,0,0", "50,0,40,12,1,-1,0,0,0"),
    lambda text: text.replace("# copper-tap model table: the project's own stand-in\n", ""),
])
def test_trace_refuses_garbled_input(tmp_path, edit):
    path = tmp_path / "trace.csv"
    path.write_text(edit(TRACE))
    with pytest.raises(plot_trace.TraceError):
        plot_trace.read_trace(path)


# model tables
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rate", ["full", "half"])
def test_tables_are_the_model_output(corner, rate):
    path = TABLES / f"{corner}_{rate}.txt"
    first = path.read_text().split("\n", 1)[0]
    assert first == f"# copper-tap model table, generated by benches/lane.py --model at corner {corner}"
    read = model_table.read(path)
    assert read.corner == corner and read.rate == rate


def test_tt_table_has_a_post_cursor_null_inside_the_codes():
    read = model_table.read(TABLES / "tt_full.txt")
    post = [read.cursors[code][1 - read.cursor_first] for code in range(64)]
    assert post[0] > 50 and post[63] < -10
    assert min(abs(value) for value in post) < 1.5
    main = read.cursors[0][-read.cursor_first]
    assert 100 < main < 160


# synthesis
def test_logic_synthesises_with_read_slang(tmp_path):
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {sources} --top lane_logic; synth -top lane_logic; check -assert; stat"
    print("running yosys synth on rtl/", flush=True)
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    log = result.stdout
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert not re.search(r"\$_DLATCH|\$_SR_", log)
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_P", log, re.M))
    assert flops > 500


def test_cpu_minutes_add_user_and_system_time_of_bench_and_children(monkeypatch):
    class Usage:
        def __init__(self, user, system):
            self.ru_utime, self.ru_stime = user, system

    usages = {run.resource.RUSAGE_SELF: Usage(30.0, 6.0), run.resource.RUSAGE_CHILDREN: Usage(60.0, 24.0)}
    monkeypatch.setattr(run.resource, "getrusage", lambda who: usages[who])
    assert run.cpu_minutes() == pytest.approx(2.0)
