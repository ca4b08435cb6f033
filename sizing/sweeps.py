#!/usr/bin/env python3
"""Device sweeps for the sizing tables"""
import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402

TABLES = spice.ROOT / "build" / "sizing"
WORK = spice.ROOT / "build" / "work" / "sizing"

HBT_NX = (1, 2, 4, 8)
HBT_VCE = (0.5, 1.0, 1.5)
HBT_CURRENTS = np.logspace(-5, -2, 31)
HBT_VBE_RANGE = (0.3, 1.5)
HBT_VBE_STEP = 0.002
HBT_AC = "ac dec 10 1e7 1e12"
CAP_FREQUENCY = 1e9
H21_SPOT = 10.0

MOS_KINDS = ("nmos", "pmos")
MOS_LENGTHS = (0.13, 0.2, 0.5, 1.0)
MOS_VDS = (0.6, 0.3)
MOS_WIDTH = 1.0
MOS_VGS_STEP = 0.01
MOS_CHECK_VGS = 0.8

RES_KINDS = ("rppd", "rsil")
RES_WIDTHS = (0.5, 1.0, 2.0, 5.0, 10.0)
RES_LENGTHS = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
RES_VOLTAGE = 0.1

HBT_COLUMNS = ("nx", "vce", "ic", "vbe", "ib", "beta", "gm", "ft", "cbe", "cbc")
MOS_COLUMNS = ("kind", "l", "vds", "vgs", "id", "id_per_w", "gm", "gm_over_id", "gds", "cgg", "ft")
RES_COLUMNS = ("kind", "w", "l", "r")


class SweepError(RuntimeError):
    pass


def read_wrdata(path):
    """Numeric table written by wrdata with wr_vecnames, as (names, rows)"""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"missing simulator output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SweepError(f"no data in {path}")
    names = lines[0].split()
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SweepError(f"garbled line in {path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SweepError(f"{path} has {rows.shape} values under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise SweepError(f"non-finite value in {path}")
    return names, rows


def ft_from_h21(frequency, h21, spot=H21_SPOT):
    """Transit frequency as |h21| f where |h21| falls through the spot gain

    The spot is 10, or a quarter of the low-frequency gain where beta is low. Higher up, Cbc
    feedthrough flattens |h21| and a unity crossing would overstate fT.
    """
    frequency = np.asarray(frequency, float)
    gain = np.abs(np.asarray(h21))
    if frequency.shape != gain.shape or frequency.size < 3:
        raise SweepError("h21 and frequency must be equal arrays of three points or more")
    if not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise SweepError("h21 sweep is not finite or not ascending")
    target = min(spot, gain[0] / 4)
    if target < 1:
        raise SweepError(f"low-frequency |h21| of {gain[0]:.3g} is too small for an fT")
    below = np.flatnonzero(gain < target)
    if below.size == 0:
        raise SweepError(f"|h21| never falls below {target:.3g}")
    k = below[0]
    fraction = np.log(gain[k - 1] / target) / np.log(gain[k - 1] / gain[k])
    crossing = np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1]))
    return float(target * crossing)


def junction_caps(frequency, y11, y12):
    """Cbe and Cbc from the common-emitter input and reverse admittances at one frequency"""
    omega = 2 * np.pi * frequency
    cbc = -np.imag(y12) / omega
    cbe = np.imag(y11 + y12) / omega
    return cbe, cbc


def nearest_index(values, target):
    index = int(np.argmin(np.abs(np.log(np.asarray(values) / target))))
    if abs(values[index] / target - 1) > 0.05:
        raise SweepError(f"no sweep point within 5 % of {target:g}")
    return index


def write_table(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] if isinstance(row[column], str) else f"{row[column]:.6g}"
                             for column in columns])


def hbt_devices():
    return [(nx, vce) for nx in HBT_NX for vce in HBT_VCE]


def hbt_dc_deck(corner):
    lines = [f"npn13G2 bias search at {corner}", spice.header(corner), "vbb bb 0 0.5"]
    for index, (nx, vce) in enumerate(hbt_devices()):
        lines += [f"vc{index} c{index} 0 {vce}", f"vib{index} bb b{index} 0",
                  f"xq{index} c{index} b{index} 0 0 npn13G2 Nx={nx}"]
    vectors = " ".join(f"i(vc{i})" for i in range(len(hbt_devices())))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vbb {HBT_VBE_RANGE[0]} {HBT_VBE_RANGE[1]} {HBT_VBE_STEP}",
              f"wrdata hbt_dc.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hbt_bias(folder):
    """Base voltage of every device at every target current, NaN where the device can't reach it"""
    _, dc = read_wrdata(folder / "hbt_dc.txt")
    if dc.shape[1] != 1 + len(hbt_devices()):
        raise SweepError(f"unexpected columns in hbt_dc.txt: {dc.shape[1]}")
    bias = []
    for index, (nx, vce) in enumerate(hbt_devices()):
        current = -dc[:, 1 + index]

        # keep the rising run below the peak
        # Leakage sets a floor near 1 pA when cold, and quasi-saturation bends Ic over at low Vce.
        top = int(np.argmax(current))
        falls = np.flatnonzero(np.diff(current[:top + 1]) <= 0)
        start = falls[-1] + 1 if falls.size else 0
        rising = current[start:top + 1]
        if rising.size < 2 or rising[0] > HBT_CURRENTS[0] or rising[-1] < HBT_CURRENTS[0]:
            raise SweepError(f"Nx={nx} Vce={vce}: rising Ic spans only {current[start]:.3g} "
                             f"to {current[top]:.3g} A")
        reachable = HBT_CURRENTS <= 0.98 * rising[-1]
        vbe = np.interp(np.log(HBT_CURRENTS), np.log(rising), dc[start:top + 1, 0])
        bias.append(np.where(reachable, vbe, np.nan))
        if not reachable.all():
            print(f"  {folder.name} Nx={nx} Vce={vce}: tops out at {rising[-1] * 1e3:.2f} mA, "
                  f"{np.count_nonzero(~reachable)} points left out", flush=True)
    return bias


def hbt_deck(corner, bias):
    lines = [f"npn13G2 small-signal sweep at {corner}", spice.header(corner)]

    # bias the base through 1 kH so the ac sweep drives it with the 1 A test current alone
    for index, (nx, vce) in enumerate(hbt_devices()):
        lines += [
            f"vc{index} c{index} 0 {vce}",
            f"vbe{index} d{index} 0 {bias[index][0]:.6f}",
            f"lb{index} d{index} i{index} 1e3",
            f"vib{index} i{index} b{index} 0",
            f"iac{index} 0 b{index} dc 0 ac 1",
            f"xq{index} c{index} b{index} 0 0 npn13G2 Nx={nx}",
        ]

    # drive a twin from the collector for y12, its base held by the bias source
    for index, (nx, vce) in enumerate(hbt_devices()):
        lines += [
            f"vcr{index} cr{index} 0 dc {vce} ac 1",
            f"vbr{index} dr{index} 0 {bias[index][0]:.6f}",
            f"vibr{index} dr{index} br{index} 0",
            f"xqr{index} cr{index} br{index} 0 0 npn13G2 Nx={nx}",
        ]

    # step the collector current, one op and one ac sweep per step
    count = len(hbt_devices())
    dc_vectors = " ".join(f"v(b{i}) i(vc{i}) i(vib{i})" for i in range(count))
    ac_vectors = " ".join(f"v(b{i}) i(vc{i}) i(vibr{i})" for i in range(count))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for step in range(len(HBT_CURRENTS)):
        for i in range(count):
            if np.isfinite(bias[i][step]):
                lines += [f"alter vbe{i} = {bias[i][step]:.6f}", f"alter vbr{i} = {bias[i][step]:.6f}"]
        lines += ["op", f"wrdata hbt_op_{step}.txt {dc_vectors}",
                  HBT_AC, f"wrdata hbt_ac_{step}.txt {ac_vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hbt_rows(folder, bias):
    rows = []
    reversed_base = []
    count = len(hbt_devices())
    for step, target in enumerate(HBT_CURRENTS):
        _, dc = read_wrdata(folder / f"hbt_op_{step}.txt")
        _, ac = read_wrdata(folder / f"hbt_ac_{step}.txt")
        if dc.shape[1] != 1 + 3 * count or ac.shape[1] != 1 + 6 * count:
            raise SweepError(f"unexpected columns at hbt step {step}")
        frequency = ac[:, 0]
        spot = nearest_index(frequency, CAP_FREQUENCY)
        for index, (nx, vce) in enumerate(hbt_devices()):
            if not np.isfinite(bias[index][step]):
                continue
            vbe, collector, ib = dc[0, 1 + 3 * index: 4 + 3 * index]
            current = -collector
            if abs(current / target - 1) > 0.02:
                raise SweepError(f"Nx={nx} Vce={vce} ran at {current:.4g} A, not {target:.4g} A")
            # Avalanche current can exceed the base current at Vce = 1.5 V in the fast corners.
            # The row is kept with its negative beta, so a lookup there fails.
            if ib <= 0:
                reversed_base.append(f"Nx={nx} Vce={vce} {current:.3g} A")
            block = ac[:, 1 + 6 * index: 7 + 6 * index]
            vb = block[:, 0] + 1j * block[:, 1]
            ic = -(block[:, 2] + 1j * block[:, 3])
            y11, y21 = 1 / vb, ic / vb
            y12 = block[:, 4] + 1j * block[:, 5]
            cbe, cbc = junction_caps(frequency[spot], y11[spot], y12[spot])
            if cbe <= 0 or cbc <= 0:
                raise SweepError(f"Nx={nx} Vce={vce} at {current:.3g} A: Cbe {cbe:.3g} F, Cbc {cbc:.3g} F")
            rows.append(dict(nx=nx, vce=vce, ic=current, vbe=vbe, ib=ib, beta=current / ib,
                             gm=float(np.real(y21[spot])), ft=ft_from_h21(frequency, ic),
                             cbe=float(cbe), cbc=float(cbc)))
    if reversed_base:
        print(f"  {folder.name}: base current reverses at {len(reversed_base)} points, "
              f"first {reversed_base[0]}", flush=True)
    return rows


def mos_devices():
    return [(kind, length, vds) for kind in MOS_KINDS for length in MOS_LENGTHS for vds in MOS_VDS]


def mos_name(index, kind):
    return f"@n.xm{index}.nsg13_lv_{kind}"


MOS_OPVARS = ("gm", "gds", "cgg", "cgsol", "cgdol")


def mos_deck(corner):
    lines = [f"sg13_lv sizing sweep at {corner}", spice.header(corner)]

    # pmos mirror every voltage so both kinds share one sweep
    lines += ["vgn gn 0 0", "egp gp 0 gn 0 -1"]
    saves = []
    for index, (kind, length, vds) in enumerate(mos_devices()):
        sign, gate = (1, "gn") if kind == "nmos" else (-1, "gp")
        lines += [f"vd{index} d{index} 0 {sign * vds}",
                  f"xm{index} d{index} {gate} 0 0 sg13_lv_{kind} w={MOS_WIDTH}u l={length}u"]
        saves += [f"i(vd{index})"] + [f"{mos_name(index, kind)}[{opvar}]" for opvar in MOS_OPVARS]

    # reference pair for the ac check of Cgg
    check = len(mos_devices())
    for offset, kind in enumerate(MOS_KINDS):
        sign = 1 if kind == "nmos" else -1
        index = check + offset
        lines += [f"vd{index} d{index} 0 {sign * MOS_VDS[0]}",
                  f"vg{index} g{index} 0 {sign * MOS_CHECK_VGS} ac 1",
                  f"xm{index} d{index} g{index} 0 0 sg13_lv_{kind} w={MOS_WIDTH}u l={MOS_LENGTHS[0]}u"]
    check_vectors = []
    for offset, kind in enumerate(MOS_KINDS):
        index = check + offset
        check_vectors += [f"{mos_name(index, kind)}[{opvar}]" for opvar in MOS_OPVARS[2:]]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)}",
              f"dc vgn 0 1.2 {MOS_VGS_STEP}",
              f"wrdata mos_dc.txt {' '.join(saves)}",
              f"save {' '.join(check_vectors)} i(vg{check}) i(vg{check + 1})",
              "op", f"wrdata mos_check_op.txt {' '.join(check_vectors)}",
              "ac lin 1 1e8 1e8", f"wrdata mos_check_ac.txt i(vg{check}) i(vg{check + 1})",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mos_rows(folder):
    names, dc = read_wrdata(folder / "mos_dc.txt")
    per_device = 1 + len(MOS_OPVARS)
    if dc.shape[1] != 1 + per_device * len(mos_devices()):
        raise SweepError(f"unexpected columns in mos_dc.txt: {dc.shape[1]}")
    vgs = dc[:, 0]

    # check Cgg from opvars against the ac gate admittance
    _, op = read_wrdata(folder / "mos_check_op.txt")
    _, ac = read_wrdata(folder / "mos_check_ac.txt")
    for offset, kind in enumerate(MOS_KINDS):
        summed = op[0, 1 + 3 * offset: 4 + 3 * offset].sum()
        measured = abs(ac[0, 2 + 2 * offset]) / (2 * np.pi * ac[0, 0])
        if abs(summed / measured - 1) > 0.02:
            raise SweepError(f"{kind} Cgg from opvars {summed:.4g} F, from ac {measured:.4g} F")

    rows = []
    for index, (kind, length, vds) in enumerate(mos_devices()):
        block = dc[:, 1 + per_device * index: 1 + per_device * (index + 1)]
        current = np.abs(block[:, 0])
        gm = np.abs(block[:, 1])
        gds = np.abs(block[:, 2])
        cgg = block[:, 3:].sum(axis=1)
        if np.any(current <= 0) or np.any(cgg <= 0):
            raise SweepError(f"{kind} L={length} Vds={vds}: zero current or gate capacitance")
        for point in range(len(vgs)):
            rows.append(dict(kind=kind, l=length, vds=vds, vgs=round(float(vgs[point]), 6),
                             id=current[point], id_per_w=current[point] / MOS_WIDTH,
                             gm=gm[point], gm_over_id=gm[point] / current[point], gds=gds[point],
                             cgg=cgg[point], ft=gm[point] / (2 * np.pi * cgg[point])))
    return rows


def res_devices():
    return [(kind, width, length) for kind in RES_KINDS for width in RES_WIDTHS for length in RES_LENGTHS]


def res_deck(corner):
    lines = [f"rppd and rsil sizing sweep at {corner}", spice.header(corner)]
    for index, (kind, width, length) in enumerate(res_devices()):
        lines += [f"vr{index} t{index} 0 {RES_VOLTAGE}",
                  f"xr{index} t{index} 0 0 {kind} w={width}u l={length}u"]
    vectors = " ".join(f"i(vr{i})" for i in range(len(res_devices())))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata res_op.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def res_rows(folder):
    _, op = read_wrdata(folder / "res_op.txt")
    if op.shape[1] != 1 + len(res_devices()):
        raise SweepError(f"unexpected columns in res_op.txt: {op.shape[1]}")
    rows = []
    for index, (kind, width, length) in enumerate(res_devices()):
        current = abs(op[0, 1 + index])
        if current <= 0:
            raise SweepError(f"{kind} w={width} l={length} carries no current")
        rows.append(dict(kind=kind, w=width, l=length, r=RES_VOLTAGE / current))
    return rows


def sweep_hbt(corner, folder):
    spice.run(hbt_dc_deck(corner), folder, "hbt_dc")
    bias = hbt_bias(folder)
    spice.run(hbt_deck(corner, bias), folder, "hbt")
    return hbt_rows(folder, bias)


def sweep_mos(corner, folder):
    spice.run(mos_deck(corner), folder, "mos")
    return mos_rows(folder)


def sweep_res(corner, folder):
    spice.run(res_deck(corner), folder, "res")
    return res_rows(folder)


SWEEPS = {
    "hbt": (sweep_hbt, HBT_COLUMNS),
    "mos": (sweep_mos, MOS_COLUMNS),
    "res": (sweep_res, RES_COLUMNS),
}


def run_sweep(corner, device):
    sweep, columns = SWEEPS[device]
    started = time.monotonic()
    table = sweep(corner, WORK / corner)
    write_table(TABLES / f"{device}_{corner}.csv", columns, table)
    elapsed = time.monotonic() - started
    print(f"{device} at {corner}: {len(table)} rows in {elapsed:.1f} s", flush=True)
    return elapsed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(spice.corners()))
    parser.add_argument("--devices", nargs="+", default=list(SWEEPS), choices=list(SWEEPS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    unknown = set(args.corners) - set(spice.corners())
    if unknown:
        parser.error(f"unknown corners {sorted(unknown)}")

    # run two ngspice processes at most
    started = time.monotonic()
    jobs = [(corner, device) for corner in args.corners for device in args.devices]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda job: run_sweep(*job), jobs))
    print(f"sweeps done in {time.monotonic() - started:.1f} s wall, tables in {TABLES}", flush=True)


if __name__ == "__main__":
    main()
