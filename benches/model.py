#!/usr/bin/env python3
"""The model bench: at the corner, trim the whole filter as the ac bench does, simulate each
block alone at those codes (benches/blocks/), and hold the tank relation's Q (model/relation.py)
to the transistors' (q_err_pct), with every term of the relation printed, the admittance grid's
Q (model/qbpf.py) beside it, and the same at the ends of the supply range with the codes held.

A command bench of signoff: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in each deck,
works in $SIGNOFF_DIR, and exits non-zero when a simulation fails or an output is missing.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# after the root, so that the package model/ comes before this file of the same name
sys.path.insert(1, str(ROOT / "benches"))

import tones  # noqa: E402
from model import qbpf, relation, tank  # noqa: E402
from sizing import tables  # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
TOP = ROOT / "ip" / "qbpf.sp"
INDUCTOR = ROOT / "devices" / "ind5n_ct.sp"
# the specification's supply range, printed only; codes stay those chosen at vnom
SUPPLY_POINTS = (1.14, 1.26)
VDD_PARAM = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$", re.I | re.M)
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


def run_text(name, text, folder, front="", header=None):
    """Run a deck's text at the corner in folder as NAME.sp, the corner's models (or header), the
    cells and front put after its title; its log must hold no error."""
    header = header or os.environ.get("SIGNOFF_HEADER")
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


def run(name, folder, params="", header=None):
    """Run benches/blocks/NAME.sp at the corner in folder; the pair's deck reads its transistor's
    operating point on the cells' own fingers."""
    text = inline(BLOCKS / f"{name}.sp")
    if name == "pair":
        text = with_fingers(text, pair_fingers(os.environ.get("SIGNOFF_NETLIST", "")))
    run_text(name, text, folder, params, header)


# --- the supply and the pair's transistor ------------------------------------------

def header_vdd(text):
    """The supply that signoff's header sets (.param vdd=...)."""
    found = VDD_PARAM.findall(text)
    if len(found) != 1:
        raise BenchError(f"the corner's header sets vdd {len(found)} times, not once")
    return spice_number(found[0])


def header_at(text, vdd):
    """The corner's header with its supply moved to vdd, every other line kept."""
    header_vdd(text)
    return VDD_PARAM.sub(f".param vdd={vdd:g}", text)


def pair_fingers(path):
    """The fingers of neg_gm's transistor on tp: drain and source on tp and tail (either way
    round), gate on tn or tp, in the cells netlist. One device on the schematic, one a finger
    extracted."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cells netlist {path}")
    lines = []
    for line in path.read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, fingers = None, []
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "neg_gm":
            ports = words[2:6]
            continue
        if ports is None:
            continue
        if words[0] == ".ends":
            break
        if words[0].startswith("x") and len(words) > 5 and words[5] == "sg13_lv_nmos":
            drain, gate, source = words[1:4]
            if gate in ports[:2] and {drain, source} == {ports[0], ports[2]}:
                fingers.append(words[0])
    if ports is None:
        raise BenchError(f"{path}: no neg_gm")
    if not fingers:
        raise BenchError(f"{path}: neg_gm holds no sg13_lv_nmos between tp and tail")
    return fingers


def with_fingers(text, fingers):
    """The pair deck with gm_one and gds_one summed over the fingers after it zeroes them."""
    marker = "let gds_one = 0"
    if text.count(marker) != 1:
        raise BenchError("the pair deck does not zero gds_one once")
    adds = "".join(f"\nlet gm_one = gm_one + @n.xneg.{name}.nsg13_lv_nmos[gm]"
                   f"\nlet gds_one = gds_one + @n.xneg.{name}.nsg13_lv_nmos[gds]" for name in fingers)
    return text.replace(marker, marker + adds)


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


@dataclass
class Run:
    """One supply at the corner: the trimmed filter's figures, the blocks at its codes, the
    relation and the grid on them."""
    vdd: float
    fc: float
    qc: float
    f0_tran: float
    q_tran: float
    gain_tran: float
    noise_tran: float
    blocks: qbpf.Blocks
    terms: relation.Terms
    grid: qbpf.Peak
    gm: float          # one pair transistor's operating point
    gds: float
    tail: float


def measure(folder, celsius, header=None):
    """Trim the filter (its own AC figure is q_tran), simulate the blocks at the codes, and
    solve the relation and the grid on them."""
    run("filter", folder, header=header)
    fc, qc, f0_tran, q_tran, gain_tran, en_tran = read_facts(
        folder / "filter_facts.txt", ["fc_code", "qc_code", "f0_trim", "q_trim", "gain_trim", "en_nv"])
    if q_tran <= 0:
        raise BenchError("the trimmed filter is unstable")
    f, _ = read_table(folder / "filter_ac.txt", 2, True)

    wires = wire_loads()
    params = (f".param fc_code = {int(round(fc))}\n.param qc_code = {int(round(qc))}\n"
              f".param wire_pin = {wires['pin']:.6g}\n.param wire_out = {wires['out']:.6g}\n")
    for name in ("inductor", "bank", "pair", "gm_in", "buffer"):
        run(name, folder, params, header)
    blocks = blocks_at(folder, celsius, wires["tank"])
    same_grid(blocks.frequency, f, "the filter's response")
    tail, gm, gds = read_facts(folder / "pair_op.txt", ["tail_ua", "gm_one", "gds_one"])
    if not (gm > 0 and gds > 0 and tail > 0):
        raise BenchError(f"the pair's operating point reads gm {gm:g} S, gds {gds:g} S at {tail:g} uA")

    try:
        inductor = tables.read_inductor(INDUCTOR, INDUCTOR.name)
    except tables.SizingError as error:
        raise BenchError(str(error)) from None
    terms = relation.solve(blocks, inductor)
    grid = qbpf.peak(blocks.frequency, qbpf.response(blocks))
    return Run(vdd=0.0, fc=fc, qc=qc, f0_tran=f0_tran, q_tran=q_tran, gain_tran=gain_tran, noise_tran=en_tran,
               blocks=blocks, terms=terms, grid=grid, gm=gm, gds=gds, tail=tail)


def error_pct(model, tran):
    return 100.0 * (model / tran - 1.0)


def db(ratio):
    return 20.0 * math.log10(ratio)


def summary(result):
    """The figures of one run: every term of the relation, its Q against the transistors', and
    the grid's beside them."""
    t = result.terms
    blocks = result.blocks
    noise_grid = 1e9 * float(np.interp(result.grid.f0, blocks.frequency, qbpf.noise_density(blocks)))
    return {
        "fc_code": result.fc,
        "qc_code": result.qc,
        "rpl_ohm": t.rpl,
        "rpc_ohm": t.rpc,
        "r_bank_ohm": t.r_bank,
        "r_gm_out_ohm": t.r_gm_out,
        "r_buffer_in_ohm": t.r_buffer_in,
        "rp_ohm": t.rp,
        "lp_nh": t.lp * 1e9,
        "cp_ff": t.cp * 1e15,
        "c_pc_ff": t.c_pc * 1e15,
        "c_pair_ff": t.c_pair * 1e15,
        "c_gm_out_ff": t.c_gm_out * 1e15,
        "c_buffer_in_ff": t.c_buffer_in * 1e15,
        "c_wires_ff": t.c_wires * 1e15,
        "c_par_ff": t.c_par * 1e15,
        "tail_ua": result.tail,
        "gm0_ms": t.gm0 * 1e3,
        "gm_ms": result.gm * 1e3,
        "gds_ms": result.gds * 1e3,
        "gm_gds_ms": tank.gm0(result.gm, result.gds) * 1e3,
        "q0": t.q0,
        "gm0_rp": t.gm0_rp,
        "q_model": t.q,
        "q_tran": result.q_tran,
        "q_err_pct": error_pct(t.q, result.q_tran),
        "q_grid": result.grid.q,
        "q_grid_err_pct": error_pct(result.grid.q, result.q_tran),
        "q_model_grid_pct": error_pct(t.q, result.grid.q),
        "f0_model_mhz": t.f0 / 1e6,
        "f0_tran_mhz": result.f0_tran / 1e6,
        "f0_grid_mhz": result.grid.f0 / 1e6,
        "gain_model_db": db(t.gain),
        "gain_tran_db": result.gain_tran,
        "gain_grid_db": result.grid.gain_db,
        "noise_model_nv": 1e9 * t.noise,
        "noise_tran_nv": result.noise_tran,
        "noise_grid_nv": noise_grid,
        "iip3_grid_dbm": qbpf.intercept(blocks, result.grid.f0, TONE_OFFSET),
    }


def supply_summary(nominal, result):
    """The relation at another supply with the codes held: Q against the transistors', and how
    far each term alone, moved from the nominal run, moves the relation's Q."""
    if (result.fc, result.qc) != (nominal.fc, nominal.qc):
        raise BenchError(f"the trim at {result.vdd:g} V chose other codes ({result.fc:g}, {result.qc:g})")
    a, b = nominal.terms, result.terms
    shifts = {
        "gm0": relation.q_with(a, gm0=b.gm0),
        "rp": relation.q_with(a, rpl=b.rpl, rpc=b.rpc, r_bank=b.r_bank, r_gm_out=b.r_gm_out,
                              r_buffer_in=b.r_buffer_in),
        "r_bank": relation.q_with(a, r_bank=b.r_bank),
        "r_gm_out": relation.q_with(a, r_gm_out=b.r_gm_out),
        "r_buffer_in": relation.q_with(a, r_buffer_in=b.r_buffer_in),
        "f0": relation.q_with(a, lp=b.lp, f0=b.f0),
    }
    suffix = "_" + f"{result.vdd:.2f}".replace(".", "v")
    values = {
        "q_model": b.q,
        "q_tran": result.q_tran,
        "q_err_pct": error_pct(b.q, result.q_tran),
        "q_grid": result.grid.q,
        "q_supply_model_pct": error_pct(b.q, a.q),
        "q_supply_tran_pct": error_pct(result.q_tran, nominal.q_tran),
        "rp_ohm": b.rp,
        "gm0_ms": b.gm0 * 1e3,
        "gm0_rp": b.gm0_rp,
        "q0": b.q0,
        "f0_model_mhz": b.f0 / 1e6,
        "tail_ua": result.tail,
    }
    values.update({f"q_shift_{name}_pct": error_pct(q, a.q) for name, q in shifts.items()})
    return {name + suffix: value for name, value in values.items()}


def figures(folder, celsius):
    """The relation and the grid against the transistors at the header's supply."""
    return summary(measure(folder, celsius))


def supplies(folder, celsius, nominal):
    """The other ends of the supply range, each in its own folder with the header's vdd moved."""
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        raise BenchError("SIGNOFF_HEADER must name the corner's header")
    text = header.read_text()
    values = {}
    for vdd in SUPPLY_POINTS:
        if abs(vdd - nominal.vdd) < 1e-9:
            continue
        place = folder / f"vdd_{vdd:g}"
        place.mkdir(parents=True, exist_ok=True)
        moved = place / "header.spice"
        moved.write_text(header_at(text, vdd))
        result = measure(place, celsius, str(moved))
        result.vdd = vdd
        values.update(supply_summary(nominal, result))
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or not Path(folder).is_dir() or temp is None:
        print("Error: SIGNOFF_DIR and SIGNOFF_TEMP must be set (run as signoff's command bench)")
        return 1
    try:
        header = Path(os.environ.get("SIGNOFF_HEADER", ""))
        vdd = header_vdd(header.read_text()) if header.is_file() else None
        if vdd is None or abs(vdd - float(os.environ.get("SIGNOFF_VDD", "nan"))) > 1e-9:
            raise BenchError("the corner's header and SIGNOFF_VDD disagree on the supply")
        nominal = measure(Path(folder), float(temp))
        nominal.vdd = vdd
        values = summary(nominal)
        values.update(supplies(Path(folder), float(temp), nominal))
    except (BenchError, qbpf.ModelError, ValueError, ZeroDivisionError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"Error: {name} is {value}")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
