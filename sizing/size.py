#!/usr/bin/env python3
"""Device sizes from design intents"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import Tables, TableError, hbt_nx_for_current  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"

# tolerances, relative and absolute
RESISTOR_TOLERANCE = (0.02, 0.005)
LOOSE_RESISTOR_TOLERANCE = (0.05, 0.005)
CAPACITOR_TOLERANCE = (0.01, 0.05)
WIDTH_TOLERANCE = (0.01, 0.005)
VALUE_TOLERANCE = (0.005, 0.5)
EXACT = (0.0, 0.0)

# cap_cmim area capacitance in F per um^2 (kit cornerCAP.lib, cap_carea typical)
CMIM_DENSITY = 1.5e-15

# HBT units
UNIT_CURRENT = 6.25e-6
LARGEST_NX = 10
SWITCH_WIDTH_PER_NX = 0.2


# derivation rules
def resistor_length(tables, kind, resistance, width, corner=CORNER):
    """Length in um from the sheet value and head resistance of the table at one width.

    Outside the table's widths the nearest width is used, with the head scaled as 1/w, and the
    length is extrapolated past the longest table row, since long dividers exceed the sweep.
    """
    data = tables.table("res", corner)
    rows = data["kind"] == kind
    if not rows.any():
        raise TableError(f"no {kind} rows at {corner}")
    widths = np.unique(data["w"][rows])
    lengths = np.unique(data["l"][rows])
    table_width = float(min(max(width, widths[0]), widths[-1]))
    sheet = tables.sheet_resistance(kind, corner, table_width)
    longest = float(lengths[-1])
    head = (tables.resistance(kind, longest, table_width, corner) - sheet * longest / table_width) * table_width / width
    if not resistance > head:
        raise TableError(f"{kind} {resistance:g} ohm is below the head resistance {head:g} ohm at w={width}")
    return (resistance - head) * width / sheet


def cmim_side(capacitance, density=CMIM_DENSITY):
    """Side in um of a square cap_cmim"""
    if not capacitance > 0:
        raise ValueError(f"capacitance {capacitance} must be positive")
    return math.sqrt(capacitance / density)


def units(current, unit_current):
    """Whole Nx = 1 units for a current, refusing a current that is not a whole number of units"""
    count = current / unit_current
    if abs(count - round(count)) > 1e-6 * max(1.0, count):
        raise ValueError(f"{current:g} A is not a whole number of {unit_current:g} A units")
    return int(round(count))


def multiplier(current, unit_current, nx):
    """m of the one npn13G2 instance of Nx = nx that carries a current"""
    if not 1 <= nx <= LARGEST_NX:
        raise ValueError(f"Nx={nx} is outside 1 to {LARGEST_NX}")
    total = units(current, unit_current)
    if total % nx:
        raise ValueError(f"{total} units do not split into Nx={nx} copies")
    return total // nx


class Sheet:
    def __init__(self, tables, block):
        self.tables = tables
        self.block = block
        self.rows = []

    def add(self, subckt, instance, attribute, value, rule, tolerance=EXACT, reason=""):
        if not isinstance(value, (str, int)):
            value = float(value)
        self.rows.append({"block": self.block, "subckt": subckt, "instance": instance, "attribute": attribute,
                          "value": value, "rule": rule, "tolerance": list(tolerance), "reason": reason})

    def resistor(self, subckt, names, kind, resistance, width, reason, tolerance=RESISTOR_TOLERANCE):
        length = resistor_length(self.tables, kind, resistance, width)
        for name in names.split():
            self.add(subckt, name, "w", width, "fixed", EXACT, "width chosen for current and matching")
            self.add(subckt, name, "l", length, f"{kind} {resistance:g} ohm at w={width:g} um, {CORNER}",
                     tolerance, reason)

    def capacitor(self, subckt, names, capacitance, reason):
        side = cmim_side(capacitance)
        for name in names.split():
            for attribute in ("w", "l"):
                self.add(subckt, name, attribute, side, f"square cmim of {capacitance * 1e15:g} fF",
                         CAPACITOR_TOLERANCE, reason)

    def fixed(self, subckt, names, reason, **sizes):
        for name in names.split():
            for attribute, value in sizes.items():
                self.add(subckt, name, attribute.replace("nx_", "Nx").replace("value_", ""), value, "fixed",
                         EXACT, reason)

    def derived(self, subckt, names, attribute, value, rule, tolerance=EXACT, reason=""):
        for name in names.split():
            self.add(subckt, name, attribute, value, rule, tolerance, reason)


# block intents
RX_TERM_RESISTANCE = 50.0
RX_TERM_WIDTH = 20.0
RX_TERM_DECOUPLING = 3.8e-12

RX_PAD_METAL = 155e-15
RX_PAD_ROUTE = 0.6

AMP_DIODE_CURRENT = 100e-6
AMP_TAIL_NX = 10
AMP_STAGE1_CURRENT = 1e-3
AMP_STAGE2_CURRENT = 2e-3
AMP_PAIR_DENSITY = 0.5e-3
AMP_STAGE1_SWING = 0.21
AMP_STAGE1_SHIFT = 0.15
AMP_STAGE1_DEGENERATION = 216.0
AMP_STAGE2_SWING = 0.51
AMP_OUTPUT_COMMON = 26.0
AMP_STAGE2_DEGENERATION = 75.0
AMP_STAGE1_CAP = 15e-15
AMP_STAGE2_CAP = 90e-15
AMP_CASCODE_DENSITY = 3.125e-6
AMP_CASCODE_LENGTH = 0.45
AMP_CASCODE_FINGER = 10.0
AMP_REFERENCE_CURRENT = 12.5e-6
AMP_REFERENCE_FEED = 86e3
AMP_TAIL_COLLECTOR = 0.6
AMP_IDLE_BLEED = 100e3

FIR_MIRROR_CURRENT = 100e-6
FIR_MAIN_UNIT = 10e-6
FIR_MAIN_TAIL = 1.4e-3
FIR_MAIN_DEGENERATION = 160.0
FIR_MAIN_ZERO_CAP = 67e-15
FIR_SHARED_LOAD = 282.0
FIR_BUFFER_TAIL = 1.25e-3
FIR_BUFFER_DEGENERATION = 462.0
FIR_BUFFER_LOAD = 280.0
FIR_BUFFER_COMMON = 257.0
FIR_PARK_DIVIDER = 200e3
FIR_PARK_FRACTION = 0.125
FIR_BUFFER_BLEED = 9e3
FIR_DUMMY_DROP = 4e3
FIR_DUMMY_DIVIDER = 30e3
FIR_STAGE_CURRENT = 0.75e-3
FIR_STAGE_NX = 10
FIR_STAGE_DEGENERATION = 800.0
FIR_STAGE_LOAD = 860.0
FIR_INTERP_UNIT = 100e-6
FIR_INTERP_UNIT_DEGENERATION = 2500.0
FIR_INTERP_LOAD = 200.0
FIR_INTERP_COMMON = 180.0
FIR_TAP_UNIT = 25e-6
FIR_TAP_UNIT_DEGENERATION = 7000.0
FIR_DUMP_DEGENERATION = 254.0
FIR_DUMP_FEED = 10e3
FIR_PAIR_SHEET = 257.0
FIR_PAIR_HEAD = 70.0

SAMPLER_DIODE_CURRENT = 100e-6
SAMPLER_TAIL_NX = 8
SAMPLER_TAIL_CURRENT = 0.6e-3
SAMPLER_MASTER_CURRENT = 1.2e-3
SAMPLER_PREAMP_DEGENERATION = 960.0
SAMPLER_PREAMP_LOAD = 400.0
SAMPLER_MASTER_LOAD = 230.0
SAMPLER_CASCODE_WIDTH = 40.0
SAMPLER_TAIL_COLLECTOR = 0.75
SAMPLER_LATCH_BLEED = 100e3
CASCODE_LENGTH = 0.45
CASCODE_REFERENCE_CURRENT = 15e-6
CASCODE_REFERENCE_FEED = 63e3
CASCODE_GATE_CAP = 1e-12
CASCODE_BLEED = 150e3

SDAC_UNITS = 16
SDAC_TRIM_RATIO = 1.5
SDAC_BITS = 6
SDAC_CASCODE_BIAS = 20e-6
SDAC_VCM_FRACTION = 0.53
SDAC_VCL_FRACTION = 0.68
SDAC_VCC = 2.5
SDAC_SHIFT_TAIL = 16e3
SDAC_BASE_DIVIDER = 200e3
SDAC_BASE_LOW = 0.72

C2C_UNIT_CURRENT = 12.5e-6
C2C_DIODE_CURRENT = 100e-6
C2C_TAIL_CURRENT = 100e-6
C2C_FOLLOWER_CURRENT = 50e-6
C2C_CMOS_BIAS = 25e-6
C2C_DIVIDER = 0.6
C2C_CMOS_TAILS = (150e-6, 200e-6, 200e-6)
C2C_NMOS_DIODE_WIDTH = 1.0
C2C_CASCODE_DENSITY = 10e-6
C2C_CASCODE_FINGER = 5.0
C2C_MIRROR_COLLECTOR = 0.55
C2C_TWIN_LOAD = 25e-15

BIAS_BRANCH = 10e-6
BIAS_DENSITY_RATIO = 8
BIAS_DIODE_UNITS = 2
BIAS_CTAT_UNITS = 4
BIAS_PTAT_RESISTANCE = 5.4e3
BIAS_CTAT_RESISTANCE = 72e3
BIAS_CTAT_LOAD = 10e3
BIAS_CN5 = 9.6e-12
BIAS_PUNIT_CURRENT = 10e-6
BIAS_PUNIT_WIDTH = 10.0
BIAS_OUTPUT = 100e-6
BIAS_AMP_PTAT_UNITS = 4.3
BIAS_GATED_OUTPUTS = 13
BIAS_AMP_CTAT_UNITS = 5
BIAS_SINK = 20e-6
BIAS_TAIL_PTAT = 10e-6
BIAS_VCM_RESISTANCE = 37.7e3
BIAS_DEGENERATION = 10e3
BIAS_PASS_RATIO = 10

IDAC_UNIT = 5e-6
IDAC_REFERENCE = 20e-6
IDAC_BITS = 6


# blocks
def rx_term(tables):
    sheet = Sheet(tables, "rx_term")
    sheet.resistor("rx_term", "xrp xrn", "rppd", RX_TERM_RESISTANCE, RX_TERM_WIDTH,
                   "50 ohm per side, 20 um for the 17.2 mA power-up charge at 1.2 mA/um")
    sheet.capacitor("rx_term", "xcvcm", RX_TERM_DECOUPLING, "centre tap decoupling")
    return sheet.rows


def rx_pad(tables):
    sheet = Sheet(tables, "rx_pad")
    sheet.capacitor("rx_pad", "xcpad", RX_PAD_METAL, "pad metal stand-in")
    sheet.resistor("rx_pad", "xroute", "rsil", RX_PAD_ROUTE, 20.0, "route to the termination")
    return sheet.rows


def cml_amp(tables):
    sheet = Sheet(tables, "cml_amp")

    # mirror, pairs and tails
    sheet.fixed("cml_amp", "xd", "diode of Nx=1 units", nx_=1)
    sheet.derived("cml_amp", "xd", "m", multiplier(AMP_DIODE_CURRENT, UNIT_CURRENT, 1),
                  "16 x Nx=1 units as one instance, 6.25 uA each")
    for names, current in (("xq1a xq1b", AMP_STAGE1_CURRENT), ("xq2a xq2b", AMP_STAGE2_CURRENT)):
        sheet.derived("cml_amp", names, "Nx", hbt_nx_for_current(current / 2, AMP_PAIR_DENSITY),
                      f"{current / 2 * 1e3:g} mA a side at {AMP_PAIR_DENSITY * 1e3:g} mA per Nx")
        sheet.fixed("cml_amp", names, "one device a side", m=1)
    sheet.fixed("cml_amp", "xt1 xt2", "largest Nx the substrate model allows", nx_=AMP_TAIL_NX)
    for name, current in (("xt1", AMP_STAGE1_CURRENT), ("xt2", AMP_STAGE2_CURRENT)):
        sheet.derived("cml_amp", name, "m", multiplier(current, UNIT_CURRENT, AMP_TAIL_NX),
                      f"{current * 1e3:g} mA of Nx=10 units at the diode's 6.25 uA per unit, one instance")

    # loads and degeneration
    sheet.resistor("cml_amp", "xrl1a xrl1b", "rppd", AMP_STAGE1_SWING / AMP_STAGE1_CURRENT, 4.0,
                   f"{AMP_STAGE1_SWING:g} V of stage 1 swing")
    sheet.resistor("cml_amp", "xrc1", "rppd", AMP_STAGE1_SHIFT / AMP_STAGE1_CURRENT, 8.0,
                   f"common load drops the stage 1 cm by {AMP_STAGE1_SHIFT:g} V")
    sheet.resistor("cml_amp", "xre1a xre1b", "rppd", AMP_STAGE1_DEGENERATION, 4.0,
                   "sets the amplifier's gain, 1.40 at tt by simulation")
    sheet.resistor("cml_amp", "xrl2a xrl2b", "rppd", AMP_STAGE2_SWING / AMP_STAGE2_CURRENT, 4.0,
                   f"{AMP_STAGE2_SWING:g} V of output swing")
    sheet.resistor("cml_amp", "xrc2", "rppd", AMP_OUTPUT_COMMON, 8.0, "output cm drop of 0.29 V at tt, by simulation")
    sheet.resistor("cml_amp", "xre2a xre2b", "rppd", AMP_STAGE2_DEGENERATION, 4.0, "stage 2 gain, by simulation")
    sheet.capacitor("cml_amp", "xce1", AMP_STAGE1_CAP, "lifts stage 1 above 10 GHz")
    sheet.capacitor("cml_amp", "xce2", AMP_STAGE2_CAP, "cancels the output pole")

    # cascodes and their gate reference
    for name, current in (("xmc1", AMP_STAGE1_CURRENT), ("xmc2", AMP_STAGE2_CURRENT),
                          ("xmg", AMP_REFERENCE_CURRENT)):
        width = current / AMP_CASCODE_DENSITY
        sheet.derived("cml_amp", name, "w", width,
                      f"{current * 1e6:g} uA at {AMP_CASCODE_DENSITY * 1e6:g} uA/um", WIDTH_TOLERANCE)
        sheet.derived("cml_amp", name, "ng", max(1, round(width / AMP_CASCODE_FINGER)), "10 um fingers")
        sheet.fixed("cml_amp", name, "shortest hv length", l=AMP_CASCODE_LENGTH, m=1)
    sheet.resistor("cml_amp", "xrg1", "rppd", AMP_REFERENCE_FEED, 0.5,
                   "about 12.5 uA from vcc to the 1.44 V cascode gate")
    sheet.resistor("cml_amp", "xrg2", "rppd", AMP_TAIL_COLLECTOR / AMP_REFERENCE_CURRENT, 0.5,
                   f"tail collectors {AMP_TAIL_COLLECTOR:g} V above vss")
    sheet.resistor("cml_amp", "xrb1 xrb2", "rppd", AMP_IDLE_BLEED, 0.5, "idle cascode bleed")
    return sheet.rows


def fir(tables):
    sheet = Sheet(tables, "fir")

    # mirrors and tails
    diode_units = units(FIR_MIRROR_CURRENT, UNIT_CURRENT)
    sheet.fixed("fir_diode", "xq", "diode of Nx=1 units", nx_=1)
    sheet.derived("fir_diode", "xq", "m", diode_units, "16 x Nx=1 units as one instance, 6.25 uA each")
    # The main tap runs its mirror at 10 uA a unit, so ib0 must fill exactly the same diode.
    if units(FIR_MAIN_UNIT * diode_units, FIR_MAIN_UNIT) != diode_units:
        raise ValueError("main tap mirror does not fill the 16-unit diode")
    main_m = multiplier(FIR_MAIN_TAIL, FIR_MAIN_UNIT, LARGEST_NX)
    sheet.fixed("fir", "xt0 xc0", "largest Nx the substrate model allows", nx_=LARGEST_NX)
    sheet.derived("fir", "xt0", "m", main_m, "1.4 mA of Nx=10 units at 10 uA per unit, one instance")
    sheet.derived("fir", "xc0", "m", main_m, "cascode of the same units as its tail")
    buffer_units = units(FIR_BUFFER_TAIL, UNIT_CURRENT)
    sheet.fixed("fir_buffer", "xtin xtcal", "largest Nx the substrate model allows", nx_=LARGEST_NX)
    sheet.derived("fir_buffer", "xtin xtcal", "m", multiplier(FIR_BUFFER_TAIL, UNIT_CURRENT, LARGEST_NX),
                  "1.25 mA of Nx=10 units, one instance")
    stage_m = multiplier(FIR_STAGE_CURRENT, UNIT_CURRENT, FIR_STAGE_NX)
    sheet.fixed("fir_stage", "xc xt", "largest Nx the substrate model allows", nx_=FIR_STAGE_NX)
    sheet.derived("fir_stage", "xc xt", "m", stage_m, "0.75 mA of Nx=10 units, one instance each")
    interp_nx = units(FIR_INTERP_UNIT, UNIT_CURRENT) // 2
    for weight in (1, 2, 4, 8):
        sheet.derived(f"fir_slice{weight}", "xc xt", "Nx", interp_nx, "half of a 100 uA slice unit")
        sheet.derived(f"fir_slice{weight}", "xc xt", "m",
                      multiplier(weight * FIR_INTERP_UNIT, UNIT_CURRENT, interp_nx),
                      "slice weight in 100 uA units, one instance")
    tap_nx = units(FIR_TAP_UNIT, UNIT_CURRENT)
    dump_nx = 2 * tap_nx
    for weight in (1, 2, 4, 8, 16, 32):
        current = weight * FIR_TAP_UNIT
        sheet.derived(f"fir_tap_slice{weight}", "xt", "Nx", tap_nx, "25 uA per tap unit")
        sheet.derived(f"fir_tap_slice{weight}", "xt", "m", multiplier(current, UNIT_CURRENT, tap_nx),
                      "slice weight in 25 uA units, one instance")
        cascode_nx = tap_nx if weight < 8 else dump_nx
        sheet.derived(f"fir_tap_slice{weight}", "xc", "Nx", cascode_nx,
                      "same as the tail" if weight < 8 else "cascode of Nx=8 units, half the tail's m")
        sheet.derived(f"fir_tap_slice{weight}", "xc", "m", multiplier(current, UNIT_CURRENT, cascode_nx),
                      "slice current in cascode units, one instance")
    sheet.fixed("fir_tap_slice32", "xp", "wider pair for the 0.8 mA slice", value_nx=2)
    sheet.derived("fir_tap1", "xd0", "Nx", tap_nx, "dump of the 25 uA slice")
    sheet.fixed("fir_tap1", "xd0", "one unit", m=1)
    for bit in range(1, 6):
        sheet.derived("fir_tap1", f"xd{bit}", "Nx", dump_nx, "dump units of 50 uA")
        sheet.derived("fir_tap1", f"xd{bit}", "m", multiplier((1 << bit) * FIR_TAP_UNIT, UNIT_CURRENT, dump_nx),
                      "dump of the slice's current in 50 uA units, one instance")
    sheet.derived("fir_tap1", "xdc", "Nx", dump_nx, "shared dump cascode of Nx=8 units")
    sheet.derived("fir_tap1", "xdc", "m", multiplier(64 * FIR_TAP_UNIT, UNIT_CURRENT, dump_nx),
                  "the tap's full 63 units and one spare, one instance")

    # mirror line switches
    interp_units = units(FIR_INTERP_UNIT, UNIT_CURRENT)
    for bit in range(4):
        width = SWITCH_WIDTH_PER_NX * (1 << bit) * interp_units
        sheet.derived("fir", f"xsf{bit} xss{bit}", "w", width, "0.2 um per Nx of the slice tail",
                      WIDTH_TOLERANCE)
    for bit in range(6):
        width = SWITCH_WIDTH_PER_NX * (1 << bit) * tap_nx
        sheet.derived("fir", f"xsg{bit} xsd{bit}", "w", width, "0.2 um per Nx of the slice tail", WIDTH_TOLERANCE)
    sheet.derived("fir_buffer", "xsin xscal", "w", SWITCH_WIDTH_PER_NX * buffer_units,
                  "0.2 um per Nx of the buffer tail", WIDTH_TOLERANCE)

    # degeneration
    for weight, bit in ((1, 0), (2, 1), (4, 2), (8, 3)):
        for prefix in ("xf", "xs"):
            sheet.derived("fir_cell", f"{prefix}{bit}", "re", FIR_INTERP_UNIT_DEGENERATION / weight,
                          "2500 ohm divided by the slice units", VALUE_TOLERANCE)
    sheet.derived("fir_stage", "xp", "re", FIR_STAGE_DEGENERATION, "0.6 V of degeneration at 0.75 mA",
                  VALUE_TOLERANCE)
    for bit in range(6):
        sheet.derived("fir_tap1", f"xs{bit}", "re", FIR_TAP_UNIT_DEGENERATION / (1 << bit),
                      "7000 ohm divided by the slice units", VALUE_TOLERANCE)
    sheet.derived("fir_pair", "rppd", "sheet", tables.sheet_resistance("rppd", CORNER, 1.0),
                  "rppd sheet at w=1 um in the pair's length expression", (0.02, 0.0))
    sheet.derived("fir_pair", "rppd", "head", tables.resistance("rppd", 1.0, 1.0, CORNER)
                  - tables.sheet_resistance("rppd", CORNER, 1.0), "rppd head at w=1 um in the length expression",
                  (0.05, 0.0))
    expression = "{(re-70)/257*1u}"
    sheet.fixed("fir_pair", "xrea xreb", "length follows re by the sheet and head rule", w=1.0, value_l=expression)
    sheet.fixed("fir_pair", "xqa xqb", "Nx passed in", nx_="{nx}", m=1)

    # resistors and capacitors
    sheet.resistor("fir", "xre0p xre0n", "rppd", FIR_MAIN_DEGENERATION, 2.0, "0.22 V of main tap degeneration")
    sheet.capacitor("fir", "xce0", FIR_MAIN_ZERO_CAP, "zero on the shared load's pole, set by simulation")
    sheet.resistor("fir", "xrlp xrln", "rppd", FIR_SHARED_LOAD, 2.0, "0.42 V drop with both taps' 3 mA")
    sheet.resistor("fir_buffer", "xrein xreip xrecn xrecp", "rppd", FIR_BUFFER_DEGENERATION, 4.0,
                   "0.6 V of degeneration")
    sheet.resistor("fir_buffer", "xrbin xrbcal", "rppd", FIR_BUFFER_BLEED, 1.0,
                   "holds a closed tail switch under 1.2 V while the bias is off")
    sheet.resistor("fir_buffer", "xrlp xrln", "rppd", FIR_BUFFER_LOAD, 2.0, "gain 0.52")
    sheet.resistor("fir_buffer", "xrlc", "rppd", FIR_BUFFER_COMMON, 2.0, "0.5 V common drop")
    sheet.resistor("fir_stage", "xrp xrn", "rppd", FIR_STAGE_LOAD, 1.0, "stage gain 0.96")
    sheet.resistor("fir_load", "xrp xrn", "rppd", FIR_INTERP_LOAD, 2.0, "interpolating cell load")
    sheet.resistor("fir_load", "xrc", "rppd", FIR_INTERP_COMMON, 2.0, "0.42 V common drop")
    sheet.resistor("fir_tap1", "xredp xredn", "rppd", FIR_DUMP_DEGENERATION, 2.0, "dump pair degeneration")
    sheet.resistor("fir_tap1", "xrmp xrmn", "rppd", FIR_DUMP_FEED, 1.0, "dump pair base feed")

    # hand-sized parts
    sheet.fixed("fir_stage", "xcd", "smallest cap_cmim the DRC allows (1.14 um, 1.3 um2), sets the 15 ps stage",
                w=1.15, l=1.15)
    sheet.fixed("fir_tap1", "xcxp xcxn", "cancels the slices' base-collector coupling, set by simulation",
                w=2.8, l=2.8)
    sheet.fixed("fir_buffer", "xqinp1 xqinn1 xqcalp1 xqcaln1",
                "four separate Nx=1 instances a side, since the kit draws mismatch per instance and this "
                "pair's offset is left after calibration", nx_=1, m=1, count=4)
    sheet.fixed("fir_buffer", "xqnp xqnn", "crossed dummies, 4 x Nx=1 units as one instance", nx_=1, m=4)
    sheet.resistor("fir_buffer", "xrdt", "rppd", FIR_DUMMY_DROP, 0.5, "dummy emitters 0.12 vcm below it")
    sheet.resistor("fir_buffer", "xrdb", "rppd", FIR_DUMMY_DIVIDER, 0.5, "dummy emitter divider, 50 uA from vcm")
    sheet.fixed("fir_buffer", "xmsin xmscal", "thick-oxide tail switch, 36 to 54 ohm at 1.25 mA",
                w=60.0, l=0.45, ng=10, m=1)
    sheet.fixed("fir_buffer", "xmgin xmgcal", "gate level shifter pull-down, beats its pull-up at 1.14 V",
                w=2.0, l=0.45, ng=1, m=1)
    sheet.fixed("fir_buffer", "xmhin xmhcal", "gate level shifter pull-up, weak", w=1.0, l=2.0, ng=1, m=1)
    sheet.fixed("fir", "xq0p xq0n", "main tap pair", nx_=2, m=1)
    sheet.fixed("fir_tap1", "xqdp xqdn", "dump pair, 2 x Nx=1 units as one instance", nx_=1, m=2)
    sheet.fixed("fir_vcas", "xrtop", "cascode bias top, one diode plus 0.52 V", w=1.0, l=52.26)
    sheet.fixed("fir_vcas", "xrs", "cascode bias offset, one diode plus 0.52 V", w=1.0, l=21.13)
    sheet.fixed("fir_vcas", "xc", "cascode base decoupling", w=20.0, l=20.0)
    for weight in (1, 2, 4, 8):
        sheet.fixed(f"fir_slice{weight}", "xp", "degeneration passed in", re="{re}")
    for weight in (1, 2, 4, 8, 16, 32):
        sheet.fixed(f"fir_tap_slice{weight}", "xp", "degeneration passed in", re="{re}")
    sheet.fixed("fir_inv", "xmn", "code bit inverter", w=0.5, l=0.13, ng=1, m=1)
    sheet.fixed("fir_inv", "xmp", "code bit inverter", w=1.0, l=0.13, ng=1, m=1)
    sheet.fixed("fir_switch", "xmn xmp", "width passed in", w="{w}", l=0.13, ng=1, m=1)
    sheet.fixed("fir_switch", "xmoff xmup", "switches of the unselected line's divider", w=0.5, l=0.13, ng=1, m=1)
    reason = "parks an unselected line at an eighth of VDD, 6 uA while unselected"
    sheet.resistor("fir_switch", "xrup", "rppd", FIR_PARK_DIVIDER * (1 - FIR_PARK_FRACTION), 0.5, reason)
    sheet.resistor("fir_switch", "xrdown", "rppd", FIR_PARK_DIVIDER * FIR_PARK_FRACTION, 0.5, reason)
    return sheet.rows


def sampler(tables):
    sheet = Sheet(tables, "sampler")

    # input stage
    sheet.fixed("sampler_input", "xd", "diode of Nx=1 units", nx_=1)
    sheet.derived("sampler_input", "xd", "m", multiplier(SAMPLER_DIODE_CURRENT, UNIT_CURRENT, 1),
                  "16 x Nx=1 units as one instance, 6.25 uA each")
    sheet.fixed("sampler_input", "xtpre", "Nx=8 units, 6:1 to the diode", nx_=SAMPLER_TAIL_NX)
    sheet.derived("sampler_input", "xtpre", "m", multiplier(SAMPLER_TAIL_CURRENT, UNIT_CURRENT, SAMPLER_TAIL_NX),
                  "0.6 mA at 6.25 uA per unit, one instance")
    sheet.resistor("sampler_input", "xre1 xre2", "rppd", SAMPLER_PREAMP_DEGENERATION, 2.0, "960 ohm per side")
    sheet.resistor("sampler_input", "xrlp xrln", "rppd", SAMPLER_PREAMP_LOAD, 2.0, "preamp pole near 15 GHz")
    sheet.fixed("sampler_input", "xqp1 xqp2", "unit devices for speed", nx_=1, m=1)

    # tail cascode and its gate reference
    density = SAMPLER_TAIL_CURRENT / SAMPLER_CASCODE_WIDTH
    sheet.fixed("sampler_input", "xmc", "0.34 V of Vds at ss_cold; wider slows the aperture, set by simulation",
                w=SAMPLER_CASCODE_WIDTH, l=CASCODE_LENGTH, ng=4, m=1)
    sheet.derived("sampler_input", "xmg", "w", CASCODE_REFERENCE_CURRENT / density,
                  f"replica at the cascode's {density * 1e6:g} uA/um", WIDTH_TOLERANCE)
    sheet.fixed("sampler_input", "xmg", "replica", l=CASCODE_LENGTH, ng=1, m=1)
    sheet.resistor("sampler_input", "xrg1", "rppd", CASCODE_REFERENCE_FEED, 0.5, "about 15 uA from VCC")
    sheet.resistor("sampler_input", "xrg2", "rppd", SAMPLER_TAIL_COLLECTOR / CASCODE_REFERENCE_CURRENT, 0.5,
                   f"{SAMPLER_TAIL_COLLECTOR:g} V under the replica, tail near 0.6 V")
    sheet.capacitor("sampler_input", "xcg", CASCODE_GATE_CAP, "holds the cascode gate")
    sheet.resistor("sampler_input", "xrb", "rppd", CASCODE_BLEED, 0.5, "idle bleed")

    # latch
    sheet.fixed("sampler", "xtmas xtsla", "Nx=8 units, 6:1 to the diode", nx_=SAMPLER_TAIL_NX)
    for names, current in (("xtsla", SAMPLER_TAIL_CURRENT), ("xtmas", SAMPLER_MASTER_CURRENT)):
        sheet.derived("sampler", names, "m", multiplier(current, UNIT_CURRENT, SAMPLER_TAIL_NX),
                      f"{current * 1e3:g} mA at 6.25 uA per unit, one instance")
    sheet.resistor("sampler", "xrmp xrmn", "rppd", SAMPLER_MASTER_LOAD, 4.0, "0.28 V per side")
    sheet.resistor("sampler", "xrbm xrbs", "rppd", SAMPLER_LATCH_BLEED, 0.5, "idle bleed of the latch tails")
    sheet.fixed("sampler", "xrsp xrsn", "slave load, set by simulation", w=2.0, l=3.2)
    sheet.fixed("sampler", "xqm1 xqm2 xqm3 xqm4 xqm5 xqm6 xqs1 xqs2 xqs3 xqs4 xqs5 xqs6 xqk1 xqk2",
                "unit devices for speed", nx_=1, m=1)
    sheet.fixed("sampler", "xtk1 xtk2", "one mirror unit of bias for each Cbc dummy", nx_=1, m=1)
    return sheet.rows


def sdac(tables):
    sheet = Sheet(tables, "sdac")
    sheet.derived("sdac", "xref", "m", SDAC_UNITS, "16 reference units")
    sheet.fixed("sdac", "xref", "same as the cell source", w=4.0, l=1.0, ng=1)
    for bit in range(SDAC_BITS):
        sheet.derived("sdac", f"xc{bit}", "m", 1 << bit, "binary weight")
    sheet.fixed("sdac", "xdiode xmirror", "lowers the diode by 14 mV at -40 C", nx_=2)
    sheet.fixed("sdac", "xdiode", "16 x Nx=2 units as one instance", m=16)
    sheet.fixed("sdac", "xmirror", "output units passed in, one instance", m="{units}")
    sheet.derived("lane", "xtrim0 xtrim1 xtrim2 xtrim3 xtrim4", "units", SDAC_TRIM_RATIO * SDAC_UNITS,
                  "trim mirror at 1.5 times its reference, for reach over the path's offset")
    total = SDAC_VCC / SDAC_CASCODE_BIAS
    reason = "cascode bias divider, 20 uA"
    sheet.resistor("sdac", "xrv1", "rppd", total * (1 - SDAC_VCL_FRACTION), 0.5, reason)
    sheet.resistor("sdac", "xrv2", "rppd", total * (SDAC_VCL_FRACTION - SDAC_VCM_FRACTION), 0.5, reason)
    sheet.resistor("sdac", "xrv3", "rppd", total * SDAC_VCM_FRACTION, 0.5, reason)
    sheet.resistor("sdac", "xrtl", "rppd", SDAC_SHIFT_TAIL, 1.0, "16 kohm level shift tail")
    sheet.fixed("sdac", "xr0", "keeps the high level 0.12 V below VCC, set by simulation", w=1.0, l=25.1)
    sheet.fixed("sdac", "xrcp xrcn", "0.15 to 0.3 V of steering, set by simulation", w=1.0, l=31.0)
    reason = "level shift base divider, low input at 0.72 VDD"
    sheet.resistor("sdac", "xrbp1 xrbn1", "rppd", SDAC_BASE_DIVIDER * SDAC_BASE_LOW, 0.5, reason)
    sheet.resistor("sdac", "xrbp2 xrbn2", "rppd", SDAC_BASE_DIVIDER * (1 - SDAC_BASE_LOW), 0.5, reason)
    sheet.fixed("sdac", "xqcas", "cascode", nx_=8, m=1)
    sheet.fixed("sdac", "xqsp xqsn xqlp xqln xqlcp xqlcn", "unit devices", nx_=1, m=1)
    sheet.fixed("sdac", "xfloor", "floor current, about 1/64 of a unit's w/l", w=1.0, l=16.0, ng=1, m=1)
    sheet.fixed("sdac_cell", "xsrc", "current source unit", w=4.0, l=1.0, ng=1, m=1)
    sheet.fixed("sdac_cell", "xsw", "unit switch, long to keep its leakage off at ff_hot", w=1.0, l=0.5, ng=1, m=1)
    logic = "minimum-size logic"
    sheet.fixed("sdac_inv", "xp", logic, w=1.0, l=0.13, ng=1, m=1)
    sheet.fixed("sdac_inv", "xn", logic, w=0.5, l=0.13, ng=1, m=1)
    sheet.fixed("sdac_nand", "xpa xpb xna xnb", logic, w=1.0, l=0.13, ng=1, m=1)
    return sheet.rows


def cml2cmos(tables):
    sheet = Sheet(tables, "cml2cmos")

    # HBT mirror, cascodes and their gate reference
    for name, current in (("xqd", C2C_DIODE_CURRENT), ("xqt", C2C_TAIL_CURRENT), ("xqsp", C2C_FOLLOWER_CURRENT),
                          ("xqsn", C2C_FOLLOWER_CURRENT), ("xqb", C2C_CMOS_BIAS)):
        sheet.derived("cml2cmos", name, "m", multiplier(current, C2C_UNIT_CURRENT, 1),
                      "12.5 uA per Nx=1 unit, one instance")
        sheet.fixed("cml2cmos", name, "mirror unit", nx_=1)
    for name, current in (("xmt", C2C_TAIL_CURRENT), ("xmsp", C2C_FOLLOWER_CURRENT), ("xmsn", C2C_FOLLOWER_CURRENT),
                          ("xmg", CASCODE_REFERENCE_CURRENT)):
        width = current / C2C_CASCODE_DENSITY
        sheet.derived("cml2cmos", name, "w", width, f"{current * 1e6:g} uA at {C2C_CASCODE_DENSITY * 1e6:g} uA/um",
                      WIDTH_TOLERANCE)
        sheet.derived("cml2cmos", name, "ng", max(1, round(width / C2C_CASCODE_FINGER)), "5 um fingers")
        sheet.fixed("cml2cmos", name, "3.3 V cascode", l=CASCODE_LENGTH, m=1)
    sheet.resistor("cml2cmos", "xrg1", "rppd", CASCODE_REFERENCE_FEED, 0.5, "about 15 uA from VCC")
    sheet.resistor("cml2cmos", "xrg2", "rppd", C2C_MIRROR_COLLECTOR / CASCODE_REFERENCE_CURRENT, 0.5,
                   f"mirror collectors near {C2C_MIRROR_COLLECTOR:g} V")
    sheet.capacitor("cml2cmos", "xcg", CASCODE_GATE_CAP, "holds the cascode gate")
    sheet.resistor("cml2cmos", "xrbt xrbp xrbn", "rppd", CASCODE_BLEED, 0.5, "idle bleeds")

    # level shift
    total = 77.0 + 117.0
    sheet.derived("cml2cmos", "xrdp xrdn", "l", C2C_DIVIDER * total, "0.6 divider of the follower string",
                  RESISTOR_TOLERANCE)
    sheet.derived("cml2cmos", "xrfp xrfn", "l", (1 - C2C_DIVIDER) * total, "0.6 divider of the follower string",
                  RESISTOR_TOLERANCE)
    sheet.fixed("cml2cmos", "xrdp xrdn xrfp xrfn xrup xrun xrap xran", "narrowest rppd", w=0.5)
    sheet.fixed("cml2cmos", "xrup xrun", "limiting swing, set by simulation", l=4.8)
    sheet.fixed("cml2cmos", "xrap xran", "preamplifier load, set by simulation", l=5.6)
    sheet.fixed("cml2cmos", "xcfp xcfn", "divider speed-up, set by simulation", w=4.1, l=4.1)
    sheet.fixed("cml2cmos", "xq1 xq2 xqfp xqfn", "unit devices", nx_=1, m=1)

    # CMOS bias
    sheet.fixed("cml2cmos", "xpb xpm", "1:1 pmos mirror", w=4.0, l=0.26, ng=1, m=1)
    sheet.fixed("cml2cmos", "xnb", "nmos mirror diode", w=C2C_NMOS_DIODE_WIDTH, l=0.26, ng=1, m=1)
    for name, current in zip(("xnta", "xntb", "xntc"), C2C_CMOS_TAILS):
        sheet.derived("cml2cmos", name, "w", C2C_NMOS_DIODE_WIDTH * current / C2C_CMOS_BIAS,
                      "mirror ratio to the 25 uA diode", WIDTH_TOLERANCE)
        sheet.fixed("cml2cmos", name, "same length as the diode", l=0.26, ng=1, m=1)

    # preamplifier, comparators and buffers
    hand = "set by simulation"
    for names, width in (("xna1 xna2", 4.0), ("xn1 xn2 xn5 xn6", 2.0), ("xp1 xp2 xp5 xp6", 3.0), ("xn3 xn7", 1.0),
                         ("xp3 xp7", 1.1), ("xn4 xn8", 1.5), ("xp4 xp8", 1.8), ("xnc1 xnc2", 0.15),
                         ("xpc1 xpc2 xnc3 xnc4", 0.3), ("xpc3 xpc4", 0.6)):
        sheet.fixed("cml2cmos", names, hand, w=width, l=0.13, ng=1, m=1)
    for names, width in (("xn3s xn7s", 2.0), ("xp3s xp7s", 2.2)):
        sheet.fixed("cml2cmos", names, "enable, twice its inverter device", w=width, l=0.13, ng=1, m=1)
    sheet.capacitor("cml2cmos", "xcd", C2C_TWIN_LOAD, "matches the load on out")

    # idle control
    for names, width in (("xpa xnkb xp3k xn7k", 0.3), ("xni", 0.5), ("xna", 0.15)):
        sheet.fixed("cml2cmos", names, hand, w=width, l=0.13, ng=1, m=1)
    sheet.fixed("cml2cmos", "xpi", "weak pmos puts the idle threshold near 0.4 V", w=0.15, l=2.0, ng=1, m=1)
    sheet.fixed("cml2cmos", "xnkp", "about 2 uA through the pmos diode in idle", w=0.15, l=12.0, ng=1, m=1)
    return sheet.rows


def bias(tables):
    sheet = Sheet(tables, "bias")
    sheet.fixed("bias", "xq1 xq2 xq3 xq5", "ptat and ctat units", nx_=1)
    sheet.fixed("bias", "xq1", "ptat diode, 2 x Nx=1 units as one instance", m=BIAS_DIODE_UNITS)
    sheet.derived("bias", "xq2", "m", BIAS_DENSITY_RATIO * BIAS_DIODE_UNITS,
                  "8:1 density against xq1's two units, one instance")
    sheet.derived("bias", "xq3", "m", BIAS_DENSITY_RATIO * BIAS_DIODE_UNITS, "copy of xq2 for the gated outputs' diode")
    sheet.fixed("bias", "xq5", "ctat device, 4 x Nx=1 units as one instance", m=BIAS_CTAT_UNITS)
    sheet.resistor("bias", "xr1", "rppd", BIAS_PTAT_RESISTANCE, 1.0, "delta vbe of 8:1 density at 10 uA")
    sheet.resistor("bias", "xr3", "rppd", BIAS_PTAT_RESISTANCE, 1.0, "copy of xr1")
    sheet.derived("bias", "xcpa", "m", BIAS_GATED_OUTPUTS * units(BIAS_OUTPUT, BIAS_PUNIT_CURRENT)
                  + round(BIAS_AMP_PTAT_UNITS), "gate area of the gated outputs' ptat units")
    sheet.fixed("bias", "xcpa", "pmos unit", w=BIAS_PUNIT_WIDTH, l=1.0, ng=2)
    sheet.resistor("bias", "xr5", "rppd", BIAS_CTAT_RESISTANCE, 0.5, "72 kohm ctat resistor")
    sheet.resistor("bias", "xrk", "rppd", BIAS_CTAT_LOAD, 0.5, "ctat load")
    sheet.capacitor("bias", "xcn5", BIAS_CN5, "dominant pole near 200 kHz")
    sheet.resistor("bias", "xrtop", "rppd", BIAS_VCM_RESISTANCE, 1.0, "vcm reference drop")
    sheet.resistor("bias", "xrsa xrsb", "rppd", BIAS_DEGENERATION, 0.5, "10 kohm source degeneration")
    sheet.derived("bias_out100", "xsrc", "m", units(BIAS_OUTPUT, BIAS_PUNIT_CURRENT), "100 uA of 10 uA units")
    sheet.fixed("bias_out100", "xsrc", "pmos unit", w=BIAS_PUNIT_WIDTH, l=1.0, ng=2)
    sheet.fixed("bias_punit", "xm", "10 uA pmos unit", w=BIAS_PUNIT_WIDTH, l=1.0, ng=2, m=1)
    sheet.fixed("bias_out100", "xsw", "drops under 5 mV at 100 uA", w=20.0, l=0.13, ng=4, m=1)
    sheet.fixed("bias_out100", "xpd", "idle pull-down", w=1.0, l=0.13, ng=1, m=1)
    sheet.derived("bias", "xoamp_p", "w", BIAS_AMP_PTAT_UNITS * BIAS_PUNIT_WIDTH / 4, "4.3 ptat units in four",
                  WIDTH_TOLERANCE)
    sheet.fixed("bias", "xoamp_p", "four fingers", l=1.0, ng=2, m=4)
    sheet.derived("bias", "xoamp_c", "w", BIAS_AMP_CTAT_UNITS * BIAS_PUNIT_WIDTH / 8, "5 ctat units in eight",
                  WIDTH_TOLERANCE)
    sheet.fixed("bias", "xoamp_c", "eight fingers", l=1.0, ng=2, m=8)
    sheet.fixed("bias", "xoamp_sw", "same switch as the gated outputs", w=20.0, l=0.13, ng=4, m=1)
    sheet.fixed("bias", "xoamp_pd", "idle pull-down", w=1.0, l=0.13, ng=1, m=1)
    sheet.derived("bias", "xmn0f", "m", units(BIAS_SINK, BIAS_PUNIT_CURRENT), "20 uA of 10 uA units")
    sheet.derived("bias", "xmt", "m", units(BIAS_TAIL_PTAT, BIAS_PUNIT_CURRENT),
                  "ptat half of the vcm amplifier tail, the ctat half is a unit on pc")
    for name in ("xmn0f", "xmt"):
        sheet.fixed("bias", name, "pmos unit", w=BIAS_PUNIT_WIDTH, l=1.0, ng=2)
    sheet.fixed("bias_nunit", "xm", "20 uA sink, long for output resistance", w=4.0, l=2.0, ng=1, m=1)
    sheet.fixed("bias", "xmnth1", "threshold reference sinks", count=6)
    sheet.fixed("bias", "xmz_p", "ptat share of the flat 21 uA, set by simulation", w=5.54, l=1.0, ng=2, m=1)
    sheet.fixed("bias", "xmz_c", "ctat share of the flat 21 uA, set by simulation", w=6.82, l=1.0, ng=2, m=2)
    sheet.fixed("bias", "xnzd xnz xntd xnt", "3.3 V sinks, set by simulation", w=160.0, l=4.0, ng=8, m=1)
    sheet.fixed("bias", "xcref", "vref decoupling", w=26.0, l=26.0)
    sheet.fixed("bias", "xma xmb", "3.3 V pair", w=40.0, l=1.0, ng=4, m=1)
    sheet.fixed("bias", "xml1 xml2", "3.3 V pmos load", w=400.0, l=0.5, ng=40, m=1)
    sheet.derived("bias", "xmpass", "w", BIAS_PASS_RATIO * 400.0, "ten times the load", WIDTH_TOLERANCE)
    sheet.fixed("bias", "xmpass", "same length as the load", l=0.5, ng=400, m=1)
    sheet.fixed("bias", "xrbleed", "bleed at 100 uA, set by simulation", w=1.0, l=65.51)
    sheet.fixed("bias", "xcc2", "miller capacitor, set by simulation", w=40.0, l=40.0)
    sheet.fixed("bias", "xmsk", "1 uA start-up sink", w=0.5, l=20.0, ng=1, m=1)
    sheet.fixed("bias", "xmsip xmsin", "start-up inverter", w=0.5, l=0.5, ng=1, m=1)
    sheet.fixed("bias", "xms1", "start-up pull", w=1.0, l=0.5, ng=1, m=1)
    sheet.fixed("bias", "xmsd", "diode under the start-up pull, raises its threshold to two", w=1.0, l=0.5,
                ng=1, m=1)
    sheet.fixed("bias", "xm7", "ctat diode, long to keep k5 high at fast cold mos", w=2.0, l=4.0, ng=1, m=1)
    sheet.fixed("bias", "xinp", "enable inverter", w=2.0, l=0.13, ng=1, m=1)
    sheet.fixed("bias", "xinn", "enable inverter", w=1.0, l=0.13, ng=1, m=1)
    return sheet.rows


def idac(tables):
    sheet = Sheet(tables, "idac")
    sheet.derived("idac", "xref", "m", units(IDAC_REFERENCE, IDAC_UNIT), "20 uA of 5 uA units")
    sheet.fixed("idac", "xref", "same as the cell source", w=10.0, l=2.0, ng=2)
    for bit in range(IDAC_BITS):
        sheet.derived("idac", f"xc{bit}", "m", 1 << bit, "binary weight")
    sheet.fixed("idac_cell", "xsrc", "10/2 for 0.15 V of overdrive", w=10.0, l=2.0, ng=2, value_m="{m}")
    sheet.fixed("idac_cell", "xsw", "unit switch", w=2.0, l=0.13, ng=1, value_m="{m}")
    sheet.fixed("idac_nand", "xpa xpb xna xnb", "minimum-size logic", w=1.0, l=0.13, ng=1, m=1)
    sheet.fixed("idac", "xinp", "enable inverter", w=1.0, l=0.13, ng=1, m=1)
    sheet.fixed("idac", "xinn", "enable inverter", w=0.5, l=0.13, ng=1, m=1)
    sheet.fixed("idac", "xpd", "idle pull-down", w=2.0, l=0.13, ng=1, m=1)
    return sheet.rows


# hand-sized logic, sizes as drawn
DESER_SIZES = """
deser_inv     xn                      w={wn} l=0.13 ng=1 m=1 | width passed in
deser_inv     xp                      w={wp} l=0.13 ng=1 m=1 | width passed in
deser_nand2   xna xnb                 w={wn} l=0.13 ng=1 m=1 | width passed in
deser_nand2   xpa xpb                 w={wp} l=0.13 ng=1 m=1 | width passed in
deser_oai211  xna xnb xnc xnd         w=1.5 l=0.13 ng=1 m=1  | three in series drive the word load buffer
deser_oai211  xpa xpb                 w=1 l=0.13 ng=1 m=1    | single pull-ups
deser_oai211  xpc xpd                 w=2 l=0.13 ng=1 m=1    | series pair twice the single pull-ups
deser_oai21   xna xnb xnc             w=0.6 l=0.13 ng=1 m=1  | ring correction gate
deser_oai21   xpa xpb xpc             w=1.2 l=0.13 ng=1 m=1  | r5 reaches the ring through one wide device
deser_store   xtn xn                  w=0.3 l=0.13 ng=1 m=1  | storage pass gate and inverter
deser_store   xtp xp                  w=0.6 l=0.13 ng=1 m=1  | storage pass gate and inverter
deser_store   xkn                     w=0.15 l=2 ng=1 m=1    | weak keeper, overdriven at ss_cold
deser_store   xkp                     w=0.15 l=1 ng=1 m=1    | weak keeper, overdriven at ss_cold
deser_latch   xtn                     w={tn} l={tl} ng=1 m=1 | pass gate passed in
deser_latch   xtp                     w={tp} l={tl} ng=1 m=1 | pass gate passed in
deser_latch   xn                      w={wn} l=0.13 ng=1 m=1 | width passed in
deser_latch   xp                      w={wp} l=0.13 ng=1 m=1 | width passed in
deser_latch   xfp1 xfp2 xfn1 xfn2     w=0.15 l=0.13 ng=1 m=1 | minimum clocked feedback
deser_flop    xmaster                 wn=0.45 wp=0.9         | master drives the slave's pass gate and inverter
deser_flop    xmaster                 tn={tn} tp={tp} tl={tl} | pass gate passed in
deser_flop    xslave                  wn={wn} wp={wp}        | width passed in
deser_rise    xfront                  wn=0.6 wp=1.2          | slave drives nine slots
deser_rise    xfront                  tn=0.15 tp=0.3 tl=0.26 | narrow long pass gate delays data as the clock stages do
deser_fall    xdrive                  wn=0.6 wp=1.2          | drives nine slots
deser         xgate                   wn=4 wp=4              | data clock gate, full swing into ckb at ss_cold
deser         xck xdivb xdiv xclkbuf  wn=2 wp=4              | clock drivers, full swing at ss_cold
deser         xclkin                  wn=1 wp=2              | light load on the clock converter
deser         xwclk2                  wn=1 wp=2              | word clock driver
deser         xr1 xr2 xr3 xr4 xr5     wn=0.6 wp=1.2          | ring outputs drive decoders and the next stage
deser         xen0 xen1 xen2 xen3 xen4 xen5 xen6 xen7 xen8  wn=0.45 wp=0.9 | each enable drives five slot pass gates
deser         xwordp                  wn=1 wp=2              | word load taper
deser         xwordn                  wn=3 wp=6              | word load taper, fifty pass gates on wb
deser         xwordd                  wn=2 wp=4              | word load taper, fifty pass gates on w
"""


def number(text):
    try:
        value = float(text)
    except ValueError:
        return text
    return int(value) if value.is_integer() and "." not in text else value


def deser(tables):
    sheet = Sheet(tables, "deser")
    for line in DESER_SIZES.strip().splitlines():
        sizes, reason = line.split("|")
        words = sizes.split()
        names = " ".join(word for word in words[1:] if "=" not in word)
        for word in words[1:]:
            if "=" in word:
                attribute, value = word.split("=")
                sheet.derived(words[0], names, attribute, number(value), "fixed", EXACT, reason.strip())
    return sheet.rows


BLOCKS = (rx_term, rx_pad, cml_amp, fir, sampler, sdac, cml2cmos, bias, idac, deser)


def size_all(tables):
    rows = []
    for block in BLOCKS:
        rows.extend(block(tables))
    return rows


def show(rows):
    block = None
    for row in rows:
        if row["block"] != block:
            block = row["block"]
            print(f"\n{block}")
            print(f"  {'subckt':16} {'device':8} {'size':6} {'value':>10}  rule")
        value = row["value"]
        text = f"{value:10.4g}" if isinstance(value, float) else f"{value!s:>10}"
        note = f" ({row['reason']})" if row["reason"] else ""
        print(f"  {row['subckt']:16} {row['instance']:8} {row['attribute']:6} {text}  {row['rule']}{note}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the sizes to this file")
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing"), help="table folder")
    args = parser.parse_args()
    try:
        rows = size_all(Tables(args.folder))
    except (TableError, ValueError) as error:
        sys.exit(f"sizing failed: {error}")
    if args.json:
        path = Path(args.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(rows, indent=1) + "\n")
        print(f"wrote {len(rows)} sizes to {path}")
    else:
        show(rows)


if __name__ == "__main__":
    main()
