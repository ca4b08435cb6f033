"""CPU report of the benches that CI runs"""
import pytest

from benches import cpu_report


def write_log(root, bench, corner, text):
    path = root / "build" / "signoff" / "lane" / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_each_bench_run_and_the_sum(tmp_path):
    write_log(tmp_path, "lane", "tt", "errors = 0\nbench_cpu_minutes = 6.5\n")
    write_log(tmp_path, "lane", "ss", "lane: running lane\nbench_cpu_minutes = 2.5\nbench_cpu_minutes = 9.25\n")
    minutes = cpu_report.bench_minutes(tmp_path)
    assert minutes == {("lane", "ss"): pytest.approx(9.25), ("lane", "tt"): pytest.approx(6.5)}
    lines, complete = cpu_report.report(minutes, 60 * 30)
    assert complete
    assert "15.8" in lines[-2]
    assert lines[-1].split()[2] == "30.0" and "other 14.2" in lines[-1]


def test_a_bench_without_its_figure_is_listed_and_fails(tmp_path):
    write_log(tmp_path, "lane", "tt", "errors = 0\nbench_cpu_minutes = 6.5\n")
    write_log(tmp_path, "lane", "ff_hot", "Traceback (most recent call last):\n")
    minutes = cpu_report.bench_minutes(tmp_path)
    assert minutes[("lane", "ff_hot")] is None
    lines, complete = cpu_report.report(minutes, 600)
    assert not complete
    assert any("ff_hot" in line and "no bench_cpu_minutes" in line for line in lines)
    assert not cpu_report.report({}, 600)[1]


def test_a_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "lane", "tt", "bench_cpu_minutes = six\n")
    with pytest.raises(ValueError):
        cpu_report.bench_minutes(tmp_path)
    write_log(tmp_path, "lane", "tt", "bench_cpu_minutes = nan\n")
    with pytest.raises(ValueError):
        cpu_report.bench_minutes(tmp_path)
