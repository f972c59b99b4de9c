#!/usr/bin/env python3
"""Turn the codes record's per-code tables (docs/records/codes_tables.csv) into the behavioural
filter of the qtune testbench (rtl/tb/filter_tables.svh).

The record holds two sweeps at each corner: f0 and Q at every bank code with the Q code at its
Q = 30 trim (qc*), and at every Q code with the bank code at its trim (fc*). We compose the
table at every (fc, qc) by the tank relation, with f0 = 1/(2 pi sqrt(Lp C)) and
Q = 1/(w0 Lp G), G the net conductance on the tank (the loss less the pair's Gm0):

  capacitance   1/f0^2 adds: 1/f0(fc, qc)^2 = 1/f0(fc, qc*)^2 + 1/f0(fc*, qc)^2 - 1/f0(fc*, qc*)^2,
                the bank setting C_PC and the pair's capacitance moving with its tail current
  conductance   Lp G = 1/(w0 Q) adds the same way: the bank sweep gives the tank's loss at each
                bank code less Gm0(qc*), the Q sweep gives Gm0(qc) - Gm0(qc*)

so 1/Q(fc, qc) = f0(fc, qc) (bank_g[fc] - pair_g[qc]) with bank_g = 1/(Q f0) on the bank sweep and
pair_g = 1/(Q f0)(qc*) - 1/(Q f0)(qc) on the Q sweep (f0 in MHz). The pair's Gm0 is taken at its
own code whatever the bank code, which leaves out its small change with f0. At fc* the composed
Q is the Q sweep itself, so the onset code there (the first Q code with 1/Q <= 0) must be the one
that the onset record measured on the whole filter; this script fails if it is not.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "docs" / "records" / "codes_tables.csv"
OUTPUT = ROOT / "rtl" / "tb" / "filter_tables.svh"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLUMNS = ["corner", "sweep", "fc", "qc", "f0_mhz", "q"]
BANK_CODES, Q_CODES = 32, 128
# onset codes at the Q = 30 bank code, whole filter extracted, 1.2 V (datasheet, Onset codes)
ONSET = {"tt": 64, "ss_cold": 44, "ss_hot": 99, "ff_cold": 35}
TARGETS = (30.0, 80.0)
# the two sweeps meet at the trimmed codes
SAME = 1e-4


class TableError(Exception):
    pass


class Sweeps:
    """One corner's two sweeps: f0 (MHz) and Q at every code, and the trimmed codes."""

    def __init__(self, corner, bank, q, fc, qc):
        self.corner, self.bank, self.q, self.fc, self.qc = corner, bank, q, fc, qc

    def terms(self):
        """The relation's per-code terms: bank_c, pair_c (MHz^-2), bank_g, pair_g (1/MHz)."""
        f_star, q_star = self.q[self.qc]
        bank_c = [1.0 / f ** 2 for f, _ in self.bank]
        pair_c = [1.0 / f ** 2 - 1.0 / f_star ** 2 for f, _ in self.q]
        bank_g = [1.0 / (q * f) for f, q in self.bank]
        pair_g = [1.0 / (q_star * f_star) - 1.0 / (q * f) for f, q in self.q]
        return bank_c, pair_c, bank_g, pair_g


def compose(sweeps, fc, qc):
    """f0 (MHz) and 1/Q at one (fc, qc) by the relation above."""
    bank_c, pair_c, bank_g, pair_g = sweeps.terms()
    f0 = 1.0 / math.sqrt(bank_c[fc] + pair_c[qc])
    return f0, f0 * (bank_g[fc] - pair_g[qc])


def onset(sweeps, fc):
    """The lowest Q code whose composed tank has 1/Q <= 0 at bank code fc, or Q_CODES for none."""
    for qc in range(Q_CODES):
        if compose(sweeps, fc, qc)[1] <= 0:
            return qc
    return Q_CODES


def q_aim(all_sweeps, target):
    """The target plus half the mean Q step near it: at each corner, the step between the last
    stable Q code below the target and the next, at the trimmed bank code."""
    steps = []
    for sweeps in all_sweeps:
        q = [1.0 / compose(sweeps, sweeps.fc, qc)[1] for qc in range(Q_CODES)]
        below = [code for code in range(Q_CODES - 1) if 0 < q[code] < target <= q[code + 1]]
        if not below:
            raise TableError(f"{sweeps.corner}: no Q code steps across {target:g}")
        steps.append(q[below[0] + 1] - q[below[0]])
    return target + 0.5 * sum(steps) / len(steps)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{what} is {text!r}")
    return value


def read(path):
    """Every corner's sweeps from the CSV; a missing file, column, corner or code, a repeated
    code, a number that is not one, a zero Q or f0, or sweeps that disagree at the trim fail."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != COLUMNS:
        raise TableError(f"{path}: columns {header}, not {COLUMNS}")
    rows = {}
    for line, row in enumerate(reader, 2):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}: row {line} holds {len(row)} cells")
        corner, sweep = row[0].strip(), row[1].strip()
        if corner not in CORNERS or sweep not in ("bank", "q"):
            raise TableError(f"{path}: row {line}: corner {corner!r}, sweep {sweep!r}")
        fc, qc, f0, q = (number(cell, f"{path.name} row {line}, {name}") for cell, name in zip(row[2:], COLUMNS[2:]))
        if f0 <= 0 or q == 0:
            raise TableError(f"{path}: row {line}: f0 {f0}, Q {q}")
        key = (corner, sweep, int(fc) if sweep == "bank" else int(qc))
        if key in rows:
            raise TableError(f"{path}: row {line} repeats {key}")
        rows[key] = (int(fc), int(qc), f0, q)
    found = []
    for corner in CORNERS:
        bank = [rows.get((corner, "bank", code)) for code in range(BANK_CODES)]
        q = [rows.get((corner, "q", code)) for code in range(Q_CODES)]
        if None in bank or None in q:
            raise TableError(f"{path}: {corner} lacks codes")
        if any(row[:2] != (code, bank[0][1]) for code, row in enumerate(bank)):
            raise TableError(f"{path}: {corner}: the bank sweep's codes are not 0..31 at one Q code")
        if any(row[:2] != (q[0][0], code) for code, row in enumerate(q)):
            raise TableError(f"{path}: {corner}: the Q sweep's codes are not 0..127 at one bank code")
        fc, qc = q[0][0], bank[0][1]
        if not (0 <= fc < BANK_CODES and 0 <= qc < Q_CODES):
            raise TableError(f"{path}: {corner}: trimmed codes {fc}, {qc} out of range")
        for a, b in zip(bank[fc][2:], q[qc][2:]):
            if abs(a / b - 1) > SAME:
                raise TableError(f"{path}: {corner}: the sweeps differ at the trimmed codes ({a} and {b})")
        found.append(Sweeps(corner, [row[2:] for row in bank], [row[2:] for row in q], fc, qc))
    return found


def check_onset(all_sweeps):
    for sweeps in all_sweeps:
        code = onset(sweeps, sweeps.fc)
        if code != ONSET[sweeps.corner]:
            raise TableError(f"{sweeps.corner}: the composed onset code at fc {sweeps.fc} is {code}, "
                             f"the onset record's {ONSET[sweeps.corner]}")


def sv_reals(values):
    return "'{" + ", ".join(f"{value:.10e}" for value in values) + "}"


def sv_nested(rows):
    return "'{\n    " + ",\n    ".join(sv_reals(row) for row in rows) + "}"


def write_svh(all_sweeps, path):
    """The bench's tables: the per-code terms at each corner, Q_aim per mode, and check points
    (composed here) that the bench's own composition must reproduce."""
    terms = [sweeps.terms() for sweeps in all_sweeps]
    aims = [q_aim(all_sweeps, target) for target in TARGETS]
    checks = []
    for index, sweeps in enumerate(all_sweeps):
        for fc, qc in ((0, 0), (31, 127), (sweeps.fc, sweeps.qc), (3, 77), (29, 11)):
            f0, inverse_q = compose(sweeps, fc, qc)
            checks.append((index, fc, qc, f0, inverse_q))
    corners = ", ".join(f'"{sweeps.corner}"' for sweeps in all_sweeps)
    ints = lambda values: "'{" + ", ".join(str(v) for v in values) + "}"
    text = [f"// generated by rtl/tb/filter_tables.py from docs/records/codes_tables.csv; do not edit",
            "// 1/f0^2 = bank_c[fc] + pair_c[qc] (MHz^-2); 1/Q = f0 (bank_g[fc] - pair_g[qc]) (f0 in MHz)",
            f"localparam int CORNERS = {len(all_sweeps)};",
            f"string corner_name [0:{len(all_sweeps) - 1}] = '{{{corners}}};",
            f"int trim_fc [0:{len(all_sweeps) - 1}] = {ints(s.fc for s in all_sweeps)};",
            f"int trim_qc [0:{len(all_sweeps) - 1}] = {ints(s.qc for s in all_sweeps)};",
            f"int onset_qc [0:{len(all_sweeps) - 1}] = {ints(ONSET[s.corner] for s in all_sweeps)};",
            f"real q_aim_30 = {aims[0]:.4f};",
            f"real q_aim_80 = {aims[1]:.4f};"]
    for name, position, count in (("bank_c", 0, BANK_CODES), ("pair_c", 1, Q_CODES),
                                  ("bank_g", 2, BANK_CODES), ("pair_g", 3, Q_CODES)):
        text.append(f"real {name} [0:{len(all_sweeps) - 1}][0:{count - 1}] = "
                    + sv_nested([t[position] for t in terms]) + ";")
    text.append(f"localparam int CHECKS = {len(checks)};")
    for name, position, kind in (("check_corner", 0, "int"), ("check_fc", 1, "int"), ("check_qc", 2, "int"),
                                 ("check_f0", 3, "real"), ("check_inverse_q", 4, "real")):
        values = [row[position] for row in checks]
        text.append(f"{kind} {name} [0:{len(checks) - 1}] = "
                    + (ints(values) if kind == "int" else sv_reals(values)) + ";")
    Path(path).write_text("\n".join(text) + "\n")
    return aims


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--source", type=Path, default=SOURCE)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        all_sweeps = read(args.source)
        check_onset(all_sweeps)
        aims = write_svh(all_sweeps, args.out)
    except TableError as error:
        print(f"filter_tables: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out.relative_to(ROOT) if args.out.is_relative_to(ROOT) else args.out}: "
          f"Q_aim {aims[0]:.3f} (Q 30), {aims[1]:.3f} (Q 80)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
