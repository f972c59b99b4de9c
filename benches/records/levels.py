#!/usr/bin/env python3
"""Record: IIP3 and compression against tone level, the model at each corner, the transistors
at tt.

At the corner the filter is trimmed to Q = 30 and the blocks simulated at those codes, as the
model bench does (benches/model.py). Then:
  model        two tones at f0 -/+ 10 MHz at each level, the tank's voltage solved over the
               two tones' envelope with the pair's and gm_in's describing functions (TwoTone
               below): IIP3 and the tones' gain change at that level; one tone's compression
               at f0 and P1dB from model/qbpf.py (compression_db, p1db)
  transistors  at tt only (TRANSISTOR_CORNERS): the iip3 bench's two-tone transient
               (tones.sp) at 2, 4 and 8 mV a tone, one ngspice run each, read by
               benches/tones.py's iip3
Writes levels.csv into $SIGNOFF_DIR.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from common import bench, qbpf, tank, tones  # noqa: E402

SOURCE = "benches/records/levels.py"
COLUMNS = ["tone_mv", "pin_dbm", "iip3_model_dbm", "gain_change_model_db", "compression_model_db",
           "iip3_tran_dbm", "gain_change_tran_db"]
# the model's levels: 0.5 to 64 mV a tone (open circuit, peak), three a factor of 2, up to the
# last whose two tones keep the tank and gm_in's gates within the DC sweeps (TwoTone.inside)
MODEL_LEVELS = 0.5e-3 * 2.0 ** (np.arange(22) / 3.0)
# the transistors' levels: a transient takes about 4 minutes with the core extracted, so three
# keep the record near 15 minutes
TRANSISTOR_LEVELS = (2e-3, 4e-3, 8e-3)
# the tank's common mode at a transient's start sits a few mV under vdd (the supply's 0.5 ohm
# and the inductor's DC drop); farther off, the run did not start from the operating point
START_LIMIT = 0.05
TRANSISTOR_CORNERS = ("tt",)
# odd envelope harmonics kept: IM3 is the third, the tank narrows the rest (f0 +/- 110 MHz)
HARMONICS = 11
ENVELOPE_POINTS = 256


class Describing:
    """N(a): a block's fundamental current for a tone of amplitude a across it, per unit of a.
    Up to the DC sweeps' fit span it is the odd fit's series c1 + 3/4 c3 a^2 + 5/8 c5 a^4, since
    the sweeps' 5 mV steps are coarse against a small tone; above it, the sweeps' own describing
    function, tabulated against log a."""

    def __init__(self, odd, fundamental, span=qbpf.FIT_SPAN, top=10.0, points=600):
        self.c1, self.c3, self.c5 = odd
        self.span = span
        self.top = top
        self.table_a = np.geomspace(span, top, points)
        self.table_n = np.array([fundamental(a) for a in self.table_a])

    @classmethod
    def of_curve(cls, curve):
        odd = curve.odd()
        return cls((odd.c1, odd.c3, odd.c5), curve.fundamental)

    @classmethod
    def of_pair(cls, blocks, share):
        """The pair's, between its two DC sweeps (tail on its DAC and held) by the tail's share,
        as model/qbpf.py's pair_cubic and pair_fundamental weigh them."""
        dac, held = blocks.pair_dc.odd(), blocks.pair_held.odd()
        odd = [h + (d - h) * share for d, h in ((dac.c1, held.c1), (dac.c3, held.c3), (dac.c5, held.c5))]
        return cls(odd, lambda a: qbpf.pair_fundamental(blocks, a, share))

    @property
    def zero(self):
        return self.c1

    def __call__(self, amplitude):
        a = np.asarray(amplitude, dtype=float)
        if np.any(a > self.top) or not np.all(np.isfinite(a)):
            raise qbpf.ModelError(f"a swing past {self.top:g} V in a describing function")
        series = self.c1 + 0.75 * self.c3 * a ** 2 + 0.625 * self.c5 * a ** 4
        table = np.interp(np.log(np.maximum(a, self.span)), np.log(self.table_a), self.table_n)
        return np.where(a <= self.span, series, table)


class TwoTone:
    """The model's two tones of open-circuit amplitude source each at f0 -/+ offset.

    The tank's voltage is v(t) = Re{w(t) exp(j 2 pi f0 t)}, its envelope w(t) a sum of odd
    harmonics m of the offset, each at f0 + m offset. gm_in's gates carry the tones alone; the
    pair draws N_pair(|w|) w and gm_in injects N_gm(|u|) u (their describing functions), the
    linear part of the pair already in the tank's admittance Y:
        W_m = (D_m - E_m) / Y(f0 + m offset),  E = (N_pair(|w|) - N_pair(0)) w
    solved by iteration with the mean excess conductance added to both sides. The pair's tail
    weighs its two DC sweeps differently for the IM3 line below the tones and the one above
    (qbpf.tail_share at the tones' difference and sum), so each side is solved with its own
    N_pair, as qbpf.intercept takes each side's a3. The outputs are A(f) W_m; IIP3 is the level
    plus the dB between a tone and its IM3 neighbour, the worse side.
    """

    def __init__(self, blocks, f0, offset=bench.TONE_OFFSET, harmonics=HARMONICS, points=ENVELOPE_POINTS):
        self.m = np.arange(-harmonics, harmonics + 1, 2)
        frequency = f0 + self.m * offset
        self.y = np.array([qbpf.admittance_at(blocks, f) for f in frequency])
        self.gain = np.array([blocks.at("buffer_gain", f) for f in frequency])
        self.drive_gain = np.array([blocks.at("gm", f) * blocks.at("pins", f) for f in frequency])
        low, high = f0 - offset, f0 + offset
        # side -1: the tone at f0 - offset and its IM3 line 2 (f0 - offset) - (f0 + offset)
        self.pair = {-1: Describing.of_pair(blocks, qbpf.tail_share(blocks, low - high, 2.0 * low)),
                     1: Describing.of_pair(blocks, qbpf.tail_share(blocks, high - low, 2.0 * high))}
        self.gm = Describing.of_curve(blocks.gm_dc)
        self.basis = np.exp(2j * math.pi * np.outer(np.arange(points), self.m) / points)

    def _index(self, m):
        return int(np.flatnonzero(self.m == m)[0])

    def _harmonics(self, wave):
        return self.basis.conj().T @ wave / len(wave)

    def solve(self, source, side, rounds=3000, tolerance=1e-10):
        """The output's envelope harmonics A(f) W_m at this level, the pair as seen by one side."""
        if not source > 0:
            raise qbpf.ModelError("a tone's amplitude must be positive")
        pair = self.pair[side]
        tone = np.where(np.abs(self.m) == 1, source, 0.0)
        gates = self.basis @ (self.drive_gain * tone / self.gm.zero)
        drive = self._harmonics(gates * self.gm(np.abs(gates)))
        w = drive / self.y
        for _ in range(rounds):
            wave = self.basis @ w
            excess = pair(np.abs(wave)) - pair.zero
            g = complex(np.mean(excess))
            new = (drive - self._harmonics(wave * excess) + g * w) / (self.y + g)
            if np.max(np.abs(new - w)) <= tolerance * np.max(np.abs(new)):
                self.peaks = (float(np.max(np.abs(self.basis @ new))), float(np.max(np.abs(gates))))
                return self.gain * new
            w = 0.5 * (w + new)
        raise qbpf.ModelError(f"the two tones did not settle at {source * 1e3:.3g} mV a tone")

    def inside(self, blocks):
        """Whether the last solution's peaks, the tank's and gm_in's gates', stay within the pair's
        and gm_in's DC sweeps: past their ends the sweeps hold their end values, and the model
        no longer stands for the circuit."""
        tank_peak, gate_peak = self.peaks
        return (tank_peak <= min(-blocks.pair_dc.x[0], blocks.pair_dc.x[-1], -blocks.pair_held.x[0], blocks.pair_held.x[-1])
                and gate_peak <= min(-blocks.gm_dc.x[0], blocks.gm_dc.x[-1]))

    def figures(self, source):
        """IIP3 (dBm, the worse side) and the tones' gain change against small signal (dB, mean of the two)."""
        if not source > 0:
            raise qbpf.ModelError("a tone's amplitude must be positive")
        pin = tank.available_dbm(source, qbpf.SOURCE_OHMS)
        iip3, change = [], []
        for side in (-1, 1):
            out = self.solve(source, side)
            tone, im3 = abs(out[self._index(side)]), abs(out[self._index(3 * side)])
            if tone <= 0 or im3 <= 0:
                raise qbpf.ModelError("a tone or its IM3 line is zero")
            linear = abs(self.gain * self.drive_gain * source / self.y)[self._index(side)]
            iip3.append(pin + 10.0 * math.log10(tone / im3))
            change.append(20.0 * math.log10(tone / linear))
        return min(iip3), float(np.mean(change))


def transistor_points(folder, fc, qc, f0):
    """The two-tone transients at the transistors' levels, one ngspice run each (tones.sp):
    level, IIP3 and gain change each."""
    points = []
    for index, tone in enumerate(TRANSISTOR_LEVELS):
        work = folder / f"level_{index}"
        front = (f".csparam fc_trim = {fc}\n.csparam qc_trim = {qc}\n.csparam f0_trim = {f0:.10g}\n"
                 f".csparam tone_v = {tone:g}\n")
        common.run_deck(common.RECORDS / "tones.sp", work, front)
        points.append(transistor_point(work))
    return points


def transistor_point(folder):
    """One level's transient: its level, IIP3 (benches/tones.py's iip3, the worse side) and the
    tones' gain change against the AC gain (mean of the two), after checking that the transient
    started from the operating point (the tank's common mode within START_LIMIT of vdd)."""
    f1, f2, start, stop, tone, tank_start, supply = tones.read_facts(
        folder / "tones_facts.txt", ["f_one", "f_two", "window_start", "window_stop", "tone_v", "tank_start", "supply"])
    if abs(tank_start - supply) > START_LIMIT:
        raise common.BenchError(f"{folder}: the transient started with the tank at {tank_start:.4g} V against vdd "
                                f"{supply:.4g} V: not the operating point")
    gains = read_gains(folder / "tones_ac.txt", f1, f2)
    time, (out,) = tones.read_waves(folder / "tones.txt")
    iip3 = tones.iip3(time, out, f1, f2, start, stop, tones.dbm(tone))
    change = np.mean([20.0 * math.log10(tones.amplitude(time, out, f, start, stop) / (tone * gain))
                      for f, gain in zip((f1, f2), gains)])
    return tone, iip3, float(change)


def read_gains(path, f1, f2):
    """|H| from the source to the outputs at the two tones, a row each from the deck's two ACs."""
    table = bench.load_numbers(path)
    if table.shape != (2, 3) or not np.all(np.isfinite(table)):
        raise common.BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not the two tones' gains")
    if not np.allclose(table[:, 0], [f1, f2], rtol=1e-5, atol=0):
        raise common.BenchError(f"{path}: its frequencies are not the tones'")
    gains = np.hypot(table[:, 1], table[:, 2])
    if np.any(gains <= 0):
        raise common.BenchError(f"{path}: a gain is zero")
    return gains


def figures(corner):
    folder = corner.folder
    summary = bench.figures(folder, corner.celsius)
    fc, qc, f0_trim, _ = common.trimmed(folder)
    blocks = bench.blocks_at(folder, corner.celsius, bench.wire_loads()["tank"])
    f0 = qbpf.peak(blocks.frequency, qbpf.response(blocks)).f0

    model = TwoTone(blocks, f0)
    rows = {}
    top = 0.0
    for source in MODEL_LEVELS:
        iip3, change = model.figures(source)
        if not model.inside(blocks):
            break
        top = source
        rows[round(source * 1e3, 6)] = [source * 1e3, tank.available_dbm(source, qbpf.SOURCE_OHMS), iip3, change,
                                        qbpf.compression_db(blocks, f0, source), "", ""]
    if top < 8e-3:
        raise common.BenchError(f"the model's tank or gates pass the DC sweeps' ends at {top * 1e3:.3g} mV a tone")
    tran = []
    if corner.name in TRANSISTOR_CORNERS:
        tran = transistor_points(folder / "tones", fc, qc, f0_trim)
        for tone, iip3, change in tran:
            key = round(tone * 1e3, 6)
            if key not in rows:
                rows[key] = [tone * 1e3, tank.available_dbm(tone, qbpf.SOURCE_OHMS), *model.figures(tone),
                             qbpf.compression_db(blocks, f0, tone), "", ""]
            rows[key][5:] = [iip3, change]
    common.write_table(folder / "levels.csv", COLUMNS, [rows[key] for key in sorted(rows)], SOURCE)

    p1db = qbpf.p1db(blocks, f0)
    swing = abs(qbpf.tank_swing(blocks, f0, math.sqrt(8.0 * qbpf.SOURCE_OHMS * 1e-3 * 10.0 ** (p1db / 10.0))))
    if swing > blocks.pair_dc.x[-1]:
        raise common.BenchError(f"at P1dB the tank swings {swing:.3g} V, past the pair's DC sweep")
    figures = {
        "fc_code": fc, "qc_code": qc,
        "iip3_small_model_dbm": summary["iip3_grid_dbm"],
        "iip3_2mv_model_dbm": model.figures(2e-3)[0],
        "p1db_model_dbm": p1db,
        "p1db_tank_mv": 1e3 * swing,
        "model_top_mv": top * 1e3,
    }
    for tone, iip3, change in tran:
        figures[f"iip3_{tone * 1e3:g}mv_tran_dbm"] = iip3
    return figures


if __name__ == "__main__":
    sys.exit(common.main(figures))
