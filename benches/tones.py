#!/usr/bin/env python3
"""Tone amplitudes, ring decay, rejection and IIP3 from the transients that the step,
function and iip3 decks write, printed as figures (name = number)."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SOURCE_OHMS = 100.0
STEP_GAP = 40e-9
Q_GAP = 10e-9
STEP_CYCLES = 8
RING_LIMIT = 10e-3


class MeasurementError(Exception):
    pass


def read_waves(path):
    """wrdata columns (time, value, time, value, ...): the time and each value column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < 3 or table.shape[1] < 2 or table.shape[1] % 2:
        raise MeasurementError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns is no waveform")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    # ngspice can end a run on a step too short for the printed digits: keep the later row
    table = table[np.append(np.diff(table[:, 0]) > 0, True)]
    return table[:, 0], [table[:, column] for column in range(1, table.shape[1], 2)]


def read_facts(path, names):
    """The 'name = number' lines that the deck printed, for the names asked."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such output")
    found = {}
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasurementError(f"{path}: {', '.join(bad)} is not finite")
    return [found[name] for name in names]


def phasor(time, value, frequency, start, stop):
    """Single-bin DFT over [start, stop]: the complex peak amplitude of the tone at frequency.

    The waveform is taken as linear between time points and integrated exactly, so the
    simulator's uneven steps cost no accuracy. The window should hold whole cycles.
    """
    if not (frequency > 0 and stop > start):
        raise MeasurementError(f"no window: {frequency:g} Hz from {start:g} s to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    omega = 2 * math.pi * frequency
    edge = np.exp(-1j * omega * t)
    step = np.diff(t)
    slope = np.diff(v) / step
    plain = (edge[1:] - edge[:-1]) / (-1j * omega)
    ramp = (step * edge[1:] - plain) / (-1j * omega)
    return 2 * np.sum(v[:-1] * plain + slope * ramp) / (stop - start)


def amplitude(time, value, frequency, start, stop):
    return abs(phasor(time, value, frequency, start, stop))


def ring_amplitude(time, value, frequency, start, stop, points_per_cycle=64):
    """Peak amplitude of a ring at frequency over [start, stop], with the output's slow settling
    taken out: a least-squares fit of a quadratic drift and the tone together on a uniform
    resampling of the window. A single-bin DFT alone leaks that drift into the tone's bin, and
    40 ns after a step the leak is larger than the ring itself."""
    if not (frequency > 0 and stop > start):
        raise MeasurementError(f"no window: {frequency:g} Hz from {start:g} s to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = max(16, int(round((stop - start) * frequency * points_per_cycle)) + 1)
    t = np.linspace(start, stop, count)
    v = np.interp(t, time, value)
    u = (t - start) / (stop - start) - 0.5
    omega = 2 * math.pi * frequency
    basis = np.column_stack((np.ones_like(u), u, u * u, np.cos(omega * t), np.sin(omega * t)))
    coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return math.hypot(coefficients[3], coefficients[4])


def whole_cycles(time, frequency, start, least=10):
    """The end of the longest window of whole cycles from start to the run's end."""
    cycles = math.floor((time[-1] - start) * frequency + 1e-9)
    if cycles < least:
        raise MeasurementError(f"only {cycles} cycles of {frequency:g} Hz after {start:g} s; at least {least} are needed")
    return start + cycles / frequency


def decay(time, ring, f0, edge, gap=STEP_GAP, q_gap=Q_GAP, cycles=STEP_CYCLES):
    """Ring amplitude at the edge, gap later and q_gap later: the fall in dB (positive when it
    decays), the Q that the fall over q_gap implies, and the early amplitude in volts."""
    span = cycles / f0
    early = ring_amplitude(time, ring, f0, edge, edge + span)
    middle = ring_amplitude(time, ring, f0, edge + q_gap, edge + q_gap + span)
    late = ring_amplitude(time, ring, f0, edge + gap, edge + gap + span)
    if min(early, middle, late) <= 0:
        raise MeasurementError("a window holds no ring at all")
    nepers = math.log(early / middle)
    q = math.pi * f0 * q_gap / nepers if nepers != 0 else math.inf
    return 20 * math.log10(early / late), q, early


def rejection(center, low, high):
    """How far the weaker-rejected of the two side tones lies below the centre tone, in dB."""
    if min(center, low, high) <= 0:
        raise MeasurementError("a tone amplitude is not positive")
    return min(20 * math.log10(center / low), 20 * math.log10(center / high))


def dbm(volts_peak):
    """Available power of a tone of this open-circuit peak voltage from the 100 ohm source."""
    return 10 * math.log10(volts_peak ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def iip3(time, value, f1, f2, start, stop, pin_dbm):
    """Two-tone IIP3 in dBm, the worse of the two sides: Pin + (P(f) - P(IM3 beside f))/2."""
    lines = {}
    for name, frequency in (("f1", f1), ("f2", f2), ("low", 2 * f1 - f2), ("high", 2 * f2 - f1)):
        cycles = (stop - start) * frequency
        if abs(cycles - round(cycles)) > 1e-3:
            raise MeasurementError(f"the window holds {cycles:.4f} cycles of {frequency:g} Hz, not a whole number")
        lines[name] = amplitude(time, value, frequency, start, stop)
    if min(lines.values()) <= 0:
        raise MeasurementError("a tone or intermodulation line is exactly zero")
    low = pin_dbm + 10 * math.log10(lines["f1"] / lines["low"])
    high = pin_dbm + 10 * math.log10(lines["f2"] / lines["high"])
    return min(low, high)


def step_figures(folder):
    f0, edge = read_facts(folder / "step_facts.txt", ["f0_sup", "step_edge"])
    time, (ring,) = read_waves(folder / "step.txt")
    fall, q, early = decay(time, ring, f0, edge)
    if early > RING_LIMIT:
        raise MeasurementError(f"the ring starts at {early * 1e3:.1f} mV, above {RING_LIMIT * 1e3:g} mV: the step is too large")
    return {"decay_db": fall, "q_decay": q, "ring_mv": early * 1e3}


def function_figures(folder):
    settle, gain_ac, *frequencies = read_facts(folder / "function_facts.txt", ["tone_settle", "gain_sup", "f_center", "f_low", "f_high"])
    output = {}
    for name, frequency in zip(("center", "low", "high"), frequencies):
        time, (out, into) = read_waves(folder / f"tone_{name}.txt")
        stop = whole_cycles(time, frequency, settle)
        output[name] = amplitude(time, out, frequency, settle, stop)
        if name == "center":
            gain = 20 * math.log10(output[name] / amplitude(time, into, frequency, settle, stop))
    return {"reject_db": rejection(output["center"], output["low"], output["high"]),
            "gain_vs_ac_db": gain - gain_ac, "gain_tran_db": gain}


def iip3_figures(folder):
    f1, f2, tone, start, stop = read_facts(folder / "iip3_facts.txt", ["f_one", "f_two", "tone_v", "window_start", "window_stop"])
    time, (out,) = read_waves(folder / "iip3.txt")
    return {"iip3_dbm": iip3(time, out, f1, f2, start, stop, dbm(tone)), "pin_dbm": dbm(tone)}


FIGURES = {"step": step_figures, "function": function_figures, "iip3": iip3_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print(f"usage: tones.py {{{'|'.join(FIGURES)}}} [folder, default $SIGNOFF_DIR]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = FIGURES[argv[1]](folder)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
