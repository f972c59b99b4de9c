#!/usr/bin/env python3
"""Record: f0 at every bank code and Q at every Q code, the model against the transistors.

At the corner the filter is trimmed to Q = 30 and compared as the model bench does
(benches/model.py). Then on the block decks' grid:
  model        the bank block at each bank code 0..31 with the pair at the trimmed Q code, and
               the pair block at each Q code 0..127 with the bank at the trimmed bank code, each
               summed with the other blocks at the trimmed codes (model/qbpf.py's response)
  transistors  the whole filter's AC at every eighth code and the last (codes_filter.sp)
f0, Q and gain come from model/qbpf.py's peak on both sides. Writes codes_bank.csv and codes_q.csv into $SIGNOFF_DIR.
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from common import bench, qbpf  # noqa: E402

SOURCE = "benches/records/codes.py"
COLUMNS = ["code", "f0_model_mhz", "q_model", "gain_model_db",
           "f0_tran_mhz", "q_tran", "gain_tran_db", "f0_err_mhz", "q_err_pct", "inv_q_err_milli", "resolved"]
SWEEPS = {"bank": ("bank", "fc", 32), "q": ("pair", "qc", 128)}
# every eighth code and the last have transistor points
STEP = 8
# a Q counts in the worst error where its half-power width spans this many grid steps; near
# the Q code where the pair's Gm0 cancels the tank's loss, |Q| runs past f0 / (5 steps), about
# 490 on a 1 MHz grid, and the grid cannot resolve it: there the error in 1/Q stands instead
RESOLVED_STEPS = 5


def tran_codes(count):
    return sorted(set(range(0, count, STEP)) | {count - 1})


def read_y(path, frequency):
    x, (y,) = bench.read_table(path, 1, True)
    bench.same_grid(frequency, x, path.name)
    return y


def reproduces(standard, record, what):
    """The record's deck at the trimmed code against the block deck at the same code."""
    if not np.allclose(record, standard, rtol=1e-6, atol=1e-12):
        worst = np.max(np.abs(record - standard) / np.maximum(np.abs(standard), 1e-12))
        raise common.BenchError(f"{what}: the code deck differs from the block deck by {worst:.2g} at the trimmed code")


def error_pct(model, tran):
    return 100.0 * (model / tran - 1.0)


def resolved(peak, step):
    """Whether the half-power width of a peak spans RESOLVED_STEPS steps of the grid."""
    return peak.f0 / abs(peak.q) >= RESOLVED_STEPS * step


def rows_of(frequency, model_h, tran_h):
    """One row a code: the model's peak, and the transistors' where they were simulated, with
    the errors in f0 (MHz), in Q (%) and in 1/Q (thousandths), and whether both Qs are resolved."""
    step = frequency[1] - frequency[0]
    rows = []
    for code, h in enumerate(model_h):
        model = qbpf.peak(frequency, h)
        row = [code, model.f0 / 1e6, model.q, model.gain_db] + [""] * 7
        if code in tran_h:
            tran = qbpf.peak(frequency, tran_h[code])
            row[4:] = [tran.f0 / 1e6, tran.q, tran.gain_db, (model.f0 - tran.f0) / 1e6, error_pct(model.q, tran.q),
                       1e3 * (1.0 / model.q - 1.0 / tran.q), int(resolved(model, step) and resolved(tran, step))]
        rows.append(row)
    return rows


def worst(rows, column, resolved_only=False):
    """The largest error in a column over a sweep's transistor points (signed)."""
    index, flag = COLUMNS.index(column), COLUMNS.index("resolved")
    values = [row[index] for row in rows if row[flag] != "" and (row[flag] or not resolved_only)]
    if not values:
        raise common.BenchError("no transistor point to compare")
    return max(values, key=abs)


def figures(corner):
    folder = corner.folder
    summary = bench.figures(folder, corner.celsius)
    fc, qc, _, _ = common.trimmed(folder)
    wires = bench.wire_loads()
    blocks = bench.blocks_at(folder, corner.celsius, wires["tank"])
    frequency = blocks.frequency
    grid = common.block_grid()

    work = folder / "codes"
    front = common.code_params(fc, qc, wires) + common.grid_params(grid)
    common.sweep_deck("bank", work, front, 0, 31)
    common.sweep_deck("pair", work, front, 0, 127)
    common.filter_deck(work, grid, fc, qc, (0, 31, STEP), (0, 127, STEP))

    rows = {}
    for sweep, (block, prefix, count) in SWEEPS.items():
        ys = [read_y(work / f"{block}_y_{code}.txt", frequency) for code in range(count)]
        reproduces(getattr(blocks, block), ys[fc if sweep == "bank" else qc], f"{block}_codes.sp")
        model_h = [qbpf.response(dataclasses.replace(blocks, **{block: y})) for y in ys]
        tran_h = {}
        for code in tran_codes(count):
            x, (h,) = bench.read_table(work / f"filter_{prefix}_{code}.txt", 1, True)
            bench.same_grid(frequency, x, f"filter_{prefix}_{code}.txt")
            tran_h[code] = h
        rows[sweep] = rows_of(frequency, model_h, tran_h)
        common.write_table(folder / f"codes_{sweep}.csv", COLUMNS, rows[sweep], SOURCE)

    return {
        "fc_code": fc, "qc_code": qc,
        "q_err_pct_trim": summary["q_err_pct"],
        "f0_code0_mhz": rows["bank"][0][1], "f0_code31_mhz": rows["bank"][-1][1],
        "bank_f0_err_mhz": worst(rows["bank"], "f0_err_mhz"),
        "bank_q_err_pct": worst(rows["bank"], "q_err_pct", True),
        "q_f0_err_mhz": worst(rows["q"], "f0_err_mhz", True),
        "q_q_err_pct": worst(rows["q"], "q_err_pct", True),
        "q_inv_q_err_milli": worst(rows["q"], "inv_q_err_milli"),
        "unresolved": sum(1 for sweep in rows.values() for row in sweep if row[-1] == 0),
    }


if __name__ == "__main__":
    sys.exit(common.main(figures))
