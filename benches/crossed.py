#!/usr/bin/env python3
"""Block benches at the crossed corners"""
import argparse
import concurrent.futures
import json
import math
import re
import resource
import sys
import time
import tomllib
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import fir_pulse, lane, sign, spice  # noqa: E402

ROOT = spice.ROOT
DATA = ROOT / "benches" / "crossed.toml"
PENDING = ROOT / "signoff" / "pending"
BENCHES = ROOT / "benches"

# the specification's supply and junction ranges
RANGES = {"vdd": (1.14, 1.26), "vcc": (2.375, 2.625), "temp": (-40, 105)}
CROSSING_KEYS = {"name", "process", "res", "cap", "hbt", "temp", "vdd", "params"}
CHECK_KEYS = {"block", "figure", "max", "min", "center", "within", "within_pct", "unit", "rule", "processes"}

# runs of each block, in order: a deck in benches/, or one of the scripts below
BLOCKS = {
    "bias": ["bias_tb.sp", "bias_ramp.sp"],
    "idac": ["idac_dc.sp"],
    "sdac": ["sdac_dc.sp"],
    "fir": ["fir_delay.sp", "fir_ac.sp", "fir_pulse"],
    "cml_amp": ["cml_amp_tb.sp"],
    "sampler": ["sampler_tb.sp"],
    "cml2cmos": ["cml2cmos_tb.sp"],
    "deser": ["deser_tb.sp"],
    "powerup": ["powerup.sp"],
    "sign": ["sign"],
}
PULSE_CODES = (0, 16, 32, 48, 63)
DELAY_TARGET_PS = 100.0


class CrossedError(ValueError):
    pass


# data file
def load(path=DATA):
    """Crossings by name and the list of checks, each validated"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"{path}: {error}") from error
    crossings = {}
    locked = spice.corners()
    for crossing in data.get("crossing", []):
        check_crossing(crossing, locked)
        if crossing["name"] in crossings:
            raise CrossedError(f"crossing {crossing['name']} is named twice")
        crossings[crossing["name"]] = crossing
    if not crossings:
        raise CrossedError(f"{path} names no crossing")
    checks = data.get("check", [])
    for check in checks:
        check_check(check)
    if not checks:
        raise CrossedError(f"{path} holds no check")
    return crossings, checks


def corner_key(corner):
    return (corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ"),
            float(corner["temp"]), float(corner["vdd"]), float(corner["params"]["vcc"]))


def check_crossing(crossing, locked):
    name = crossing.get("name", "?")
    missing = CROSSING_KEYS - set(crossing)
    extra = set(crossing) - CROSSING_KEYS
    if missing or extra:
        raise CrossedError(f"crossing {name}: missing {sorted(missing)}, unknown {sorted(extra)}")
    if set(crossing["params"]) != {"vcc"}:
        raise CrossedError(f"crossing {name}: params must hold vcc alone")
    if name in locked:
        raise CrossedError(f"crossing {name} takes a locked corner's name")
    values = {"vdd": crossing["vdd"], "vcc": crossing["params"]["vcc"], "temp": crossing["temp"]}
    for key, (low, high) in RANGES.items():
        if not low <= values[key] <= high:
            raise CrossedError(f"crossing {name}: {key} {values[key]} is outside {low} to {high}")
    spice.header(crossing)
    for other, corner in locked.items():
        if corner_key(corner) == corner_key(crossing):
            raise CrossedError(f"crossing {name} repeats the locked corner {other}")


def check_check(check):
    label = f"check {check.get('block', '?')}.{check.get('figure', '?')}"
    extra = set(check) - CHECK_KEYS
    if extra:
        raise CrossedError(f"{label}: unknown keys {sorted(extra)}")
    if check.get("block") not in BLOCKS:
        raise CrossedError(f"{label}: no such block")
    figures = check.get("figure")
    if isinstance(figures, str):
        figures = [figures]
    if not figures or not all(isinstance(figure, str) and figure for figure in figures):
        raise CrossedError(f"{label}: figure must be a name or a list of names")
    kinds = [kind for kind in (("max",), ("min",), ("center", "within"), ("within_pct",))
             if any(key in check for key in kind)]
    if len(kinds) != 1 or not all(key in check for key in kinds[0]):
        raise CrossedError(f"{label}: give exactly one of max, min, center with within, or within_pct")


# judging
def limit_text(check):
    unit = f" {check['unit']}" if check.get("unit") else ""
    if "max" in check:
        return f"<= {check['max']:g}{unit}"
    if "min" in check:
        return f">= {check['min']:g}{unit}"
    if "center" in check:
        return f"{check['center']:g} +- {check['within']:g}{unit}"
    return f"tt +- {check['within_pct']:g} %"


def excess(check, value, reference=None):
    """How far a value lies past its check's limit, in the figure's unit (or percent); 0 or less is met"""
    if "max" in check:
        return value - check["max"]
    if "min" in check:
        return check["min"] - value
    if "center" in check:
        return abs(value - check["center"]) - check["within"]
    if reference is None or not math.isfinite(reference) or reference == 0:
        raise CrossedError(f"{check['figure']}: no tt figure to compare with")
    return abs(100 * (value / reference - 1)) - check["within_pct"]


def judge(check, figures, process, reference=None):
    """One check at one crossing: status, the worst figure's name and value, and its excess

    status is met, miss, printed (judged at other processes only) or unmeasured.
    """
    names = [check["figure"]] if isinstance(check["figure"], str) else list(check["figure"])
    result = {"rule": check.get("rule", ""), "limit": limit_text(check), "unit": check.get("unit", "")}
    missing = [name for name in names if not isinstance(figures.get(name), (int, float))
               or not math.isfinite(figures[name])]
    if missing:
        return {**result, "status": "unmeasured", "figure": ", ".join(missing), "value": None, "excess": None}
    references = reference or {}
    scored = []
    for name in names:
        scored.append((excess(check, figures[name], references.get(name) if "within_pct" in check else None), name))
    worst, name = max(scored)
    status = "miss" if worst > 0 else "met"
    if check.get("processes") and process not in check["processes"]:
        status = "printed"
    if "within_pct" in check:
        result["limit"] += f" (tt {references[name]:.4g})"
    return {**result, "status": status, "figure": name, "value": figures[name], "excess": worst}


# runs
def deck_text(deck, header, cells):
    lines = Path(deck).read_text().splitlines()
    includes = "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    return f"{lines[0]}\n{header}{includes}" + "\n".join(lines[1:]) + "\n"


def cell_files():
    return [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.name != "lane.sp"]


def merge(figures, new, source):
    clash = set(figures) & set(new)
    if clash:
        raise CrossedError(f"{source} prints {sorted(clash)} again")
    figures.update(new)


class Pulse(fir_pulse.Bench):
    """FIR pulse runs at a corner given as a table"""

    def run(self, name, body, header=None):
        print(f"crossed: fir pulse run {name} at {self.corner['name']}", flush=True)
        deck = (f"* {name}\n{header or spice.header(self.corner)}"
                f"{fir_pulse.includes(self.cells, self.channel)}{body}\n.end\n")
        return spice.run(deck, self.folder / name, name)


def pulse_figures(corner, folder, cells):
    """Factory delay code at 27 C, pulses at a few b1 codes, and the eye at the best code"""
    bench = Pulse(corner, folder, cells, ROOT / "channel" / "channel.sp")
    code, delays = bench.delay_code()
    figures = {"factory_dly_code": code, "factory_delay_27c_ps": delays[code]}
    pulses = {}
    for b1 in PULSE_CODES:
        times, pulses[b1], _ = bench.pulse(b1, code)
    best, _, _ = fir_pulse.best_code(times, pulses)
    if best not in pulses:
        times, pulses[best], _ = bench.pulse(best, code)
    height, width, _ = fir_pulse.peak_distortion_eye(times, pulses[best])
    cursors = fir_pulse.cursors(times, pulses[best])
    figures.update({"best_b1": best, "eye_height_mv": 1e3 * height, "eye_width_ui": width,
                    "h0_mv_best": 1e3 * cursors[0], "h1_mv_best": 1e3 * cursors[1]})
    return figures


def sign_figures(corner, folder, cells):
    listing = Path(folder) / "cells.sp"
    listing.parent.mkdir(parents=True, exist_ok=True)
    listing.write_text("".join(f".include {path}\n" for path in cells))
    trips = sign.trips(lane.Bench(spice.header(corner), listing, Path(folder) / "runs"), corner["params"]["vcc"])
    figures = {f"trip_{dac}_{'m' if code < 0 else 'p'}{abs(code)}_mv": 1e3 * trip for (dac, code), trip in trips.items()}
    rising = all(trips[(dac, -31)] < trips[(dac, 0)] < trips[(dac, 31)] for dac in ("threshold", "trim"))
    figures["trip_rises_with_code"] = int(rising)
    return figures


def delay_figures(figures):
    """Reach of the delay trim at the crossing, and the factory code's delay there"""
    delays = {int(name[len("delay_ps_d"):]): value for name, value in figures.items()
              if name.startswith("delay_ps_d")}
    if sorted(delays) != list(range(16)):
        raise CrossedError(f"fir_delay.sp gave codes {sorted(delays)}")
    nearest = min(delays, key=lambda code: abs(delays[code] - DELAY_TARGET_PS))
    derived = {"delay_min_ps": min(delays.values()), "delay_max_ps": max(delays.values()),
               "nearest_dly_code": nearest, "nearest_delay_ps": delays[nearest]}
    if "factory_dly_code" in figures:
        derived["factory_delay_ps"] = delays[int(figures["factory_dly_code"])]
    return derived


def run_block(block, corner, folder):
    """Every run of one block at one corner; returns its figures and CPU seconds"""
    cells = cell_files()
    header = spice.header(corner)
    name = corner["name"] if isinstance(corner, dict) else corner
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.process_time()
    figures = {}
    for run in BLOCKS[block]:
        print(f"crossed: {block} {run} at {name}", flush=True)
        where = Path(folder) / Path(run).stem
        if run == "fir_pulse":
            merge(figures, pulse_figures(corner, where, cells), run)
        elif run == "sign":
            merge(figures, sign_figures(corner, where, cells), run)
        else:
            log = spice.run(deck_text(BENCHES / run, header, cells), where, Path(run).stem)
            merge(figures, spice.measures(log), run)
    if block == "fir":
        merge(figures, delay_figures(figures), "delay trim")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
           + time.process_time() - start)
    return figures, cpu


def run_job(job):
    block, corner, folder = job
    try:
        figures, cpu = run_block(block, corner, folder)
        return {"figures": figures, "cpu_s": cpu, "error": None}
    except (spice.SpiceError, fir_pulse.PulseError, CrossedError, OSError, ValueError, KeyError) as error:
        return {"figures": {}, "cpu_s": None, "error": f"{type(error).__name__}: {error}"}


# pending rows
def pending_rows(path=PENDING):
    """The crossed rows of signoff/pending, as (block, crossing) pairs"""
    rows = set()
    for line in Path(path).read_text().splitlines():
        match = re.match(r"crossed:(\w+):(\w+)\s+\S", line)
        if match:
            rows.add((match[1], match[2]))
        elif line.startswith("crossed:"):
            raise CrossedError(f"{path}: unreadable row {line!r}")
    return rows


def compare_pending(outcomes, rows):
    """Problems between the outcomes of the runs made and the pending rows that name them"""
    problems = []
    for (block, name), outcome in sorted(outcomes.items()):
        listed = (block, name) in rows
        if outcome == "miss" and not listed:
            problems.append(f"crossed:{block}:{name} misses and has no row in signoff/pending")
        if outcome == "works" and listed:
            problems.append(f"crossed:{block}:{name} works, so its row in signoff/pending must go")
    return problems


def run_all(jobs, workers):
    """Run every job, the deserialiser's first because its bench is the longest by far"""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        order = sorted(jobs, key=lambda key: key[0] != "deser")
        futures = {pool.submit(run_job, jobs[key]): key for key in order}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            results[key] = future.result()
            cpu = results[key]["cpu_s"]
            print(f"crossed: {key[0]} at {key[1]} done"
                  + (f" in {cpu:.0f} CPU-s" if cpu is not None else f", failed: {results[key]['error']}"), flush=True)
    return results


def earlier(path, keys):
    """Results of an earlier run for the given (block, crossing) keys; a key it lacks fails"""
    try:
        data = json.loads(Path(path).read_text())
        results = {(run["block"], run["crossing"]): {"figures": run["figures"], "cpu_s": run["cpu_s"],
                                                      "error": run.get("error")} for run in data["runs"]}
        results.update({(block, "tt"): value for block, value in data["tt"].items()})
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossedError(f"{path}: {error}") from error
    missing = sorted(keys - set(results))
    if missing:
        raise CrossedError(f"{path} lacks the runs {missing}")
    return {key: results[key] for key in keys}


def outcome(rows):
    if any(row["status"] == "unmeasured" for row in rows):
        return "unmeasured"
    return "miss" if any(row["status"] == "miss" for row in rows) else "works"


def show(value):
    return "-" if value is None else f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", nargs="*", help="crossings to run (default: all)")
    parser.add_argument("--block", nargs="*", help="blocks to run (default: all)")
    parser.add_argument("--jobs", type=int, default=1, help="block runs at once, one ngspice each")
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossed"))
    parser.add_argument("--data", default=str(DATA))
    parser.add_argument("--results", help="judge the figures of an earlier run's results.json instead of running")
    args = parser.parse_args()

    # crossings, checks and the runs they need
    crossings, checks = load(args.data)
    names = args.crossing or list(crossings)
    blocks = args.block or list(BLOCKS)
    unknown = [name for name in names if name not in crossings] + [block for block in blocks if block not in BLOCKS]
    if unknown:
        sys.exit(f"crossed: unknown crossing or block {unknown}")
    folder = Path(args.dir).resolve()
    jobs = {(block, name): (block, crossings[name], folder / name / block) for name in names for block in blocks}
    for block in blocks:
        if any(check["block"] == block and "within_pct" in check for check in checks):
            jobs[(block, "tt")] = (block, "tt", folder / "tt" / block)

    # run every block at every crossing, or read an earlier run
    results = {}
    if args.results:
        results = earlier(args.results, set(jobs))
    else:
        results = run_all(jobs, args.jobs)


    # judge each figure
    report, outcomes = [], {}
    for name in names:
        for block in blocks:
            result = results[(block, name)]
            reference = results.get((block, "tt"), {}).get("figures")
            rows = []
            if result["error"]:
                rows.append({"status": "unmeasured", "figure": "run", "value": None, "excess": None,
                             "limit": "", "unit": "", "rule": result["error"]})
            else:
                for check in (check for check in checks if check["block"] == block):
                    try:
                        row = judge(check, result["figures"], crossings[name]["process"], reference)
                    except CrossedError as error:
                        row = {"status": "unmeasured", "figure": str(check["figure"]), "value": None,
                               "excess": None, "limit": limit_text(check), "unit": "", "rule": str(error)}
                    rows.append(row)
            outcomes[(block, name)] = outcome(rows)
            report.append({"block": block, "crossing": name, "outcome": outcomes[(block, name)],
                           "cpu_s": result["cpu_s"], "error": result["error"], "checks": rows,
                           "figures": result["figures"]})
            for row in rows:
                print(f"{name:13s} {block:9s} {row['status']:10s} {row['figure']:22s} {show(row['value']):>9s} "
                      f"{row['limit']:24s} {row['rule']}")

    # keep the figures and compare the misses with signoff/pending
    folder.mkdir(parents=True, exist_ok=True)
    references = {key[0]: value for key, value in results.items() if key[1] == "tt"}
    if not args.results:
        (folder / "results.json").write_text(json.dumps({"runs": report, "tt": references}, indent=1, default=float))
    print("\ncrossed: block against crossing")
    print(f"{'block':9s} " + " ".join(f"{name:13s}" for name in names))
    for block in blocks:
        print(f"{block:9s} " + " ".join(f"{outcomes[(block, name)]:13s}" for name in names))
    total = sum(result["cpu_s"] or 0 for result in results.values())
    print(f"crossed: {total / 60:.1f} CPU-minutes over {len(results)} block runs")
    problems = compare_pending(outcomes, pending_rows())
    problems += [f"crossed:{block}:{name} was not measured" for (block, name), state in outcomes.items()
                 if state == "unmeasured"]
    for problem in problems:
        print(f"crossed: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
