"""rtl/tb/filter_tables.py against an ideal tank whose f0 and Q at every code are known, with
garbled and missing inputs, and the committed bench tables against a fresh run."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "tb"))

import filter_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"
LP = 5e-9
TRIM = {"tt": (14, 23), "ss_cold": (7, 8), "ss_hot": (6, 45), "ff_cold": (24, 7)}


def ideal(corner, fc, qc):
    """An ideal parallel tank: the bank's capacitance and loss move with fc, the pair's
    capacitance and Gm0 with qc; Gm0 cancels the loss at fc* half a code below the onset code."""
    c = 1.20e-12 - 0.012e-12 * fc + 0.0004e-12 * qc
    loss = 0.87e-3 * (1 + 0.01 * fc)
    fc_star = TRIM[corner][0]
    gm0 = 0.87e-3 * (1 + 0.01 * fc_star) * qc / (filter_tables.ONSET[corner] - 0.5)
    w0 = 1 / math.sqrt(LP * c)
    return w0 / (2 * math.pi * 1e6), 1 / (w0 * LP * (loss - gm0))


def write_csv(path, rows=None, header="corner,sweep,fc,qc,f0_mhz,q"):
    if rows is None:
        rows = []
        for corner, (fc_star, qc_star) in TRIM.items():
            for fc in range(32):
                rows.append((corner, "bank", fc, qc_star, *ideal(corner, fc, qc_star)))
            for qc in range(128):
                rows.append((corner, "q", fc_star, qc, *ideal(corner, fc_star, qc)))
    lines = ["# test case", header]
    lines += [",".join(f"{v:.12g}" if isinstance(v, float) else str(v) for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return rows


def test_composed_table_is_the_ideal_tank(tmp_path):
    write_csv(tmp_path / "t.csv")
    sweeps = filter_tables.read(tmp_path / "t.csv")
    for s in sweeps:
        for fc, qc in ((0, 0), (3, 77), (31, 127), (29, 11), (s.fc, s.qc)):
            f0, inverse_q = filter_tables.compose(s, fc, qc)
            f_true, q_true = ideal(s.corner, fc, qc)
            assert f0 == pytest.approx(f_true, rel=1e-9)
            assert inverse_q == pytest.approx(1 / q_true, rel=1e-7, abs=1e-12)


def test_onset_and_q_aim(tmp_path):
    write_csv(tmp_path / "t.csv")
    sweeps = filter_tables.read(tmp_path / "t.csv")
    filter_tables.check_onset(sweeps)
    steps = []
    for corner, (fc_star, _) in TRIM.items():
        q = [ideal(corner, fc_star, qc)[1] for qc in range(128)]
        below = next(c for c in range(127) if 0 < q[c] < 30 <= q[c + 1])
        steps.append(q[below + 1] - q[below])
    assert filter_tables.q_aim(sweeps, 30.0) == pytest.approx(30 + sum(steps) / 8, rel=1e-9)


def test_a_moved_onset_fails(tmp_path, monkeypatch):
    write_csv(tmp_path / "t.csv")
    sweeps = filter_tables.read(tmp_path / "t.csv")
    monkeypatch.setitem(filter_tables.ONSET, "ss_hot", 98)
    with pytest.raises(filter_tables.TableError, match="onset"):
        filter_tables.check_onset(sweeps)


def test_missing_garbled_and_disagreeing_inputs_fail(tmp_path):
    with pytest.raises(filter_tables.TableError, match="no such file"):
        filter_tables.read(tmp_path / "none.csv")
    with pytest.raises(filter_tables.TableError, match="not a number"):
        filter_tables.read(CASES / "qtune_tables_garbled.csv")

    rows = write_csv(tmp_path / "t.csv")
    write_csv(tmp_path / "short.csv", rows[:-1])
    with pytest.raises(filter_tables.TableError, match="lacks codes"):
        filter_tables.read(tmp_path / "short.csv")

    write_csv(tmp_path / "header.csv", rows, header="corner,sweep,fc,qc,q,f0_mhz")
    with pytest.raises(filter_tables.TableError, match="columns"):
        filter_tables.read(tmp_path / "header.csv")

    moved = [row if not (row[0] == "tt" and row[1] == "bank" and row[2] == 14) else
             (*row[:4], row[4] * 1.01, row[5]) for row in rows]
    write_csv(tmp_path / "moved.csv", moved)
    with pytest.raises(filter_tables.TableError, match="differ at the trimmed codes"):
        filter_tables.read(tmp_path / "moved.csv")


def test_committed_bench_tables_are_the_scripts(tmp_path):
    out = tmp_path / "filter_tables.svh"
    assert filter_tables.main(["--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "rtl" / "tb" / "filter_tables.svh").read_text()
