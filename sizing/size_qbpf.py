#!/usr/bin/env python3
"""Simulation-free sizing of neg_gm, tail_dac and cap_bank from sg13_lv_nmos gm/ID tables: the steps of
"A Q-Enhanced LC Bandpass Filter using CAIRO+" (sections II and III) in the paper's order."""

import argparse
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from procedure import (DRAWN_BANK_C, DRAWN_PAIR_C, I_UNIT, IREF_HIGH, aim, choose_core,  # noqa: E402
                       dac_switch_width, predict, unit_currents)
from tables import SizingError, load_tables, read_inductor, read_procedure_record, read_wire_loads  # noqa: E402
from writers import write_cap_bank, write_neg_gm, write_report, write_tail_dac  # noqa: E402

# the transistors at the procedure's own Q = 30 codes (make record-procedure_q)
RECORD = ROOT / "docs" / "records" / "procedure_q.csv"


def run(tables_folder, out_folder, f0=None, q=None, record=RECORD):
    """Size the core for a target other than the design's when asked; the defaults come back afterwards."""
    with aim(f0, q) as (f0, q_target):
        return size(tables_folder, out_folder, f0, q_target, record)


@dataclass
class Design:
    inductor: dict
    wires: dict
    tables: dict
    candidate: object
    results: dict
    dac_width: float
    dac_ron: float


def design(tables_folder):
    """The procedure's core and its predictions at every corner, nothing written."""
    # the tank's parts (eq. 1 and 5): the inductor's pi-model, the marked wire loads and the drawn core
    inductor = read_inductor(ROOT / "devices" / "ind5n_ct.sp", "devices/ind5n_ct.sp")
    wires = read_wire_loads(ROOT / "ip" / "qbpf.sp", "ip/qbpf.sp")
    tables = load_tables(tables_folder)
    wire_side = 0.5 * (wires["tp"] + wires["tn"]) + DRAWN_PAIR_C + DRAWN_BANK_C
    # the tail DAC's unit from the bias contract
    dac_width, dac_ron = dac_switch_width(tables)
    units = unit_currents(tables, dac_width)
    # for each pair length and DAC step: the tank, its bank (eq. 6), the pair (eq. 3 and 4), the DAC's base;
    # the best two-tone intercept within the budgets
    candidate, trials = choose_core(inductor, tables, wire_side, units, dac_ron)
    # the chosen core at every corner, and its checks
    results = predict(candidate, tables, units, dac_width, dac_ron, trials)
    return Design(inductor, wires, tables, candidate, results, dac_width, dac_ron)


def size(tables_folder, out_folder, f0, q_target, record=RECORD):
    core = design(tables_folder)
    inductor, wires, tables, candidate, results = core.inductor, core.wires, core.tables, core.candidate, core.results
    dac_width, dac_ron = core.dac_width, core.dac_ron
    # the transistors' Q at the procedure's own codes, from its record
    transistors = read_procedure_record(record, [row["name"] for row in results["corners"]])

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    files = {
        "neg_gm.sp": write_neg_gm(candidate, results["point"], results["tail30"], results["code30"]),
        "tail_dac.sp": write_tail_dac(candidate, dac_width, dac_ron * I_UNIT * IREF_HIGH),
        "cap_bank.sp": write_cap_bank(candidate, tables["tt"], f0),
        "sizing.md": write_report(candidate, tables, inductor, wires, results, f0, q_target, transistors),
    }
    for name, text in files.items():
        (out / name).write_text(text)
    missed = [name for name, _, _, ok in results["checks"] if ok is False]
    return files, missed


INSTALL = {"neg_gm.sp": "ip/neg_gm.sp", "tail_dac.sp": "ip/tail_dac.sp", "cap_bank.sp": "ip/cap_bank.sp",
           "sizing.md": "docs/sizing.md"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the qbpf core from the sg13_lv_nmos tables.")
    parser.add_argument("--tables", default="build/tables", help="folder of sizing/gmid.sp's tables")
    parser.add_argument("--out", default="build/sizing", help="folder for the generated netlists and sizing.md")
    parser.add_argument("--f0", type=float, help="centre frequency, Hz")
    parser.add_argument("--q", type=float, help="enhanced Q")
    parser.add_argument("--record", type=Path, default=RECORD,
                        help="the transistors at the procedure's codes (make record-procedure_q)")
    parser.add_argument("--install", action="store_true", help="copy the outputs to ip/ and docs/")
    args = parser.parse_args(argv)
    try:
        _, missed = run(args.tables, args.out, args.f0, args.q, args.record)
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
