#!/usr/bin/env python3
"""Gather the records' runs (`make records`: signoff sim docs/records/records.toml BENCH --out
build/records/BENCH) into docs/records/{codes,levels,noise,q80}.md and docs/plots/{f0_code,
q_code,iip3_level,noise,q80}.png, and those of `make record-temperature` (the temperature and
onset runs) into docs/records/temperature.md and docs/plots/temperature.png. The codes record also
writes docs/records/codes_tables.csv, the per-code tables of the tuning loop's RTL testbench.

Each corner's figures come from its command.log (`name = number`), its tables from the CSVs the
record wrote, the netlist's source from its cells.spice. A corner that failed, or whose output
is missing or garbled, is written into the record as a failure and the script exits 1.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
import onset  # noqa: E402
import temperature  # noqa: E402

ROOT = common.ROOT
SCRIPT = "benches/records/gather.py"
CONFIG = "docs/records/records.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

CODES = ["code", "f0_model_mhz", "q_model", "f0_tran_mhz", "q_tran", "f0_err_mhz", "q_err_pct",
         "inv_q_err_milli", "resolved"]
LEVELS = ["tone_mv", "pin_dbm", "iip3_model_dbm", "gain_change_model_db", "compression_model_db",
          "iip3_tran_dbm", "gain_change_tran_db"]
NOISE = ["frequency_mhz", "noise_model_nv", "noise_tran_nv", "err_pct"]
Q80 = ["qc", "q_model", "f0_model_mhz", "q_tran", "f0_tran_mhz", "q_err_pct"]
TEMPERATURE = temperature.COLUMNS
ONSET_FIGURES = ["fc", "qc", "q", "q_reset", "onset", "margin", "unmeasured", "fc_from_reset", "qc_from_reset",
                 "q_from_reset", "fc_second", "qc_second", "q_second"]
# the temperature record's own corners, process and passives as the sign-off pairs them
TEMPERATURE_CORNERS = ("tt_typ", "ss_wcs", "ff_bcs")
TEMPERATURE_COLOURS = {"tt_typ": "black", "ss_wcs": "tab:blue", "ff_bcs": "tab:green"}
# each bench's figures that the records use
NEEDS = {
    "codes": ["fc_code", "qc_code", "f0_code0_mhz", "f0_code31_mhz", "bank_f0_err_mhz", "bank_q_err_pct",
              "q_f0_err_mhz", "q_q_err_pct", "q_inv_q_err_milli", "unresolved"],
    "levels": ["fc_code", "qc_code", "iip3_small_model_dbm", "iip3_2mv_model_dbm", "p1db_model_dbm", "p1db_tank_mv",
               "model_top_mv"],
    "noise_band": ["fc_code", "qc_code", "f0_trim_mhz", "noise_f0_model_nv", "noise_f0_tran_nv", "noise_f0_err_pct",
                   "noise_err_worst_pct", "noise_min_model_nv"],
    "q80_model": ["fc_code", "qc_code", "q_model", "q_tran", "q_err_pct", "q_trim", "f0_model_mhz", "f0_tran_mhz",
                  "gain_model_db", "gain_tran_db"],
    "temperature": ["iref_header_ua", "unmeasured"] + [f"{n}_{t}" for t in ("p27", "m40", "p85") for n in ("fc", "qc", "q")],
    "onset": [f"{n}_q{t}" for t in onset.TARGETS for n in ONSET_FIGURES],
}
# each bench's tables: key, file, columns
TABLES = {
    "codes": {"bank": ("codes_bank.csv", CODES), "q": ("codes_q.csv", CODES)},
    "levels": {"levels": ("levels.csv", LEVELS)},
    "noise_band": {"noise": ("noise.csv", NOISE)},
    "q80_model": {"q80": ("q80.csv", Q80)},
    "temperature": {"temperature": ("temperature.csv", TEMPERATURE)},
    "onset": {},
}
# the records that run at other corners than the sign-off's, or on fewer cores
BENCH_CORNERS = {"temperature": TEMPERATURE_CORNERS}
JOBS = {"temperature": 2, "onset": 2}
TARGETS = {"temperature": "make record-temperature", "onset": "make record-temperature"}


class GatherError(Exception):
    pass


# --- reading a run -------------------------------------------------------------------------

def corners_of(bench):
    return BENCH_CORNERS.get(bench, CORNERS)


def command(bench):
    return (f"signoff sim {CONFIG} {bench} --corner {','.join(corners_of(bench))} -j {JOBS.get(bench, 4)} "
            f"--out build/records/{bench}")


def corner_folder(runs, bench, corner):
    """One corner's folder of a run: spec/BENCH/CORNER, or CORNER_... where the bench has points."""
    base = Path(runs) / bench / "spec" / bench
    found = [path for path in [base / corner, *sorted(base.glob(f"{corner}_*"))] if path.is_dir()]
    if len(found) != 1:
        raise GatherError(f"{base}: {len(found)} folders for corner {corner}, not one")
    return found[0]


def read_figures(folder, needs=()):
    """The `name = number` lines that the record printed; an `Error:` line fails, as does a log
    without run_minutes (the record's last line) or without a figure it needs."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise GatherError(f"{log}: no such file")
    text = log.read_text()
    error = re.search(r"^Error:.*$", text, re.M)
    if error:
        raise GatherError(error[0])
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise GatherError(f"{log}: {match[1]} is {match[2]!r}, not a number") from None
    if "run_minutes" not in found:
        raise GatherError(f"{log}: no run_minutes, so the record did not finish")
    missing = [name for name in needs if name not in found]
    if missing:
        raise GatherError(f"{log}: no {', '.join(missing)}")
    return found


def read_source(folder):
    """Which cells the run simulated as extracted layout and which as schematic, from the
    comment line that signoff puts before each .subckt in cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise GatherError(f"{path}: no such file")
    extracted, schematic = [], []
    previous = ""
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if match:
            (extracted if "extracted" in previous.lower() else schematic).append(match[1])
        if line.strip():
            previous = line
    if not extracted and not schematic:
        raise GatherError(f"{path}: no cells")
    parts = []
    if extracted:
        parts.append(f"extracted layout (capacitance only) of {', '.join(extracted)}")
    if schematic:
        parts.append(f"schematic of {', '.join(schematic)}, with the top level's marked wire loads")
    return "; ".join(parts)


class Run:
    """One record's run at every corner: figures and tables where it worked, the error where not."""

    def __init__(self, runs, bench):
        self.bench = bench
        self.figures, self.tables, self.failures, self.sources = {}, {}, {}, set()
        for corner in corners_of(bench):
            try:
                folder = corner_folder(runs, bench, corner)
                figures = read_figures(folder, NEEDS[bench])
                tables = {key: common.read_table(folder / name, columns) for key, (name, columns) in TABLES[bench].items()}
                self.sources.add(read_source(folder))
            except (GatherError, common.BenchError) as error:
                self.failures[corner] = str(error)
                continue
            self.figures[corner], self.tables[corner] = figures, tables

    @property
    def corners(self):
        return [corner for corner in corners_of(self.bench) if corner in self.tables]

    def source(self):
        if not self.sources:
            return "none, no corner ran"
        return " / ".join(sorted(self.sources)) + (" (differs between corners)" if len(self.sources) > 1 else "")

    def minutes(self):
        return ", ".join(f"{corner} {self.figures[corner]['run_minutes']:.1f}" for corner in self.corners) or "none"


# --- writing -------------------------------------------------------------------------------

def fixed(value, digits=2, sign=False):
    if value is None or not np.isfinite(value):
        return ""
    return f"{value:{'+' if sign else ''}.{digits}f}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def preamble(title, run, what, plots, source_words):
    text = [f"# {title}", "",
            f"Written by `{SCRIPT}` from the runs of `make records`; do not edit by hand.", "",
            *what, "",
            f"Command: `{command(run.bench)}`. docs/records/records.toml includes signoff/qbpf.toml, so the "
            "corners, cells and extraction are the sign-off's, at 1.2 V. " + source_words + " The netlist: "
            + run.source() + ".", "",
            f"Minutes a corner, as the record timed itself: {run.minutes()}.", ""]
    for name, caption in plots:
        text += [f"![{caption}](../plots/{name})", "", f"*{caption}: the command above. {source_words}*", ""]
    text += ["## Failures", ""]
    if run.failures:
        text += [f"- {corner}: {message}" for corner, message in run.failures.items()]
    else:
        text.append("None: every corner ran and wrote its tables.")
    text.append("")
    return text


def new_figure():
    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def footer(bench, what):
    """The run that made a plot, short enough for its foot."""
    return f"make records: signoff sim {CONFIG} {bench}, 1.2 V; {what}"


def save(figure, path, footer):
    figure.text(0.99, 0.01, footer, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    Image.open(path).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def legends(axes, corners, model="model", tran="transistors", where=("upper left", "upper right"), line=True):
    kept = axes.legend([Line2D([], [], color=COLOURS[c]) for c in corners], corners,
                       fontsize=7, loc=where[0], frameon=False)
    axes.add_artist(kept)
    handles = [Line2D([], [], color="grey", ls="-" if line else "", marker="" if line else "s"),
               Line2D([], [], color="grey", ls="", marker="o", mfc="none")]
    axes.legend(handles, [model, tran], fontsize=7, loc=where[1], frameon=False)


# --- codes ---------------------------------------------------------------------------------

# the Qs the filter is used at, 30 to 80, with margin: the worst Q error is also taken over them
Q_OF_USE = 100


def within(table, top):
    """The largest Q error (signed) over the transistor points with a stable Q up to top."""
    tran = table["q_tran"]
    keep = np.isfinite(tran) & (tran > 0) & (tran <= top)
    return max(table["q_err_pct"][keep], key=abs) if keep.any() else np.nan


def codes_record(run, docs, plots):
    source = "Model: each block alone (benches/blocks/), summed by model/qbpf.py; transistors: the whole filter."
    text = preamble(
        "f0 over the bank code and Q over the Q code", run,
        ["At each corner the filter is trimmed to Q = 30 (the model bench's filter block). The model then "
         "sums the blocks simulated alone at those codes, with the bank block at each bank code 0..31 "
         "(benches/records/bank_codes.sp, the pair at the trimmed Q code) and the pair block at each Q code "
         "0..127 (pair_codes.sp, AC only, the bank at the trimmed bank code). The transistor points are the "
         "whole filter's AC at every eighth code and the last, the other code trimmed (codes_filter.sp). "
         "Both sides are read by qbpf.peak on the block decks' grid, 2.0 to 2.9 GHz in 1 MHz steps. A "
         "negative Q marks a tank whose pair's Gm0 passes its loss: it would oscillate."],
        [("f0_code.png", "f0 against the bank code, the Q code trimmed, at each corner"),
         ("q_code.png", "Q against the Q code, the bank code trimmed, at each corner")], source)
    text += ["## Summary", "",
             "Errors are the model's against the transistors', the largest over the transistor points. The "
             "Q error counts the points whose half-power width spans 5 grid steps (|Q| under about 490); "
             "next to the Q code where the pair's Gm0 cancels the tank's loss, |Q| runs to infinity and a "
             "small error in the net conductance becomes a large one in Q, so the Q error is also given "
             f"over the stable points up to Q = {Q_OF_USE}, and the error in 1000/Q (the net conductance "
             "over the tank's susceptance, times 1000) over every point, resolved or not.", ""]
    rows = []
    for corner in run.corners:
        f = run.figures[corner]
        rows.append([corner, f"{f['fc_code']:.0f} / {f['qc_code']:.0f}", fixed(f["f0_code0_mhz"], 1),
                     fixed(f["f0_code31_mhz"], 1), fixed(f["bank_f0_err_mhz"], 3, True),
                     fixed(f["bank_q_err_pct"], 3, True), fixed(f["q_f0_err_mhz"], 3, True),
                     fixed(f["q_q_err_pct"], 3, True), fixed(within(run.tables[corner]["q"], Q_OF_USE), 3, True),
                     fixed(f["q_inv_q_err_milli"], 4, True), f"{f['unresolved']:.0f}"])
    text += markdown_table(["corner", "trim fc / qc", "f0 at fc 0 (MHz)", "f0 at fc 31 (MHz)",
                            "bank sweep: f0 error (MHz)", "bank sweep: Q error (%)", "Q sweep: f0 error (MHz)",
                            "Q sweep: Q error (%)", f"Q sweep: Q error, 0 < Q <= {Q_OF_USE} (%)",
                            "Q sweep: 1000/Q error", "points unresolved"], rows)
    text.append("")
    for key, title, column, unit, digits in (("bank", "Bank code sweep", "f0", " (MHz)", 1),
                                             ("q", "Q code sweep", "q", "", 2)):
        name = "f0" if column == "f0" else "Q"
        text += [f"## {title}", "",
                 f"The model's {name}{unit} at every code, the transistors' where simulated.", ""]
        header = ["code"] + [f"{corner} {side}" for corner in run.corners for side in ("model", "transistors")]
        suffix = "_mhz" if column == "f0" else ""
        rows = []
        count = len(run.tables[run.corners[0]][key]["code"]) if run.corners else 0
        for index in range(count):
            row = [index]
            for corner in run.corners:
                t = run.tables[corner][key]
                row += [fixed(t[f"{column}_model{suffix}"][index], digits), fixed(t[f"{column}_tran{suffix}"][index], digits)]
            rows.append(row)
        text += markdown_table(header, rows) + [""]
    (docs / "codes.md").write_text("\n".join(text))
    code_tables(run, docs)

    foot = footer(run.bench, "core extracted")
    figure, axes = new_figure()
    for corner in run.corners:
        t = run.tables[corner]["bank"]
        axes.plot(t["code"], t["f0_model_mhz"] / 1e3, color=COLOURS[corner], lw=1.0)
        axes.plot(t["code"], t["f0_tran_mhz"] / 1e3, color=COLOURS[corner], ls="", marker="o", mfc="none", ms=5)
    axes.axhline(2.442, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("bank code fc (Q code trimmed)")
    axes.set_ylabel("f0 (GHz)")
    axes.set_title("f0 against the bank code, 1.2 V", fontsize=10)
    axes.grid(True, lw=0.4, alpha=0.5)
    legends(axes, run.corners, where=("lower left", "upper right"))
    save(figure, plots / "f0_code.png", foot)

    figure, axes = new_figure()
    for corner in run.corners:
        t = run.tables[corner]["q"]
        model = t["q_model"].copy()
        # no line across the sign change, where |Q| passes through infinity
        model[np.append(np.diff(np.sign(model)) != 0, False)] = np.nan
        axes.plot(t["code"], model, color=COLOURS[corner], lw=1.0)
        axes.plot(t["code"], t["q_tran"], color=COLOURS[corner], ls="", marker="o", mfc="none", ms=5)
    axes.set_ylim(-150, 250)
    axes.axhline(0, color="grey", lw=0.6)
    for q in (30, 80):
        axes.axhline(q, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("Q code qc (bank code trimmed)")
    axes.set_ylabel("Q (negative: the tank would oscillate)")
    axes.set_title("Q against the Q code, 1.2 V", fontsize=10)
    axes.grid(True, lw=0.4, alpha=0.5)
    legends(axes, run.corners, where=("upper right", "lower right"))
    save(figure, plots / "q_code.png", foot)


TABLES_CSV = "codes_tables.csv"
TABLES_COLUMNS = ["corner", "sweep", "fc", "qc", "f0_mhz", "q"]


def code_tables(run, docs):
    """The model's f0 and Q at every code of both sweeps, one row a code, for the tuning loop's
    RTL bench (rtl/tb/filter_tables.py): the bank sweep at the trimmed Q code, the Q sweep at the
    trimmed bank code."""
    lines = [f"# generated by {SCRIPT} from the codes record ({command(run.bench)}); do not edit",
             ",".join(TABLES_COLUMNS)]
    for corner in run.corners:
        fc, qc = (int(run.figures[corner][name]) for name in ("fc_code", "qc_code"))
        for sweep in ("bank", "q"):
            t = run.tables[corner][sweep]
            for index, code in enumerate(t["code"]):
                codes = (int(code), qc) if sweep == "bank" else (fc, int(code))
                lines.append(f"{corner},{sweep},{codes[0]},{codes[1]},{t['f0_model_mhz'][index]:.4f},"
                             f"{t['q_model'][index]:.6g}")
    (docs / TABLES_CSV).write_text("\n".join(lines) + "\n")


# --- levels --------------------------------------------------------------------------------

def levels_record(run, docs, plots):
    source = "Model: the blocks' admittances and DC sweeps in model/qbpf.py; transistors: the whole filter at tt."
    text = preamble(
        "IIP3 and compression against tone level", run,
        ["At each corner the filter is trimmed to Q = 30 and the blocks simulated at those codes (the model "
         "bench's decks). The model's IIP3 at each level is the intercept from the two tones' describing "
         "functions: two tones at f0 -/+ 10 MHz, the tank's envelope solved over the odd harmonics of the "
         "offset up to the eleventh, the pair drawing N_pair(|w|) w and gm_in injecting N_gm(|u|) u "
         "(benches/records/levels.py, TwoTone). The pair's N lies between its two DC sweeps, tail on the DAC "
         "and held, by the tail's share at the tones' difference and sum (qbpf.tail_share), taken for each "
         "IM3 side as qbpf.intercept takes it. Below the sweeps' fit span (0.1 V) N(a) is the odd fit's "
         "series c1 + 3/4 c3 a^2 + 5/8 c5 a^4, so the small-signal end equals qbpf.intercept; above it, the "
         "sweeps' own describing function. The gain change is the two tones' fundamental against small "
         "signal. One tone's compression at f0 and P1dB are model/qbpf.py's compression_db and p1db; "
         "between the sweeps' 5 mV steps they read no compression below about 1 mV a tone.",
         "",
         "The transistor points, at tt only, are the iip3 bench's two-tone transient "
         "(benches/records/tones.sp: tones f0 -/+ about 10 MHz, 4 ps steps, trapezoidal, a 50 ns window "
         "after 40 ns) at 2, 4 and 8 mV a tone, read by benches/tones.py. Each transient takes about 4 "
         "minutes with the core extracted, so the record stops at three levels to stay near 15 minutes. "
         "Their gain change is the output's tones against the AC gain from the source at the same codes. "
         "Levels are open-circuit peak volts a tone from the 100 ohm source; Pin is one tone's available "
         "power. The other corners are model only: not run on transistors.",
         "",
         "Failure met: the first version ran the three levels as three transients in one ngspice session. "
         "The second and third started from a false operating point (the tank at -0.24 V and 0.03 V "
         "against vdd, after dynamic gmin stepping from the end of the transient before) and read "
         "+0.87 dB and +0.47 dB of gain against the AC, and IIP3 -29.2 and -24.6 dBm, with no error in "
         "the log. Fix: one ngspice run a level, and each transient's tank common mode at its start must "
         "lie within 50 mV of vdd, or the record fails; run alone, the 4 and 8 mV points agree with the "
         "model (the tables below)."],
        [("iip3_level.png", "IIP3 and the two tones' gain change against the level of a tone")], source)
    text += ["## Summary", "",
             "Small-signal IIP3 is qbpf.intercept (the model bench's iip3_grid_dbm); the two-tone one at "
             "2 mV is the describing functions' at the iip3 bench's level. The model's levels stop at the "
             "last (three a factor of 2 from 0.5 mV) whose two tones keep the tank's and gm_in's gates' "
             "peak swing within the DC sweeps (+/-0.3 V): past their ends the sweeps hold their end values "
             "and stand for no circuit. The tank's one-tone swing at P1dB is checked the same way.", ""]
    rows = []
    for corner in run.corners:
        f = run.figures[corner]
        tran = ", ".join(f"{fixed(f[k], 2)} at {k.split('_')[1].removesuffix('mv')} mV"
                         for k in f if k.startswith("iip3_") and k.endswith("_tran_dbm"))
        rows.append([corner, f"{f['fc_code']:.0f} / {f['qc_code']:.0f}", fixed(f["iip3_small_model_dbm"], 2),
                     fixed(f["iip3_2mv_model_dbm"], 2), fixed(f["p1db_model_dbm"], 2), fixed(f["p1db_tank_mv"], 0),
                     fixed(f["model_top_mv"], 1), tran or "not run"])
    text += markdown_table(["corner", "trim fc / qc", "model IIP3, small signal (dBm)", "model IIP3 at 2 mV (dBm)",
                            "model P1dB, one tone (dBm)", "tank at P1dB (mV peak)", "model's top level (mV)",
                            "transistor IIP3 (dBm)"], rows)
    text.append("")
    for corner in run.corners:
        t = run.tables[corner]["levels"]
        text += [f"## {corner}", ""]
        rows = [[fixed(t["tone_mv"][i], 3), fixed(t["pin_dbm"][i], 2), fixed(t["iip3_model_dbm"][i], 2),
                 fixed(t["iip3_tran_dbm"][i], 2), fixed(t["gain_change_model_db"][i], 3, True),
                 fixed(t["gain_change_tran_db"][i], 3, True), fixed(t["compression_model_db"][i], 3, True)]
                for i in range(len(t["tone_mv"]))]
        text += markdown_table(["tone (mV)", "Pin a tone (dBm)", "IIP3 model (dBm)", "IIP3 transistors (dBm)",
                                "two tones' gain change, model (dB)", "two tones' gain change, transistors (dB)",
                                "one tone's compression, model (dB)"], rows) + [""]
    (docs / "levels.md").write_text("\n".join(text))

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100)
    for corner in run.corners:
        t = run.tables[corner]["levels"]
        colour = COLOURS[corner]
        left.plot(t["pin_dbm"], t["iip3_model_dbm"], color=colour, lw=1.0)
        left.plot(t["pin_dbm"], t["iip3_tran_dbm"], color=colour, ls="", marker="o", mfc="none", ms=5)
        right.plot(t["pin_dbm"], t["gain_change_model_db"], color=colour, lw=1.0)
        right.plot(t["pin_dbm"], t["compression_model_db"], color=colour, lw=0.8, ls=(0, (3, 2)))
        right.plot(t["pin_dbm"], t["gain_change_tran_db"], color=colour, ls="", marker="o", mfc="none", ms=5)
    left.set_xlabel("Pin a tone (dBm)")
    left.set_ylabel("IIP3 (dBm)")
    left.set_title("two-tone IIP3", fontsize=9)
    right.axhline(-1, color="grey", lw=0.6, ls=":")
    right.set_xlabel("Pin a tone (dBm)")
    right.set_ylabel("gain change (dB)")
    right.set_title("gain against small signal", fontsize=9)
    for axes in (left, right):
        axes.grid(True, lw=0.4, alpha=0.5)
        axes.tick_params(labelsize=7)
    kept = left.legend([Line2D([], [], color=COLOURS[c]) for c in run.corners], run.corners, fontsize=6.5,
                       loc="upper left", frameon=False)
    left.add_artist(kept)
    left.legend([Line2D([], [], color="grey"), Line2D([], [], color="grey", ls="", marker="o", mfc="none")],
                ["model", "transistors (tt)"], fontsize=6.5, loc="lower right", frameon=False)
    right.legend([Line2D([], [], color="grey"), Line2D([], [], color="grey", lw=0.8, ls=(0, (3, 2))),
                  Line2D([], [], color="grey", ls="", marker="o", mfc="none")],
                 ["model, two tones", "model, one tone at f0", "transistors, two tones (tt)"],
                 fontsize=6.5, loc="lower left", frameon=False)
    save(figure, plots / "iip3_level.png", footer(run.bench, "transistors at tt, core extracted"))


# --- noise ---------------------------------------------------------------------------------

def noise_record(run, docs, plots):
    source = "Model: model/qbpf.py's noise_density from each block's .noise; transistors: .noise of the whole filter."
    text = preamble(
        "Input-referred noise over the band", run,
        ["At each corner the filter is trimmed to Q = 30 and the blocks simulated at those codes (the model "
         "bench's decks). The model's differential input-referred noise is qbpf.noise_density, against "
         "the source's open-circuit voltage, on the block decks' grid from 2.2 to 2.7 GHz. The transistor "
         "points are .noise of the whole filter at the same codes at eleven frequencies from 2.2 to 2.7 GHz "
         "and at the trim's f0 (benches/records/noise_points.sp), the source, supply and code resistors "
         "noiseless as in the noise bench. Where a point falls between grid points the model is "
         "interpolated.",
         "",
         "Failure met: the first run read the f0 point after `setplot previous`, as for the band, but a "
         "one-point .noise makes no integrated plot, so that moved off the spectrum; ngspice found no "
         "inoise_spectrum and every corner failed. Fix: the f0 point reads the current plot, as the "
         "filter block does."],
        [("noise.png", "Input-referred noise from 2.2 to 2.7 GHz at each corner")], source)
    text += ["## Summary", ""]
    rows = []
    for corner in run.corners:
        f = run.figures[corner]
        rows.append([corner, f"{f['fc_code']:.0f} / {f['qc_code']:.0f}", fixed(f["noise_f0_model_nv"], 3),
                     fixed(f["noise_f0_tran_nv"], 3), fixed(f["noise_f0_err_pct"], 2, True),
                     fixed(f["noise_err_worst_pct"], 2, True), fixed(f["noise_min_model_nv"], 3)])
    text += markdown_table(["corner", "trim fc / qc", "model at f0 (nV/rtHz)", "transistors at f0 (nV/rtHz)",
                            "error at f0 (%)", "largest error, 2.2 to 2.7 GHz (%)", "model's least (nV/rtHz)"], rows)
    text += ["", "## Points", "", "Model and transistors at the transistors' frequencies (nV/rtHz), f0 marked.", ""]
    rows = []
    for corner in run.corners:
        t = run.tables[corner]["noise"]
        f0 = run.figures[corner]["f0_trim_mhz"]
        for i in np.flatnonzero(np.isfinite(t["noise_tran_nv"])):
            mark = " (f0)" if abs(t["frequency_mhz"][i] - f0) < 0.01 else ""
            rows.append([corner, fixed(t["frequency_mhz"][i], 2) + mark, fixed(t["noise_model_nv"][i], 3),
                         fixed(t["noise_tran_nv"][i], 3), fixed(t["err_pct"][i], 2, True)])
    text += markdown_table(["corner", "frequency (MHz)", "model", "transistors", "error (%)"], rows) + [""]
    (docs / "noise.md").write_text("\n".join(text))

    figure, axes = new_figure()
    for corner in run.corners:
        t = run.tables[corner]["noise"]
        axes.plot(t["frequency_mhz"] / 1e3, t["noise_model_nv"], color=COLOURS[corner], lw=1.0)
        axes.plot(t["frequency_mhz"] / 1e3, t["noise_tran_nv"], color=COLOURS[corner], ls="", marker="o", mfc="none", ms=5)
    axes.axvline(2.442, color="grey", lw=0.6, ls=":")
    axes.set_xlim(2.2, 2.7)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("differential input-referred noise at the Q = 30 codes, 1.2 V", fontsize=10)
    axes.grid(True, lw=0.4, alpha=0.5)
    legends(axes, run.corners, where=("upper center", "upper right"))
    save(figure, plots / "noise.png", footer(run.bench, "core extracted"))


# --- Q = 80 --------------------------------------------------------------------------------

def q80_record(run, docs, plots):
    source = "Model: each block alone (benches/blocks/), summed by model/qbpf.py; transistors: the whole filter."
    text = preamble(
        "Q at the Q = 80 codes", run,
        ["At each corner the whole filter is trimmed to Q = 80 as the q80 bench trims it "
         "(benches/records/q80_filter.sp), each block simulated alone at those codes as the model bench "
         "does, and both read by qbpf.peak on the block decks' grid. Around the Q code the model's Q comes "
         "from the pair block at each code within 8 (pair_codes.sp), the transistors' from the whole filter "
         "at the code and one either side (codes_filter.sp). The trim's own Q (its 41-point fine sweep at "
         "vnom, the q80 bench's figure) stands beside them."],
        [("q80.png", "Q against the Q code around the Q = 80 code, bank code at its Q = 80 trim")], source)
    text += ["## Summary", ""]
    rows = []
    for corner in run.corners:
        f = run.figures[corner]
        rows.append([corner, f"{f['fc_code']:.0f} / {f['qc_code']:.0f}", fixed(f["q_model"], 2), fixed(f["q_tran"], 2),
                     fixed(f["q_err_pct"], 2, True), fixed(f["q_trim"], 2), fixed(f["f0_model_mhz"], 1),
                     fixed(f["f0_tran_mhz"], 1), fixed(f["gain_model_db"], 2), fixed(f["gain_tran_db"], 2)])
    text += markdown_table(["corner", "trim fc / qc", "Q model", "Q transistors", "Q error (%)", "Q, trim's own",
                            "f0 model (MHz)", "f0 transistors (MHz)", "gain model (dB)", "gain transistors (dB)"], rows)
    text += ["", "## Around the code", "", "Q of the model and of the transistors at the codes around each corner's "
             "Q = 80 code.", ""]
    rows = []
    for corner in run.corners:
        t = run.tables[corner]["q80"]
        for i in range(len(t["qc"])):
            rows.append([corner, f"{t['qc'][i]:.0f}", fixed(t["q_model"][i], 2), fixed(t["q_tran"][i], 2),
                         fixed(t["q_err_pct"][i], 2, True)])
    text += markdown_table(["corner", "qc", "Q model", "Q transistors", "error (%)"], rows) + [""]
    (docs / "q80.md").write_text("\n".join(text))

    figure, axes = new_figure()
    for corner in run.corners:
        t = run.tables[corner]["q80"]
        offset = t["qc"] - run.figures[corner]["qc_code"]
        axes.plot(offset, t["q_model"], color=COLOURS[corner], lw=1.0)
        axes.plot(offset, t["q_tran"], color=COLOURS[corner], ls="", marker="o", mfc="none", ms=5)
    axes.axhline(80, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("Q code less the Q = 80 code")
    axes.set_ylabel("Q")
    axes.set_title("Q around the Q = 80 codes, 1.2 V", fontsize=10)
    axes.grid(True, lw=0.4, alpha=0.5)
    legends(axes, run.corners, where=("upper left", "lower right"))
    save(figure, plots / "q80.png", footer(run.bench, "core extracted"))


# --- temperature and onset -------------------------------------------------------------------

WAYS = ("cooling", "heating")


def temperature_rows(table):
    """The temperature table's rows as the record's judge sees them (held as 0 or 1)."""
    return [{name: table[name][i] for name in TEMPERATURE} for i in range(len(table["trim_c"]))]


def limits_of(run):
    """Each (corner, trim temperature, way)'s (held_to, failed_at, edge) from the tables, the
    edge being the step where Q leaves the window, interpolated (None where it cannot be)."""
    limits = {}
    for corner in run.corners:
        rows = temperature_rows(run.tables[corner]["temperature"])
        for trim in sorted(set(row["trim_c"] for row in rows)):
            for way, value in temperature.steps(rows, trim).items():
                if value[0] is not None:
                    limits[(corner, trim, way)] = value + (temperature.edge_step(rows, trim, way),)
    return limits


def degrees(value):
    return "" if value is None or not np.isfinite(value) else f"{value:g} C"


def rule_words(run):
    """The re-trim rule in words, from the tables of every corner that ran."""
    if set(run.corners) != set(TEMPERATURE_CORNERS):
        return "No rule: not every process ran (see Failures)."
    limits = limits_of(run)
    held, failed, key = temperature.retrim_rule({k: v[:2] for k, v in limits.items()})
    if failed is None:
        return ("Every held code kept Q within 27 to 33 on a stable tank at every process, trim temperature and "
                "hold temperature: no step within -40 to 85 C needs a re-trim.")
    corner, trim, way = key
    words = (f"Re-trim after a temperature step of more than {held:g} C: every step up to {held:g} C kept Q within "
             f"27 to 33 on a stable tank at every process and trim temperature, and the first step that did not "
             f"was {failed:g} C ({corner} trimmed at {trim:g} C, {way}).")
    edges = {k: v[2] for k, v in limits.items() if v[2] is not None}
    if edges:
        nearest = min(edges, key=lambda k: (edges[k], k))
        words += (f" Linear in Q between the hold temperatures either side, Q leaves 27 to 33 first after a step "
                  f"of {edges[nearest]:.1f} C ({nearest[0]} trimmed at {nearest[1]:g} C, {nearest[2]}).")
    return words


def onset_rows(run):
    rows = []
    for corner in run.corners:
        f = run.figures[corner]
        rows.append([corner, fixed(f["q_reset_q30"], 2)]
                    + [cell for target in onset.TARGETS for cell in (
                        f"{f[f'fc_q{target}']:.0f} / {f[f'qc_q{target}']:.0f}", fixed(f[f"q_q{target}"], 2),
                        ">127" if f[f"onset_q{target}"] >= temperature.NO_ONSET else f"{f[f'onset_q{target}']:.0f}",
                        f"{f[f'margin_q{target}']:.0f}")])
    return rows


ONSET_HEADER = ["corner", "Q at qc 0 (Q = 30 fc)", "Q = 30: fc / qc", "Q", "onset code", "margin (codes)",
                "Q = 80: fc / qc", "Q", "onset code", "margin (codes)"]


# each sign-off corner as the temperature record's corner and trim temperature
SIGNOFF_AT = {"tt": ("tt_typ", 27.0), "ss_cold": ("ss_wcs", -40.0), "ss_hot": ("ss_wcs", 85.0),
              "ff_cold": ("ff_bcs", -40.0)}


def cross_check(run, onset_run):
    """The temperature run's trim at each sign-off corner's temperature against the onset run's
    at that corner, whose header sets the temperature: codes, Q (within 1e-4) and onset code.
    Returns the table's rows and the corners where they differ."""
    rows, differ = [], []
    for corner, (where, trim) in SIGNOFF_AT.items():
        if corner not in onset_run.figures or where not in run.figures:
            continue
        name = f"{trim:+.0f}".replace("+", "p").replace("-", "m")
        f, g = run.figures[where], onset_run.figures[corner]
        table = run.tables[where]["temperature"]
        own = [i for i in range(len(table["trim_c"])) if table["trim_c"][i] == trim and table["hold_c"][i] == trim]
        onset_here = table["onset"][own[0]] if own else np.nan
        same = ((f[f"fc_{name}"], f[f"qc_{name}"]) == (g["fc_q30"], g["qc_q30"])
                and abs(f[f"q_{name}"] / g["q_q30"] - 1) <= temperature.SAME and onset_here == g["onset_q30"])
        if not same:
            differ.append(corner)
        rows.append([corner, f"{where} at {trim:g} C", f"{f[f'fc_{name}']:.0f} / {f[f'qc_{name}']:.0f}",
                     f"{g['fc_q30']:.0f} / {g['qc_q30']:.0f}", fixed(f[f"q_{name}"], 4), fixed(g["q_q30"], 4),
                     fixed(onset_here, 0), f"{g['onset_q30']:.0f}", "yes" if same else "no"])
    return rows, differ


def temperature_record(run, onset_run, docs, plots):
    source = "Transistors: the whole filter's AC, as the trim measures it."
    checked, differ = cross_check(run, onset_run)
    for corner in differ:
        onset_run.failures[corner] = "the temperature run's trim at this corner's temperature differs from this run's"
    text = [f"# Q and the onset code over temperature, the codes held", "",
            f"Written by `{SCRIPT}` from the runs of `make record-temperature`; do not edit by hand.", "",
            "At each process the whole filter is trimmed to Q = 30 by the benches' trim (benches/trim.ctl) at "
            "27, -40 and 85 C, and each trim's codes are held while the temperature moves from -40 to 85 C in "
            "5 C steps, with 27 C added (benches/records/temperature.sp). At each hold temperature the record "
            "reads the held codes as one trial of the trim (benches/trial.ctl, which the trim itself includes: "
            "f0 at the peak, Q as f0 over the half-power width, and the tank stable where the output's phase "
            "falls through f0) and Iref. At -40, -15, 10, 27, 50 and 85 C it also finds the onset code at the "
            "held bank code: the lowest Q code whose tank oscillates (phase rising through f0), by bisection "
            "between the held code and the ends of the Q code's range in at most 8 trials "
            "(benches/records/onset.ctl); a trial without half-power points would count as oscillating. The "
            "margin is the onset code less the held code. A row holds where Q is within 27 to 33 on a stable "
            "tank.", "",
            "The corners pair process and passives as the sign-off does: tt with typical passives (tt_typ), "
            "ss with wcs (ss_wcs), ff with bcs (ff_bcs), at 1.2 V. Their header sets 27 C and the deck moves "
            "the temperature itself with `option temp` before each trim and each hold. The record fails unless "
            "Iref at option temp 27 C equals Iref at the header's 27 C (within 1e-4) and moves between -40 and "
            "85 C, and unless the held Q at a trim's own temperature equals the trim's. The cross-check below "
            "holds the trims that option temp makes at -40, 27 and 85 C to those of the onset run, whose "
            "header sets the sign-off corner's temperature; a difference fails the record.", "",
            "The onset table below comes from a second run at the four sign-off corners with their own "
            "temperatures (benches/records/onset.sp): the trim to Q = 30 and to Q = 80, Q at the reset code "
            "qc = 0 at the Q = 30 bank code, the onset code above each trimmed code at its bank code, and the "
            "same trims run from the reset code in two passes as the datasheet's procedure for silicon.", "",
            "Failures met: the first deck echoed each held row after the onset search, whose trials had "
            "overwritten the held trial's results (at tt the codes trimmed at 27 C read Q -2235 at 27 C). "
            "Fix: the held trial's results are kept before the search, and the record fails unless the held "
            "Q at a trim's own temperature equals the trim's. The rows first went to the deck's log, where "
            "ngspice's notes on stderr broke some of them. Fix: they are echoed into temperature_rows.txt and "
            "onset_rows.txt.", "",
            f"Commands: `{command(run.bench)}` and `{command(onset_run.bench)}`. docs/records/records.toml "
            "includes signoff/qbpf.toml, so the cells and extraction are the sign-off's. " + source
            + " The netlist: " + run.source() + ".", "",
            f"Minutes a corner, as the records timed themselves: temperature {run.minutes()}; onset "
            f"{onset_run.minutes()}.", "",
            "![Q and the onset margin against temperature, codes held](../plots/temperature.png)", "",
            "*Q and the onset margin against temperature, codes held: the commands above. " + source + "*", "",
            "## Failures", ""]
    failures = [f"- temperature {corner}: {message}" for corner, message in run.failures.items()]
    failures += [f"- onset {corner}: {message}" for corner, message in onset_run.failures.items()]
    text += failures or ["None: every corner ran and wrote its tables."]
    text += ["", "## Re-trim rule", "", rule_words(run), ""]
    rows = []
    order = {corner: number for number, corner in enumerate(TEMPERATURE_CORNERS)}
    for (corner, trim, way), (held_to, failed_at, edge) in sorted(
            limits_of(run).items(), key=lambda item: (order[item[0][0]], item[0][1] != 27, item[0][1], item[0][2])):
        f = run.figures[corner]
        name = f"{trim:+.0f}".replace("+", "p").replace("-", "m")
        rows.append([corner, f"{trim:g} C", f"{f[f'fc_{name}']:.0f} / {f[f'qc_{name}']:.0f}", fixed(f[f"q_{name}"], 2),
                     way, degrees(held_to), degrees(failed_at) or "none failed",
                     "" if edge is None else f"{edge:.1f} C"])
    text += markdown_table(["corner", "trimmed at", "fc / qc", "Q at trim", "step", "held up to",
                            "first step that failed", "Q leaves 27 to 33, interpolated"], rows) + [""]
    text += ["## Onset code at the sign-off corners", "",
             "Trimmed at each corner's own temperature, 1.2 V. The margin is the onset code less the trimmed "
             "Q code: that many codes up, the tank oscillates.", ""]
    text += markdown_table(ONSET_HEADER, onset_rows(onset_run)) + [""]
    text += ["## Trim from the reset code", "",
             "The same trims as the datasheet's procedure for silicon runs them: trim.ctl with trim_from_code "
             "set, its first bank search at the reset code qc = 0, then once more with the first bank search at "
             "the Q code that the first pass found. Beside them, the benches' search, whose first bank search "
             "runs at qc = 32. In AC an oscillating trial leaves no ring, so the wait after one is not part of "
             "this run.", ""]
    rows = []
    for corner in onset_run.corners:
        f = onset_run.figures[corner]
        for target in onset.TARGETS:
            same = (f[f"fc_q{target}"], f[f"qc_q{target}"]) == (f[f"fc_second_q{target}"], f[f"qc_second_q{target}"])
            rows.append([corner, f"{target}", f"{f[f'fc_q{target}']:.0f} / {f[f'qc_q{target}']:.0f}",
                         fixed(f[f"q_q{target}"], 2),
                         f"{f[f'fc_from_reset_q{target}']:.0f} / {f[f'qc_from_reset_q{target}']:.0f}",
                         fixed(f[f"q_from_reset_q{target}"], 2),
                         f"{f[f'fc_second_q{target}']:.0f} / {f[f'qc_second_q{target}']:.0f}",
                         fixed(f[f"q_second_q{target}"], 2), "yes" if same else "no"])
    text += markdown_table(["corner", "target Q", "bench search: fc / qc", "Q", "first pass from qc 0: fc / qc", "Q",
                            "second pass: fc / qc", "Q", "second pass on the bench's codes"], rows) + [""]
    text += ["## Cross-check of the temperature", "",
             "The Q = 30 trim at each sign-off corner's temperature: option temp in the temperature run against "
             "the corner's header in the onset run.", ""]
    text += markdown_table(["sign-off corner", "temperature run", "fc / qc, option temp", "fc / qc, header",
                            "Q, option temp", "Q, header", "onset, option temp", "onset, header", "agree"],
                           checked) + [""]
    text += ["## Onset code over temperature", "",
             "The onset code at each trim's held bank code and the held code's margin below it.", ""]
    rows = []
    for corner in run.corners:
        records = temperature_rows(run.tables[corner]["temperature"])
        trims = sorted(set(row["trim_c"] for row in records), key=lambda t: (t != 27, t))
        for hold in sorted(set(row["hold_c"] for row in records if np.isfinite(row["onset"]))):
            row = [corner, f"{hold:g}"]
            for trim in trims:
                r = next(x for x in records if x["trim_c"] == trim and x["hold_c"] == hold)
                onset_code = ">127" if r["onset"] >= temperature.NO_ONSET else f"{r['onset']:.0f}"
                row += [f"{r['fc']:.0f} / {r['qc']:.0f}", onset_code, f"{r['margin']:+.0f}"]
            rows.append(row)
    header = ["corner", "temperature (C)"]
    for trim in (27, -40, 85):
        header += [f"trim {trim} C: fc / qc", "onset", "margin"]
    text += markdown_table(header, rows) + [""]
    text += ["## Q over temperature", "",
             "Q of the held codes (negative: the tank oscillates there), and whether the row holds.", ""]
    rows = []
    for corner in run.corners:
        records = temperature_rows(run.tables[corner]["temperature"])
        for hold in sorted(set(row["hold_c"] for row in records)):
            row = [corner, f"{hold:g}"]
            for trim in (27, -40, 85):
                r = next(x for x in records if x["trim_c"] == trim and x["hold_c"] == hold)
                row += [fixed(r["q"], 2), fixed(r["f0_mhz"], 1), "yes" if r["held"] else "no"]
            row.append(fixed(next(x for x in records if x["hold_c"] == hold)["iref_ua"], 3))
            rows.append(row)
    header = ["corner", "temperature (C)"]
    for trim in (27, -40, 85):
        header += [f"trim {trim} C: Q", "f0 (MHz)", "holds"]
    text += markdown_table(header + ["Iref (uA)"], rows) + [""]
    (docs / "temperature.md").write_text("\n".join(text))

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100)
    styles = {27.0: "-", -40.0: (0, (4, 2)), 85.0: (0, (1, 1.5))}
    for corner in run.corners:
        records = temperature_rows(run.tables[corner]["temperature"])
        colour = TEMPERATURE_COLOURS[corner]
        for trim, style in styles.items():
            mine = [r for r in records if r["trim_c"] == trim]
            if not mine:
                continue
            hold = np.array([r["hold_c"] for r in mine])
            q = np.array([r["q"] if r["stable"] else np.nan for r in mine])
            left.plot(hold, q, color=colour, ls=style, lw=1.0)
            wild = [r["hold_c"] for r in mine if not r["stable"]]
            left.plot(wild, [58] * len(wild), color=colour, ls="", marker="x", ms=4)
            found = [r for r in mine if np.isfinite(r["onset"])]
            right.plot([r["hold_c"] for r in found], [r["margin"] for r in found], color=colour, ls=style, lw=1.0,
                       marker="o", mfc="none", ms=4)
    left.axhspan(27, 33, color="grey", alpha=0.15, lw=0)
    left.set_ylim(0, 60)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("Q, codes held (x: oscillates)")
    left.set_title("Q", fontsize=9)
    right.axhline(0, color="grey", lw=0.6)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("onset code less held code")
    right.set_title("margin to the onset code", fontsize=9)
    for axes in (left, right):
        axes.grid(True, lw=0.4, alpha=0.5)
        axes.tick_params(labelsize=7)
    kept = left.legend([Line2D([], [], color=TEMPERATURE_COLOURS[c]) for c in run.corners], run.corners,
                       fontsize=6.5, loc="lower left", frameon=False)
    left.add_artist(kept)
    right.legend([Line2D([], [], color="grey", ls=style) for style in styles.values()],
                 [f"trimmed at {trim:g} C" for trim in styles], fontsize=6.5, loc="upper left", frameon=False)
    save(figure, plots / "temperature.png",
         f"make record-temperature: signoff sim {CONFIG} temperature, 1.2 V; transistors, core extracted")


WRITERS = {"codes": codes_record, "levels": levels_record, "noise_band": noise_record, "q80_model": q80_record,
           "temperature": temperature_record}
# the runs that a record gathers, where more than its own
RUNS_OF = {"temperature": ("temperature", "onset")}
# what `make records` gathers; `make record-temperature` gathers temperature
DEFAULT = ("codes", "levels", "noise_band", "q80_model")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "records", help="the folder of the --out folders")
    parser.add_argument("--docs", type=Path, default=ROOT / "docs" / "records")
    parser.add_argument("--plots", type=Path, default=ROOT / "docs" / "plots")
    parser.add_argument("benches", nargs="*", default=list(DEFAULT),
                        help=f"the records to gather (default: {', '.join(DEFAULT)})")
    args = parser.parse_args(argv)
    unknown = [name for name in args.benches if name not in WRITERS]
    if unknown:
        parser.error(f"no record {', '.join(unknown)}")
    args.docs.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in args.benches:
        runs = [Run(args.runs, bench) for bench in RUNS_OF.get(name, (name,))]
        WRITERS[name](*runs, args.docs, args.plots)
        for run in runs:
            for corner, message in run.failures.items():
                print(f"{run.bench} {corner}: {message}", file=sys.stderr)
            failed |= bool(run.failures)
            print(f"gathered {run.bench}: {', '.join(run.corners) or 'no corner'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
