# Device sizes against the sizing script
import csv
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "circuits" / "fir").glob("*.sp"))
TABLES = ROOT / "build" / "sizing"

PRIMITIVE = {
    "rppd": ("w", "l"), "rsil": ("w", "l"), "cap_cmim": ("w", "l"), "npn13G2": ("Nx", "m"),
    "sg13_lv_nmos": ("w", "l", "ng", "m"), "sg13_lv_pmos": ("w", "l", "ng", "m"),
    "sg13_hv_nmos": ("w", "l", "ng", "m"), "sg13_hv_pmos": ("w", "l", "ng", "m"),
    "diodevdd_2kv": (), "diodevss_2kv": (),
}
GEOMETRY = {"ad", "as", "pd", "ps"}
RULE_CONSTANTS = {"sheet", "head"}

# sizes whose circuit value breaks the rule its own comment states
DIVIDER = ("sdac's cascode bias divider draws 20.5 uA at tt, not the 20 uA in its comment, "
           "so each length is 2.3 to 2.6 % short of the rule (ratios 0.530 and 0.680 hold)")
ROUTE = ("rx_pad's 0.6 ohm route is drawn 0.5 um long, about 0.62 ohm at tt, where the rule gives 0.43 um "
         "(20 um is past the tables' 10 um, so the head is scaled from 10 um)")
DISAGREEMENTS = {
    ("rx_pad/xroute", "l"): ROUTE,
    ("sdac/xrv1", "l"): DIVIDER,
    ("sdac/xrv2", "l"): DIVIDER,
    ("sdac/xrv3", "l"): DIVIDER,
}


# load the script
def load_size():
    spec = importlib.util.spec_from_file_location("size", ROOT / "sizing" / "size.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


size = load_size()


# parse the netlists
def value_of(text, where):
    if text.startswith("{") and text.endswith("}"):
        return text
    number = text[:-1] if text.endswith("u") else text
    try:
        value = float(number)
    except ValueError:
        raise ValueError(f"{where}: cannot read size {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: size {text!r} is not finite")
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_circuit(path):
    """Sizes by subckt/instance, with the count of identical parallel instances as 'count'"""
    path = Path(path)
    text = path.read_text()
    devices = {}
    groups = {}
    subckt = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        where = f"{path.name}: {line!r}"
        if head == ".subckt":
            if subckt is not None or len(words) < 2:
                raise ValueError(f"{where}: misplaced .subckt")
            subckt = words[1]
            continue
        if head == ".ends":
            if subckt is None:
                raise ValueError(f"{where}: .ends outside a subckt")
            subckt = None
            continue
        if head in (".include", ".param", ".end"):
            continue
        # wiring capacitors and current-sense sources carry no kit device
        if subckt is not None and head[0] == "c" and len(words) == 4:
            continue
        if subckt is not None and head[0] == "v" and words[3:] == ["0"]:
            continue
        if head[0] != "x" or subckt is None:
            raise ValueError(f"{where}: not a device or subckt instance")
        positional = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                name, _, text_value = word.partition("=")
                if not name or not text_value:
                    raise ValueError(f"{where}: garbled parameter {word!r}")
                params[name] = text_value
        if len(positional) < 2:
            raise ValueError(f"{where}: no model")
        model = positional[-1]
        if model in PRIMITIVE:
            wanted = PRIMITIVE[model]
            extra = set(params) - set(wanted) - GEOMETRY
            if extra:
                raise ValueError(f"{where}: unexpected {sorted(extra)}")
            missing = [name for name in wanted if name not in params and name != "m"]
            if missing:
                raise ValueError(f"{where}: missing {missing}")
            sizes = {name: value_of(params.get(name, "1"), where) for name in wanted}
        else:
            sizes = {name: value_of(text_value, where) for name, text_value in params.items()}
        key = (subckt, tuple(positional), tuple(sorted((name, str(value)) for name, value in sizes.items())))
        if key in groups:
            devices[groups[key]]["count"] = devices[groups[key]].get("count", 1) + 1
            continue
        name = f"{subckt}/{words[0]}"
        if name in devices:
            raise ValueError(f"{where}: instance {words[0]} repeats in {subckt}")
        groups[key] = name
        devices[name] = sizes
    if subckt is not None:
        raise ValueError(f"{path.name}: subckt {subckt} never ends")
    return devices


# compare
def expected_sizes(rows):
    expected = {}
    for row in rows:
        if row["attribute"] in RULE_CONSTANTS:
            continue
        key = (f"{row['subckt']}/{row['instance']}", row["attribute"])
        if key in expected:
            raise ValueError(f"{key} is sized twice in size.py")
        expected[key] = row
    return expected


def agrees(actual, row):
    wanted = row["value"]
    if isinstance(wanted, str) or isinstance(actual, str):
        return actual == wanted
    relative, absolute = row["tolerance"]
    return abs(actual - wanted) <= max(relative * abs(wanted), absolute, 1e-9 * max(1.0, abs(wanted)))


def compare(devices, rows, skip=()):
    expected = expected_sizes(rows)
    problems = []
    for device, sizes in devices.items():
        for attribute, actual in sizes.items():
            key = (device, attribute)
            if key in skip:
                continue
            row = expected.get(key)
            if row is None:
                problems.append(f"{device} {attribute}={actual} is neither derived nor listed as fixed")
            elif not agrees(actual, row):
                problems.append(f"{device} {attribute}={actual}, size.py gives {row['value']} "
                                f"({row['rule']}, tolerance {row['tolerance']})")
    subckts = {device.split("/")[0] for device in devices}
    for (device, attribute), row in expected.items():
        if device.split("/")[0] in subckts and attribute not in devices.get(device, {}):
            problems.append(f"{device} {attribute} is in size.py but not in the circuit")
    return problems


# fixtures
@pytest.fixture(scope="session")
def folder():
    if not (TABLES / "res_tt.csv").is_file() or not (TABLES / "hbt_tt.csv").is_file():
        print("building the sizing tables")
        subprocess.run([sys.executable, str(ROOT / "sizing" / "sweeps.py")], check=True, timeout=300)
    return TABLES


@pytest.fixture(scope="session")
def rows(folder):
    print("sizing every block")
    return size.size_all(size.Tables(folder))


def test_circuit_list():
    names = {path.name for path in CIRCUITS}
    assert {"rx_term.sp", "rx_pad.sp", "cml_amp.sp", "fir.sp", "cell.sp", "tap.sp", "parts.sp", "buffer.sp",
            "sampler.sp", "sdac.sp", "cml2cmos.sp", "bias.sp", "idac.sp", "deser.sp"} <= names


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.relative_to(ROOT / "circuits").as_posix())
def test_sizes(path, rows):
    print(f"checking {path.name}")
    problems = compare(parse_circuit(path), rows, skip=set(DISAGREEMENTS))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("key", [
    pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=reason)) for key, reason in DISAGREEMENTS.items()
], ids="/".join)
def test_disagreement(key, rows):
    print(f"checking {key[0]} {key[1]} against its stated rule")
    device, attribute = key
    devices = {}
    for path in CIRCUITS:
        devices.update(parse_circuit(path))
    row = expected_sizes(rows)[key]
    assert agrees(devices[device][attribute], row), f"{device} {attribute}={devices[device][attribute]}, rule gives {row['value']}"


def test_script_writes_json(folder, rows, tmp_path):
    output = tmp_path / "sizes.json"
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "size.py"), "--json", str(output),
                             "--folder", str(folder)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    written = json.loads(output.read_text())
    assert len(written) == len(rows)
    for saved, row in zip(written, rows):
        assert saved["subckt"] == row["subckt"] and saved["instance"] == row["instance"]
        assert saved["value"] == pytest.approx(row["value"]) if not isinstance(row["value"], str) \
            else saved["value"] == row["value"]


def test_script_fails_without_tables(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "size.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "missing table" in result.stderr


def test_every_subckt_is_sized(rows):
    covered = {row["subckt"] for row in rows}
    drawn = set()
    for path in CIRCUITS:
        for device, sizes in parse_circuit(path).items():
            drawn.add(device.split("/")[0])
            if sizes:
                assert device.split("/")[0] in covered, f"{device} in {path.name} has no sizes in size.py"
    assert covered <= drawn, f"size.py sizes subckts no circuit has: {sorted(covered - drawn)}"


def test_fir_pair_length_rule(rows):
    constants = {row["attribute"]: row for row in rows if row["subckt"] == "fir_pair" and row["instance"] == "rppd"}
    devices = parse_circuit(ROOT / "circuits" / "fir" / "cell.sp")
    expression = devices["fir_pair/xrea"]["l"]
    assert expression == "{(re-70)/257*1u}", expression
    assert agrees(257.0, constants["sheet"])
    assert agrees(70.0, constants["head"])


# known answers on synthetic tables
def write_tables(folder):
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "res_tt.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "w", "l", "r"])
        for width in (1.0, 2.0, 4.0):
            for length in (1.0, 2.0, 5.0, 10.0, 20.0, 50.0):
                writer.writerow(["rppd", width, length, 50 / width + 200 * length / width])
    return size.Tables(folder)


def test_known_resistor_lengths(tmp_path):
    tables = write_tables(tmp_path)
    print("resistor rule on a 200 ohm/sq table with 50 ohm heads")
    assert size.resistor_length(tables, "rppd", 1050, 1.0) == pytest.approx(5.0, abs=1e-9)
    assert size.resistor_length(tables, "rppd", 525, 2.0) == pytest.approx(5.0, abs=1e-9)
    assert size.resistor_length(tables, "rppd", 2050, 4.0) == pytest.approx(40.75, abs=1e-9)
    assert size.resistor_length(tables, "rppd", 131.25, 8.0) == pytest.approx(5.0, abs=1e-9)
    assert size.resistor_length(tables, "rppd", 20050, 1.0) == pytest.approx(100.0, abs=1e-9)
    assert size.resistor_length(tables, "rppd", 1050, 5.0) == pytest.approx(26.0, abs=1e-9)
    with pytest.raises(size.TableError):
        size.resistor_length(tables, "rppd", 40, 1.0)
    with pytest.raises(size.TableError):
        size.resistor_length(tables, "rsil", 100, 1.0)


def test_known_device_rules():
    assert size.cmim_side(150e-15) == pytest.approx(10.0, rel=1e-9)
    assert size.cmim_side(3.75e-12) == pytest.approx(50.0, rel=1e-9)
    assert size.multiplier(0.5e-3, 6.25e-6, 10) == 8
    assert size.multiplier(0.6e-3, 6.25e-6, 8) == 12
    assert size.multiplier(2e-3, 6.25e-6, 10) == 32
    assert size.multiplier(100e-6, 6.25e-6, 1) == 16
    assert size.units(100e-6, 6.25e-6) == 16
    with pytest.raises(ValueError):
        size.units(100e-6, 7e-6)
    with pytest.raises(ValueError):
        size.multiplier(0.5e-3, 6.25e-6, 3)
    with pytest.raises(ValueError):
        size.multiplier(1e-3, 6.25e-6, 16)
    with pytest.raises(ValueError):
        size.multiplier(1e-3, 6.25e-6, 0)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(size.TableError):
        size.rx_term(size.Tables(tmp_path / "none"))


# planted circuit faults, each a patch applied to a copy
RX_TERM = (ROOT / "circuits" / "rx_term.sp").read_text()
PLANTED = {
    "length doubled": ("rx_term.sp", "xrp inp vcm vss rppd w=20u l=3.581u", "xrp inp vcm vss rppd w=20u l=7.162u"),
    "length halved": ("rx_term.sp", "xrp inp vcm vss rppd w=20u l=3.581u", "xrp inp vcm vss rppd w=20u l=1.7905u"),
    "width and length swapped": ("rx_term.sp", "xrn inn vcm vss rppd w=20u l=3.581u",
                                 "xrn inn vcm vss rppd w=3.581u l=20u"),
    "cap side doubled": ("rx_term.sp", "cap_cmim w=50u l=50u", "cap_cmim w=100u l=50u"),
    "unlisted device": ("rx_term.sp", "xcvcm vcm", "xextra inp inn vss rppd w=1u l=2u\nxcvcm vcm"),
    "pair Nx doubled": ("cml_amp.sp", "xq2a outn s1p e2p vss npn13G2 Nx=2", "xq2a outn s1p e2p vss npn13G2 Nx=4"),
    "tail short by eight units": ("cml_amp.sp", "xt2 m2 ib vss vss npn13G2 Nx=10 m=32",
                                  "xt2 m2 ib vss vss npn13G2 Nx=10 m=24"),
    "tail split in two": ("cml_amp.sp", "xt2 m2 ib vss vss npn13G2 Nx=10 m=32",
                          "xt2 m2 ib vss vss npn13G2 Nx=10 m=16\nxt2b m2 ib vss vss npn13G2 Nx=10 m=16"),
    "cascode width halved": ("cml_amp.sp", "xmc2 t2 vg m2 vss sg13_hv_nmos w=640u",
                             "xmc2 t2 vg m2 vss sg13_hv_nmos w=320u"),
    "diode unit missing": ("cml_amp.sp", "xd ib ib vss vss npn13G2 Nx=1 m=16", "xd ib ib vss vss npn13G2 Nx=1 m=15"),
    "diode m dropped": ("cml_amp.sp", "xd ib ib vss vss npn13G2 Nx=1 m=16", "xd ib ib vss vss npn13G2 Nx=1"),
    "m on a unit device": ("sampler.sp", "xqp1 itn inp pe1 vss npn13G2 Nx=1", "xqp1 itn inp pe1 vss npn13G2 Nx=1 m=2"),
    "buffer pair merged": ("buffer.sp", "".join(f"xqinp{copy} outn inp ein vss npn13G2 Nx=1\n" for copy in range(1, 5)),
                           "xqinp1 outn inp ein vss npn13G2 Nx=1 m=4\n"),
    "buffer pair short": ("buffer.sp", "xqcaln4 outp vcm ecp vss npn13G2 Nx=1\n", ""),
    "switch width halved": ("fir.sp", "fir_switch w=25.6u", "fir_switch w=12.8u"),
    "mos length swapped": ("cml2cmos.sp", "sg13_lv_nmos w=6u l=0.26u", "sg13_lv_nmos w=0.26u l=6u"),
}


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_is_caught(fault, tmp_path, rows):
    name, original, planted = PLANTED[fault]
    path = next(path for path in CIRCUITS if path.name == name)
    text = path.read_text()
    assert original in text
    copy = tmp_path / name
    copy.write_text(f"* deliberate test bug: {fault}\n" + text.replace(original, planted, 1))
    print(f"planted in {name}: {fault}")
    problems = compare(parse_circuit(copy), rows)
    assert problems
    print("\n".join(problems))


def test_hbt_parse(tmp_path):
    circuit = tmp_path / "hbt.sp"
    circuit.write_text("* hbt parse\n.subckt hbt a b c\n"
                       "xa a b c c npn13G2 Nx=8 m=12\n"
                       "xb a b c c npn13G2 Nx=8 m=6\n"
                       "xd a b c c npn13G2 Nx=2\n"
                       "xu1 a a c c npn13G2 Nx=1\n"
                       "xu2 a a c c npn13G2 Nx=1\n"
                       "xu3 a a c c npn13G2 Nx=1\n"
                       ".ends hbt\n")
    print("npn13G2 lines with and without m, and three parallel copies")
    devices = parse_circuit(circuit)
    assert devices == {
        "hbt/xa": {"Nx": 8.0, "m": 12.0},
        "hbt/xb": {"Nx": 8.0, "m": 6.0},
        "hbt/xd": {"Nx": 2.0, "m": 1.0},
        "hbt/xu1": {"Nx": 1.0, "m": 1.0, "count": 3},
    }


def test_missing_circuit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse_circuit(tmp_path / "rx_term.sp")


@pytest.mark.parametrize("garbage", [
    "xrp inp vcm vss rppd w=20u l=3.5x1u",
    "xrp inp vcm vss rppd w=20u",
    "xrp inp vcm vss rppd w= l=3.581u",
    "xrp inp vcm vss npn13G2 Nx=nan",
    "xrp inp vcm vss npn13G2 Nx=1 m=x",
    "xrp inp vcm vss npn13G2 Nx=1 m=inf",
    "xrp inp vcm vss npn13G2 m=4",
    "xrp inp vcm vss npn13G2 Nx=1 area=2",
    "rxp inp vcm 50",
])
def test_garbled_circuit_fails(garbage, tmp_path):
    copy = tmp_path / "rx_term.sp"
    copy.write_text(RX_TERM.replace("xrp inp vcm vss rppd w=20u l=3.581u", garbage, 1))
    with pytest.raises(ValueError):
        parse_circuit(copy)


def test_unended_subckt_fails(tmp_path):
    copy = tmp_path / "rx_term.sp"
    copy.write_text(RX_TERM.replace(".ends rx_term", ""))
    with pytest.raises(ValueError):
        parse_circuit(copy)
