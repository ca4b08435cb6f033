#!/usr/bin/env python3
"""Sizing table lookups"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "sizing"

COLUMNS = {
    "hbt": ("nx", "vce", "ic", "vbe", "ib", "beta", "gm", "ft", "cbe", "cbc"),
    "mos": ("kind", "l", "vds", "vgs", "id", "id_per_w", "gm", "gm_over_id", "gds", "cgg", "ft"),
    "res": ("kind", "w", "l", "r"),
}
TEXT = {"kind"}
MATCH = 1e-6


class TableError(LookupError):
    pass


def interpolate(x, xs, ys, what):
    """Linear interpolation on a strictly monotonic axis, never past its ends"""
    if not math.isfinite(x):
        raise TableError(f"{what}: lookup value {x} is not finite")
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if xs.size < 2:
        raise TableError(f"{what}: fewer than two table points")
    steps = np.diff(xs)
    if np.all(steps < 0):
        xs, ys = xs[::-1], ys[::-1]
    elif not np.all(steps > 0):
        raise TableError(f"{what}: table axis is not monotonic")
    if not xs[0] <= x <= xs[-1]:
        raise TableError(f"{what}: {x:g} is outside the table ({xs[0]:g} to {xs[-1]:g})")
    return float(np.interp(x, xs, ys))


def match(values, target, what):
    chosen = np.abs(values - target) <= MATCH * max(1.0, abs(target))
    if not chosen.any():
        raise TableError(f"no table rows at {what} = {target:g} (table has {sorted(set(values.tolist()))})")
    return chosen


class Tables:
    def __init__(self, folder=FOLDER):
        self.folder = Path(folder)
        self.loaded = {}

    def table(self, device, corner):
        key = (device, corner)
        if key not in self.loaded:
            self.loaded[key] = self.load(device, corner)
        return self.loaded[key]

    def load(self, device, corner):
        path = self.folder / f"{device}_{corner}.csv"
        if not path.is_file():
            raise TableError(f"missing table {path} (run sizing/sweeps.py --corners {corner})")
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            lines = list(reader)
        if header is None:
            raise TableError(f"{path} is empty")
        missing = [column for column in COLUMNS[device] if column not in header]
        if missing:
            raise TableError(f"{path} lacks columns {missing}")
        if not lines:
            raise TableError(f"{path} has no rows")

        # convert every column, refusing short lines, garbage and NaN
        columns = {}
        for column in COLUMNS[device]:
            position = header.index(column)
            values = []
            for number, line in enumerate(lines, start=2):
                if len(line) != len(header):
                    raise TableError(f"{path} line {number} has {len(line)} fields, not {len(header)}")
                if column in TEXT:
                    values.append(line[position])
                    continue
                try:
                    value = float(line[position])
                except ValueError:
                    raise TableError(f"{path} line {number}: {column} = {line[position]!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path} line {number}: {column} is {value}")
                values.append(value)
            columns[column] = np.array(values) if column in TEXT else np.array(values, float)
        return columns

    # npn13G2
    def hbt_curve(self, nx, corner, vce):
        data = self.table("hbt", corner)
        chosen = match(data["nx"], nx, "Nx") & match(data["vce"], vce, "Vce")
        if chosen.sum() < 2:
            raise TableError(f"fewer than two rows at Nx={nx} Vce={vce} at {corner}")
        order = np.argsort(data["ic"][chosen])
        return {column: values[chosen][order] for column, values in data.items()}

    def hbt_value(self, column, ic, corner, nx=1, vce=1.0):
        curve = self.hbt_curve(nx, corner, vce)
        what = f"npn13G2 {column} at Nx={nx} Vce={vce} {corner}"
        if not ic > 0:
            raise TableError(f"{what}: collector current {ic} must be positive")
        return interpolate(math.log(ic), np.log(curve["ic"]), curve[column], what)

    def hbt_vbe(self, ic_per_nx, corner, nx=1, vce=1.0):
        return self.hbt_value("vbe", ic_per_nx * nx, corner, nx, vce)

    def hbt_ft(self, ic, corner, nx=1, vce=1.0):
        return self.hbt_value("ft", ic, corner, nx, vce)

    def hbt_beta(self, ic, corner, nx=1, vce=1.0):
        curve = self.hbt_curve(nx, corner, vce)
        below = np.searchsorted(curve["ic"], ic, side="right") - 1
        nearby = curve["beta"][max(below, 0): below + 2]
        if np.any(nearby <= 0):
            raise TableError(f"base current reverses near {ic:g} A at Nx={nx} Vce={vce} {corner}")
        return self.hbt_value("beta", ic, corner, nx, vce)

    def hbt_peak_ft(self, nx, corner, vce=1.0):
        """Collector current and fT at the fT peak, from a parabola in log Ic through the top three points"""
        curve = self.hbt_curve(nx, corner, vce)
        top = int(np.argmax(curve["ft"]))
        if top == 0 or top == len(curve["ft"]) - 1:
            raise TableError(f"fT peaks at the edge of the table at Nx={nx} Vce={vce} {corner}")
        x = np.log(curve["ic"][top - 1: top + 2])
        a, b, c = np.polyfit(x - x[1], curve["ft"][top - 1: top + 2], 2)
        vertex = -b / (2 * a)
        return float(math.exp(x[1] + vertex)), float(c - b * b / (4 * a))

    def hbt_current_for_peak_ft(self, nx, corner, vce=1.0):
        return self.hbt_peak_ft(nx, corner, vce)[0]

    # sg13_lv
    def mos_curve(self, l, kind, corner, vds=0.6):
        data = self.table("mos", corner)
        if kind not in ("nmos", "pmos"):
            raise TableError(f"unknown MOS kind {kind!r}")
        chosen = (data["kind"] == kind) & match(data["l"], l, "L") & match(data["vds"], vds, "Vds")
        if chosen.sum() < 2:
            raise TableError(f"fewer than two rows for {kind} L={l} Vds={vds} at {corner}")
        order = np.argsort(data["vgs"][chosen])
        return {column: values[chosen][order] for column, values in data.items()}

    def mos_at_gm_over_id(self, gm_over_id, l, kind, corner, vds=0.6):
        """Operating point on the strong-inversion side of the gm/ID peak"""
        curve = self.mos_curve(l, kind, corner, vds)
        top = int(np.argmax(curve["gm_over_id"]))
        branch = {column: values[top:] for column, values in curve.items() if column != "kind"}
        what = f"{kind} L={l} Vds={vds} {corner} at gm/ID"
        return {column: interpolate(gm_over_id, branch["gm_over_id"], values, what)
                for column, values in branch.items()}

    def mos_width(self, gm_over_id, drain_current, l, kind, corner, vds=0.6):
        """Width in um for a drain current in A at a given gm/ID"""
        if not drain_current > 0:
            raise TableError(f"drain current {drain_current} must be positive")
        point = self.mos_at_gm_over_id(gm_over_id, l, kind, corner, vds)
        return drain_current / point["id_per_w"]

    # rppd and rsil
    def resistance(self, kind, length, width, corner):
        """Resistance of one resistor, interpolated in length and then in width (as R times w)"""
        data = self.table("res", corner)
        rows = data["kind"] == kind
        if not rows.any():
            raise TableError(f"no {kind} rows at {corner}")
        widths = np.unique(data["w"][rows])
        conductances = []
        for table_width in widths:
            chosen = rows & (data["w"] == table_width)
            order = np.argsort(data["l"][chosen])
            value = interpolate(length, data["l"][chosen][order], data["r"][chosen][order],
                                f"{kind} w={table_width} {corner} at length")
            conductances.append(value * table_width)
        return interpolate(width, widths, conductances, f"{kind} {corner} at width") / width

    def resistor_length(self, kind, resistance, width, corner):
        data = self.table("res", corner)
        lengths = np.unique(data["l"][data["kind"] == kind])
        if lengths.size < 2:
            raise TableError(f"no {kind} lengths at {corner}")
        values = [self.resistance(kind, length, width, corner) for length in lengths]
        return interpolate(resistance, values, lengths, f"{kind} w={width} {corner} at resistance")

    def sheet_resistance(self, kind, corner, width=1.0):
        """Ohm per square from the slope between the two longest lengths, so the heads drop out"""
        data = self.table("res", corner)
        lengths = np.unique(data["l"][data["kind"] == kind])
        if lengths.size < 2:
            raise TableError(f"no {kind} lengths at {corner}")
        short, long = lengths[-2:]
        rise = self.resistance(kind, long, width, corner) - self.resistance(kind, short, width, corner)
        return rise / (long - short) * width


DEFAULT = Tables()


def hbt_vbe(ic_per_nx, corner, nx=1, vce=1.0):
    return DEFAULT.hbt_vbe(ic_per_nx, corner, nx, vce)


def hbt_ft(ic, corner, nx=1, vce=1.0):
    return DEFAULT.hbt_ft(ic, corner, nx, vce)


def hbt_beta(ic, corner, nx=1, vce=1.0):
    return DEFAULT.hbt_beta(ic, corner, nx, vce)


def hbt_peak_ft(nx, corner, vce=1.0):
    return DEFAULT.hbt_peak_ft(nx, corner, vce)


def hbt_current_for_peak_ft(nx, corner, vce=1.0):
    return DEFAULT.hbt_current_for_peak_ft(nx, corner, vce)


def hbt_nx_for_current(ic, density):
    """Smallest Nx that carries ic at no more than density amperes per Nx = 1 unit"""
    if not (math.isfinite(ic) and math.isfinite(density)) or ic <= 0 or density <= 0:
        raise TableError(f"current {ic} and density {density} must be positive")
    return max(1, math.ceil(ic / density * (1 - 1e-9)))


def mos_at_gm_over_id(gm_over_id, l, kind, corner, vds=0.6):
    return DEFAULT.mos_at_gm_over_id(gm_over_id, l, kind, corner, vds)


def mos_width(gm_over_id, drain_current, l, kind, corner, vds=0.6):
    return DEFAULT.mos_width(gm_over_id, drain_current, l, kind, corner, vds)


def rppd_length(resistance, width, corner):
    return DEFAULT.resistor_length("rppd", resistance, width, corner)


def rsil_length(resistance, width, corner):
    return DEFAULT.resistor_length("rsil", resistance, width, corner)


def sheet_resistance(kind, corner, width=1.0):
    return DEFAULT.sheet_resistance(kind, corner, width)


def report(tables, corners):
    print("npn13G2 Nx = 1, Vce = 1.0 V")
    print(f"{'corner':8} {'Ic at peak fT':>14} {'peak fT':>9} {'Vbe 25 uA':>10} {'Vbe 100 uA':>11} {'beta 1 mA':>10}")
    for corner in corners:
        current, ft = tables.hbt_peak_ft(1, corner)
        print(f"{corner:8} {current * 1e3:11.2f} mA {ft / 1e9:5.0f} GHz {tables.hbt_vbe(25e-6, corner):8.3f} V "
              f"{tables.hbt_vbe(100e-6, corner):9.3f} V {tables.hbt_beta(1e-3, corner):10.0f}")

    print("\nnpn13G2 peak fT against Vce, Nx = 1")
    print(f"{'corner':8} " + " ".join(f"{'Vce ' + str(vce) + ' V':>22}" for vce in (0.5, 1.0, 1.5)))
    for corner in corners:
        cells = []
        for vce in (0.5, 1.0, 1.5):
            current, ft = tables.hbt_peak_ft(1, corner, vce)
            cells.append(f"{ft / 1e9:5.0f} GHz at {current * 1e3:5.2f} mA")
        print(f"{corner:8} " + " ".join(f"{cell:>22}" for cell in cells))

    print("\nResistors, w = 1 um")
    print(f"{'corner':8} {'rppd sheet':>11} {'rppd 1x5 um':>12} {'rsil sheet':>11} {'rsil 1x5 um':>12}")
    for corner in corners:
        cells = []
        for kind in ("rppd", "rsil"):
            sheet = tables.sheet_resistance(kind, corner)
            cells.append(f"{sheet:7.1f} ohm {tables.resistance(kind, 5.0, 1.0, corner):8.1f} ohm")
        print(f"{corner:8} " + " ".join(cells))

    for kind in ("nmos", "pmos"):
        print(f"\nsg13_lv_{kind}, L = 0.13 um, |Vds| = 0.6 V, tt")
        print(f"{'gm/ID':>6} {'ID/W':>12} {'|Vgs|':>7} {'fT':>9} {'gds/ID':>8}")
        for gm_over_id in (4, 6, 8, 10, 12, 15, 18, 20):
            try:
                point = tables.mos_at_gm_over_id(gm_over_id, 0.13, kind, "tt")
            except TableError as error:
                print(f"{gm_over_id:6} not reached ({error})")
                continue
            print(f"{gm_over_id:6} {point['id_per_w'] * 1e6:7.2f} uA/um {point['vgs']:5.3f} V "
                  f"{point['ft'] / 1e9:5.1f} GHz {point['gds'] / point['id']:6.2f} /V")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="store_true", help="print the key numbers")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--corners", nargs="+")
    args = parser.parse_args()
    if not args.report:
        parser.print_help()
        return
    sys.path.insert(0, str(ROOT))
    from benches import spice
    try:
        report(Tables(args.folder), args.corners or list(spice.corners()))
    except TableError as error:
        sys.exit(f"sizing report failed: {error}")


if __name__ == "__main__":
    main()
