"""Known-answer tests of the sizing tables"""
import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import sweeps, tables  # noqa: E402
from sizing.sweeps import SweepError  # noqa: E402
from sizing.tables import TableError, Tables  # noqa: E402

CURRENTS = 10 ** np.arange(-5, -1.99, 0.25)
FT_PEAK = 300e9
FT_CURVATURE = 5e9
PEAK_CURRENT = 2e-3


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def hbt_rows(beta_drop=100.0):
    rows = []
    for nx in (1, 2):
        for vce in (0.5, 1.0):
            for ic in CURRENTS:
                density = ic / nx
                vbe = 0.7 + 0.06 * math.log10(density / 1e-5) + 0.01 * vce
                ft = FT_PEAK - FT_CURVATURE * math.log(density / PEAK_CURRENT) ** 2
                beta = 500 - beta_drop * math.log10(ic / 1e-5)
                rows.append([nx, vce, ic, vbe, ic / beta, beta, ic / 0.026, ft, 20e-15 * nx, 5e-15 * nx])
    return rows


def mos_rows():
    rows = []
    for kind, scale in (("nmos", 1.0), ("pmos", 0.5)):
        for vgs in np.round(np.arange(0, 1.21, 0.1), 6):
            gm_over_id = 20 + 10 * vgs if vgs <= 0.3 else 23 - 20 * (vgs - 0.3)
            id_per_w = scale * 1e-6 * (1 + 100 * vgs)
            gm = gm_over_id * id_per_w
            rows.append([kind, 0.13, 0.6, vgs, id_per_w, id_per_w, gm, gm_over_id, 0.1 * id_per_w, 1e-15,
                         gm / (2 * math.pi * 1e-15)])
    return rows


def res_rows():
    rows = []
    for kind, sheet, head in (("rppd", 260.0, 50.0), ("rsil", 7.0, 4.5)):
        for width in (1.0, 2.0):
            for length in (1.0, 5.0, 10.0):
                rows.append([kind, width, length, (sheet * length + head) / width])
    return rows


@pytest.fixture
def folder(tmp_path):
    write_csv(tmp_path / "hbt_tt.csv", tables.COLUMNS["hbt"], hbt_rows())
    write_csv(tmp_path / "mos_tt.csv", tables.COLUMNS["mos"], mos_rows())
    write_csv(tmp_path / "res_tt.csv", tables.COLUMNS["res"], res_rows())
    return tmp_path


# npn13G2 lookups
def test_vbe_interpolates_in_log_current(folder):
    data = Tables(folder)
    assert data.hbt_vbe(10 ** -4.125, "tt") == pytest.approx(0.7 + 0.06 * 0.875 + 0.01, abs=1e-9)
    assert data.hbt_vbe(1e-4, "tt", nx=2) == pytest.approx(0.77, abs=1e-9)
    assert data.hbt_vbe(1e-4, "tt", vce=0.5) == pytest.approx(0.765, abs=1e-9)


def test_peak_ft_current_scales_with_nx(folder):
    data = Tables(folder)
    for nx in (1, 2):
        current, ft = data.hbt_peak_ft(nx, "tt")
        assert current == pytest.approx(PEAK_CURRENT * nx, rel=1e-6)
        assert ft == pytest.approx(FT_PEAK, rel=1e-6)
    assert data.hbt_ft(1e-5, "tt") == pytest.approx(FT_PEAK - FT_CURVATURE * math.log(1e-5 / PEAK_CURRENT) ** 2)


def test_beta_and_its_sign(folder, tmp_path_factory):
    assert Tables(folder).hbt_beta(10 ** -3.75, "tt") == pytest.approx(375, rel=1e-9)
    other = tmp_path_factory.mktemp("reversed")
    write_csv(other / "hbt_tt.csv", tables.COLUMNS["hbt"], hbt_rows(beta_drop=190.0))
    data = Tables(other)
    assert data.hbt_beta(1e-4, "tt") == pytest.approx(310, rel=1e-9)
    with pytest.raises(TableError, match="reverses"):
        data.hbt_beta(10 ** -2.4, "tt")


def test_peak_at_table_edge_raises(tmp_path):
    rows = [row for row in hbt_rows() if row[2] <= PEAK_CURRENT * row[0]]
    write_csv(tmp_path / "hbt_tt.csv", tables.COLUMNS["hbt"], rows)
    with pytest.raises(TableError, match="edge"):
        Tables(tmp_path).hbt_peak_ft(1, "tt")


def test_hbt_lookups_outside_the_table_raise(folder):
    data = Tables(folder)
    for bad in (1e-6, 0.1, float("nan"), 0.0, -1e-3):
        with pytest.raises(TableError):
            data.hbt_vbe(bad, "tt")
    with pytest.raises(TableError):
        data.hbt_vbe(1e-4, "tt", nx=4)
    with pytest.raises(TableError):
        data.hbt_vbe(1e-4, "tt", vce=1.5)


def test_nx_for_current():
    assert tables.hbt_nx_for_current(2.5e-3, 2.5e-3) == 1
    assert tables.hbt_nx_for_current(5e-3, 2.5e-3) == 2
    assert tables.hbt_nx_for_current(5.1e-3, 2.5e-3) == 3
    assert tables.hbt_nx_for_current(1e-4, 2.5e-3) == 1
    for ic, density in ((-1e-3, 1e-3), (1e-3, 0.0), (float("nan"), 1e-3)):
        with pytest.raises(TableError):
            tables.hbt_nx_for_current(ic, density)


# sg13_lv lookups
def test_mos_width_on_strong_inversion_branch(folder):
    data = Tables(folder)
    assert data.mos_width(10, 3 * 96e-6, 0.13, "nmos", "tt") == pytest.approx(3.0, rel=1e-9)
    assert data.mos_width(10, 3 * 96e-6, 0.13, "pmos", "tt") == pytest.approx(6.0, rel=1e-9)

    # gm/ID of 22 also lies on the weak-inversion side at Vgs = 0.2 V
    point = data.mos_at_gm_over_id(22, 0.13, "nmos", "tt")
    assert point["vgs"] == pytest.approx(0.35, abs=1e-9)
    assert point["id_per_w"] == pytest.approx(36e-6, rel=1e-9)


def test_mos_lookups_outside_the_table_raise(folder):
    data = Tables(folder)
    for gm_over_id in (24, 4, float("nan")):
        with pytest.raises(TableError):
            data.mos_at_gm_over_id(gm_over_id, 0.13, "nmos", "tt")
    with pytest.raises(TableError):
        data.mos_width(10, 1e-4, 0.2, "nmos", "tt")
    with pytest.raises(TableError):
        data.mos_width(10, 1e-4, 0.13, "nmos", "tt", vds=0.3)
    with pytest.raises(TableError):
        data.mos_width(10, 1e-4, 0.13, "nfet", "tt")
    with pytest.raises(TableError):
        data.mos_width(10, 0.0, 0.13, "nmos", "tt")


# rppd and rsil lookups
def test_resistor_length(folder):
    data = Tables(folder)
    assert data.resistor_length("rppd", 260 * 3 + 50, 1.0, "tt") == pytest.approx(3.0, rel=1e-9)
    assert data.resistor_length("rppd", 155, 2.0, "tt") == pytest.approx(1.0, rel=1e-9)
    assert data.resistor_length("rppd", (260 * 4 + 50) / 1.5, 1.5, "tt") == pytest.approx(4.0, rel=1e-9)
    assert data.resistor_length("rsil", 7 * 6 + 4.5, 1.0, "tt") == pytest.approx(6.0, rel=1e-9)
    assert data.sheet_resistance("rppd", "tt") == pytest.approx(260, rel=1e-9)
    assert data.sheet_resistance("rsil", "tt", width=2.0) == pytest.approx(7, rel=1e-9)


def test_resistor_lookups_outside_the_table_raise(folder):
    data = Tables(folder)
    for resistance, width in ((100, 1.0), (3000, 1.0), (500, 0.5), (500, 4.0), (float("nan"), 1.0)):
        with pytest.raises(TableError):
            data.resistor_length("rppd", resistance, width, "tt")


# broken tables
def test_missing_table_raises(folder):
    with pytest.raises(TableError, match="missing table"):
        Tables(folder).hbt_vbe(1e-4, "ss")


def test_missing_column_raises(tmp_path):
    header = [column for column in tables.COLUMNS["hbt"] if column != "ft"]
    write_csv(tmp_path / "hbt_tt.csv", header, [row[:7] + row[8:] for row in hbt_rows()])
    with pytest.raises(TableError, match="lacks columns"):
        Tables(tmp_path).hbt_peak_ft(1, "tt")


@pytest.mark.parametrize("value", ["nan", "inf", "0.7V", ""])
def test_bad_value_raises(tmp_path, value):
    rows = hbt_rows()
    rows[5][3] = value
    write_csv(tmp_path / "hbt_tt.csv", tables.COLUMNS["hbt"], rows)
    with pytest.raises(TableError):
        Tables(tmp_path).hbt_vbe(1e-4, "tt")


def test_short_line_raises(tmp_path):
    rows = hbt_rows()
    rows[3] = rows[3][:-1]
    write_csv(tmp_path / "hbt_tt.csv", tables.COLUMNS["hbt"], rows)
    with pytest.raises(TableError, match="fields"):
        Tables(tmp_path).hbt_vbe(1e-4, "tt")


def test_empty_table_raises(tmp_path):
    (tmp_path / "res_tt.csv").write_text("")
    with pytest.raises(TableError):
        Tables(tmp_path).sheet_resistance("rppd", "tt")


# sweep measurements
def one_pole_h21(frequency, beta, ft):
    return beta / (1 + 1j * frequency * beta / ft)


def test_ft_from_one_pole_h21():
    frequency = np.logspace(7, 12, 51)
    assert sweeps.ft_from_h21(frequency, one_pole_h21(frequency, 500, 300e9)) == pytest.approx(300e9, rel=2e-3)
    assert sweeps.ft_from_h21(frequency, one_pole_h21(frequency, 500, 2e9)) == pytest.approx(2e9, rel=2e-3)

    # low beta moves the spot to beta / 4, which reads 3 % low
    expected = 10e9 * math.sqrt(15) / 4
    assert sweeps.ft_from_h21(frequency, one_pole_h21(frequency, 20, 10e9)) == pytest.approx(expected, rel=2e-3)


def test_ft_ignores_feedthrough_above_ft():
    frequency = np.logspace(7, 12, 51)
    h21 = one_pole_h21(frequency, 500, 300e9) + 1.5
    assert sweeps.ft_from_h21(frequency, h21) == pytest.approx(300e9, rel=0.03)


def test_ft_rejects_bad_sweeps():
    frequency = np.logspace(7, 12, 51)
    h21 = one_pole_h21(frequency, 500, 300e9)
    with pytest.raises(SweepError):
        sweeps.ft_from_h21(frequency[::-1], h21)
    with pytest.raises(SweepError):
        sweeps.ft_from_h21(frequency, np.where(frequency > 1e9, np.nan, h21))
    with pytest.raises(SweepError):
        sweeps.ft_from_h21(frequency[:20], h21[:20])
    with pytest.raises(SweepError):
        sweeps.ft_from_h21(frequency, np.full(frequency.shape, 3.0))


def test_junction_caps_from_admittances():
    frequency = 1e9
    omega = 2 * math.pi * frequency
    cbe, cbc = 20e-15, 5e-15
    y11 = 1e-4 + 1j * omega * (cbe + cbc)
    y12 = -1j * omega * cbc
    assert sweeps.junction_caps(frequency, y11, y12) == pytest.approx((cbe, cbc), rel=1e-9, abs=0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep i(vc0)\n 0.5 -1e-6\n 0.6 -2e-6\n")
    names, rows = sweeps.read_wrdata(path)
    assert names == ["v-sweep", "i(vc0)"]
    assert rows[1, 1] == -2e-6
    path.write_text(" v-sweep i(vc0)\n 0.5 -1e-6\n 0.6 nan\n")
    with pytest.raises(SweepError):
        sweeps.read_wrdata(path)
    path.write_text(" v-sweep i(vc0)\n 0.5 -1e-6\n 0.6\n")
    with pytest.raises(SweepError):
        sweeps.read_wrdata(path)
    with pytest.raises(SweepError):
        sweeps.read_wrdata(tmp_path / "absent.txt")


def test_hbt_bias_inverts_the_dc_sweep(tmp_path, capsys):
    vbe = np.round(np.arange(0.3, 1.5, 0.002), 6)
    columns = []
    for nx, vce in sweeps.hbt_devices():
        current = 1e-16 * nx * np.exp(vbe / 0.025) + 4e-5 * np.clip(0.45 - vbe, 0, None) / 0.15
        if nx == 1 and vce == 0.5:
            current = np.minimum(current, 5e-3)
        columns.append(-current)
    text = " v-sweep " + " ".join(f"i(vc{i})" for i in range(len(columns))) + "\n"
    text += "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in np.column_stack([vbe] + columns))
    (tmp_path / "hbt_dc.txt").write_text(text)

    # a leakage floor falls through the first target current before the rising run starts
    bias = sweeps.hbt_bias(tmp_path)
    step = int(np.argmin(np.abs(sweeps.HBT_CURRENTS - 1e-4)))
    for index, (nx, vce) in enumerate(sweeps.hbt_devices()):
        for point in (0, step):
            expected = 0.025 * math.log(sweeps.HBT_CURRENTS[point] / (1e-16 * nx))
            assert bias[index][point] == pytest.approx(expected, abs=1e-5)
    assert np.isnan(bias[0][-1]) and np.isfinite(bias[0][step])
    assert "tops out" in capsys.readouterr().out
