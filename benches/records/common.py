"""What the records share: the model bench's and the tone script's functions (imported, not
copied), decks run at the corner, the block decks' circuits and grids, and the records' tables.

The records are command benches of docs/records/records.toml. Each runs once a corner in
$SIGNOFF_DIR, writes its table there as CSV, prints a few figures as `name = number`, and
exits non-zero when a simulation fails or an output is missing.
"""

import csv
import importlib.util
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RECORDS = ROOT / "benches" / "records"
sys.path.insert(0, str(ROOT))

from model import qbpf, tank  # noqa: E402,F401


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# benches/model.py would shadow the package model/ under its own name
bench = _load("model_bench", ROOT / "benches" / "model.py")
tones = _load("tones_bench", ROOT / "benches" / "tones.py")

BenchError = bench.BenchError
# what a record's measurement refuses, besides a failed simulation
FAILURES = (bench.BenchError, tones.MeasurementError, qbpf.ModelError, ValueError, OSError)

# the blocks that benches/model.py simulates alone; their decks share one frequency grid
BLOCK_NAMES = ("inductor", "bank", "pair", "gm_in", "buffer")
GRID_LINE = re.compile(r"(?im)^\s*ac\s+lin\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


# --- the corner ----------------------------------------------------------------------

class Corner:
    """What signoff tells a command bench: its folder, corner and temperature."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        folder, name, temp = environ.get("SIGNOFF_DIR"), environ.get("SIGNOFF_CORNER"), environ.get("SIGNOFF_TEMP")
        if not folder or not Path(folder).is_dir() or not name or temp is None:
            raise BenchError("SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_TEMP must be set (run as signoff's command bench)")
        self.folder = Path(folder)
        self.name = name
        try:
            self.celsius = float(temp)
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP is {temp!r}, not a number") from None


# --- decks -----------------------------------------------------------------------------

run_text = bench.run_text


def run_deck(path, folder, front=""):
    """Run a committed deck (its includes inlined) at the corner."""
    path = Path(path)
    run_text(path.stem, bench.inline(path), folder, front)


def block_circuit(name):
    """benches/blocks/NAME.sp without its title, its .control section and its .end: the block
    and its harness, for a record's deck to put its own analyses on."""
    text = bench.inline(bench.BLOCKS / f"{name}.sp")
    found = list(re.finditer(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", text))
    if len(found) != 1:
        raise BenchError(f"benches/blocks/{name}.sp: {len(found)} .control sections, not one")
    circuit = text[:found[0].start()] + text[found[0].end():]
    circuit = re.sub(r"(?im)^\.end\s*\Z", "", circuit.rstrip() + "\n").partition("\n")[2]
    if re.search(r"(?im)^\.end\b", circuit):
        raise BenchError(f"benches/blocks/{name}.sp: an .end before its last line")
    return circuit


def block_grid():
    """The block decks' AC grid (points, start, stop), which the records' own decks take as
    .csparam grid_points, grid_start and grid_stop: one grid for every block, or an error."""
    grids = set()
    for name in BLOCK_NAMES:
        path = bench.BLOCKS / f"{name}.sp"
        found = GRID_LINE.findall(path.read_text())
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} ac lin lines, not one")
        points, start, stop = found[0]
        grids.add((int(points), bench.spice_number(start), bench.spice_number(stop)))
    if len(grids) != 1:
        raise BenchError(f"the block decks use {len(grids)} AC grids, not one")
    return grids.pop()


def grid_params(grid):
    points, start, stop = grid
    return f".csparam grid_points = {points}\n.csparam grid_start = {start:.10g}\n.csparam grid_stop = {stop:.10g}\n"


def sweep_deck(block, folder, front, first, last):
    """A code deck of benches/records/ (bank_codes.sp, pair_codes.sp) from code first to last,
    its block's circuit put in front of its analyses."""
    text = bench.inline(RECORDS / f"{block}_codes.sp")
    title, _, rest = text.partition("\n")
    front += f".csparam code_first = {first}\n.csparam code_last = {last}\n"
    run_text(f"{block}_codes", f"{title}\n{block_circuit(block)}{rest}", folder, front)


def filter_deck(folder, grid, fc, qc, fc_range, qc_range):
    """codes_filter.sp at bank codes fc_range = (first, last, step) with the Q code at qc, and
    at Q codes qc_range with the bank code at fc; an empty range is (1, 0, 1)."""
    front = grid_params(grid) + f".csparam fc_trim = {fc}\n.csparam qc_trim = {qc}\n"
    for prefix, (first, last, step) in (("fc", fc_range), ("qc", qc_range)):
        front += f".csparam {prefix}_first = {first}\n.csparam {prefix}_last = {last}\n.csparam {prefix}_step = {step}\n"
    run_deck(RECORDS / "codes_filter.sp", folder, front)


def code_params(fc, qc, wires):
    """The front lines that benches/model.py gives the block decks at codes fc and qc."""
    return (f".param fc_code = {int(fc)}\n.param qc_code = {int(qc)}\n"
            f".param wire_pin = {wires['pin']:.6g}\n.param wire_out = {wires['out']:.6g}\n")


def whole(value, what, low, high):
    """A code that a deck printed: a whole number within its range."""
    if not math.isfinite(value) or abs(value - round(value)) > 1e-6 or not low <= round(value) <= high:
        raise BenchError(f"{what} is {value!r}, not a whole number from {low} to {high}")
    return int(round(value))


def trimmed(folder):
    """The codes, f0 and Q that the filter block's trim printed into filter_facts.txt."""
    fc, qc, f0, q = bench.read_facts(folder / "filter_facts.txt", ["fc_code", "qc_code", "f0_trim", "q_trim"])
    return whole(fc, "fc_code", 0, 31), whole(qc, "qc_code", 0, 127), f0, q


# --- tables ------------------------------------------------------------------------------

def write_table(path, columns, rows, source):
    """A CSV table with a header row, after a comment line naming the script that wrote it."""
    path = Path(path)
    with open(path, "w", newline="") as out:
        out.write(f"# written by {source}\n")
        writer = csv.writer(out)
        writer.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise BenchError(f"{path.name}: a row of {len(row)} values under {len(columns)} columns")
            writer.writerow([f"{value:.8g}" if isinstance(value, float) else value for value in row])


def read_table(path, columns, least=1):
    """The columns of a table that write_table wrote, as float arrays (an empty cell is nan).
    A missing file or column, a cell that is not a number or fewer than least rows fail."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines:
        raise BenchError(f"{path}: empty")
    reader = csv.reader(lines)
    names = next(reader)
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    values = {name: [] for name in columns}
    for number, row in enumerate(reader, 2):
        if len(row) != len(names):
            raise BenchError(f"{path}: row {number} holds {len(row)} cells under {len(names)} columns")
        for name in columns:
            cell = row[names.index(name)].strip()
            try:
                values[name].append(float(cell) if cell else math.nan)
            except ValueError:
                raise BenchError(f"{path}: row {number}, {name} is {cell!r}, not a number") from None
    if len(values[columns[0]]) < least:
        raise BenchError(f"{path}: {len(values[columns[0]])} rows, fewer than {least}")
    return {name: np.array(value) for name, value in values.items()}


def print_figures(figures, started):
    """The figures as `name = number`, then the run's minutes."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.3g}")


def main(figures_of):
    """A record's entry: figures_of(corner) returns the figures to print; a failure prints
    `Error:` and exits 1."""
    started = time.monotonic()
    try:
        corner = Corner()
        figures = figures_of(corner)
    except FAILURES as error:
        print(f"Error: {error}")
        return 1
    print_figures(figures, started)
    return 0
