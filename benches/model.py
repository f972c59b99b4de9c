#!/usr/bin/env python3
"""The model bench: at the corner, trim the whole filter as the ac bench does, simulate each
block alone at those codes (benches/blocks/), and print the model's Q against the
transistors' (q_err_pct) with f0, gain, noise and IIP3 beside them.

A command bench of signoff: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in each deck,
works in $SIGNOFF_DIR, and exits non-zero when a simulation fails or an output is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# after the root, so that the package model/ comes before this file of the same name
sys.path.insert(1, str(ROOT / "benches"))

import tones  # noqa: E402
from model import qbpf  # noqa: E402
from sizing import tables  # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
TOP = ROOT / "ip" / "qbpf.sp"
# the iip3 bench's tones: f0 -/+ about 10 MHz
TONE_OFFSET = 10e6
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


# --- decks -----------------------------------------------------------------------

def inline(path, seen=()):
    """A deck's text with its .include lines replaced by the files, found beside the including
    file or at the project's root."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            for place in (path.parent / name, ROOT / name):
                if place.is_file():
                    lines.append(inline(place.resolve(), seen + (path,)).rstrip("\n").removesuffix(".end"))
                    break
            else:
                raise BenchError(f"{path}: no file {name}")
        else:
            lines.append(line)
    return "\n".join(lines)


def wire_loads(path=TOP):
    """The marked wire loads of the top level, per side: on the tank, on the pins, on the outputs
    (the sizing procedure's reader of them)."""
    try:
        sides = tables.read_wire_loads(path, Path(path).name, ("tp", "inp", "outp"))
    except tables.SizingError as error:
        raise BenchError(str(error)) from None
    if min(sides.values()) <= 0:
        raise BenchError(f"{path}: no marked wire loads on tp, inp and outp")
    return {"tank": sides["tp"], "pin": sides["inp"], "out": sides["outp"]}


def spice_number(text):
    """A SPICE number, read as the sizing procedure reads it."""
    try:
        return tables.spice_number(text)
    except tables.SizingError as error:
        raise BenchError(str(error)) from None


def run_text(name, text, folder, front=""):
    """Run a deck's text at the corner in folder as NAME.sp, the corner's models, the cells and
    front put after its title; its log must hold no error."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    title, _, rest = text.partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{front}{rest}\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    found = ERROR.search(log.read_text())
    if done.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice {'exit ' + str(done.returncode) if done.returncode else found[0].strip()}; see {log}")


def run(name, folder, params=""):
    """Run benches/blocks/NAME.sp at the corner in folder."""
    run_text(name, inline(BLOCKS / f"{name}.sp"), folder, params)


# --- outputs -----------------------------------------------------------------------

def load_numbers(path):
    """A deck's table of numbers; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such output")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None


def read_table(path, vectors, complex_values):
    """wrdata's columns: (x, value) or (x, real, imaginary) for each vector. Returns x and the vectors."""
    table = load_numbers(path)
    width = 3 if complex_values else 2
    if table.shape[0] < 5 or table.shape[1] != width * vectors:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not {vectors} vector(s)")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds a value that is not finite")
    x = table[:, 0]
    values = []
    for k in range(vectors):
        if not np.array_equal(table[:, width * k], x):
            raise BenchError(f"{path}: its vectors lie on different grids")
        column = table[:, width * k + 1]
        values.append(column + 1j * table[:, width * k + 2] if complex_values else column)
    return x, values


def read_facts(path, names):
    """The 'name = number' lines that a deck printed, read as the tone script reads them."""
    try:
        return tones.read_facts(path, names)
    except tones.MeasurementError as error:
        raise BenchError(str(error)) from None


def same_grid(reference, x, what):
    if x.shape != reference.shape or not np.allclose(x, reference, rtol=1e-9, atol=0):
        raise BenchError(f"{what} lies on another frequency grid")


def short_circuit(onoise, admittance):
    """A block's noise current, A^2/Hz, from its noise voltage across the 1 ohm holds of its
    deck (0.5 S between tp and tn) and its own admittance."""
    return onoise ** 2 * np.abs(admittance + 0.5) ** 2


def blocks_at(folder, celsius, wires):
    """The model's blocks from the block decks' outputs."""
    f, (inductor,) = read_table(folder / "inductor_y.txt", 1, True)
    x, (bank,) = read_table(folder / "bank_y.txt", 1, True)
    same_grid(f, x, "the bank")
    x, (pair,) = read_table(folder / "pair_y.txt", 1, True)
    same_grid(f, x, "the pair")
    x, (pair_onoise,) = read_table(folder / "pair_noise.txt", 1, False)
    same_grid(f, x, "the pair's noise")
    x, (gm, pins, gm_out) = read_table(folder / "gm_in_ac.txt", 3, True)
    same_grid(f, x, "gm_in")
    x, (gm_onoise,) = read_table(folder / "gm_in_noise.txt", 1, False)
    same_grid(f, x, "gm_in's noise")
    x, (buffer_in, gain) = read_table(folder / "buffer_ac.txt", 2, True)
    same_grid(f, x, "the buffer")
    x, (buffer_onoise,) = read_table(folder / "buffer_noise.txt", 1, False)
    same_grid(f, x, "the buffer's noise")
    v, (pair_i, pair_held) = read_table(folder / "pair_dc.txt", 2, False)
    tail_f, (tail,) = read_table(folder / "pair_tail.txt", 1, True)
    u, (gm_i,) = read_table(folder / "gm_in_dc.txt", 1, False)
    return qbpf.Blocks(
        frequency=f, inductor=inductor, bank=bank, pair=pair, gm_out=gm_out, buffer_in=buffer_in,
        wires=qbpf.wire_admittance(f, wires), gm=gm, pins=pins, buffer_gain=gain,
        pair_noise=short_circuit(pair_onoise, pair), gm_noise=short_circuit(gm_onoise, gm_out),
        buffer_noise=buffer_onoise ** 2, celsius=celsius,
        pair_dc=qbpf.Curve(v, pair_i), pair_held=qbpf.Curve(v, pair_held), gm_dc=qbpf.Curve(u, gm_i),
        tail_frequency=tail_f, tail=tail)


def figures(folder, celsius):
    """Trim, simulate the blocks at the codes, and compare."""
    run("filter", folder)
    fc, qc, en_tran = read_facts(folder / "filter_facts.txt", ["fc_code", "qc_code", "en_nv"])
    f, (h, _) = read_table(folder / "filter_ac.txt", 2, True)
    tran = qbpf.peak(f, h)
    if tran.q <= 0:
        raise BenchError("the trimmed filter is unstable")

    wires = wire_loads()
    params = (f".param fc_code = {int(round(fc))}\n.param qc_code = {int(round(qc))}\n"
              f".param wire_pin = {wires['pin']:.6g}\n.param wire_out = {wires['out']:.6g}\n")
    for name in ("inductor", "bank", "pair", "gm_in", "buffer"):
        run(name, folder, params)
    blocks = blocks_at(folder, celsius, wires["tank"])
    same_grid(blocks.frequency, f, "the filter's response")

    model = qbpf.peak(blocks.frequency, qbpf.response(blocks))
    if model.q <= 0:
        raise BenchError("the model's tank is unstable at the trimmed codes")
    noise = qbpf.noise_density(blocks)
    return {
        "fc_code": fc,
        "qc_code": qc,
        "q_model": model.q,
        "q_tran": tran.q,
        "q_err_pct": 100.0 * (model.q / tran.q - 1.0),
        "f0_model_mhz": model.f0 / 1e6,
        "f0_tran_mhz": tran.f0 / 1e6,
        "gain_model_db": model.gain_db,
        "gain_tran_db": tran.gain_db,
        "noise_model_nv": 1e9 * float(np.interp(model.f0, blocks.frequency, noise)),
        "noise_tran_nv": en_tran,
        "gm0_model_ms": 1e3 * qbpf.gm0(blocks, model.f0),
        "iip3_model_dbm": qbpf.intercept(blocks, model.f0, TONE_OFFSET),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or not Path(folder).is_dir() or temp is None:
        print("Error: SIGNOFF_DIR and SIGNOFF_TEMP must be set (run as signoff's command bench)")
        return 1
    try:
        values = figures(Path(folder), float(temp))
    except (BenchError, qbpf.ModelError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
