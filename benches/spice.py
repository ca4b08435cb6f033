"""Kit corners and batch ngspice runs for the project's own scripts"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = MODELS.parent / "osdi"

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)


# kit sections each corner key may name
SECTIONS = {"process": ("tt", "ss", "ff"), "res": ("typ", "bcs", "wcs"), "cap": ("typ", "bcs", "wcs"),
            "hbt": ("typ", "bcs", "wcs")}


class SpiceError(RuntimeError):
    pass


def corners():
    """The corners of the locked limits, by name"""
    data = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def header(name, mismatch=False, seed=1):
    """Model sections, temperature and supplies of one corner

    name is a locked corner's name, or a table with a locked corner's keys (a crossing of the
    locked corners, for example).
    """
    corner = corners()[name] if isinstance(name, str) else name
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    for key, value in (("process", process), ("res", res), ("cap", cap), ("hbt", hbt)):
        if value not in SECTIONS[key]:
            raise ValueError(f"corner {corner.get('name')}: {key} {value!r} is none of the kit's {SECTIONS[key]}")
    tail = "_mismatch" if mismatch else ""
    lines = [
        f"* corner {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{tail}",
        f".lib {MODELS}/cornerDIO.lib dio_{'tt' if process == 'tt' else process}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Start-up file with the kit's compact models and one thread"""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run"):
    """Run a deck in batch mode in its own folder and return the log; fail on any simulator error"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.findall(log)
    if result.returncode != 0 or bad:
        lines = [line for line in log.splitlines() if ERROR.search(line)][:5]
        raise SpiceError(f"ngspice failed on {path}: rc={result.returncode} {lines}")
    return log


def measures(log):
    """Values printed as 'name = number' by .meas, print or echo"""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return values
