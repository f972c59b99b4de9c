"""What the procedure reads, in place of the paper's in-simulator BSIM3v3 (sections II and III):
sg13_lv_nmos gm/ID tables from sizing/gmid.sp, the kit's cap_cmim and rppd, the inductor's
pi-model of eq. 1 and the top level's marked wire loads."""

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from model import tank


class SizingError(Exception):
    pass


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

def diode_vgs(table, length, width, current):
    return solve_increasing(lambda v: table.value("id_w", length, v, v) * width, current,
                            table.vgs[0], table.vgs[-1], f"diode at {current * 1e6:.1f} uA")


def saturated_vgs(table, length, width, current, vds, vsb=0.0):
    return solve_increasing(lambda v: table.value("id_w", length, vds, v, vsb) * width, current,
                            table.vgs[0], table.vgs[-1], f"device at {current * 1e6:.1f} uA")


def vdsat(table, length, vgs, vds):
    """2 ID / gm, and never under 4 kT/q."""
    gm_id = table.value("gm_id", length, vds, vgs)
    return max(2.0 / gm_id, 0.1) if gm_id > 0 else 0.1


# passives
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
RPPD_W = 0.5           # every rppd of the bank is drawn this wide


def mim_capacitance(side, corner_factor=1.0, aspect=1.0):
    """A cap_cmim side wide and aspect times as long."""
    return corner_factor * MIM_AREA * side * side * aspect + MIM_EDGE * 2.0 * (1.0 + aspect) * side


def mim_side(capacitance, aspect=1.0):
    """cap_cmim width (um, on the grid) for a capacitance at typical, its length aspect times it."""
    a, b, c = MIM_AREA * aspect, 2.0 * (1.0 + aspect) * MIM_EDGE, -capacitance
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


def read_wire_loads(path, label, nets=("tp", "tn")):
    """Per side capacitance of the marked wire loads on each of nets in the top level: a capacitor
    to vss counts once, one bridging a differential pair (tp-tn, inp-inn, outp-outn) twice on each
    side; a capacitor to any other net is an error."""
    if not Path(path).is_file():
        raise SizingError(f"missing top level {label}")
    sides = {net: 0.0 for net in nets}
    pairs = ({"tp", "tn"}, {"inp", "inn"}, {"outp", "outn"})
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
        if {a, b} in pairs:
            for net in (a, b):
                if net in sides:
                    sides[net] += tank.side_capacitance(value)
        elif "vss" in (a, b):
            net = b if a == "vss" else a
            if net in sides:
                sides[net] += value
        else:
            raise SizingError(f"top level {label}: a marked wire load from {a} to {b}, neither to vss nor across a pair")
    if not found:
        raise SizingError(f"top level {label}: no capacitors under '* estimated wire loads'")
    return sides


# the transistors at the procedure's codes

PROCEDURE_RECORD_COLUMNS = ("corner", "fc_code", "qc_code", "q_tran", "f0_tran_mhz", "q_model", "rp_ohm", "q0",
                            "gm0_ms", "gm0_rp", "lp_nh", "c_pc_ff", "c_par_ff", "tail_ua")


def read_procedure_record(path, corners):
    """The record of the whole filter and of the tank relation at the procedure's own codes, a
    row a corner: every corner once, every column a finite number."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing record {path.name}: run make record-procedure_q")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("# generated by"):
        raise SizingError(f"{path.name}: no line saying what generated it")
    rows = [line.split(",") for line in lines if not line.startswith("#")]
    if not rows or tuple(cell.strip() for cell in rows[0]) != PROCEDURE_RECORD_COLUMNS:
        raise SizingError(f"{path.name}: columns are not {', '.join(PROCEDURE_RECORD_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(PROCEDURE_RECORD_COLUMNS):
            raise SizingError(f"{path.name}: row {number} holds {len(row)} cells")
        name = row[0].strip()
        if name in found:
            raise SizingError(f"{path.name}: corner {name} twice")
        values = {}
        for column, cell in zip(PROCEDURE_RECORD_COLUMNS[1:], row[1:]):
            try:
                value = float(cell)
            except ValueError:
                raise SizingError(f"{path.name}: {name} {column} is {cell.strip()!r}, not a number") from None
            if not math.isfinite(value):
                raise SizingError(f"{path.name}: {name} {column} is not finite")
            values[column] = value
        for column in ("fc_code", "qc_code"):
            if values[column] != round(values[column]):
                raise SizingError(f"{path.name}: {name} {column} is not a whole code")
            values[column] = int(values[column])
        found[name] = values
    missing = [name for name in corners if name not in found]
    if missing:
        raise SizingError(f"{path.name}: no row for {', '.join(missing)}")
    return {name: found[name] for name in corners}
