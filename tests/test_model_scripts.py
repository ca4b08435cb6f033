"""make model's report and bathtub plot"""
import subprocess
import sys

import numpy as np
import pytest

from benches import model_plot, model_report, spice

REPORT = spice.ROOT / "benches" / "model_report.py"


def complete_log():
    names = ["bench_cpu_minutes", "noise_fir_mv", "noise_sampler_mv", "jitter_ps", "delay_spread_ps"]
    names += [f"{rate}_{name}" for rate in ("full", "half") for name, _, _ in model_report.SHOWN]
    return "lane: running pulse_b1_0\n" + "".join(f"{name} = {index + 1.5}\n" for index, name in enumerate(names))


def report(tmp_path, text, sim="model tt: delay_code=6\n", rate="half"):
    log = tmp_path / "command.log"
    log.write_text(text)
    (tmp_path / "sim.log").write_text(sim)
    return subprocess.run([sys.executable, str(REPORT), str(log), "--sim", str(tmp_path / "sim.log"),
                           "--rate", rate], capture_output=True, text=True)


def test_report_prints_the_rate_of_a_completed_run(tmp_path):
    print("checking make model's report")
    result = report(tmp_path, complete_log())
    assert result.returncode == 0
    assert "rate half (5 GBd)" in result.stdout and "FIR output eye height" in result.stdout
    values = model_report.figures(complete_log())
    assert f"{values['half_eye_height_mv']:.4g} mVppd" in result.stdout


def test_report_fails_on_a_run_that_stopped(tmp_path):
    stopped = complete_log().split("half_")[0]
    assert report(tmp_path, stopped).returncode != 0
    assert report(tmp_path, complete_log().replace("bench_cpu_minutes", "cpu")).returncode != 0
    crashed = "model tt: the command of bench model exited with 1: Traceback\n"
    assert report(tmp_path, complete_log(), sim=crashed).returncode != 0
    missing = subprocess.run([sys.executable, str(REPORT), str(tmp_path / "none.log")], capture_output=True)
    assert missing.returncode != 0


def write_bathtub(path, rates, assumed="# noise 3.30 mV rms, jitter 1 ps rms\n"):
    phases = (np.arange(64) + 0.5) / 64 - 0.5
    np.savetxt(path, np.column_stack([phases, rates]), delimiter=",", header=assumed + "phase_ui,ber_estimate",
               comments="")


def test_plot_draws_both_rates(tmp_path):
    phases = (np.arange(64) + 0.5) / 64 - 0.5
    write_bathtub(tmp_path / "bathtub_full.csv", 10.0 ** (-40 + 80 * np.abs(phases)))
    write_bathtub(tmp_path / "bathtub_half.csv", 10.0 ** (-40 + 60 * np.abs(phases)))
    model_plot.draw(tmp_path, tmp_path / "bathtub.png", "test run")
    assert (tmp_path / "bathtub.png").read_bytes()[:4] == b"\x89PNG"
    assert model_plot.read_bathtub(tmp_path / "bathtub_half.csv")[2] == "noise 3.30 mV rms, jitter 1 ps rms"


def test_plot_refuses_a_garbled_bathtub(tmp_path):
    write_bathtub(tmp_path / "bathtub_full.csv", np.zeros(64))
    with pytest.raises(ValueError):
        model_plot.read_bathtub(tmp_path / "bathtub_full.csv")
    write_bathtub(tmp_path / "bathtub_full.csv", np.full(64, 1e-3), assumed="")
    with pytest.raises(ValueError):
        model_plot.read_bathtub(tmp_path / "bathtub_full.csv")
    with pytest.raises(FileNotFoundError):
        model_plot.read_bathtub(tmp_path / "bathtub_half.csv")
