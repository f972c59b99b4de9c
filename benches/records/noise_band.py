#!/usr/bin/env python3
"""Record: input-referred noise from 2.2 to 2.7 GHz, the model against the transistors.

At the corner the filter is trimmed to Q = 30 and the blocks simulated at those codes, as the
model bench does (benches/model.py). Then:
  model        model/qbpf.py's noise_density on the block decks' grid
  transistors  .noise of the whole filter at the trimmed codes at eleven frequencies from 2.2
               to 2.7 GHz and at the trim's f0 (noise_points.sp)
Both are against the source's open-circuit voltage, in nV/rtHz. Writes noise.csv into
$SIGNOFF_DIR: the model from 2.2 to 2.7 GHz, the transistors at their points.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from common import bench, qbpf  # noqa: E402

SOURCE = "benches/records/noise_band.py"
COLUMNS = ["frequency_mhz", "noise_model_nv", "noise_tran_nv", "err_pct"]
BAND = (2.2e9, 2.7e9)


def read_points(path, least):
    """wrdata's (frequency, density) rows of a .noise, at least this many."""
    table = bench.load_numbers(path)
    if table.shape[0] < least or table.shape[1] != 2 or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise common.BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not {least} positive densities")
    return table[:, 0], table[:, 1]


def figures(corner):
    folder = corner.folder
    summary = bench.figures(folder, corner.celsius)
    fc, qc, f0_trim, _ = common.trimmed(folder)
    blocks = bench.blocks_at(folder, corner.celsius, bench.wire_loads()["tank"])
    frequency = blocks.frequency
    model = qbpf.noise_density(blocks)
    if frequency[0] > BAND[0] or frequency[-1] < BAND[1]:
        raise common.BenchError("the block decks' grid does not cover 2.2 to 2.7 GHz")

    work = folder / "noise"
    common.run_deck(common.RECORDS / "noise_points.sp", work,
                    f".csparam fc_trim = {fc}\n.csparam qc_trim = {qc}\n.csparam f0_trim = {f0_trim:.10g}\n")
    band_f, band_n = read_points(work / "noise_band.txt", 11)
    f0_f, f0_n = read_points(work / "noise_f0.txt", 1)
    points = dict(zip(np.round(band_f), band_n)) | {round(float(f0_f[0])): float(f0_n[0])}

    inside = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    rows = {round(f): [f / 1e6, 1e9 * n, "", ""] for f, n in zip(frequency[inside], model[inside])}
    errors = []
    for f, n in points.items():
        at = float(np.interp(f, frequency, model))
        error = 100.0 * (at / n - 1.0)
        rows[f] = [f / 1e6, 1e9 * at, 1e9 * n, error]
        errors.append(error)
    common.write_table(folder / "noise.csv", COLUMNS, [rows[f] for f in sorted(rows)], SOURCE)

    model_f0 = 1e9 * float(np.interp(f0_f[0], frequency, model))
    return {
        "fc_code": fc, "qc_code": qc, "f0_trim_mhz": float(f0_f[0]) / 1e6,
        "noise_f0_model_nv": model_f0, "noise_f0_tran_nv": 1e9 * float(f0_n[0]),
        "noise_f0_err_pct": 100.0 * (model_f0 / (1e9 * float(f0_n[0])) - 1.0),
        "noise_err_worst_pct": max(errors, key=abs),
        "noise_tran_bench_nv": summary["noise_tran_nv"],
        "noise_min_model_nv": 1e9 * float(np.min(model[inside])),
    }


if __name__ == "__main__":
    sys.exit(common.main(figures))
