#!/usr/bin/env python3
"""Record: Q at the Q = 80 codes, the model against the transistors.

At the corner the whole filter is trimmed to Q = 80 as the q80 bench trims it (q80_filter.sp),
and each block simulated alone at those codes as the model bench does (benches/model.py's run
and blocks_at); f0, Q and gain come from model/qbpf.py's peak on both sides. Around the Q code,
  model        the pair block at each Q code within NEIGHBOURS of it (pair_codes.sp)
  transistors  the whole filter at the Q code and one code either side (codes_filter.sp)
Writes q80.csv into $SIGNOFF_DIR.
"""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from common import bench, qbpf  # noqa: E402

SOURCE = "benches/records/q80_model.py"
COLUMNS = ["qc", "q_model", "f0_model_mhz", "q_tran", "f0_tran_mhz", "q_err_pct"]
NEIGHBOURS = 8
TRAN_NEIGHBOURS = 1


def figures(corner):
    folder = corner.folder
    grid = common.block_grid()
    common.run_deck(common.RECORDS / "q80_filter.sp", folder, common.grid_params(grid))
    fc, qc, f0_trim, q_trim = common.trimmed(folder)
    q_nom_trim, = bench.read_facts(folder / "filter_facts.txt", ["q_nom_trim"])
    frequency, (h, _) = bench.read_table(folder / "filter_ac.txt", 2, True)

    wires = bench.wire_loads()
    front = common.code_params(fc, qc, wires)
    for name in common.BLOCK_NAMES:
        bench.run(name, folder, front)
    blocks = bench.blocks_at(folder, corner.celsius, wires["tank"])
    bench.same_grid(blocks.frequency, frequency, "the filter's response")
    model = qbpf.peak(frequency, qbpf.response(blocks))
    tran = qbpf.peak(frequency, h)

    # the model's Q over the codes around, and the transistors' either side
    work = folder / "codes"
    low, high = max(0, qc - NEIGHBOURS), min(127, qc + NEIGHBOURS)
    common.sweep_deck("pair", work, front + common.grid_params(grid), low, high)
    tran_low, tran_high = max(0, qc - TRAN_NEIGHBOURS), min(127, qc + TRAN_NEIGHBOURS)
    common.filter_deck(work, grid, fc, qc, (1, 0, 1), (tran_low, tran_high, 1))
    rows = []
    for code in range(low, high + 1):
        x, (y,) = bench.read_table(work / f"pair_y_{code}.txt", 1, True)
        bench.same_grid(frequency, x, f"pair_y_{code}.txt")
        at = qbpf.peak(frequency, qbpf.response(dataclasses.replace(blocks, pair=y)))
        row = [code, at.q, at.f0 / 1e6, "", "", ""]
        if tran_low <= code <= tran_high:
            x, (hc,) = bench.read_table(work / f"filter_qc_{code}.txt", 1, True)
            bench.same_grid(frequency, x, f"filter_qc_{code}.txt")
            point = qbpf.peak(frequency, hc)
            row[3:] = [point.q, point.f0 / 1e6, 100.0 * (at.q / point.q - 1.0)]
        rows.append(row)
    common.write_table(folder / "q80.csv", COLUMNS, rows, SOURCE)
    middle = rows[qc - low]
    if abs(middle[1] - model.q) > 1e-6 * abs(model.q) or abs(middle[3] - tran.q) > 1e-6 * abs(tran.q):
        raise common.BenchError("the code decks at the Q = 80 code differ from the blocks and the filter at it")
    return {
        "fc_code": fc, "qc_code": qc,
        "q_model": model.q, "q_tran": tran.q, "q_err_pct": 100.0 * (model.q / tran.q - 1.0),
        "q_trim": q_nom_trim, "q_trim_vdd": q_trim,
        "f0_model_mhz": model.f0 / 1e6, "f0_tran_mhz": tran.f0 / 1e6,
        "gain_model_db": model.gain_db, "gain_tran_db": tran.gain_db,
    }


if __name__ == "__main__":
    sys.exit(common.main(figures))
