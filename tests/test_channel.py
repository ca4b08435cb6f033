"""Host channel ladder and its checks"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT))
import fit  # noqa: E402
from benches import spice  # noqa: E402

WORK = ROOT / "build" / "work" / "channel" / "tests"


@pytest.fixture(scope="module")
def length():
    return fit.channel_length()


def pulse(time, delay=3e-9, scale=1.0):
    """Skewed test pulse with a 40 ps rise and a slow tail"""
    shifted = np.clip(time - delay, 0, None)
    return scale * (shifted / 40e-12) ** 2 * np.exp(2 - 2 * shifted / 40e-12) + 0.02 * (time > delay)


# committed ladder

def test_committed_ladder_passes_check():
    print("checking channel/channel.sp against the target")
    ok, figures, _ = fit.check(folder=WORK / "committed")
    assert ok, figures
    assert abs(figures["sdd21_5g_db"] + 14) <= 0.5
    assert 10 <= figures["sections"] <= 20


def test_own_ac_run_loss_at_5ghz():
    print("ngspice ac of channel/channel.sp at 5 GHz")
    deck = f"""* channel loss at 5 GHz
.include {fit.NETLIST}
vp sp 0 dc 0 ac 1
vn sn 0 dc 0 ac 1 180
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 channel
rlp outp 0 50
rln outn 0 50
ediff diff 0 outp outn 1
.control
ac lin 1 5e9 5e9
let loss = db(v(diff))
print loss
.endc
.end
"""
    log = spice.run(deck, WORK / "loss", "loss")
    loss = spice.measures(log)["loss"]
    print(f"loss = {loss:.3f}")
    assert -14.5 <= loss <= -13.5


def test_damaged_ladder_fails_check(tmp_path):
    print("ladder without its dielectric branches")
    text = fit.NETLIST.read_text().splitlines()
    kept = [line for line in text if not (line[:1] in ("r", "c") and "d" in line.split()[0][1:])]
    path = tmp_path / "channel.sp"
    path.write_text("\n".join(kept) + "\n")
    ok, figures, _ = fit.check(path, WORK / "damaged")
    assert not ok
    assert figures["sdd21_5g_db"] > -13.5


def test_netlist_without_generator_line_fails(tmp_path):
    path = tmp_path / "channel.sp"
    path.write_text("* hand edited\n" + fit.NETLIST.read_text())
    with pytest.raises(fit.CheckError):
        fit.check(path, WORK / "unnamed")


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "channel.sp"
    text = fit.NETLIST.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises((fit.CheckError, spice.SpiceError)):
        fit.check(path, WORK / "truncated")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(fit.CheckError):
        fit.check(tmp_path / "none.sp", WORK / "missing")


# target

def test_target_meets_loss_at_5ghz(length):
    sdd21, _, _ = fit.target(np.array([5e9]), length)
    assert 20 * np.log10(abs(sdd21[0])) == pytest.approx(-14.0, abs=0.01)


def test_target_dc_is_series_resistance(length):
    resistance = fit.RESISTIVITY / (fit.WIDTH * fit.THICKNESS) * length + fit.CONNECTOR_R
    sdd21, _, _ = fit.target(np.array([1.0]), length)
    assert abs(sdd21[0]) == pytest.approx(100 / (100 + resistance), rel=1e-3)


def test_target_line_matches_distributed_circuit(length):
    import skrf

    freq = np.geomspace(1e7, 15e9, 40)
    w = 2 * np.pi * freq
    velocity = fit.LIGHT / np.sqrt(fit.DK_1G)
    series = fit.internal_impedance(freq) + 1j * w * fit.Z_ODD / velocity
    shunt = 1j * w * fit.permittivity(freq) / fit.DK_1G / (fit.Z_ODD * velocity)
    media = skrf.media.DistributedCircuit(skrf.Frequency.from_f(freq, unit="hz"), z0_port=50,
                                          R=series.real, L=series.imag / w, G=shunt.real, C=shunt.imag / w)
    line = media.line(length, unit="m")
    connector = (media.shunt_capacitor(fit.CONNECTOR_C) ** media.resistor(fit.CONNECTOR_R)
                 ** media.inductor(fit.CONNECTOR_L) ** media.shunt_capacitor(fit.CONNECTOR_C))
    sdd21, sdd11, _ = fit.target(freq, length)
    expected = (line ** connector).s
    assert np.allclose(sdd21, expected[:, 1, 0], rtol=1e-6, atol=1e-9)
    assert np.allclose(sdd11, expected[:, 0, 0], rtol=1e-6, atol=1e-9)


def test_target_loss_grows_with_frequency(length):
    sdd21, _, _ = fit.target(np.array([1e9, 5e9, 10e9]), length)
    loss = -20 * np.log10(abs(sdd21))
    assert np.all(np.diff(loss) > 0)


def test_pulse_through_flat_response():
    freq = fit.pulse_grid()
    time, wave = fit.pulse_from_response(freq, np.ones_like(freq))
    assert wave.max() == pytest.approx(fit.PULSE_VOLTS / 2, rel=0.02)
    above = time[wave > fit.PULSE_VOLTS / 4]
    assert above[0] == pytest.approx(112.5e-12, abs=2e-12)
    assert above[-1] - above[0] == pytest.approx(100e-12, abs=3e-12)


# ac comparison

def test_ac_identical_passes():
    freq = np.geomspace(1e7, 15e9, 50)
    response = 10 ** (-freq / 5e9 * 14 / 20) * np.exp(-2j * np.pi * freq * 1e-9)
    ok, figures = fit.compare_ac(freq, response, response, response * 0.01, response * 0.01)
    assert ok
    assert figures["gain_error_db"] < 1e-9 and figures["phase_error_deg"] < 1e-9


def test_ac_half_amplitude_fails():
    freq = np.geomspace(1e7, 15e9, 50)
    response = np.exp(-freq / 5e9)
    ok, figures = fit.compare_ac(freq, response / 2, response)
    assert not ok
    assert figures["gain_error_db"] == pytest.approx(6.02, abs=0.01)


def test_ac_sign_flip_fails():
    freq = np.geomspace(1e7, 15e9, 50)
    response = np.exp(-freq / 5e9)
    ok, figures = fit.compare_ac(freq, -response, response)
    assert not ok
    assert figures["phase_error_deg"] == pytest.approx(180)


@pytest.mark.parametrize("index", [0, -1])
def test_ac_worst_point_found_at_either_end(index):
    freq = np.geomspace(1e7, 9e9, 50)
    response = np.exp(-freq / 5e9)
    model = response.copy()
    model[index] *= 10 ** (1.5 / 20)
    model[-1 - index] *= 10 ** (0.5 / 20)
    ok, figures = fit.compare_ac(freq, model, response)
    assert not ok
    assert figures["gain_error_db"] == pytest.approx(1.5, abs=1e-6)


def test_ac_return_error_fails():
    freq = np.geomspace(1e7, 15e9, 50)
    response = np.exp(-freq / 5e9)
    ok, figures = fit.compare_ac(freq, response, response, np.full(50, 0.3), np.full(50, 0.1))
    assert not ok
    assert figures["return_error"] == pytest.approx(0.2)


@pytest.mark.parametrize("bad", ["nan", "empty", "zero", "short"])
def test_ac_garbled_input_fails(bad):
    freq = np.geomspace(1e7, 15e9, 50)
    response = np.exp(-freq / 5e9) + 0j
    model = response.copy()
    if bad == "nan":
        model[7] = np.nan
    elif bad == "empty":
        freq, model, response = np.array([]), np.array([]), np.array([])
    elif bad == "zero":
        model[3] = 0
    else:
        model = model[:-1]
    with pytest.raises(fit.CheckError):
        fit.compare_ac(freq, model, response)


# pulse comparison

def reference():
    time = np.arange(0, 8e-9, 0.5e-12)
    return time, pulse(time)


def test_pulse_identical_passes():
    time, wave = reference()
    ok, figures = fit.compare_pulse(time, wave, time, wave)
    assert ok
    assert figures["pulse_delay_error_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["pulse_shape_error_pct"] < 1e-9


def test_pulse_on_uneven_time_steps_passes():
    time, wave = reference()
    steps = np.cumsum(np.where(np.arange(7000) % 2, 1.7e-12, 0.9e-12))
    ok, figures = fit.compare_pulse(steps, pulse(steps), time, wave)
    assert ok, figures


@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_pulse_delay_shift_fails(shift):
    time, wave = reference()
    ok, figures = fit.compare_pulse(time, pulse(time, 3e-9 + shift), time, wave)
    assert not ok
    assert figures["pulse_delay_error_ps"] == pytest.approx(shift * 1e12, abs=0.5)


def test_pulse_far_shift_fails():
    time, wave = reference()
    ok, figures = fit.compare_pulse(time, pulse(time, 3.2e-9), time, wave)
    assert not ok


def test_pulse_sign_flip_fails():
    time, wave = reference()
    ok, figures = fit.compare_pulse(time, -wave, time, wave)
    assert not ok
    assert figures["pulse_peak_error_pct"] < -90


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_pulse_amplitude_fails(scale):
    time, wave = reference()
    ok, figures = fit.compare_pulse(time, pulse(time, scale=scale), time, wave)
    assert not ok
    assert figures["pulse_peak_error_pct"] == pytest.approx((scale - 1) * 100, abs=2)


def test_pulse_small_tail_error_fails():
    time, wave = reference()
    model = wave + 0.06 * wave.max() * ((time > 3.2e-9) & (time < 5e-9))
    ok, figures = fit.compare_pulse(time, model, time, wave)
    assert not ok
    assert figures["pulse_shape_error_pct"] > fit.SHAPE_MAX_PCT


@pytest.mark.parametrize("bad", ["nan", "empty", "short_window", "unsorted"])
def test_pulse_garbled_input_fails(bad):
    time, wave = reference()
    model_time, model = time.copy(), wave.copy()
    if bad == "nan":
        model[100] = np.nan
    elif bad == "empty":
        model_time, model = np.array([]), np.array([])
    elif bad == "short_window":
        keep = model_time < 4e-9
        model_time, model = model_time[keep], model[keep]
    else:
        model_time = model_time[::-1]
    with pytest.raises(fit.CheckError):
        fit.compare_pulse(model_time, model, time, wave)


# simulator output

@pytest.mark.parametrize("text", ["", "\n\n", "1.0 2.0\n3.0 nan\n", "1.0 2.0\n3.0 x\n", "1.0 2.0 3.0\n"])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(fit.CheckError):
        fit.read_columns(path, 2)


def ac_table(freq):
    row = "{:.6e} 0.2 -0.1 {:.6e} 0.01 0.0 {:.6e} 0.2 -0.1"
    return "\n".join(row.format(f, f, f) for f in freq) + "\n"


def test_ac_output_parsed(tmp_path):
    (tmp_path / "ac.txt").write_text(ac_table(np.geomspace(fit.F_LOW, fit.F_HIGH, 20)))
    freq, sdd21, sdd11, scc21, spot = fit.parse_ac(tmp_path, "spot = -1.39e+01\n")
    assert len(freq) == 20 and sdd21[0] == 0.2 - 0.1j and sdd11[0] == 0.01
    assert spot == -13.9


def test_ac_output_short_of_band_fails(tmp_path):
    (tmp_path / "ac.txt").write_text(ac_table(np.geomspace(fit.F_LOW, 5e9, 20)))
    with pytest.raises(fit.CheckError):
        fit.parse_ac(tmp_path, "spot = -1.39e+01\n")


def test_ac_log_without_loss_fails(tmp_path):
    (tmp_path / "ac.txt").write_text(ac_table(np.geomspace(fit.F_LOW, fit.F_HIGH, 20)))
    with pytest.raises(fit.CheckError):
        fit.parse_ac(tmp_path, "spot = nan\n")
    with pytest.raises(fit.CheckError):
        fit.parse_ac(tmp_path, "")


def test_missing_output_fails(tmp_path):
    with pytest.raises(fit.CheckError):
        fit.read_columns(tmp_path / "none.txt", 2)


def test_output_parsed():
    path = WORK / "columns.txt"
    WORK.mkdir(parents=True, exist_ok=True)
    path.write_text(" 1.0e-12  2.5e-01\n 2.0e-12 -3.0e-01\n")
    table = fit.read_columns(path, 2)
    assert table.tolist() == [[1e-12, 0.25], [2e-12, -0.3]]
