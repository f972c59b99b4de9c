#!/usr/bin/env python3
"""Record: Q and the onset code over temperature, with the codes of a trim held.

At the corner's process and passives the whole filter is trimmed to Q = 30 by trim.ctl at each
trim temperature, and the codes are held while `option temp` moves the temperature over the
hold temperatures (temperature.sp). At each one the record reads the held codes' trial (f0, Q,
the tank's stability as the trim judges it), Iref, and the onset code at the held bank code (the
lowest Q code whose tank oscillates, onset.ctl). Writes temperature.csv into $SIGNOFF_DIR and
prints each trim's codes and steps.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402

SOURCE = "benches/records/temperature.py"
DECK = common.RECORDS / "temperature.sp"
# the deck's echoed lines, in a file of their own: ngspice's notes on stderr would break them in its log
ROWS = "temperature_rows.txt"
COLUMNS = ["trim_c", "hold_c", "fc", "qc", "f0_mhz", "q", "stable", "iref_ua", "onset", "margin", "held"]
# the specification's window for Q at the best Q code
Q_LOW, Q_HIGH = 27.0, 33.0
# two runs of one circuit agree to this, each from its own operating point
SAME = 1e-4
# the onset search's answer where no code up to 127 oscillates
NO_ONSET = 128
NUMBER = r"([-+0-9.eE]+)"
TRIMMED = re.compile(r"^trimmed (\S+) fc (\S+) qc (\S+) f0 (\S+) q (\S+)\s*$", re.M)
HELD = re.compile(r"^held (\S+) (\S+) fc (\S+) qc (\S+) valid (\S+) stable (\S+) f0 (\S+) q (\S+) iref (\S+) "
                  r"onset (\S+) trials (\S+) unmeasured (\S+)\s*$", re.M)
HEADER = re.compile(r"^header_iref (\S+)\s*$", re.M)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise common.BenchError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise common.BenchError(f"{what} is {text!r}, not finite")
    return value


LOOPS = ("trim_temp", "hold_temp", "onset_temp")


def rows_text(path):
    path = Path(path)
    if not path.is_file():
        raise common.BenchError(f"{path}: no such output")
    return path.read_text()


def deck_temperatures(text):
    """The trim, hold and onset temperatures of the deck's three foreach lines; each onset
    temperature must be a hold temperature."""
    found = {name: re.findall(rf"(?m)^\s*foreach {name}\s+(.+)$", text) for name in LOOPS}
    if any(len(lines) != 1 for lines in found.values()):
        raise common.BenchError(f"temperature.sp: not one foreach line each for {', '.join(LOOPS)}")
    trims, holds, onsets = ([number(word, name) for word in found[name][0].split()] for name in LOOPS)
    if not set(onsets) <= set(holds):
        raise common.BenchError("temperature.sp: an onset temperature that is no hold temperature")
    return trims, holds, onsets


def read_log(text, trims, holds, onsets):
    """The trims and the held rows that the deck echoed into its rows file: one trim line for each trim temperature
    and one held line for each pair of trim and hold temperatures, in the deck's order, with an
    onset code at each onset temperature (None elsewhere, where the deck echoes -1)."""
    header = HEADER.findall(text)
    if len(header) != 1:
        raise common.BenchError(f"the log holds {len(header)} header_iref lines, not one")
    trimmed = {}
    for found in TRIMMED.findall(text):
        trim = number(found[0], "a trim temperature")
        if trim in trimmed:
            raise common.BenchError(f"trim at {trim:g} C echoed twice")
        trimmed[trim] = {"fc": common.whole(number(found[1], "fc"), "fc", 0, 31),
                         "qc": common.whole(number(found[2], "qc"), "qc", 0, 127),
                         "f0_mhz": number(found[3], "f0") / 1e6, "q": number(found[4], "Q")}
    if sorted(trimmed) != sorted(trims):
        raise common.BenchError(f"trims at {sorted(trimmed)} C, not at {sorted(trims)} C")
    rows = []
    for found in HELD.findall(text):
        trim, hold = number(found[0], "a trim temperature"), number(found[1], "a hold temperature")
        if trim not in trimmed:
            raise common.BenchError(f"a held row after no trim at {trim:g} C")
        fc = common.whole(number(found[2], "fc"), "fc", 0, 31)
        qc = common.whole(number(found[3], "qc"), "qc", 0, 127)
        if (fc, qc) != (trimmed[trim]["fc"], trimmed[trim]["qc"]):
            raise common.BenchError(f"held codes {fc}, {qc} at {hold:g} C are not the {trim:g} C trim's")
        valid, stable = (common.whole(number(v, what), what, 0, 1) for v, what in ((found[4], "valid"), (found[5], "stable")))
        searched = hold in onsets
        onset = common.whole(number(found[9], "onset"), "onset", 0 if searched else -1, NO_ONSET if searched else -1)
        rows.append({"trim_c": trim, "hold_c": hold, "fc": fc, "qc": qc,
                     "f0_mhz": number(found[6], "f0") / 1e6, "q": number(found[7], "Q"),
                     "stable": int(valid and stable), "iref_ua": 1e6 * number(found[8], "Iref"),
                     "onset": onset if searched else None, "unmeasured": number(found[11], "unmeasured") + (1 - valid)})
    pairs = [(row["trim_c"], row["hold_c"]) for row in rows]
    wanted = [(trim, hold) for trim in trims for hold in holds]
    if pairs != wanted:
        raise common.BenchError(f"held rows at {pairs}, not at {wanted}")
    return number(header[0], "header_iref") * 1e6, trimmed, rows


def judge(row):
    """A held row's margin to the onset code, and whether it holds: Q within the window on a
    stable tank, and the onset code above the held code where it was searched. A held code that
    the trial finds stable lies below the onset code at every row; the two must agree."""
    margin = None if row["onset"] is None else row["onset"] - row["qc"]
    if margin is not None and (margin > 0) != bool(row["stable"]):
        raise common.BenchError(f"at {row['hold_c']:g} C the held code's trial and the onset search disagree")
    held = bool(row["stable"] and Q_LOW <= row["q"] <= Q_HIGH)
    return dict(row, margin=margin, held=int(held))


def steps(rows, trim):
    """From a trim, each way (cooling, heating): the largest step before the first hold
    temperature that fails, and that failing step (None where every step holds, or none ran)."""
    out = {}
    for way, sign in (("cooling", -1), ("heating", 1)):
        ahead = sorted((sign * (row["hold_c"] - trim), row["held"]) for row in rows
                       if row["trim_c"] == trim and sign * (row["hold_c"] - trim) > 0)
        held_to, failed_at = 0.0, None
        for step, held in ahead:
            if not held:
                failed_at = step
                break
            held_to = step
        out[way] = (held_to if ahead else None, failed_at)
    return out


def edge_step(rows, trim, way):
    """The step at which Q leaves the window, linear in Q between the last hold temperature that
    held and the first that failed; None where none failed, or where the first failure is a
    tank that oscillates, which has no Q to interpolate to."""
    sign = -1 if way == "cooling" else 1
    held_to, failed_at = steps(rows, trim)[way]
    if failed_at is None:
        return None
    at = {sign * (row["hold_c"] - trim): row for row in rows if row["trim_c"] == trim}
    last, first = at.get(held_to), at[failed_at]
    if last is None or not last["held"] or not first["stable"]:
        return None
    edge = Q_HIGH if first["q"] > Q_HIGH else Q_LOW
    return held_to + (failed_at - held_to) * (edge - last["q"]) / (first["q"] - last["q"])


def retrim_rule(limits):
    """The re-trim rule from each (process, trim temperature, way)'s (held_to, failed_at): the
    largest step that held before the first failure, least over the ways that failed, and that
    first failure, least over them all, with its key. (None, None, None) where none failed."""
    failing = {key: value for key, value in limits.items() if value[1] is not None}
    if not failing:
        return None, None, None
    held = min(held_to for held_to, _ in failing.values())
    key = min(failing, key=lambda k: (failing[k][1], k))
    return held, failing[key][1], key


def check_temperature_moves(header_iref, trims, rows):
    """The models follow option temp: Iref at the header's temperature (27 C) comes back when
    option temp sets it again, and moves between the ends of the range."""
    at = {row["hold_c"]: row["iref_ua"] for row in rows if row["trim_c"] == trims[0]}
    if 27.0 not in at or len(at) < 2:
        raise common.BenchError("no held row at 27 C and another temperature to check the temperature by")
    if not math.isclose(at[27.0], header_iref, rel_tol=SAME):
        raise common.BenchError(f"Iref at option temp 27 is {at[27.0]:.6g} uA, at the header's 27 C {header_iref:.6g} uA")
    if math.isclose(at[min(at)], at[max(at)], rel_tol=10 * SAME):
        raise common.BenchError("Iref does not move with option temp: the models do not see the temperature")


def figures(corner):
    folder = corner.folder
    if corner.celsius != 27.0:
        raise common.BenchError(f"the corner's header is at {corner.celsius:g} C; the record's check needs 27 C")
    text = common.bench.inline(DECK)
    temperatures = deck_temperatures(text)
    common.run_text("temperature", text, folder)
    return gathered(folder, rows_text(folder / ROWS), *temperatures)


def gathered(folder, log, trims, holds, onsets):
    """The table and the printed figures from the deck's rows."""
    header_iref, trimmed, rows = read_log(log, trims, holds, onsets)
    check_temperature_moves(header_iref, trims, rows)
    rows = [judge(row) for row in rows]
    table = [["" if row[name] is None else row[name] for name in COLUMNS] for row in rows]
    common.write_table(folder / "temperature.csv", COLUMNS, table, SOURCE)
    out = {"iref_header_ua": header_iref}
    for trim in trims:
        name = f"{trim:+.0f}".replace("+", "p").replace("-", "m")
        own = next(row for row in rows if row["trim_c"] == trim and row["hold_c"] == trim) \
            if trim in holds else None
        out[f"fc_{name}"] = trimmed[trim]["fc"]
        out[f"qc_{name}"] = trimmed[trim]["qc"]
        out[f"q_{name}"] = trimmed[trim]["q"]
        if own is not None and not math.isclose(own["q"], trimmed[trim]["q"], rel_tol=SAME):
            raise common.BenchError(f"held Q at the trim's own {trim:g} C is {own['q']:.6g}, the trim's {trimmed[trim]['q']:.6g}")
        for way, (held_to, failed_at) in steps(rows, trim).items():
            if held_to is not None:
                edge = edge_step(rows, trim, way)
                out[f"{way}_held_{name}"] = held_to
                out[f"{way}_failed_{name}"] = math.nan if failed_at is None else failed_at
                out[f"{way}_edge_{name}"] = math.nan if edge is None else edge
    out["unmeasured"] = sum(row["unmeasured"] for row in rows)
    return out


if __name__ == "__main__":
    sys.exit(common.main(figures))
