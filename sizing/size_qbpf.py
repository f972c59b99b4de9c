#!/usr/bin/env python3
"""Simulation-free sizing of neg_gm, tail_dac and cap_bank from sg13_lv_nmos gm/ID tables."""

import argparse
import bisect
import functools
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import tank  # noqa: E402


class SizingError(Exception):
    pass


# target
F0 = 2.442e9
Q_TARGET = 30.0
Q_STRETCH = 80.0

# supply
VDD = 1.2
VDD_MIN = 1.14

# loads of the other blocks on the tank, per side, from their block benches at tt, 1.2 V
# (benches/gm_in.sp: signoff sim signoff/qbpf.toml gm_in --corner tt)
GM_IN_G = 34.7e-6      # gm_in cascode output conductance at f0
GM_IN_C = 32.0e-15     # gm_in cascode drain capacitance at f0
GM_IN_GM = 3.21e-3     # gm_in differential transconductance from the pins at f0
GM_IN_GM_FIRST = 4.92e-3  # the first cut's, 40 um pair, for the linearity record
FIRST_CUT_W = 18.5     # the first cut's pair, one unit a code step, for the same record
FIRST_CUT_L = 0.13
FIRST_CUT_FINGERS = 10
BUFFER_G = -28e-6      # follower gate: its source load makes the input conductance negative
BUFFER_C = 14.4e-15    # follower gate capacitance at f0

# bias contract
I_UNIT = 5e-6          # one mirror unit under a cascode
UNIT_W = 3.0           # mirror unit 3 um x 3 um: a ninth of the 1 um x 1 um unit's mismatch
MIRROR_L = 3.0         # variance, so the DAC's largest step stays within half an LSB
CASCODE_W = 1.0
CASCODE_L = 0.5
CASCODE_VDS = 0.3      # tail node over the cascode source
NCAS_ABOVE_NB = 0.35    # the bias tap: the 3 um mirror keeps 50 mV over Vdsat at the hot corners too
IREF_LOW = 0.8         # the DAC's range is held for Iref 20% low and 20% high
IREF_HIGH = 1.2

# Q code
DAC_BITS = 7
X_TOP_MIN = 1.10       # Gm0 Rp at the top code: 1.0 and 10% for the tables' error and the tank's spread
X_BOTTOM_MAX = 0.25    # Gm0 Rp at code 0, under 0.3
Q_STEP_MAX = 2.0
DAC_SWITCH_L = 0.13
DAC_SWITCH_DROP = 0.01  # bit switch drop at ss_cold, 1.14 V
DAC_LSB_UNITS = (1, 2, 3)  # mirror units a code step: the DAC's full scale follows the pair's current
HEADROOM_MIN = 0.05    # every DAC device over its Vdsat at ss_cold, 1.14 V, Q = 80 code

# pair
PAIR_LENGTHS = (0.13, 0.18, 0.25)
PAIR_FINGER_MAX = 2.0
PAIR_W_STEP = 0.5
PAIR_W_COUNT = 120

# bank
BANK_BITS = 5
BANK_SPAN = 0.07       # +/- f0 at tt
BANK_SPAN_MARGIN = 0.02
BANK_LOSS_TARGET = 0.055  # share of the tank's loss at the f0 code: the worst code stays in the 10%
                         # budget, and the switches small enough for C_par
BANK_LOSS_BUDGET = 0.10
BANK_STEP_MAX = 15e6
SPARE_CODES = 4        # bank codes beyond the corners' f0 codes at each end
SWITCH_L = 0.13
SWITCH_W_STEP = 0.1
SWITCH_W_COUNT = 200
R_BIAS = 40e3          # inner node to vss
R_GATE = 20e3          # switch gate to its code pin
RPPD_W = 0.5

# budgets
C_PAR_MAX = 0.45e-12
DRAWN_OVER_MAX = 40e-15  # the drawn core's extraction over the wire loads it replaced, a side

# the drawn core on tp and tn, a side, from its extraction at tt (signoff run signoff/NAME.toml, pex)
DRAWN_PAIR_C = 17.9e-15    # neg_gm: straps and drawn drain junctions over the schematic (c_side_ff, 60.8 against 42.9 fF)
DRAWN_BANK_C = 27.1e-15    # cap_bank: tp and tn rails and plate tabs, 20.8 fF, and 3.17 fF tp to tn counted twice
REPLACED_C = 16.0e-15      # the marked loads these replaced: bank rail 10 fF, pair straps 5 fF, crossing 0.5 fF twice
SWITCH_LAYOUT_C = 0.45e-15  # cap_bank: each inner node's drawn capacitance a um of switch width (strips, spine,
                            # plate straps), fitted to the extraction's +67, +36 and 0 fF at codes 0, 15 and 31

# two-tone test of the iip3 bench: tones f0 -/+ 10 MHz from a 100 ohm differential source
TONE_OFFSET = 10e6
R_SOURCE = 100.0
SWING_FIT = 0.3        # tank amplitude range of the pair's cubic fit, V differential
CORE_CURRENT_MAX = 0.8e-3

# kit: cap_cmim 1.5 fF/um2 and 40 aF/um of edge, corners scale the area term by 0.9 and 1.1, 55 mOhm;
# rppd 260 ohm/sq, +/-10%, end capacitance 90 aF/um2 and 25 aF/um of the head
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18
MIM_MIN = 1.14
MIM_R = 55e-3          # series plate resistance of each cap_cmim
RPPD_SHEET = 260.0
RPPD_AREA = 90e-18
RPPD_EDGE = 25e-18
RPPD_HEAD = 0.86
GRID = 0.01

TABLE_COLUMNS = ("l_um", "vsb_v", "vds_v", "vgs_v", "id_w", "gm_w", "gds_w", "gm_id", "gm_gds",
                 "cgg_w", "cdd_w", "cgd_w", "cdg_w")


@dataclass(frozen=True)
class Corner:
    name: str
    table: str
    celsius: float
    mim: float
    rppd: float


CORNERS = (
    Corner("tt", "sg13_lv_nmos_tt_27c.csv", 27.0, 1.0, 1.0),
    Corner("ss_hot", "sg13_lv_nmos_ss_85c.csv", 85.0, 1.1, 1.1),
    Corner("ss_cold", "sg13_lv_nmos_ss_m40c.csv", -40.0, 1.1, 1.1),
    Corner("ff_cold", "sg13_lv_nmos_ff_m40c.csv", -40.0, 0.9, 0.9),
)


# tables

class DeviceTable:
    """sg13_lv_nmos per um of width on an (L, VSB, VDS, VGS) grid, read from sizing/gmid.sp's output."""

    def __init__(self, path, label):
        self.path = label
        if not Path(path).is_file():
            raise SizingError(f"missing table {label}: run 'make tables'")
        rows = []
        with open(path, encoding="ascii", errors="replace") as handle:
            header = None
            for number, line in enumerate(handle, 1):
                line = line.strip()
                if not line or line.startswith("#"):
                    continue
                fields = [field.strip() for field in line.split(",")]
                if header is None:
                    if tuple(fields) != TABLE_COLUMNS:
                        raise SizingError(f"garbled table {label}: line {number}: header is not {','.join(TABLE_COLUMNS)}")
                    header = fields
                    continue
                if len(fields) != len(TABLE_COLUMNS):
                    raise SizingError(f"garbled table {label}: line {number}: {len(fields)} fields, not {len(TABLE_COLUMNS)}")
                try:
                    values = tuple(float(field) for field in fields)
                except ValueError:
                    raise SizingError(f"garbled table {label}: line {number}: not a number") from None
                if not all(math.isfinite(value) for value in values):
                    raise SizingError(f"garbled table {label}: line {number}: not a finite number")
                rows.append(values)
        if header is None or not rows:
            raise SizingError(f"garbled table {label}: no data")
        grid = {}
        for row in rows:
            grid.setdefault(row[0], {}).setdefault(row[1], {}).setdefault(row[2], {})[row[3]] = row
        vgs_grid = None
        for length, by_vsb in grid.items():
            if len(by_vsb) < 2:
                raise SizingError(f"garbled table {label}: L {length} um has fewer than two VSB points")
            for vsb, by_vds in by_vsb.items():
                if len(by_vds) < 2:
                    raise SizingError(f"garbled table {label}: L {length} um, VSB {vsb} V has fewer than two VDS points")
                for vds, by_vgs in by_vds.items():
                    points = sorted(by_vgs)
                    if vgs_grid is None:
                        vgs_grid = points
                    if points != vgs_grid or len(points) < 2:
                        raise SizingError(f"garbled table {label}: L {length} um, VSB {vsb} V, VDS {vds} V lacks VGS points")
        self.lengths = sorted(grid)
        self.vgs = vgs_grid
        self.vsb = {length: sorted(by_vsb) for length, by_vsb in grid.items()}
        self.vds = {(length, vsb): sorted(by_vds) for length, by_vsb in grid.items() for vsb, by_vds in by_vsb.items()}
        self.rows = {(length, vsb, vds): [by_vds[vds][vgs] for vgs in vgs_grid]
                     for length, by_vsb in grid.items() for vsb, by_vds in by_vsb.items() for vds in by_vds}

    def value(self, column, length, vds, vgs, vsb=0.0):
        """Interpolated per-um value at one of the table's lengths; linear beyond the grid's ends."""
        index = TABLE_COLUMNS.index(column)
        key = next((l for l in self.lengths if abs(l - length) < 1e-9), None)
        if key is None:
            raise SizingError(f"table {self.path} has no L = {length} um")
        j = _bracket(self.vgs, vgs)
        g0, g1 = self.vgs[j], self.vgs[j + 1]
        t = (vgs - g0) / (g1 - g0)

        def at_vds(vsb_point):
            points = self.vds[(key, vsb_point)]
            i = _bracket(points, vds)
            v0, v1 = points[i], points[i + 1]
            s = (vds - v0) / (v1 - v0)
            low = self.rows[(key, vsb_point, v0)]
            high = self.rows[(key, vsb_point, v1)]
            return ((low[j][index] * (1.0 - t) + low[j + 1][index] * t) * (1.0 - s)
                    + (high[j][index] * (1.0 - t) + high[j + 1][index] * t) * s)

        vsb_points = self.vsb[key]
        k = _bracket(vsb_points, vsb)
        b0, b1 = vsb_points[k], vsb_points[k + 1]
        u = (vsb - b0) / (b1 - b0)
        return at_vds(b0) * (1.0 - u) + at_vds(b1) * u

    def current(self, length, vds, vgs, vsb=0.0):
        """Drain current per um, cubic in VGS between grid points with gm as its slope, so that a
        third-order term taken from it is the device's and not the linear interpolation's."""
        j = _bracket(self.vgs, vgs)
        g0, g1 = self.vgs[j], self.vgs[j + 1]
        h = g1 - g0
        t = (vgs - g0) / h
        y0, y1 = (self.value("id_w", length, vds, g, vsb) for g in (g0, g1))
        d0, d1 = (self.value("gm_w", length, vds, g, vsb) * h for g in (g0, g1))
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * y0 + (t ** 3 - 2 * t ** 2 + t) * d0
                + (-2 * t ** 3 + 3 * t ** 2) * y1 + (t ** 3 - t ** 2) * d1)


def _bracket(points, x):
    """Index of the grid interval holding x, the end intervals beyond the grid."""
    return min(max(bisect.bisect_right(points, x) - 1, 0), len(points) - 2)


def load_tables(folder):
    folder = Path(folder)
    return {corner.name: DeviceTable(folder / corner.table, f"{folder.as_posix()}/{corner.table}")
            for corner in CORNERS}


def solve_increasing(function, target, low, high, what):
    """x in [low, high] with function(x) = target, function increasing; bounded bisection."""
    if function(high) < target:
        raise SizingError(f"target not reachable from the tables: {what}")
    if function(low) > target:
        return low
    for _ in range(48):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# devices from the tables

@dataclass(frozen=True)
class PairPoint:
    vgs: float
    current: float     # one transistor
    gm: float
    gds: float
    capacitance: float  # per side: Cgg + Cdd + Cgd + Cdg, drain and gate in antiphase

    @property
    def gm0(self):
        return tank.gm0(self.gm, self.gds)


def pair_point(table, length, width, vgs):
    """One transistor of the cross-coupled pair: gate and drain sit at vdd, so VDS = VGS, and its source at vdd - VGS."""
    def value(column):
        return table.value(column, length, vgs, vgs, VDD - vgs) * width
    return PairPoint(vgs=vgs, current=value("id_w"), gm=value("gm_w"), gds=value("gds_w"),
                     capacitance=value("cgg_w") + value("cdd_w") + value("cgd_w") + value("cdg_w"))


def pair_at_current(table, length, width, current):
    if current <= 0.0:
        return PairPoint(0.0, 0.0, 0.0, 0.0, pair_point(table, length, width, 0.0).capacitance)
    vgs = solve_increasing(lambda v: pair_point(table, length, width, v).current, current,
                           table.vgs[0], table.vgs[-1], f"pair current {current * 1e6:.1f} uA at W {width} um")
    return pair_point(table, length, width, vgs)


def pair_at_gm0(table, length, width, gm0):
    top = min(table.vgs[-1], 1.0)
    vgs = solve_increasing(lambda v: pair_point(table, length, width, v).gm0, gm0,
                           table.vgs[0], top, f"pair Gm0 {gm0 * 1e3:.3f} mS at W {width} um, L {length} um")
    return pair_point(table, length, width, vgs)


def pair_cubic(table, length, width, tail):
    """The pair's differential current against the tank's differential voltage v, as g1 v + g3 v^3.

    M1's gate sits at vdd - v/2 and its drain at vdd + v/2, M2's the other way round, and the
    common source where their currents add to the tail. A fifth-order term is fitted too, over
    +/- SWING_FIT, so that it does not fold into g3.
    """
    def currents(v):
        def one(vs, sign):
            return table.current(length, VDD + sign * v / 2.0 - vs, VDD - sign * v / 2.0 - vs, vs) * width

        vs = solve_increasing(lambda x: -(one(x, 1.0) + one(x, -1.0)), -tail, 0.0, VDD,
                              f"pair source at {tail * 1e6:.0f} uA")
        return 0.5 * (one(vs, 1.0) - one(vs, -1.0))

    points = numpy.linspace(-SWING_FIT, SWING_FIT, 31)
    values = [currents(v) for v in points]
    g1, g3, _ = numpy.linalg.lstsq(numpy.stack([points, points ** 3, points ** 5], axis=1), values, rcond=None)[0]
    return float(g1), float(g3)


def diode_vgs(table, length, width, current):
    return solve_increasing(lambda v: table.value("id_w", length, v, v) * width, current,
                            table.vgs[0], table.vgs[-1], f"diode at {current * 1e6:.1f} uA")


def saturated_vgs(table, length, width, current, vds, vsb=0.0):
    return solve_increasing(lambda v: table.value("id_w", length, vds, v, vsb) * width, current,
                            table.vgs[0], table.vgs[-1], f"device at {current * 1e6:.1f} uA")


def cascode_source(table, current, ncas, vds):
    """Source of a cascode unit with its gate at ncas, bulk at vss."""
    return solve_increasing(lambda vs: vs + saturated_vgs(table, CASCODE_L, CASCODE_W, current, vds, vs), ncas,
                            0.0, ncas, "cascode source")


def vdsat(table, length, vgs, vds):
    """2 ID / gm, and never under 4 kT/q."""
    gm_id = table.value("gm_id", length, vds, vgs)
    return max(2.0 / gm_id, 0.1) if gm_id > 0 else 0.1


# passives

def mim_capacitance(side, corner_factor=1.0):
    return corner_factor * MIM_AREA * side * side + MIM_EDGE * 4.0 * side


def mim_side(capacitance):
    """Square cap_cmim side (um, on the grid) for a capacitance at typical."""
    a, b, c = MIM_AREA, 4.0 * MIM_EDGE, -capacitance
    side = (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
    side = max(MIM_MIN, round(side / GRID) * GRID)
    return round(side, 2)


def rppd_length(resistance):
    return round(max(0.5, resistance * (RPPD_W + 0.006) / RPPD_SHEET) / GRID) * GRID


def rppd_resistance(length, corner_factor=1.0):
    return corner_factor * RPPD_SHEET * length / (RPPD_W + 0.006)


def rppd_end_capacitance(length):
    return RPPD_AREA * 0.5 * (length + RPPD_HEAD) * RPPD_W + RPPD_EDGE * (length + RPPD_HEAD + RPPD_W)


# inductor and wire loads

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SizingError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def read_inductor(path, label):
    """Differential pi-model (Ls, Rs, Csub, Rsub, TC1) of the centre-tapped inductor netlist."""
    if not Path(path).is_file():
        raise SizingError(f"missing inductor model {label}")
    inductors, couplings, series, substrate_r, substrate_c = {}, [], [], [], []
    tc1 = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "l":
            inductors[words[0].lower()] = spice_number(words[3])
        elif kind == "k":
            couplings.append(spice_number(words[3]))
        elif kind == "r":
            value = spice_number(words[3])
            nodes = {words[1].lower(), words[2].lower()}
            if "ct" in nodes:
                series.append(value)
                for word in words[4:]:
                    if word.lower().startswith("tc1="):
                        tc1 = spice_number(word.split("=")[1])
            elif "sub" in nodes:
                substrate_r.append(value)
        elif kind == "c":
            substrate_c.append(spice_number(words[3]))
    if len(inductors) != 2 or len(couplings) != 1 or len(series) != 2 or len(substrate_r) != 2 or len(substrate_c) != 2:
        raise SizingError(f"inductor model {label}: expected two coupled halves, two series and two substrate branches")
    halves = list(inductors.values())
    return {
        "ls": sum(halves) + 2.0 * couplings[0] * math.sqrt(halves[0] * halves[1]),
        "rs": sum(series),
        "csub": 1.0 / sum(1.0 / c for c in substrate_c),
        "rsub": sum(substrate_r),
        "tc1": tc1,
    }


def read_wire_loads(path, label):
    """Per side capacitance of the marked wire loads on tp and tn in the top level."""
    if not Path(path).is_file():
        raise SizingError(f"missing top level {label}")
    sides = {"tp": 0.0, "tn": 0.0}
    marked = False
    found = False
    for line in Path(path).read_text().splitlines():
        text = line.strip().lower()
        if text.startswith("* estimated wire loads"):
            marked = True
            continue
        if not marked or not text or text.startswith("*"):
            continue
        if text.startswith(".ends"):
            break
        words = text.split()
        if words[0][0] != "c":
            continue
        found = True
        a, b, value = words[1], words[2], spice_number(words[3])
        if {a, b} == {"tp", "tn"}:
            sides["tp"] += tank.side_capacitance(value)
            sides["tn"] += tank.side_capacitance(value)
        elif a in sides or b in sides:
            sides[a if a in sides else b] += value
    if not found:
        raise SizingError(f"top level {label}: no capacitors under '* estimated wire loads'")
    return sides


# capacitor bank, per side

@dataclass(frozen=True)
class Switch:
    ron: float         # channel, tp side to tn side, gate at vdd
    goff: float
    coff: float        # drain to ground, gate and source grounded, with the drawn inner node


@functools.lru_cache(maxsize=None)
def switch_at(table, width):
    return Switch(ron=1.0 / (table.value("gds_w", SWITCH_L, 0.0, VDD) * width),
                  goff=max(table.value("gds_w", SWITCH_L, 0.0, 0.0), 0.0) * width,
                  coff=(table.value("cdd_w", SWITCH_L, 0.0, 0.0) + SWITCH_LAYOUT_C) * width)


def bit_admittance(cb, switch, on, r_bias, c_end, frequency):
    """tp - Cb - inner node - switch - inner node - Cb - tn, per side; the inner node has rppd to vss."""
    w = tank.angular(frequency)
    channel = tank.side_conductance(1.0 / switch.ron if on else switch.goff)
    inner = channel + 1.0 / r_bias + 1j * w * (switch.coff + c_end)
    return 1.0 / (MIM_R + 1.0 / (1j * w * cb) + 1.0 / inner)


def fixed_admittance(side, corner_factor, frequency):
    """The two antiparallel fixed MIMs bridging tp and tn, per side."""
    capacitance = tank.side_capacitance(2.0 * mim_capacitance(side, corner_factor))
    return 1.0 / (tank.side_resistance(MIM_R / 2.0) + 1.0 / (1j * tank.angular(frequency) * capacitance))


@dataclass
class Bank:
    switch_unit: float
    bits: list            # (mim side, switch width, fingers)
    fixed_side: float     # MIM side of each of the two fixed capacitors
    r_bias_length: float
    r_gate_length: float
    delta_c: float

    def admittance(self, code, table, corner, frequency):
        total = fixed_admittance(self.fixed_side, corner.mim, frequency)
        r_bias = rppd_resistance(self.r_bias_length, corner.rppd)
        c_end = rppd_end_capacitance(self.r_bias_length)
        for bit, (side, width, _) in enumerate(self.bits):
            total += bit_admittance(mim_capacitance(side, corner.mim), switch_at(table, width),
                                    bool(code >> bit & 1), r_bias, c_end, frequency)
        return total

    def parasitic(self, table, corner, frequency):
        """C_par share of the bank: every bit off, no fixed capacitor."""
        y = self.admittance(0, table, corner, frequency) - fixed_admittance(self.fixed_side, corner.mim, frequency)
        return y.imag / tank.angular(frequency)


def bit_step(cb, switch, r_bias, c_end, frequency):
    w = tank.angular(frequency)
    on = bit_admittance(cb, switch, True, r_bias, c_end, frequency).imag / w
    off = bit_admittance(cb, switch, False, r_bias, c_end, frequency).imag / w
    return on - off


def pair_fingers(width):
    """A multiple of four: the ABBA / BAAB rows then put both devices' centroids at the centre."""
    return 4 * max(1, math.ceil(width / (4.0 * PAIR_FINGER_MAX) - 1e-9))


def fingers_for(width, finger_max):
    return 2 * max(1, math.ceil(width / (2.0 * finger_max) - 1e-9))


def on_grid_width(width, fingers):
    finger = max(0.15, round(width / fingers / GRID) * GRID)
    return round(finger * fingers, 2)


# tank at a corner, per side

@dataclass
class Tank:
    corner: Corner
    lp: float
    g_inductor: float
    c_inductor: float
    c_other: float     # pair, gm_in, buffer, wires
    g_other: float     # gm_in, buffer


def inductor_at(inductor, celsius):
    rs = inductor["rs"] * (1.0 + inductor["tc1"] * (celsius - 27.0))
    return tank.pi_to_parallel(inductor["ls"], rs, inductor["csub"], inductor["rsub"], F0)


def make_tank(inductor, corner, c_pair, wires):
    parallel = inductor_at(inductor, corner.celsius)
    return Tank(corner=corner,
                lp=tank.side_inductance(parallel.lp),
                g_inductor=1.0 / tank.side_resistance(parallel.rp),
                c_inductor=tank.side_capacitance(parallel.cp),
                c_other=c_pair + GM_IN_C + BUFFER_C + wires,
                g_other=GM_IN_G + BUFFER_G)


@dataclass(frozen=True)
class Operating:
    code: int
    frequency: float
    g_bank: float
    rp: float
    capacitance: float
    q0: float


def at_code(tank_state, bank, table, code):
    """Bank code resonance: the bank is evaluated at f0 and the tank then solved for its resonance."""
    y = bank.admittance(code, table, tank_state.corner, F0)
    capacitance = tank_state.c_inductor + tank_state.c_other + y.imag / tank.angular(F0)
    frequency = tank.resonance(tank_state.lp, capacitance)
    rp = tank.parallel_resistance(1.0 / tank_state.g_inductor, 1.0 / tank_state.g_other if tank_state.g_other else math.inf,
                                  1.0 / y.real)
    return Operating(code=code, frequency=frequency, g_bank=y.real, rp=rp, capacitance=capacitance,
                     q0=tank.q0(rp, tank_state.lp, frequency))


def f0_code(tank_state, bank, table):
    return min((at_code(tank_state, bank, table, code) for code in range(2 ** BANK_BITS)),
               key=lambda op: (abs(op.frequency - F0), op.code))


@functools.lru_cache(maxsize=None)
def bank_bits(table, unit, delta_c, r_bias, c_end, frequency):
    """MIM and switch of each bit for a binary step, or None where the switch is too small for its step."""
    bits = []
    for bit in range(BANK_BITS):
        fingers = fingers_for(unit * 2 ** bit, PAIR_FINGER_MAX)
        width = on_grid_width(unit * 2 ** bit, fingers)
        switch = switch_at(table, width)
        target = delta_c * 2 ** bit
        # the step peaks and falls again as Cb outgrows the switch; keep Cb under four steps
        if bit_step(4.0 * target, switch, r_bias, c_end, frequency) < target:
            return None
        cb = solve_increasing(lambda c: bit_step(c, switch, r_bias, c_end, frequency), target,
                              target, 4.0 * target, f"bank bit {bit} step {target * 1e15:.2f} fF")
        bits.append((mim_side(cb), width, fingers))
    return tuple(bits)


def design_bank(tank_tt, table_tt):
    """Binary bits of equal step per LSB, switch width for the loss target, fixed MIM to centre the range."""
    c_total = tank.tank_capacitance(F0, tank_tt.lp)
    c_high_f = c_total / (1.0 + BANK_SPAN) ** 2
    c_low_f = c_total / (1.0 - BANK_SPAN) ** 2
    delta_c = (c_low_f - c_high_f) * (1.0 + BANK_SPAN_MARGIN) / (2 ** BANK_BITS - 1)
    r_bias_length = rppd_length(R_BIAS)
    r_gate_length = rppd_length(R_GATE)
    r_bias = rppd_resistance(r_bias_length)
    c_end = rppd_end_capacitance(r_bias_length)
    corner = CORNERS[0]
    chosen = None
    for step in range(1, SWITCH_W_COUNT + 1):
        unit = round(step * SWITCH_W_STEP, 2)
        bits = bank_bits(table_tt, unit, delta_c, r_bias, c_end, F0)
        if bits is None:
            continue
        bank = Bank(switch_unit=unit, bits=list(bits), fixed_side=MIM_MIN, r_bias_length=r_bias_length,
                    r_gate_length=r_gate_length, delta_c=delta_c)
        # fixed MIM: code 0 half way inside its window at tt
        c_switched = bank.admittance(2 ** BANK_BITS - 1, table_tt, corner, F0).imag / tank.angular(F0)
        c_zero = bank.admittance(0, table_tt, corner, F0).imag / tank.angular(F0)
        span = c_switched - c_zero
        if span < c_low_f - c_high_f:
            raise SizingError("target not reachable: the bank's bits do not span the tuning range")
        c_fixed_small = fixed_admittance(MIM_MIN, 1.0, F0).imag / tank.angular(F0)
        c_rest = tank_tt.c_inductor + tank_tt.c_other + (c_zero - c_fixed_small)
        code_zero_target = 0.5 * (c_high_f + (c_low_f - span))
        # two MIMs bridge tp and tn
        fixed_side_c = (code_zero_target - c_rest) / tank.side_capacitance(2.0)
        if fixed_side_c <= mim_capacitance(MIM_MIN):
            raise SizingError(
                f"target not reachable: C_par {c_rest * 1e15:.0f} fF a side leaves no room for the bank at {F0 / 1e9:.3f} GHz")
        bank.fixed_side = mim_side(fixed_side_c)
        op = f0_code(tank_tt, bank, table_tt)
        g_total = 1.0 / op.rp
        if op.g_bank <= BANK_LOSS_TARGET * g_total:
            chosen = bank
            break
    if chosen is None:
        raise SizingError("target not reachable: no bank switch meets the loss target")
    return chosen


# tail DAC and pair

def x_at(tank_state, op, table, length, width, tail):
    point = pair_at_current(table, length, width, tail / 2.0)
    return point.gm0 * op.rp, point


def q_at(op, x):
    return tank.q_enh(op.q0, x / op.rp, op.rp)


@dataclass
class Candidate:
    length: float
    width: float
    fingers: int
    bank: Bank
    tanks: dict
    ops: dict
    base: int
    c_pair: float
    units: dict           # (corner, Iref factor): one unit's current
    lsb: int = 1          # mirror units a code step

    def tail(self, corner_name, code, iref=1.0):
        return (self.base + self.lsb * code) * self.units[(corner_name, iref)]


def build(inductor, tables, wires, length, width, fingers, units, lsb=1):
    table_tt = tables["tt"]
    c_pair = pair_point(table_tt, length, width, 0.5).capacitance
    bank = None
    for _ in range(8):
        tank_tt = make_tank(inductor, CORNERS[0], c_pair, wires)
        bank = design_bank(tank_tt, table_tt)
        op = f0_code(tank_tt, bank, table_tt)
        x = tank.gm0_rp_for(op.q0, Q_TARGET)
        if x <= 0.0:
            raise SizingError(f"target not reachable: Q {Q_TARGET:g} is not above the tank's Q0 {op.q0:.2f}")
        point = pair_at_gm0(table_tt, length, width, x / op.rp)
        if abs(point.capacitance - c_pair) < 1e-18:
            break
        c_pair = point.capacitance
    tanks, ops = {}, {}
    for corner in CORNERS:
        tanks[corner.name] = make_tank(inductor, corner, c_pair, wires)
        ops[corner.name] = f0_code(tanks[corner.name], bank, tables[corner.name])
    base = 0
    for count in range(0, 64):
        worst = max(x_at(tanks[c.name], ops[c.name], tables[c.name], length, width,
                         count * units[(c.name, IREF_HIGH)])[0]
                    for c in CORNERS)
        if worst > X_BOTTOM_MAX:
            break
        base = count
    return Candidate(length, width, fingers, bank, tanks, ops, base, c_pair, units, lsb)


TOP_CODE = 2 ** DAC_BITS - 1


def range_ok(candidate, tables):
    for corner in CORNERS:
        x, _ = x_at(candidate.tanks[corner.name], candidate.ops[corner.name], tables[corner.name],
                    candidate.length, candidate.width, candidate.tail(corner.name, TOP_CODE, IREF_LOW))
        if x < X_TOP_MIN:
            return False
    return True


def headroom_ok(candidate, tables, switch_ron):
    """The DAC's devices at least HEADROOM_MIN over Vdsat at ss_cold, 1.14 V, at the Q = 80 code, Iref 20% high."""
    try:
        code80 = code_for_q(candidate, tables, "ss_cold", Q_STRETCH, IREF_HIGH)[0]
    except SizingError:
        return False
    head = headroom(candidate, tables, candidate.tail("ss_cold", code80, IREF_HIGH), switch_ron, IREF_HIGH)
    return min(head["mirror_margin"], head["cascode_margin"]) >= HEADROOM_MIN


def q_steps(candidate, tables):
    """Each corner's largest Q step at its Q = 30 code, over Iref 20% low, nominal and 20% high."""
    steps = {}
    for corner in CORNERS:
        worst = 0.0
        for iref in (IREF_LOW, 1.0, IREF_HIGH):
            code = code_for_q(candidate, tables, corner.name, Q_TARGET, iref)[0]
            worst = max(worst, q_step(candidate, tables, corner.name, code, iref))
        steps[corner.name] = worst
    return steps


def bank_margins(candidate, tables):
    """The bank's f0 at codes 0 and 31 at tt, and its spare codes below and above the corners' f0 codes."""
    tank_tt = candidate.tanks["tt"]
    top_f = at_code(tank_tt, candidate.bank, tables["tt"], 0).frequency
    bottom_f = at_code(tank_tt, candidate.bank, tables["tt"], 2 ** BANK_BITS - 1).frequency
    codes = [candidate.ops[c.name].code for c in CORNERS]
    return top_f, bottom_f, min(codes), 2 ** BANK_BITS - 1 - max(codes)


def bank_ok(candidate, tables):
    top_f, bottom_f, spare_low, spare_high = bank_margins(candidate, tables)
    return (top_f >= F0 * (1 + BANK_SPAN) and bottom_f <= F0 * (1 - BANK_SPAN)
            and min(spare_low, spare_high) >= SPARE_CODES)


def c_par_of(candidate, tables):
    tank_tt = candidate.tanks["tt"]
    return tank_tt.c_inductor + tank_tt.c_other + candidate.bank.parasitic(tables["tt"], CORNERS[0], F0)


@dataclass
class Linearity:
    gm_id: float
    vov_eff: float        # 2 / (gm/ID)
    g3: float             # differential, A/V^3
    r_enh: float          # differential, at f0
    swing: float          # tank amplitude a tone at the intercept, V differential
    v_pin: float          # source amplitude a tone at the intercept, V differential
    iip3_dbm: float


def linearity(candidate, tables, corner_name, code, gm_in=GM_IN_GM):
    """Two-tone intercept of the trimmed filter, the pair's IM3 weighed against the enhanced tank."""
    table = tables[corner_name]
    op = candidate.ops[corner_name]
    tail = candidate.tail(corner_name, code)
    x, point = x_at(candidate.tanks[corner_name], op, table, candidate.length, candidate.width, tail)
    q = q_at(op, x)
    r_enh = tank.differential_resistance(op.rp) * q / op.q0
    _, g3 = pair_cubic(table, candidate.length, candidate.width, tail)
    swing = tank.ip3_swing(g3, tank.lorentz(r_enh, q, F0, 3.0 * TONE_OFFSET))
    v_pin = swing / (gm_in * tank.lorentz(r_enh, q, F0, TONE_OFFSET))
    gm_id = point.gm / point.current
    return Linearity(gm_id, 2.0 / gm_id, g3, r_enh, swing, v_pin, tank.available_dbm(v_pin, R_SOURCE))


@dataclass
class Trial:
    lsb: int
    length: float
    candidate: object     # None where no width meets the range and the headroom
    c_par: float = 0.0
    q_step: float = 0.0
    current: float = 0.0
    iip3: object = None
    refused: str = ""


def narrowest(inductor, tables, wires, units, switch_ron, length, lsb):
    """The narrowest pair whose top Q code passes Gm0 Rp = 1.1 at every corner and whose tail
    leaves the DAC its headroom: both grow with W, so a bisection on the width grid finds it."""
    def at(step):
        width = step * PAIR_W_STEP
        fingers = pair_fingers(width)
        return build(inductor, tables, wires, length, on_grid_width(width, fingers), fingers, units, lsb)

    def ok(candidate):
        return range_ok(candidate, tables) and headroom_ok(candidate, tables, switch_ron)

    low, high = 4, PAIR_W_COUNT
    found = at(high)
    if not ok(found):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        candidate = at(middle)
        if ok(candidate):
            high, found = middle, candidate
        else:
            low = middle
    return found


def choose_core(inductor, tables, wires, units, switch_ron):
    """Pair and DAC for the best two-tone intercept at tt within the budgets.

    For each pair length and DAC step, the narrowest pair that the range and the headroom allow
    runs at the lowest gm/ID, so the largest Vov_eff; the bank's range and spare codes (what
    C_par protects), the Q step and the core current then accept or refuse it. Of those
    accepted, the highest predicted IIP3 wins, the least capacitance on a tie.
    """
    trials = []
    for lsb in DAC_LSB_UNITS:
        for length in (l for l in PAIR_LENGTHS if l in tables["tt"].lengths):
            candidate = narrowest(inductor, tables, wires, units, switch_ron, length, lsb)
            trial = Trial(lsb, length, candidate)
            trials.append(trial)
            if candidate is None:
                trial.refused = "no width meets the range and the headroom"
                continue
            code30, _, tail30, _, _ = code_for_q(candidate, tables, "tt", Q_TARGET)
            trial.c_par = c_par_of(candidate, tables)
            trial.q_step = max(q_steps(candidate, tables).values())
            trial.current = tail30
            trial.iip3 = linearity(candidate, tables, "tt", code30)
            if not bank_ok(candidate, tables):
                trial.refused = "bank range or spare codes"
            elif trial.q_step > Q_STEP_MAX:
                trial.refused = "Q step"
            elif tail30 > CORE_CURRENT_MAX:
                trial.refused = "core current"
    accepted = [t for t in trials if t.candidate is not None and not t.refused]
    if not accepted:
        raise SizingError("target not reachable from the tables: no pair and DAC step meets the range, "
                          "the headroom and the budgets")
    best = max(accepted, key=lambda t: (round(t.iip3.iip3_dbm, 2), -t.c_par))
    return best.candidate, trials


def code_for_q(candidate, tables, corner_name, q_target, iref=1.0):
    """Lowest code whose Q reaches the target on the stable branch, or the nearer of it and the one below."""
    table = tables[corner_name]
    op = candidate.ops[corner_name]
    previous = None
    for code in range(2 ** DAC_BITS):
        tail = candidate.tail(corner_name, code, iref)
        x, point = x_at(candidate.tanks[corner_name], op, table, candidate.length, candidate.width, tail)
        q = q_at(op, x) if x < 1.0 else math.inf
        if q >= q_target:
            if previous and abs(previous[1] - q_target) < abs(q - q_target):
                return previous
            return code, q, tail, x, point
        previous = (code, q, tail, x, point)
    raise SizingError(f"target not reachable: Q {q_target:g} at {corner_name} is past the top code")


def q_step(candidate, tables, corner_name, code, iref=1.0):
    table = tables[corner_name]
    op = candidate.ops[corner_name]
    qs = []
    for c in (code, code + 1):
        x, _ = x_at(candidate.tanks[corner_name], op, table, candidate.length, candidate.width,
                    candidate.tail(corner_name, c, iref))
        qs.append(q_at(op, x) if x < 1.0 else math.inf)
    return qs[1] - qs[0]


def unit_current(table, iref, switch_width):
    """One unit's current: the mirror drain sits under the reference diode's VDS = VGS, so it carries less."""
    current = iref * I_UNIT
    nb = diode_vgs(table, MIRROR_L, UNIT_W, current)
    source = cascode_source(table, current, nb + NCAS_ABOVE_NB, CASCODE_VDS)
    ron = 1.0 / (table.value("gds_w", DAC_SWITCH_L, 0.0, VDD - source, source) * switch_width)
    drain = source - current * ron
    return current * table.value("id_w", MIRROR_L, drain, nb) / table.value("id_w", MIRROR_L, nb, nb)


def unit_currents(tables, switch_width):
    return {(corner.name, iref): unit_current(tables[corner.name], iref, switch_width)
            for corner in CORNERS for iref in (IREF_LOW, 1.0, IREF_HIGH)}


def dac_switch_width(tables):
    """Bit switch between the mirror and its cascode: drop under 10 mV at ss_cold, 1.14 V, Iref 20% high."""
    table = tables["ss_cold"]
    current = IREF_HIGH * I_UNIT
    ncas = diode_vgs(table, MIRROR_L, UNIT_W, current) + NCAS_ABOVE_NB
    drain = cascode_source(table, current, ncas, CASCODE_VDS)
    for step in range(1, 41):
        width = step * 0.5
        ron = 1.0 / (table.value("gds_w", DAC_SWITCH_L, 0.0, VDD_MIN - drain, drain) * width)
        if current * ron <= DAC_SWITCH_DROP:
            return width, ron
    raise SizingError("target not reachable: no DAC bit switch meets its drop")


def headroom(candidate, tables, tail, switch_ron, iref):
    """Mirror and cascode margins at ss_cold, 1.14 V, at a tail current."""
    table = tables["ss_cold"]
    current = iref * I_UNIT
    pair = pair_at_current(table, candidate.length, candidate.width, tail / 2.0)
    tail_node = VDD_MIN - pair.vgs
    nb = diode_vgs(table, MIRROR_L, UNIT_W, current)
    ncas = nb + NCAS_ABOVE_NB
    source = cascode_source(table, current, ncas, CASCODE_VDS)
    source = cascode_source(table, current, ncas, max(tail_node - source, 0.05))
    drain = source - current * switch_ron
    mirror_margin = drain - vdsat(table, MIRROR_L, nb, drain)
    cascode_margin = tail_node - source - vdsat(table, CASCODE_L, ncas - source, max(tail_node - source, 0.05))
    return {"tail": tail_node, "nb": nb, "ncas": ncas, "mirror_drain": drain,
            "mirror_margin": mirror_margin, "cascode_margin": cascode_margin}


# output

def fmt(value, unit, digits=3):
    return f"{value:.{digits}g} {unit}" if unit else f"{value:.{digits}g}"


HEADER = "* generated by sizing/size_qbpf.py from the sg13_lv_nmos tables of sizing/gmid.sp; edit the script, not this file\n"


def write_neg_gm(candidate, point, tail, code):
    per_side = point.capacitance * 1e15
    gm_id = point.gm / point.current
    lines = [
        "* neg_gm: cross-coupled negative-conductance pair",
        HEADER.rstrip(),
        "",
        ".subckt neg_gm tp tn tail vss",
        f"* Gm0 = gm - gds = {point.gm0 * 1e3:.3f} mS a side at {point.current * 1e6:.1f} uA (tail {tail * 1e6:.0f} uA, Q code {code}),",
        f"* gm/ID {gm_id:.1f}, VGS = VDS {point.vgs:.3f} V, {per_side:.1f} fF a side at tt; W is the narrowest that keeps",
        f"* Gm0 Rp past {X_TOP_MIN:g} at the top Q code at every corner and the DAC's headroom at ss_cold, 1.14 V:",
        f"* the lowest gm/ID and so the widest linear range; L {candidate.length:g} um, {candidate.lsb} DAC "
        f"unit{'s' if candidate.lsb > 1 else ''} a code step, for the best IIP3",
        f"xm1 tp tn tail vss sg13_lv_nmos w={candidate.width:g}u l={candidate.length:g}u ng={candidate.fingers}",
        f"xm2 tn tp tail vss sg13_lv_nmos w={candidate.width:g}u l={candidate.length:g}u ng={candidate.fingers}",
        ".ends neg_gm",
        "",
    ]
    return "\n".join(lines)


def write_tail_dac(candidate, switch_width, switch_drop):
    base = candidate.base
    lsb = candidate.lsb
    lines = [
        f"* tail_dac: cascoded binary tail current sink, {lsb * I_UNIT * 1e6:g} uA a code step "
        f"({lsb} unit{'s' if lsb > 1 else ''} of 5 uA from nb)",
        HEADER.rstrip(),
        "",
        ".subckt tail_dac tail qc0 qc1 qc2 qc3 qc4 qc5 qc6 nb ncas vdd vss",
    ]
    if base:
        lines += [
            f"* base: {base} units, {base * I_UNIT * 1e6:.0f} uA, largest that keeps Gm0 Rp under {X_BOTTOM_MAX:g} at code 0 with Iref 20% high",
            f"xmb mb nb vss vss sg13_lv_nmos w={base * UNIT_W:g}u l={MIRROR_L:g}u ng={base}",
            "* switch held on, same stack as the bits",
            f"xsb sb vdd mb vss sg13_lv_nmos w={base * switch_width:g}u l={DAC_SWITCH_L:g}u ng={base}",
            f"xcb tail ncas sb vss sg13_lv_nmos w={base * CASCODE_W:g}u l={CASCODE_L:g}u ng={base}",
        ]
    lines += [
        "* each bit: mirror units on nb, the switch at the mirror's drain where its gate has the most drive,",
        f"* then the cascode on ncas; switch drop {switch_drop * 1e3:.1f} mV at ss_cold, 1.14 V, Iref 20% high",
    ]
    for bit in range(DAC_BITS):
        units = lsb * 2 ** bit
        lines += [
            f"* bit {bit}: {units} unit{'s' if units > 1 else ''}, {units * I_UNIT * 1e6:g} uA",
            f"xm{bit} m{bit} nb vss vss sg13_lv_nmos w={units * UNIT_W:g}u l={MIRROR_L:g}u ng={units}",
            f"xs{bit} s{bit} qc{bit} m{bit} vss sg13_lv_nmos w={units * switch_width:g}u l={DAC_SWITCH_L:g}u ng={units}",
            f"xc{bit} tail ncas s{bit} vss sg13_lv_nmos w={units * CASCODE_W:g}u l={CASCODE_L:g}u ng={units}",
        ]
    lines += [".ends tail_dac", ""]
    return "\n".join(lines)


def write_cap_bank(candidate, table_tt):
    bank = candidate.bank
    corner = CORNERS[0]
    fixed = mim_capacitance(bank.fixed_side)
    r_bias = rppd_resistance(bank.r_bias_length)
    c_end = rppd_end_capacitance(bank.r_bias_length)
    lines = [
        "* cap_bank: fixed and five binary switched cap_cmim, sg13_lv_nmos switches",
        HEADER.rstrip(),
        "",
        ".subckt cap_bank tp tn fc0 fc1 fc2 fc3 fc4 vdd vss",
        f"* fixed: {tank.side_capacitance(2.0 * fixed) * 1e15:.1f} fF a side, two antiparallel MIMs of {fixed * 1e15:.1f} fF for",
        "* equal plate parasitics on tp and tn; code 0 sits half way inside its +/-7% window",
        f"xcf1 tp tn cap_cmim w={bank.fixed_side:g}u l={bank.fixed_side:g}u",
        f"xcf2 tn tp cap_cmim w={bank.fixed_side:g}u l={bank.fixed_side:g}u",
        f"* inner nodes to vss through {r_bias / 1e3:.0f} kOhm: {1e6 / r_bias:.1f} uS at most a side for each bit off;",
        f"* gates through {rppd_resistance(bank.r_gate_length) / 1e3:.0f} kOhm",
    ]
    for bit, (side, width, fingers) in enumerate(bank.bits):
        cb = mim_capacitance(side)
        switch = switch_at(table_tt, width)
        step = bit_step(cb, switch, r_bias, c_end, F0)
        on = bit_admittance(cb, switch, True, r_bias, c_end, F0)
        lines += [
            f"* bit {bit}: {step * 1e15:.2f} fF a side ({2 ** bit} x {bank.delta_c * 1e15:.2f} fF), bottom plates on the tank",
            f"xcp{bit} a{bit} tp cap_cmim w={side:g}u l={side:g}u",
            f"xcn{bit} b{bit} tn cap_cmim w={side:g}u l={side:g}u",
            f"* Ron {switch.ron:.0f} ohm, {on.real * 1e6:.1f} uS a side when on, {switch.coff * 1e15:.1f} fF off",
            f"xs{bit} a{bit} g{bit} b{bit} vss sg13_lv_nmos w={width:g}u l={SWITCH_L:g}u ng={fingers}",
            f"xra{bit} a{bit} vss vss rppd w={RPPD_W:g}u l={bank.r_bias_length:g}u",
            f"xrb{bit} b{bit} vss vss rppd w={RPPD_W:g}u l={bank.r_bias_length:g}u",
            f"xrg{bit} fc{bit} g{bit} vss rppd w={RPPD_W:g}u l={bank.r_gate_length:g}u",
        ]
    lines += [".ends cap_bank", ""]
    return "\n".join(lines)


CHANGES = (
    ("Process and supply", "130 nm CMOS at 0.9 V", "SG13G2 sg13_lv_nmos at 1.2 V (1.14 to 1.26 V)",
     "the product's process and supply domain"),
    ("Device model", "BSIM3v3 evaluated inside the design environment", "PSP 103.6 gm/ID and capacitance tables from ngspice",
     "the kit's model is PSP; tables keep the procedure free of circuit simulation"),
    ("Gm0 and Gds", "Gm - Gds of M1, Gds extracted after sizing and a few iterations",
     "gm - gds per side read at VDS = VGS and VSB = vdd - VGS",
     "gate and drain sit at vdd through the centre tap and the bulk at vss, so the body effect counts"),
    ("Pair length", "0.13 um", "the least capacitance among the tables' lengths that meets the Q code's range",
     "capacitance on the tank moves f0 and eats the bank's range"),
    ("Rp", "Rpl // Rpc of the inductor", "every loss on the tank: inductor, bank at its code, gm_in output, buffer input",
     "the inductor alone reads Q near twice the transistor figure at Q = 30"),
    ("C_par (eq. 5)", "Cp and the pair", "Cp, pair, bank switches and bias resistors, gm_in, buffer, marked wire loads",
     "without them the bank centres about 70 MHz low"),
    ("Q0 (eq. 2)", "C_PC + Cp only", "Rp / (w0 Lp) with all of C_PC + C_par", "the larger loads here"),
    ("C_PC", "one fixed capacitor", "fixed cap_cmim and a 5-bit switched bank", "process spread of f0 needs a trim"),
    ("Gm0 setting", "W sized for one Gm0", "W sized for the Q code's range, Gm0 set by a 7-bit tail DAC",
     "Gm0 error is magnified by Q/Q0 - 1 (eq. 10); Q = 30 must hold at every corner"),
    ("Tail", "one 0.13 um tail transistor (M3)", "cascoded 3 um x 3 um mirror units from the bias block's reference",
     "tail current must not follow the supply (Q over supply)"),
    ("Temperature and corners", "typical only", "tt, ss_hot, ss_cold and ff_cold tables; inductor TC1 3800 ppm/K",
     "the DAC range and the bank range must cover every corner"),
)


def write_report(candidate, tables, inductor, wires, results):
    tt = candidate.ops["tt"]
    tank_tt = candidate.tanks["tt"]
    parallel = inductor_at(inductor, 27.0)
    c_total = tank.tank_capacitance(F0, tank_tt.lp)
    c_bank_par = candidate.bank.parasitic(tables["tt"], CORNERS[0], F0)
    c_par = c_par_of(candidate, tables)
    c_pc = tank.c_pc(F0, tank_tt.lp, c_par)
    tail_at_q30 = results["tail30"]
    out = []
    add = out.append
    add("# Core sizing")
    add("")
    add("Generated by sizing/size_qbpf.py from the sg13_lv_nmos tables of sizing/gmid.sp; edit the script, not this file.")
    add("")
    add("The procedure of \"A Q-Enhanced LC Bandpass Filter using CAIRO+\" (sections II and III) is carried to SG13G2. "
        "Every figure below is predicted from the tables, per side against the virtual ground unless marked differential. "
        "The benches measure the same quantities on the transistors.")
    add("")
    add("## Tank at tt, 27 C")
    add("")
    add("| quantity | value | basis |")
    add("|---|---|---|")
    add(f"| Ls, Rs, Csub, Rsub (differential) | {inductor['ls'] * 1e9:.3f} nH, {inductor['rs']:.3f} ohm, "
        f"{inductor['csub'] * 1e15:.1f} fF, {inductor['rsub']:.0f} ohm | inductor pi-model |")
    add(f"| Qrl, Qrc | {parallel.qrl:.2f}, {parallel.qrc:.2f} | eq. 1 |")
    add(f"| Rpl, Rpc (differential) | {parallel.rpl:.0f} ohm, {parallel.rpc:.0f} ohm | eq. 1 |")
    add(f"| Lp (differential) | {parallel.lp * 1e9:.3f} nH | eq. 1 |")
    add(f"| Cp | {tank_tt.c_inductor * 1e15:.1f} fF | eq. 1 |")
    add(f"| inductor Rp (differential), its Q0 | {parallel.rp:.0f} ohm, {tank.q0(parallel.rp, parallel.lp, F0):.2f} | eq. 1 |")
    add(f"| bank loss at code {tt.code} | {tt.g_bank * 1e6:.1f} uS | switches and bias resistors |")
    add(f"| gm_in, buffer loss | {GM_IN_G * 1e6:.1f} uS, {BUFFER_G * 1e6:.1f} uS | gm_in and buffer block benches, tt |")
    add(f"| Rp (all losses) | {tt.rp:.1f} ohm ({tank.differential_resistance(tt.rp):.0f} ohm differential) | parallel of every loss |")
    add(f"| pair | {candidate.c_pair * 1e15:.1f} fF | Cgg + Cdd + Cgd + Cdg at the Q = 30 bias |")
    add(f"| gm_in output, buffer input | {GM_IN_C * 1e15:.1f} fF, {BUFFER_C * 1e15:.1f} fF | gm_in and buffer block benches, tt |")
    add(f"| marked wire loads | {0.5 * (wires['tp'] + wires['tn']) * 1e15:.1f} fF | top level |")
    add(f"| drawn core on tp and tn | {(DRAWN_PAIR_C + DRAWN_BANK_C) * 1e15:.1f} fF | "
        f"neg_gm {DRAWN_PAIR_C * 1e15:.1f} fF and cap_bank {DRAWN_BANK_C * 1e15:.1f} fF, extracted at tt |")
    add(f"| bank switches and bias resistors | {c_bank_par * 1e15:.1f} fF | every bit off, no fixed MIM |")
    add(f"| C_par | {c_par * 1e15:.1f} fF | eq. 5 |")
    add(f"| C_PC + C_par | {c_total * 1e15:.1f} fF | resonates Lp at {F0 / 1e9:.3f} GHz |")
    add(f"| C_PC | {c_pc * 1e15:.1f} fF | eq. 6 |")
    add(f"| Q0 | {tank.q0(tt.rp, tank_tt.lp, F0):.2f} | Rp / (w0 Lp) |")
    add(f"| Gm0 Rp for Q = {Q_TARGET:g} | {tank.gm0_rp_for(tt.q0, Q_TARGET):.4f} | eq. 3 |")
    add(f"| Gm0 | {tank.gm0_rp_for(tt.q0, Q_TARGET) / tt.rp * 1e3:.4f} mS | eq. 4 |")
    add(f"| sensitivity of Q to Gm0 at Q = {Q_TARGET:g} | {tank.q_sensitivity_gm0(tank.gm0_rp_for(tt.q0, Q_TARGET)):.2f} | eq. 10 |")
    add("")
    add("## Sizes")
    add("")
    add("| block | device | size | reason |")
    add("|---|---|---|---|")
    add(f"| neg_gm | xm1, xm2 | W {candidate.width:g} um, L {candidate.length:g} um, ng {candidate.fingers} | "
        f"narrowest W giving Gm0 Rp >= {X_TOP_MIN:g} at the top Q code, Iref 20% low, at every corner, "
        f"with the DAC's headroom; L and DAC step for the best IIP3 (Linearity) |")
    add(f"| tail_dac | code step | {candidate.lsb} unit{'s' if candidate.lsb > 1 else ''}, "
        f"{candidate.lsb * I_UNIT * 1e6:g} uA | the DAC's full scale follows the pair's current (Linearity) |")
    add(f"| tail_dac | mirror unit | W {UNIT_W:g} um, L {MIRROR_L:g} um, {I_UNIT * 1e6:g} uA | "
        f"the bias contract; the area holds the largest step within half an LSB under mismatch |")
    add(f"| tail_dac | cascode unit | W {CASCODE_W:g} um, L {CASCODE_L:g} um | the bias contract |")
    add(f"| tail_dac | bit switch unit | W {results['dac_switch_width']:g} um, L {DAC_SWITCH_L:g} um | "
        f"{results['dac_switch_ron'] * I_UNIT * IREF_HIGH * 1e3:.1f} mV drop at ss_cold, 1.14 V |")
    add(f"| tail_dac | base | {candidate.base} units, {candidate.base * I_UNIT * 1e6:g} uA | "
        f"Gm0 Rp <= {X_BOTTOM_MAX:g} at code 0 with Iref 20% high |")
    add(f"| cap_bank | LSB step | {candidate.bank.delta_c * 1e15:.2f} fF | +/-{BANK_SPAN * 100:g}% of f0 and {BANK_SPAN_MARGIN * 100:g}% over 31 steps |")
    add(f"| cap_bank | switch unit | W {candidate.bank.switch_unit:g} um, L {SWITCH_L:g} um | "
        f"narrowest with bank loss <= {BANK_LOSS_TARGET * 100:g}% of the tank's at the f0 code |")
    add(f"| cap_bank | fixed MIM | 2 x {candidate.bank.fixed_side:g} x {candidate.bank.fixed_side:g} um | code 0 half way inside its window |")
    for bit, (side, width, fingers) in enumerate(candidate.bank.bits):
        add(f"| cap_bank | bit {bit} | MIM {side:g} x {side:g} um, switch W {width:g} um ng {fingers} | step {2 ** bit} LSB |")
    add(f"| cap_bank | bias, gate rppd | W {RPPD_W:g} um, L {candidate.bank.r_bias_length:g} um and {candidate.bank.r_gate_length:g} um | "
        f"{R_BIAS / 1e3:g} kOhm, {R_GATE / 1e3:g} kOhm |")
    add("")
    add("## Codes and corners")
    add("")
    add("Codes are those nearest the target at the nominal supply. The DAC's current is (base + code) units. "
        "A unit is a little under 5 uA because the mirror's drain sits lower than the reference diode's.")
    add("")
    add("| corner | bank code | f0 at code | Rp | Q0 | Q = 30 code | tail | Q at code | Q step | Q = 80 code | unit | Gm0 Rp at top, Iref -20% | Gm0 Rp at 0, Iref +20% |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in results["corners"]:
        add(f"| {row['name']} | {row['bank']} | {row['f0'] / 1e9:.4f} GHz | {row['rp']:.1f} ohm | {row['q0']:.2f} | "
            f"{row['code30']} | {row['tail30'] * 1e6:.0f} uA | {row['q30']:.1f} | {row['step']:.2f} | {row['code80']} | "
            f"{candidate.units[(row['name'], 1.0)] * 1e6:.2f} uA | "
            f"{row['x_top']:.2f} | {row['x_zero']:.2f} |")
    add("")
    add("| tail current at tt | code 0 | Q = 30 code | code 64 | code 127 |")
    add("|---|---|---|---|---|")
    add(f"| (base + code) units | {candidate.tail('tt', 0) * 1e6:.1f} uA | {tail_at_q30 * 1e6:.1f} uA | "
        f"{candidate.tail('tt', 64) * 1e6:.1f} uA | {candidate.tail('tt', TOP_CODE) * 1e6:.1f} uA |")
    add("")
    add("## Bank at tt")
    add("")
    add("| code | f0 | capacitance | loss |")
    add("|---|---|---|---|")
    for code in results["bank_codes"]:
        op = at_code(tank_tt, candidate.bank, tables["tt"], code)
        add(f"| {code} | {op.frequency / 1e9:.4f} GHz | {op.capacitance * 1e15:.1f} fF | {op.g_bank * 1e6:.1f} uS |")
    add("")
    lin = results["linearity"]
    first_pair = results["first_pair"]
    first_cut = results["first_cut"]
    add("## Linearity at tt")
    add("")
    add("The pair sets IM3: its third-order current sees the enhanced tank, Gp (1 - Gm0 Rp), so the tank "
        "swing at the intercept is a few Vov_eff whatever Q0 is. The pair's differential current is fitted "
        f"from the tables as g1 v + g3 v^3 + g5 v^5 over +/-{SWING_FIT:g} V; the intercept is "
        "(3/4) |g3| A^2 |Z(f0 +/- 3 df)| = 1 with tones at f0 -/+ df, "
        f"df = {TONE_OFFSET / 1e6:g} MHz, and the pins' amplitude is A over gm_in's transconductance and "
        "|Z(f0 +/- df)|. gm_in's own third order is left out.")
    add("")
    add("| design | pair | gm/ID | Vov_eff | tank swing at the intercept | gm_in | predicted IIP3 |")
    add("|---|---|---|---|---|---|---|")
    add(f"| first cut | W {FIRST_CUT_W:g} um, 1 unit a step | {first_cut.gm_id:.1f} | {first_cut.vov_eff * 1e3:.0f} mV | "
        f"{first_cut.swing:.3f} V | {GM_IN_GM_FIRST * 1e3:.2f} mS | {first_cut.iip3_dbm:.1f} dBm |")
    add(f"| first-cut pair, gm_in cut | W {FIRST_CUT_W:g} um, 1 unit a step | {first_pair.gm_id:.1f} | "
        f"{first_pair.vov_eff * 1e3:.0f} mV | {first_pair.swing:.3f} V | {GM_IN_GM * 1e3:.2f} mS | "
        f"{first_pair.iip3_dbm:.1f} dBm |")
    add(f"| this design | W {candidate.width:g} um, L {candidate.length:g} um, {candidate.lsb} "
        f"unit{'s' if candidate.lsb > 1 else ''} a step | {lin.gm_id:.1f} | {lin.vov_eff * 1e3:.0f} mV | "
        f"{lin.swing:.3f} V | {GM_IN_GM * 1e3:.2f} mS | {lin.iip3_dbm:.1f} dBm |")
    add("")
    add("| lever | change | IIP3 |")
    add("|---|---|---|")
    add(f"| pair at lower gm/ID: the narrowest the range and the headroom allow, with the DAC step "
        f"the Q step allows ({candidate.lsb} unit{'s' if candidate.lsb > 1 else ''}) | gm/ID {first_pair.gm_id:.1f} to {lin.gm_id:.1f} | "
        f"{lin.iip3_dbm - first_pair.iip3_dbm:+.1f} dB |")
    add("| split tails with a source resistor | not used: it costs width or current for the same Gm0 and splits "
        f"the DAC in two matched halves, with C_par at {c_par * 1e15:.0f} of its {C_PAR_MAX * 1e15:.0f} fF | 0 dB |")
    add(f"| less gm_in (hand-sized, gm_in block bench) | {GM_IN_GM_FIRST * 1e3:.2f} to {GM_IN_GM * 1e3:.2f} mS | "
        f"{first_pair.iip3_dbm - first_cut.iip3_dbm:+.1f} dB |")
    add(f"| all | | {lin.iip3_dbm - first_cut.iip3_dbm:+.1f} dB, to {lin.iip3_dbm:.1f} dBm against -20 dBm |")
    add("")
    add("Each pair length and DAC step tried, at the narrowest width that the Q code's range and the DAC's "
        "headroom allow:")
    add("")
    add("| DAC step | L | W | gm/ID at Q = 30 | C_par | worst Q step | tail at Q = 30 | IIP3 | outcome |")
    add("|---|---|---|---|---|---|---|---|---|")
    for trial in results["trials"]:
        if trial.candidate is None:
            add(f"| {trial.lsb} | {trial.length:g} um | | | | | | | {trial.refused} |")
            continue
        outcome = f"refused: {trial.refused}" if trial.refused else (
            "chosen" if trial.candidate is candidate else "accepted")
        add(f"| {trial.lsb} | {trial.length:g} um | {trial.candidate.width:g} um | {trial.iip3.gm_id:.1f} | "
            f"{trial.c_par * 1e15:.0f} fF | {trial.q_step:.2f} | {trial.current * 1e6:.0f} uA | "
            f"{trial.iip3.iip3_dbm:.1f} dBm | {outcome} |")
    add("")
    add("## Checks")
    add("")
    add("| check | predicted | limit | result |")
    add("|---|---|---|---|")
    for name, predicted, limit, ok in results["checks"]:
        add(f"| {name} | {predicted} | {limit} | {'reported' if ok is None else 'met' if ok else 'missed'} |")
    add("")
    add("## Changes from the paper's form")
    add("")
    add("| item | paper (130 nm, 0.9 V) | here | reason |")
    add("|---|---|---|---|")
    for row in CHANGES:
        add("| " + " | ".join(row) + " |")
    add("")
    return "\n".join(out)


def run(tables_folder, out_folder, f0=None, q=None):
    """Size the core for a target other than the design's when asked; the defaults come back afterwards."""
    global F0, Q_TARGET
    saved = F0, Q_TARGET
    F0 = F0 if f0 is None else f0
    Q_TARGET = Q_TARGET if q is None else q
    try:
        return size(tables_folder, out_folder)
    finally:
        F0, Q_TARGET = saved


def size(tables_folder, out_folder):
    inductor = read_inductor(ROOT / "devices" / "ind5n_ct.sp", "devices/ind5n_ct.sp")
    wires = read_wire_loads(ROOT / "ip" / "qbpf.sp", "ip/qbpf.sp")
    tables = load_tables(tables_folder)
    wire_side = 0.5 * (wires["tp"] + wires["tn"]) + DRAWN_PAIR_C + DRAWN_BANK_C
    dac_width, dac_ron = dac_switch_width(tables)
    units = unit_currents(tables, dac_width)
    candidate, trials = choose_core(inductor, tables, wire_side, units, dac_ron)

    code30, q30, tail30, x30, _ = code_for_q(candidate, tables, "tt", Q_TARGET)
    point = pair_at_current(tables["tt"], candidate.length, candidate.width, tail30 / 2.0)

    rows = []
    steps = q_steps(candidate, tables)
    worst_step = max(steps.values())
    for corner in CORNERS:
        op = candidate.ops[corner.name]
        code, q_code, tail, _, _ = code_for_q(candidate, tables, corner.name, Q_TARGET)
        code80 = code_for_q(candidate, tables, corner.name, Q_STRETCH)[0]
        x_top = x_at(candidate.tanks[corner.name], op, tables[corner.name], candidate.length, candidate.width,
                     candidate.tail(corner.name, TOP_CODE, IREF_LOW))[0]
        x_zero = x_at(candidate.tanks[corner.name], op, tables[corner.name], candidate.length, candidate.width,
                      candidate.tail(corner.name, 0, IREF_HIGH))[0]
        rows.append({"name": corner.name, "bank": op.code, "f0": op.frequency, "rp": op.rp, "q0": op.q0,
                     "code30": code, "tail30": tail, "q30": q_code, "step": steps[corner.name], "code80": code80,
                     "x_top": x_top, "x_zero": x_zero})

    tank_tt = candidate.tanks["tt"]
    bank = candidate.bank
    ops = [at_code(tank_tt, bank, tables["tt"], code) for code in range(2 ** BANK_BITS)]
    top_f, bottom_f, spare_low, spare_high = bank_margins(candidate, tables)
    step_f0 = max(abs(a.frequency - b.frequency) for a, b in zip(ops, ops[1:])
                  if min(a.frequency, b.frequency) <= F0 * 1.0 + 60e6 and max(a.frequency, b.frequency) >= F0 - 60e6)
    step_max = max(a.frequency - b.frequency for a, b in zip(ops, ops[1:]))
    loss_share_f0 = max(candidate.ops[c.name].g_bank * candidate.ops[c.name].rp for c in CORNERS)
    loss_share_all = max(op.g_bank * op.rp for op in ops)
    c_par = c_par_of(candidate, tables)
    code80_cold = code_for_q(candidate, tables, "ss_cold", Q_STRETCH, IREF_HIGH)[0]
    head = headroom(candidate, tables, rows[2]["tail30"], dac_ron, 1.0)
    head80 = headroom(candidate, tables, candidate.tail("ss_cold", code80_cold, IREF_HIGH), dac_ron, IREF_HIGH)
    drawn_over = DRAWN_PAIR_C + DRAWN_BANK_C - REPLACED_C
    x_top_min = min(r["x_top"] for r in rows)
    x_zero_max = max(r["x_zero"] for r in rows)
    checks = [
        ("bank range at tt", f"{top_f / F0 - 1:+.1%} to {bottom_f / F0 - 1:+.1%}", f"beyond +/-{BANK_SPAN:.0%}",
         top_f >= F0 * (1 + BANK_SPAN) and bottom_f <= F0 * (1 - BANK_SPAN)),
        ("bank step near f0 at tt", f"{step_f0 / 1e6:.1f} MHz", f"<= {BANK_STEP_MAX / 1e6:g} MHz", step_f0 <= BANK_STEP_MAX),
        ("bank step, largest (code 0)", f"{step_max / 1e6:.1f} MHz", "", None),
        ("spare bank codes at the corners", f"{spare_low} below, {spare_high} above", f">= {SPARE_CODES} each end",
         min(spare_low, spare_high) >= SPARE_CODES),
        ("bank loss at the f0 code, worst corner", f"{loss_share_f0:.1%} of the tank's", f"<= {BANK_LOSS_BUDGET:.0%}",
         loss_share_f0 <= BANK_LOSS_BUDGET),
        ("bank loss, worst code at tt", f"{loss_share_all:.1%} of the tank's", f"<= {BANK_LOSS_BUDGET:.0%}",
         loss_share_all <= BANK_LOSS_BUDGET),
        ("C_par a side, with the drawn core", f"{c_par * 1e15:.0f} fF", f"<= {C_PAR_MAX * 1e15:.0f} fF",
         c_par <= C_PAR_MAX),
        ("drawn core over the marked loads it replaced, a side", f"{drawn_over * 1e15:.1f} fF",
         f"<= {DRAWN_OVER_MAX * 1e15:.0f} fF", drawn_over <= DRAWN_OVER_MAX),
        ("Q0 with every load at tt", f"{candidate.ops['tt'].q0:.2f}", ">= 12", candidate.ops["tt"].q0 >= 12.0),
        ("Gm0 Rp at the top code, Iref -20%, worst corner", f"{x_top_min:.2f}", "> 1.0", x_top_min > 1.0),
        ("Gm0 Rp at code 0, Iref +20%, worst corner", f"{x_zero_max:.2f}", "< 0.3", x_zero_max < 0.3),
        ("Q step at Q = 30, worst corner and Iref", f"{worst_step:.2f}", f"<= {Q_STEP_MAX:g}", worst_step <= Q_STEP_MAX),
        ("neg_gm + tail_dac current at Q = 30, tt", f"{tail30 * 1e3:.3f} mA", f"<= {CORE_CURRENT_MAX * 1e3:g} mA",
         tail30 <= CORE_CURRENT_MAX),
        ("mirror drain over Vdsat, ss_cold, 1.14 V, Q = 80 code", f"{head80['mirror_margin'] * 1e3:.0f} mV", ">= 50 mV",
         head80["mirror_margin"] >= 0.05),
        ("cascode drain over Vdsat, ss_cold, 1.14 V, Q = 80 code", f"{head80['cascode_margin'] * 1e3:.0f} mV", ">= 50 mV",
         head80["cascode_margin"] >= 0.05),
        ("tail node, ss_cold, 1.14 V, Q = 30 code", f"{head['tail']:.3f} V", "", None),
    ]
    bank_codes = sorted({0, 2 ** BANK_BITS - 1, *(r["bank"] for r in rows)})
    first = Candidate(FIRST_CUT_L, FIRST_CUT_W, FIRST_CUT_FINGERS, candidate.bank,
                      candidate.tanks, candidate.ops, candidate.base, candidate.c_pair, units, 1)
    first_code = code_for_q(first, tables, "tt", Q_TARGET)[0]
    results = {"tail30": tail30, "corners": rows, "checks": checks, "bank_codes": bank_codes,
               "dac_switch_width": dac_width, "dac_switch_ron": dac_ron, "trials": trials,
               "linearity": linearity(candidate, tables, "tt", code30),
               "first_pair": linearity(first, tables, "tt", first_code),
               "first_cut": linearity(first, tables, "tt", first_code, GM_IN_GM_FIRST)}

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    files = {
        "neg_gm.sp": write_neg_gm(candidate, point, tail30, code30),
        "tail_dac.sp": write_tail_dac(candidate, dac_width, dac_ron * I_UNIT * IREF_HIGH),
        "cap_bank.sp": write_cap_bank(candidate, tables["tt"]),
        "sizing.md": write_report(candidate, tables, inductor, wires, results),
    }
    for name, text in files.items():
        (out / name).write_text(text)
    missed = [name for name, _, _, ok in checks if ok is False]
    return files, missed


INSTALL = {"neg_gm.sp": "ip/neg_gm.sp", "tail_dac.sp": "ip/tail_dac.sp", "cap_bank.sp": "ip/cap_bank.sp",
           "sizing.md": "docs/sizing.md"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the qbpf core from the sg13_lv_nmos tables.")
    parser.add_argument("--tables", default="build/tables", help="folder of sizing/gmid.sp's tables")
    parser.add_argument("--out", default="build/sizing", help="folder for the generated netlists and sizing.md")
    parser.add_argument("--f0", type=float, help="centre frequency, Hz")
    parser.add_argument("--q", type=float, help="enhanced Q")
    parser.add_argument("--install", action="store_true", help="copy the outputs to ip/ and docs/")
    args = parser.parse_args(argv)
    try:
        _, missed = run(args.tables, args.out, args.f0, args.q)
    except SizingError as error:
        print(f"size_qbpf: {error}", file=sys.stderr)
        return 2
    for name in missed:
        print(f"size_qbpf: check missed: {name} (see sizing.md)", file=sys.stderr)
    if args.install:
        for name, target in INSTALL.items():
            shutil.copyfile(Path(args.out) / name, ROOT / target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
