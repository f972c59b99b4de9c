"""The records' own measurement code (benches/records/) against known answers: the two tones'
describing functions on an ideal tank with a known cubic, the transistor points read from
synthetic tones, the code sweeps read off ideal tanks, the code decks on stand-in cells, the
tables and the gathering, and missing or garbled inputs."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "records"))

from model import qbpf, tank  # noqa: E402

import codes  # noqa: E402
import common  # noqa: E402
import gather  # noqa: E402
import levels  # noqa: E402
import noise_band  # noqa: E402

GRID = np.linspace(2.0e9, 2.9e9, 901)
L, C = 5e-9, 0.85e-12            # f0 = 2.4413 GHz
G_LOSS = 1 / 1150.0              # Q0 = 15.0
G_PAIR = 0.6 * G_LOSS            # Q = 37.5
GM = 3.2e-3
KELVIN = 300.0
LINE = np.linspace(-0.3, 0.3, 121)
F0 = 1 / (2 * math.pi * math.sqrt(L * C))
R_NET = 1 / (G_LOSS - G_PAIR)
A3 = 0.004                       # the pair's cubic, compressive against its -G_PAIR


def ideal(c=C, g_pair=G_PAIR, pair_curve=None, gm_curve=None, held_curve=None, tail=(1e-3, 1e-3)):
    """An ideal parallel RLC tank: the loss on the inductor, C on the bank, a constant negative
    conductance on the pair, a flat transconductor and buffer; the pair's two DC sweeps alike
    unless held_curve is given, and its tail's admittance tail at 1 MHz and 10 GHz."""
    w = 2 * math.pi * GRID
    zero = np.zeros_like(GRID)
    pair = pair_curve or qbpf.Curve(LINE, -g_pair * LINE)
    return qbpf.Blocks(
        frequency=GRID, inductor=G_LOSS + 1 / (1j * w * L), bank=1j * w * c, pair=-g_pair + 0j * w,
        gm_out=zero + 0j, buffer_in=zero + 0j, wires=zero + 0j, gm=GM + 0j * w, pins=1 + 0j * w,
        buffer_gain=1 + 0j * w, pair_noise=zero, gm_noise=zero, buffer_noise=zero,
        celsius=KELVIN - tank.ZERO_CELSIUS,
        pair_dc=pair, pair_held=held_curve or pair, gm_dc=gm_curve or qbpf.Curve(LINE, GM * LINE),
        tail_frequency=np.array([1e6, 1e10]), tail=np.array(tail, dtype=complex))


def cubic_pair(a3=A3):
    return qbpf.Curve(LINE, -G_PAIR * LINE + a3 * LINE ** 3)


# --- two tones through the describing functions --------------------------------------------

def test_two_tone_intercept_of_the_pairs_cubic():
    # tones 1 kHz apart: Z is R_NET at all lines, V1 = Gm R s, V3 = R (3/4) a3 V1^3:
    # they meet at s^2 = 4 / (3 a3 R (Gm R)^2), and twice the cubic is 3 dB lower
    expected = tank.available_dbm(math.sqrt(4 / (3 * A3 * R_NET * (GM * R_NET) ** 2)), 100.0)
    small = levels.TwoTone(ideal(pair_curve=cubic_pair()), F0, offset=1e3).figures(1e-5)[0]
    assert small == pytest.approx(expected, abs=0.02)
    doubled = levels.TwoTone(ideal(pair_curve=cubic_pair(2 * A3)), F0, offset=1e3).figures(1e-5)[0]
    assert doubled == pytest.approx(expected - 10 * math.log10(2), abs=0.02)


def test_two_tone_agrees_with_the_small_signal_intercept():
    # the describing functions' series below the fit span hold the same cubic as qbpf.intercept
    blocks = ideal(pair_curve=cubic_pair(), gm_curve=qbpf.Curve(LINE, GM * LINE - 0.01 * LINE ** 3))
    assert levels.TwoTone(blocks, F0).figures(1e-5)[0] == pytest.approx(qbpf.intercept(blocks, F0, 10e6), abs=0.02)


def test_two_tone_weighs_the_pairs_two_sweeps_as_the_intercept_does():
    # tail on its DAC: a3 = A3; held: -A3. A tail held hard at 2 f0 (h = 0 there, h = 1 at
    # the tones' difference) leaves a3 = -A3 + 2 A3 (2/3) = A3 / 3, 4.8 dB above the DAC's alone
    blocks = ideal(pair_curve=cubic_pair(), held_curve=cubic_pair(-A3), tail=(1e-3, 1e3))
    two_tone = levels.TwoTone(blocks, F0, offset=1e3).figures(1e-5)[0]
    assert two_tone == pytest.approx(qbpf.intercept(blocks, F0, 1e3), abs=0.02)
    dac_only = levels.TwoTone(ideal(pair_curve=cubic_pair()), F0, offset=1e3).figures(1e-5)[0]
    assert two_tone - dac_only == pytest.approx(10 * math.log10(3), abs=0.1)


def test_two_tone_gain_change_of_gm_ins_cubic():
    # gm_in alone is cubic, i = g1 u + g3 u^3, the tank linear: each tone's fundamental is
    # g1 U + (9/4) g3 U^3 and its IM3 (3/4) g3 U^3, with U = s (pins 1, gates per volt 1); the
    # tank's swing, 2 x 92 mV at the peak, stays inside the pair's sweep
    g3 = -0.5
    blocks = ideal(gm_curve=qbpf.Curve(LINE, GM * LINE + g3 * LINE ** 3))
    s = 0.01
    iip3, change = levels.TwoTone(blocks, F0, offset=1e3).figures(s)
    fundamental = GM * s + 2.25 * g3 * s ** 3
    assert change == pytest.approx(20 * math.log10(fundamental / (GM * s)), abs=0.003)
    assert iip3 == pytest.approx(tank.available_dbm(s, 100.0) + 20 * math.log10(fundamental / (0.75 * abs(g3) * s ** 3)) / 2,
                                 abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_two_tone_gain_change_follows_the_cubics_sign(sign):
    # a compressive cubic on the pair lowers the gain at a large level, an expansive one raises it
    change = levels.TwoTone(ideal(pair_curve=cubic_pair(sign * A3)), F0).figures(4e-3)[1]
    assert sign * change < -0.05


def test_two_tone_knows_when_the_tank_leaves_the_sweep():
    # each tone puts Gm R s = 9.2 s on the tank, so the two tones' peak passes 0.3 V near 16 mV
    blocks = ideal()
    model = levels.TwoTone(blocks, F0, offset=1e3)
    model.figures(10e-3)
    assert model.peaks[0] == pytest.approx(2 * GM * R_NET * 10e-3, rel=1e-3) and model.inside(blocks)
    model.figures(20e-3)
    assert not model.inside(blocks)


def test_two_tone_refuses_a_level_of_zero():
    with pytest.raises(qbpf.ModelError):
        levels.TwoTone(ideal(), F0).figures(0.0)


def test_describing_joins_the_series_to_the_sweep():
    curve = qbpf.Curve(LINE, 1e-3 * np.tanh(LINE / 0.15))
    n = levels.Describing.of_curve(curve)
    odd = curve.odd()
    assert n(0.02) == pytest.approx(odd.c1 + 0.75 * odd.c3 * 0.02 ** 2 + 0.625 * odd.c5 * 0.02 ** 4, rel=1e-12)
    assert n(0.2) == pytest.approx(curve.fundamental(0.2), rel=1e-4)
    assert n(0.1 * (1 + 1e-9)) == pytest.approx(n(0.1), rel=1e-3)
    with pytest.raises(qbpf.ModelError):
        n(20.0)


# --- the transistor points, read from synthetic tones ----------------------------------------

def write_tones(folder, gain, iip3_dbm, tone, ac_gain=None, tank_start=1.195):
    """The tones deck's outputs at one level for a linear gain with a known IM3: out = G s at f1
    and f2 and the IM3 lines at the level that puts the intercept at iip3_dbm."""
    folder.mkdir(parents=True, exist_ok=True)
    f0 = 2.44e9
    cycles = math.floor(f0 * 50e-9)
    window = (cycles + 0.5) / f0
    f1, f2 = cycles / window, (cycles + 1) / window
    start, stop = 40e-9, 40e-9 + window
    facts = (("f_one", f1), ("f_two", f2), ("window_start", start), ("window_stop", stop), ("tone_v", tone),
             ("tank_start", tank_start), ("supply", 1.2))
    (folder / "tones_facts.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in facts))
    ac = gain if ac_gain is None else ac_gain
    np.savetxt(folder / "tones_ac.txt", [[f1, ac, 0.0], [f2, ac, 0.0]])
    t = np.arange(0, stop + 0.2e-9, 2e-12)
    a1 = gain * tone
    # Pin + 10 log10(A1 / A3) = IIP3
    a3 = a1 / 10 ** ((iip3_dbm - 10 * math.log10(tone ** 2 / 800 / 1e-3)) / 10)
    out = (a1 * np.cos(2 * math.pi * f1 * t) + a1 * np.cos(2 * math.pi * f2 * t)
           + a3 * np.cos(2 * math.pi * (2 * f1 - f2) * t) + a3 * np.cos(2 * math.pi * (2 * f2 - f1) * t))
    np.savetxt(folder / "tones.txt", np.stack([t, out], axis=1))


@pytest.mark.parametrize("tone", [2e-3, 8e-3])
def test_transistor_point_reads_known_tones(tmp_path, tone):
    write_tones(tmp_path, 6.0, -22.0, tone)
    level, iip3, change = levels.transistor_point(tmp_path)
    assert level == tone
    assert iip3 == pytest.approx(-22.0, abs=0.01)
    # the tones come out at the AC gain: no change
    assert change == pytest.approx(0.0, abs=1e-3)


def test_transistor_gain_change_against_the_ac_gain(tmp_path):
    # the wave carries gain 6, the AC says 12: the tones read 6 dB below small signal
    write_tones(tmp_path, 6.0, -22.0, 2e-3, ac_gain=12.0)
    assert levels.transistor_point(tmp_path)[2] == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_transistor_point_fails_off_the_operating_point(tmp_path):
    # a transient that starts with the tank at -0.24 V, as a second one in one session did
    write_tones(tmp_path, 6.0, -22.0, 2e-3, tank_start=-0.24)
    with pytest.raises(common.BenchError, match="not the operating point"):
        levels.transistor_point(tmp_path)


def test_transistor_point_fails_on_a_missing_wave(tmp_path):
    write_tones(tmp_path, 6.0, -22.0, 2e-3)
    (tmp_path / "tones.txt").unlink()
    with pytest.raises(common.tones.MeasurementError, match="no such waveform"):
        levels.transistor_point(tmp_path)


def test_gains_off_the_tones_fail(tmp_path):
    np.savetxt(tmp_path / "tones_ac.txt", [[2.4e9, 6.0, 0.0], [2.5e9, 6.0, 0.0]])
    with pytest.raises(common.BenchError, match="not the tones'"):
        levels.read_gains(tmp_path / "tones_ac.txt", 2.43e9, 2.45e9)
    (tmp_path / "tones_ac.txt").write_text("2.43e9 six 0\n2.45e9 6 0\n")
    with pytest.raises(common.BenchError, match="not a table"):
        levels.read_gains(tmp_path / "tones_ac.txt", 2.43e9, 2.45e9)


# --- the code sweeps off ideal tanks ---------------------------------------------------------

def test_rows_give_the_models_error_against_the_transistors():
    # the model's tank 1% short of capacitance: f0 and Q = sqrt(C / L) / G move by 1 / sqrt(0.99) and sqrt(0.99)
    model = [qbpf.response(ideal(c=0.99 * C)), qbpf.response(ideal(c=0.99 * C))]
    tran = {1: qbpf.response(ideal())}
    rows = codes.rows_of(GRID, model, tran)
    assert rows[0][4:] == [""] * 7
    f0_err, q_err = rows[1][7], rows[1][8]
    assert f0_err == pytest.approx(F0 * (1 / math.sqrt(0.99) - 1) / 1e6, rel=0.02)
    assert q_err == pytest.approx(100 * (math.sqrt(0.99) - 1), abs=0.02)
    assert rows[1][9] == pytest.approx(1e3 * (1 / rows[1][2] - 1 / rows[1][5]), rel=1e-9)
    assert rows[1][10] == 1
    assert codes.worst(rows, "q_err_pct", True) == q_err


def test_a_q_beyond_the_grid_is_left_out_of_the_worst():
    # Gm0 Rp = 0.999: Q 15000, a half-power width of 0.16 MHz on a 1 MHz grid
    sharp = qbpf.response(ideal(g_pair=0.999 * G_LOSS))
    rows = codes.rows_of(GRID, [qbpf.response(ideal()), sharp], {0: qbpf.response(ideal()), 1: sharp})
    assert rows[1][10] == 0 and rows[0][10] == 1
    assert codes.worst(rows, "q_err_pct", True) == rows[0][8]
    with pytest.raises(common.BenchError):
        codes.worst(rows[1:], "q_err_pct", True)


def test_an_unstable_tank_reads_a_negative_q():
    rows = codes.rows_of(GRID, [qbpf.response(ideal(g_pair=1.5 * G_LOSS))], {})
    assert rows[0][2] == pytest.approx(-2 * math.pi * F0 * C / (0.5 * G_LOSS), rel=0.02)


def test_transistor_codes_every_eighth_and_the_last():
    assert codes.tran_codes(32) == [0, 8, 16, 24, 31]
    assert codes.tran_codes(128)[-2:] == [120, 127]


# --- the code decks on stand-in cells ---------------------------------------------------------

STAND_INS = """
* stand-in cells: the bank and the pair conduct 1e-3 and 1e-4 S a count of their codes
.subckt cap_bank tp tn fc0 fc1 fc2 fc3 fc4 vdd vss
bbank tp tn i = (v(tp) - v(tn))*1e-3*(v(fc0) + 2*v(fc1) + 4*v(fc2) + 8*v(fc3) + 16*v(fc4))/1.2
.ends
.subckt tail_dac tail qc0 qc1 qc2 qc3 qc4 qc5 qc6 nb ncas vdd vss
btail tail vss v = (v(qc0) + 2*v(qc1) + 4*v(qc2) + 8*v(qc3) + 16*v(qc4) + 32*v(qc5) + 64*v(qc6))/1.2
.ends
.subckt neg_gm tp tn tail vss
bneg tp tn i = (v(tp) - v(tn))*1e-4*v(tail)
.ends
.subckt bias vref ngm ncg nb ncas nbuf vcmi vdd vss
rngm ngm vss 1k
rncg ncg vss 1k
rnb nb vss 1k
rncas ncas vss 1k
rnbuf nbuf vss 1k
rvcmi vcmi vss 1k
.ends
"""


@pytest.fixture
def stand_ins(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is missing"
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_INS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    # no start-up file: the stand-ins need no kit
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def sweep_admittance(folder, block, codes_wanted):
    out = {}
    for code in codes_wanted:
        _, (y,) = common.bench.read_table(folder / f"{block}_y_{code}.txt", 1, True)
        out[code] = y
    return out


def test_bank_deck_decodes_every_code(stand_ins):
    front = common.code_params(5, 0, {"pin": 1e-15, "out": 1e-15}) + common.grid_params((11, 2.0e9, 2.9e9))
    common.sweep_deck("bank", stand_ins / "run", front, 0, 31)
    y = sweep_admittance(stand_ins / "run", "bank", range(32))
    for code, values in y.items():
        assert values.real == pytest.approx(np.full(11, code * 1e-3), abs=1e-9)


def test_pair_deck_decodes_every_code(stand_ins):
    front = common.code_params(0, 5, {"pin": 1e-15, "out": 1e-15}) + common.grid_params((11, 2.0e9, 2.9e9))
    common.sweep_deck("pair", stand_ins / "run", front, 0, 127)
    y = sweep_admittance(stand_ins / "run", "pair", range(128))
    for code, values in y.items():
        assert values.real == pytest.approx(np.full(11, code * 1e-4), abs=1e-9)
    assert not (stand_ins / "run" / "pair_y_128.txt").exists()


def test_a_failing_deck_fails(stand_ins):
    with pytest.raises(common.BenchError, match="ngspice"):
        common.run_text("broken", "* broken\nr1 a 0 1\n.control\nac lin 5 1e9 2e9 1\nnosuchcommand\n.endc\n.end\n",
                        stand_ins / "run")


def test_block_circuit_leaves_out_the_control_section():
    circuit = common.block_circuit("bank")
    assert "xbank" in circuit and ".control" not in circuit.lower() and "wrdata" not in circuit
    assert not circuit.lower().rstrip().endswith(".end")


def test_block_grid_is_one_for_every_block(tmp_path, monkeypatch):
    for name in common.BLOCK_NAMES:
        (tmp_path / f"{name}.sp").write_text(f"* {name}\n.control\nac lin 901 2.0e9 2.9e9\n.endc\n.end\n")
    monkeypatch.setattr(common.bench, "BLOCKS", tmp_path)
    assert common.block_grid() == (901, 2.0e9, 2.9e9)
    (tmp_path / "pair.sp").write_text("* pair\n.control\nac lin 501 2.2e9 2.7e9\n.endc\n.end\n")
    with pytest.raises(common.BenchError, match="2 AC grids"):
        common.block_grid()
    (tmp_path / "pair.sp").write_text("* pair\n.control\nop\n.endc\n.end\n")
    with pytest.raises(common.BenchError, match="0 ac lin"):
        common.block_grid()


# --- facts and tables --------------------------------------------------------------------------

def test_trimmed_codes_are_whole(tmp_path):
    (tmp_path / "filter_facts.txt").write_text("fc_code = 1.4e+01\nqc_code = 24\nf0_trim = 2.44e9\nq_trim = 30.1\n")
    assert common.trimmed(tmp_path) == (14, 24, 2.44e9, 30.1)
    (tmp_path / "filter_facts.txt").write_text("fc_code = 14.5\nqc_code = 24\nf0_trim = 2.44e9\nq_trim = 30.1\n")
    with pytest.raises(common.BenchError, match="whole"):
        common.trimmed(tmp_path)
    (tmp_path / "filter_facts.txt").write_text("fc_code = 14\nqc_code = 24\nf0_trim = 2.44e9\n")
    with pytest.raises(common.BenchError, match="q_trim"):
        common.trimmed(tmp_path)


def test_table_round_trip(tmp_path):
    common.write_table(tmp_path / "t.csv", ["a", "b"], [[1, 2.5], [3, ""]], "tests/test_records.py")
    assert (tmp_path / "t.csv").read_text().startswith("# written by tests/test_records.py")
    t = common.read_table(tmp_path / "t.csv", ["b", "a"])
    assert t["a"].tolist() == [1.0, 3.0] and t["b"][0] == 2.5 and math.isnan(t["b"][1])


@pytest.mark.parametrize("text, match", [
    ("a,b\n1,two\n", "not a number"),
    ("a\n1\n", "no column b"),
    ("a,b\n1,2,3\n", "cells under"),
    ("", "empty"),
])
def test_garbled_table_fails(tmp_path, text, match):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(common.BenchError, match=match):
        common.read_table(tmp_path / "t.csv", ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(common.BenchError, match="no such table"):
        common.read_table(tmp_path / "none.csv", ["a"])


def test_noise_points_read_and_refuse(tmp_path):
    np.savetxt(tmp_path / "n.txt", [[2.2e9 + k * 5e7, 3e-9] for k in range(11)])
    f, n = noise_band.read_points(tmp_path / "n.txt", 11)
    assert f[-1] == pytest.approx(2.7e9) and n[0] == 3e-9
    np.savetxt(tmp_path / "n.txt", [[2.2e9, -3e-9]] * 11)
    with pytest.raises(common.BenchError, match="positive"):
        noise_band.read_points(tmp_path / "n.txt", 11)
    with pytest.raises(common.BenchError, match="no such output"):
        noise_band.read_points(tmp_path / "none.txt", 1)


def test_corner_needs_signoffs_environment(tmp_path):
    with pytest.raises(common.BenchError, match="SIGNOFF_DIR"):
        common.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"})
    with pytest.raises(common.BenchError, match="not a number"):
        common.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "hot"})
    assert common.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "-40"}).celsius == -40


# --- gathering -----------------------------------------------------------------------------

CELLS = "* The cells of bench q80_model\n* cap_bank, extracted by Magic\n.subckt cap_bank tp tn\n.ends\n* bias\n.subckt bias a\n.ends\n"


def fake_q80_run(runs, failing=None):
    for number, corner in enumerate(gather.CORNERS):
        folder = runs / "q80_model" / "spec" / "q80_model" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        if corner == failing:
            (folder / "command.log").write_text("Error: q80_filter: ngspice exit 1; see q80_filter.log\n")
            continue
        qc = 40 + number
        figures = {"fc_code": 14, "qc_code": qc, "q_model": 80.0, "q_tran": 80.4, "q_err_pct": -0.5, "q_trim": 80.3,
                   "f0_model_mhz": 2437.5, "f0_tran_mhz": 2437.6, "gain_model_db": 24.6, "gain_tran_db": 24.62,
                   "run_minutes": 0.7}
        (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
        rows = [[code, 80.0 + 5 * (code - qc), 2437.5, 80.4 + 5 * (code - qc) if abs(code - qc) <= 1 else "",
                 2437.6 if abs(code - qc) <= 1 else "", -0.5 if abs(code - qc) <= 1 else ""]
                for code in range(qc - 3, qc + 4)]
        common.write_table(folder / "q80.csv", gather.Q80, rows, "tests/test_records.py")


def test_gather_writes_the_record_and_its_plot(tmp_path):
    fake_q80_run(tmp_path / "runs")
    assert gather.main(["--runs", str(tmp_path / "runs"), "--docs", str(tmp_path / "docs"),
                        "--plots", str(tmp_path / "plots"), "q80_model"]) == 0
    text = (tmp_path / "docs" / "q80.md").read_text()
    assert "benches/records/gather.py" in text and gather.command("q80_model") in text
    assert "extracted layout (capacitance only) of cap_bank; schematic of bias" in text
    assert "| ff_cold | 14 / 43 | 80.00 | 80.40 | -0.50 |" in text
    plot = tmp_path / "plots" / "q80.png"
    assert plot.is_file() and plot.stat().st_size < 60_000


def test_gather_records_a_failed_corner_and_fails(tmp_path):
    fake_q80_run(tmp_path / "runs", failing="ss_hot")
    assert gather.main(["--runs", str(tmp_path / "runs"), "--docs", str(tmp_path / "docs"),
                        "--plots", str(tmp_path / "plots"), "q80_model"]) == 1
    text = (tmp_path / "docs" / "q80.md").read_text()
    assert "- ss_hot: Error: q80_filter: ngspice exit 1" in text
    assert "| ss_hot |" not in text.split("## Failures")[1]


def test_gather_refuses_a_garbled_log(tmp_path):
    (tmp_path / "command.log").write_text("q_model = eighty\nrun_minutes = 1\n")
    with pytest.raises(gather.GatherError, match="not a number"):
        gather.read_figures(tmp_path)
    (tmp_path / "command.log").write_text("q_model = 80\n")
    with pytest.raises(gather.GatherError, match="did not finish"):
        gather.read_figures(tmp_path)


def test_gather_fails_without_runs(tmp_path):
    assert gather.main(["--runs", str(tmp_path / "none"), "--docs", str(tmp_path / "docs"),
                        "--plots", str(tmp_path / "plots"), "q80_model"]) == 1
    assert "0 folders for corner tt" in (tmp_path / "docs" / "q80.md").read_text()


def test_records_configuration_names_the_gathered_benches():
    import tomllib
    config = tomllib.loads((ROOT / "docs" / "records" / "records.toml").read_text())
    assert config["include"] == "signoff/qbpf.toml"
    benches = {bench["name"]: bench["command"] for bench in config["bench"]}
    assert set(benches) == set(gather.TABLES) == set(gather.NEEDS)
    for name, command in benches.items():
        script = command.split()[-1]
        assert command.startswith("python3 ") and (ROOT / script).is_file(), name


# --- the temperature and onset records ---------------------------------------------------------

import temperature  # noqa: E402
import onset  # noqa: E402

KIT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
# the stand-in's tank loss with a temperature coefficient: Q0 and the onset code move with it
STANDIN_TC = 3e-3
STANDIN = {"r0": 920.6, "l": 5e-9, "c0": 0.742e-12, "cunit": 7.74e-15, "xcode": 1.45 / 64}


def standin_g(celsius, qc):
    """The stand-in tank's net conductance: its loss at the temperature less the pair's x/r0."""
    return 1 / (STANDIN["r0"] * (1 + STANDIN_TC * (celsius - 27))) - STANDIN["xcode"] * qc / STANDIN["r0"]


def standin_q(celsius, fc, qc):
    c = STANDIN["c0"] + STANDIN["cunit"] * fc
    return math.sqrt(c / STANDIN["l"]) / standin_g(celsius, qc)


def standin_f0(fc):
    return 1 / (2 * math.pi * math.sqrt(STANDIN["l"] * (STANDIN["c0"] + STANDIN["cunit"] * fc)))


def standin_trim(celsius):
    fc = min(range(32), key=lambda code: abs(standin_f0(code) - 2.442e9))
    stable = [code for code in range(128) if standin_g(celsius, code) > 0]
    return fc, min(stable, key=lambda code: abs(standin_q(celsius, fc, code) - 30))


def standin_onset(celsius):
    return next((code for code in range(128) if standin_g(celsius, code) <= 0), temperature.NO_ONSET)


def without_top(path):
    """A record's deck with its includes read in, as benches/model.py's inline reads them, but
    ip/qbpf.sp left out: the stand-in stands for it."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] != "ip/qbpf.sp":
                beside = Path(path).parent / words[1]
                lines.append(without_top(beside if beside.is_file() else ROOT / words[1]).rstrip("\n").removesuffix(".end"))
        else:
            lines.append(line)
    return "\n".join(lines)


@pytest.fixture
def standin_corner(tmp_path, monkeypatch):
    """The RLC stand-in of tests/cases/ as the corner's cells, its tank loss given STANDIN_TC, at tt 27 C."""
    assert shutil.which("ngspice"), "ngspice is missing"
    assert KIT.is_dir(), f"the kit's ngspice folder is missing: {KIT}"
    text, count = __import__("re").subn(r"(?m)^rtank t vss \{rlc_r0\}$", f"rtank t vss {{rlc_r0}} tc1={STANDIN_TC}",
                                        (ROOT / "tests" / "cases" / "rlc_standin.sp").read_text())
    assert count == 1
    # and its reference load one, so that Iref moves as the record checks
    text, count = __import__("re").subn(r"(?m)^rref vref vss 1k noisy=0$", "rref vref vss 1k tc1=1e-3 noisy=0", text)
    assert count == 1
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n.option seed=1\n.temp 27\n"
                                           ".param vdd=1.2\n.param vnom=1.2\n")
    osdi = "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi")))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + osdi)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_temperature_record_of_the_standin(standin_corner):
    text = without_top(temperature.DECK)
    temperatures = temperature.deck_temperatures(text)
    trims, holds, onsets = temperatures
    assert trims == [27, -40, 85] and holds[0] == -40 and holds[-1] == 85 and 27 in holds
    folder = standin_corner / "run"
    common.run_text("temperature", text, folder)
    figures = temperature.gathered(folder, temperature.rows_text(folder / temperature.ROWS), *temperatures)
    table = common.read_table(folder / "temperature.csv", temperature.COLUMNS)

    # each trim's codes: the bank code nearest 2.442 GHz, the stable Q code nearest 30
    for trim, name in ((27, "p27"), (-40, "m40"), (85, "p85")):
        fc, qc = standin_trim(trim)
        assert (figures[f"fc_{name}"], figures[f"qc_{name}"]) == (fc, qc), trim
        assert figures[f"q_{name}"] == pytest.approx(standin_q(trim, fc, qc), rel=0.02)
    assert (figures["qc_m40"], figures["qc_p27"], figures["qc_p85"]) == (38, 26, 20)

    # Q of the held codes, their stability, the onset code and whether the row holds
    checked = 0
    for i in range(len(table["trim_c"])):
        trim, hold, qc = table["trim_c"][i], table["hold_c"][i], int(table["qc"][i])
        fc, expected_qc = standin_trim(trim)
        assert qc == expected_qc
        g = standin_g(hold, qc)
        assert table["stable"][i] == (g > 0), (trim, hold)
        q = standin_q(hold, fc, qc)
        if g > 0 and q < 100:
            assert table["q"][i] == pytest.approx(q, rel=0.02), (trim, hold)
            if not (26.5 < q < 27.5 or 32.5 < q < 33.5):
                assert table["held"][i] == (27 <= q <= 33), (trim, hold)
                checked += 1
        if hold in onsets:
            assert table["onset"][i] == standin_onset(hold), hold
            assert table["margin"][i] == standin_onset(hold) - qc
        else:
            assert math.isnan(table["onset"][i])
    assert checked > 40
    assert [standin_onset(t) for t in (-40, 27, 85)] == [56, 45, 38]

    # held at -40 C, then hot: the Q = 30 code of -40 C oscillates at 85 C
    hot = [i for i in range(len(table["trim_c"])) if table["trim_c"][i] == -40 and table["hold_c"][i] == 85]
    assert table["stable"][hot[0]] == 0 and table["margin"][hot[0]] <= 0
    assert figures["unmeasured"] == 0


def held_rows(trim, heldness):
    """Synthetic judged rows: trim temperature and {hold temperature: held}."""
    return [{"trim_c": trim, "hold_c": hold, "held": held} for hold, held in heldness.items()]


@pytest.mark.parametrize("reverse", [False, True])
def test_steps_stop_at_the_first_failure_each_way(reverse):
    rows = held_rows(27, {-40: 1, -15: 0, 10: 1, 20: 1, 27: 1, 30: 1, 40: 0, 50: 1, 85: 1})
    if reverse:
        rows = rows[::-1]
    got = temperature.steps(rows, 27)
    assert got == {"cooling": (17, 42), "heating": (3, 13)}


@pytest.mark.parametrize("way", ["cooling", "heating"])
def test_edge_step_is_linear_between_the_held_and_the_failed(way):
    # Q falls 0.5 a degree from 30 at 27 C: it leaves 27 to 33 6 C away either way
    sign = -1 if way == "cooling" else 1
    rows = [temperature.judge({"trim_c": 27, "hold_c": hold, "qc": 24, "stable": 1, "q": 30 - 0.5 * (hold - 27),
                               "onset": None}) for hold in (17, 20, 25, 27, 30, 35, 40)]
    assert temperature.steps(rows, 27)[way] == ((3, 8) if way == "heating" else (2, 7))
    assert temperature.edge_step(rows, 27, way) == pytest.approx(6.0, abs=1e-9)
    # a first failure that oscillates has no Q to interpolate to
    broken = [dict(row, stable=0, q=-500.0, held=0) if sign * (row["hold_c"] - 27) > 3 else row for row in rows]
    assert temperature.edge_step(broken, 27, way) is None
    assert temperature.edge_step([row for row in rows if row["held"]], 27, way) is None


def test_steps_of_an_end_trim_go_one_way():
    got = temperature.steps(held_rows(-40, {-40: 1, -35: 1, -30: 1}), -40)
    assert got == {"cooling": (None, None), "heating": (10, None)}
    assert temperature.steps(held_rows(85, {85: 1, 80: 0}), 85)["cooling"] == (0.0, 5)


@pytest.mark.parametrize("reverse", [False, True])
def test_retrim_rule_takes_the_least_either_order(reverse):
    limits = {("tt_typ", 27, "cooling"): (7, 12), ("ss_wcs", 85, "cooling"): (5, 10),
              ("ff_bcs", -40, "heating"): (20, None), ("tt_typ", 27, "heating"): (8, 13)}
    if reverse:
        limits = dict(reversed(list(limits.items())))
    assert temperature.retrim_rule(limits) == (5, 10, ("ss_wcs", 85, "cooling"))
    assert temperature.retrim_rule({("tt_typ", 27, "heating"): (58, None)}) == (None, None, None)


def test_judge_needs_a_stable_tank_in_the_window():
    row = {"trim_c": 27, "hold_c": 50, "qc": 24, "stable": 1, "q": 30.0, "onset": 74}
    assert temperature.judge(row)["held"] == 1 and temperature.judge(row)["margin"] == 50
    assert temperature.judge(dict(row, q=26.9))["held"] == 0
    assert temperature.judge(dict(row, q=33.1))["held"] == 0
    assert temperature.judge(dict(row, q=-30.0, stable=0, onset=20))["held"] == 0
    assert temperature.judge(dict(row, onset=None))["margin"] is None
    with pytest.raises(common.BenchError, match="disagree"):
        temperature.judge(dict(row, onset=20))


TEMPERATURE_LOG = """header_iref 2.03095E-05
trimmed 27 fc 14 qc 24 f0 2.43952E+09 q 30.3331
held 27 -40 fc 14 qc 24 valid 1 stable 1 f0 2.43994E+09 q 63.2625 iref 2.00954E-05 onset 41 trials 6 unmeasured 0
held 27 27 fc 14 qc 24 valid 1 stable 1 f0 2.43952E+09 q 30.3331 iref 2.03094E-05 onset 64 trials 6 unmeasured 0
held 27 85 fc 14 qc 24 valid 1 stable 1 f0 2.43403E+09 q 20.5 iref 2.04578E-05 onset -1 trials 0 unmeasured 0
"""


def test_temperature_log_reads_and_refuses(tmp_path):
    got = temperature.gathered(tmp_path, TEMPERATURE_LOG, [27], [-40, 27, 85], [-40, 27])
    assert got["fc_p27"] == 14 and got["qc_p27"] == 24 and got["iref_header_ua"] == pytest.approx(20.3095)
    assert got["cooling_held_p27"] == 0 and got["cooling_failed_p27"] == 67
    assert got["heating_held_p27"] == 0 and got["heating_failed_p27"] == 58
    table = common.read_table(tmp_path / "temperature.csv", temperature.COLUMNS)
    assert list(table["margin"][:2]) == [17, 40] and math.isnan(table["margin"][2])
    for broken, match in ((TEMPERATURE_LOG.replace("q 63.2625", "q sixty"), "not a number"),
                          (TEMPERATURE_LOG.replace("held 27 85", "held 27 80"), "held rows"),
                          ("\n".join(TEMPERATURE_LOG.split("\n")[:3]), "held rows"),
                          (TEMPERATURE_LOG.replace("header_iref 2.03095E-05\n", ""), "header_iref"),
                          (TEMPERATURE_LOG.replace("onset 41", "onset -1"), "onset"),
                          (TEMPERATURE_LOG.replace("2.04578E-05", "2.03094E-05").replace("2.00954E-05", "2.03094E-05"),
                           "does not move"),
                          (TEMPERATURE_LOG.replace("2.03094E-05", "2.0E-05"), "header's 27 C"),
                          (TEMPERATURE_LOG.replace("qc 24 valid 1 stable 1 f0 2.43952E+09 q 30.3331", "qc 24 valid 1 "
                                                   "stable 1 f0 2.43952E+09 q 31.2"), "trim's"),
                          ("", "header_iref")):
        with pytest.raises(common.BenchError, match=match):
            temperature.gathered(tmp_path, broken, [27], [-40, 27, 85], [-40, 27])


def test_missing_rows_fail(tmp_path):
    with pytest.raises(common.BenchError, match="no such output"):
        temperature.rows_text(tmp_path / temperature.ROWS)


def test_temperature_deck_lists_refuse_an_onset_off_the_holds():
    text = "foreach trim_temp 27\nforeach hold_temp -40 27\nforeach onset_temp 10\n"
    with pytest.raises(common.BenchError, match="no hold temperature"):
        temperature.deck_temperatures(text)
    with pytest.raises(common.BenchError, match="not one foreach"):
        temperature.deck_temperatures("foreach trim_temp 27\n")


def test_onset_record_of_the_standin(standin_corner):
    folder = standin_corner / "run"
    common.run_text("onset", without_top(onset.DECK), folder)
    got = onset.read_log(temperature.rows_text(folder / onset.ROWS))
    fc, qc = standin_trim(27)
    assert (got[30]["fc"], got[30]["qc"]) == (fc, qc)
    assert got[30]["q_reset"] == pytest.approx(standin_q(27, fc, 0), rel=0.02)
    assert got[30]["onset"] == got[80]["onset"] == 45
    assert got[30]["margin"] == 45 - qc and got[80]["margin"] == 45 - got[80]["qc"] > 0
    assert got[80]["q"] == pytest.approx(80, rel=0.15)
    # the bank search from the reset code, and the second pass, land on the same codes on the stand-in
    for target in onset.TARGETS:
        assert (got[target]["fc_from_reset"], got[target]["qc_from_reset"]) == (got[target]["fc"], got[target]["qc"])
        assert (got[target]["fc_second"], got[target]["qc_second"]) == (got[target]["fc"], got[target]["qc"])
    # the first bank search runs at qc 32 in the benches' search, at the reset code and then at the
    # code found in the two passes for silicon
    log = (folder / "onset.log").read_text()
    first = __import__("re").findall(r"(?m)^trim phase 1 fc 16 qc (\d+) ", log)
    assert first == ["32", "0", str(got[30]["qc_from_reset"]), "32", "0", str(got[80]["qc_from_reset"])]


ONSET_LOG = """trimmed 30 fc 14 qc 24 f0 2.43952E+09 q 30.3331
reset 30 fc 14 valid 1 stable 1 f0 2.44258E+09 q 15.9261
onset 30 fc 14 onset 64 trials 6 unmeasured 0
from_reset 30 fc 14 qc 24 f0 2.43952E+09 q 30.3331
second_pass 30 fc 14 qc 24 f0 2.43952E+09 q 30.3331
trimmed 80 fc 14 qc 48 f0 2.43764E+09 q 80.2779
reset 80 fc 14 valid 1 stable 1 f0 2.44258E+09 q 15.9261
onset 80 fc 14 onset 64 trials 6 unmeasured 0
from_reset 80 fc 13 qc 47 f0 2.45E+09 q 79.5
second_pass 80 fc 14 qc 48 f0 2.43764E+09 q 80.2779
"""


def test_onset_log_reads_and_refuses():
    got = onset.read_log(ONSET_LOG)
    assert (got[30]["margin"], got[80]["margin"], got[30]["q_reset"]) == (40, 16, pytest.approx(15.9261))
    assert (got[80]["fc_from_reset"], got[80]["qc_from_reset"], got[80]["q_from_reset"]) == (13, 47, 79.5)
    assert (got[80]["fc_second"], got[80]["qc_second"], got[80]["q_second"]) == (14, 48, 80.2779)
    for broken, match in ((ONSET_LOG.replace("onset 80 fc 14 onset 64", "onset 80 fc 14 onset 40"), "at or below"),
                          (ONSET_LOG.replace("reset 30 fc 14 valid 1 stable 1", "reset 30 fc 14 valid 1 stable 0"),
                           "no stable tank"),
                          (ONSET_LOG.replace("onset 30 fc 14", "onset 30 fc 15"), "another bank code"),
                          (ONSET_LOG + ONSET_LOG.split("\n")[0] + "\n", "two trimmed"),
                          (ONSET_LOG.replace("q 15.9261\nonset 30", "q nan\nonset 30"), "not"),
                          (ONSET_LOG.replace("from_reset 80 fc 13 qc 47", "from_reset 80 fc 13 qc 147"), "qc"),
                          (ONSET_LOG.replace("from_reset 30", "from_reset 80"), "two from_reset"),
                          (ONSET_LOG.replace("second_pass 30 fc 14 qc 24 f0 2.43952E+09 q 30.3331\n", ""),
                           "second_pass lines"),
                          ("", "trimmed lines")):
        with pytest.raises(common.BenchError, match=match):
            onset.read_log(broken)


def fake_temperature_runs(runs, failing=None, differing=None):
    """Synthetic temperature runs: Q falls 0.8% a degree from 30 at each trim temperature, so a
    step of 12 C holds and one of 15 C fails, and the onset code is 40 + T / 5."""
    holds = [-40, -30, -25, 10, 15, 20, 27, 35, 42, 50, 73, 75, 85]
    for corner in gather.TEMPERATURE_CORNERS:
        folder = runs / "temperature" / "spec" / "temperature" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        if corner == failing:
            (folder / "command.log").write_text("Error: temperature: ngspice exit 1; see temperature.log\n")
            continue
        figures = {"iref_header_ua": 20.3, "unmeasured": 0, "run_minutes": 4.0}
        rows = []
        for trim, name, qc in ((27, "p27", 24), (-40, "m40", 8), (85, "p85", 43)):
            figures |= {f"fc_{name}": 14, f"qc_{name}": qc, f"q_{name}": 30.0}
            for hold in holds:
                q = 30.0 * (1 - 0.008 * (hold - trim))
                onset_code = 40 + hold // 5 if hold in (-40, 10, 27, 50, 85) else ""
                stable = int(onset_code == "" or onset_code > qc)
                row = temperature.judge({"trim_c": trim, "hold_c": hold, "fc": 14, "qc": qc, "f0_mhz": 2440.0,
                                         "q": q if stable else -q, "stable": stable, "iref_ua": 20.3,
                                         "onset": onset_code if onset_code != "" else None})
                rows.append(["" if row[k] is None else row[k] for k in temperature.COLUMNS])
        (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
        common.write_table(folder / "temperature.csv", temperature.COLUMNS, rows, "tests/test_records.py")
    for corner in gather.CORNERS:
        folder = runs / "onset" / "spec" / "onset" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        figures = {"run_minutes": 0.7}
        # the Q = 30 trim as the temperature run's at this corner's temperature
        trim = gather.SIGNOFF_AT[corner][1]
        q30 = {27: (24, 45), -40: (8, 32), 85: (43, 57)}[trim]
        if corner == differing:
            q30 = (q30[0] + 1, q30[1])
        for target, (qc, onset_code) in ((30, q30), (80, (48, 64))):
            figures |= {f"fc_q{target}": 14, f"qc_q{target}": qc, f"q_q{target}": float(target), f"q_reset_q{target}": 15.9,
                        f"onset_q{target}": onset_code, f"margin_q{target}": onset_code - qc, f"unmeasured_q{target}": 0,
                        f"fc_from_reset_q{target}": 14, f"qc_from_reset_q{target}": qc + (target == 80),
                        f"q_from_reset_q{target}": float(target), f"fc_second_q{target}": 14,
                        f"qc_second_q{target}": qc + (target == 80 and corner == "ss_hot"),
                        f"q_second_q{target}": float(target)}
        (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def test_gather_writes_the_temperature_record(tmp_path):
    fake_temperature_runs(tmp_path / "runs")
    assert gather.main(["--runs", str(tmp_path / "runs"), "--docs", str(tmp_path / "docs"),
                        "--plots", str(tmp_path / "plots"), "temperature"]) == 0
    text = (tmp_path / "docs" / "temperature.md").read_text()
    assert gather.command("temperature") in text and gather.command("onset") in text
    assert "--corner tt_typ,ss_wcs,ff_bcs -j 2" in text
    assert "Re-trim after a temperature step of more than 8 C" in text
    assert "first step that did not was 15 C (ff_bcs trimmed at -40 C, heating)" in text
    assert "| tt_typ | 85 C | 14 / 43 | 30.00 | cooling | 12 C | 35 C | 12.5 C |" in text
    assert "| tt_typ | 27 C | 14 / 24 | 30.00 | cooling | 12 C | 17 C | 12.5 C |" in text
    assert "Q leaves 27 to 33 first after a step of 12.5 C" in text
    assert "| tt | 15.90 | 14 / 24 | 30.00 | 45 | 21 | 14 / 48 | 80.00 | 64 | 16 |" in text
    assert "| ss_hot | ss_wcs at 85 C | 14 / 43 | 14 / 43 | 30.0000 | 30.0000 | 57 | 57 | yes |" in text
    assert "| ss_hot | 30 | 14 / 43 | 30.00 | 14 / 43 | 30.00 | 14 / 43 | 30.00 | yes |" in text
    assert "| ss_hot | 80 | 14 / 48 | 80.00 | 14 / 49 | 80.00 | 14 / 49 | 80.00 | no |" in text
    assert "| tt | 80 | 14 / 48 | 80.00 | 14 / 49 | 80.00 | 14 / 48 | 80.00 | yes |" in text
    plot = tmp_path / "plots" / "temperature.png"
    assert plot.is_file() and plot.stat().st_size < 60_000


def test_gather_fails_where_option_temp_and_the_header_disagree(tmp_path):
    fake_temperature_runs(tmp_path / "runs", differing="ff_cold")
    assert gather.main(["--runs", str(tmp_path / "runs"), "--docs", str(tmp_path / "docs"),
                        "--plots", str(tmp_path / "plots"), "temperature"]) == 1
    text = (tmp_path / "docs" / "temperature.md").read_text()
    assert "- onset ff_cold: the temperature run's trim at this corner's temperature differs" in text
    assert "| ff_cold | ff_bcs at -40 C | 14 / 8 | 14 / 9 |" in text and text.count("| no |") >= 1


def test_gather_records_a_failed_temperature_corner_and_fails(tmp_path):
    fake_temperature_runs(tmp_path / "runs", failing="ss_wcs")
    assert gather.main(["--runs", str(tmp_path / "runs"), "--docs", str(tmp_path / "docs"),
                        "--plots", str(tmp_path / "plots"), "temperature"]) == 1
    text = (tmp_path / "docs" / "temperature.md").read_text()
    assert "- temperature ss_wcs: Error: temperature: ngspice exit 1" in text
    assert "No rule: not every process ran" in text


# --- the response plot's printed figure ------------------------------------------------------

def plot_response():
    spec = __import__("importlib.util").util.spec_from_file_location("plot_response", ROOT / "docs" / "plots" / "plot_response.py")
    module = __import__("importlib.util").util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_response_plot_takes_the_largest_gap_either_sign(order, sign):
    # the model a factor of 2 off at one point (6.02 dB) and 0.05 dB off the other way at another
    plot = plot_response()
    tran = np.array([1.0, 2.0, 4.0j])
    model = np.array([1.0, 2.0 * 2.0 ** sign, 4.0j * 10 ** (-sign * 0.05 / 20)])
    assert plot.largest_difference_db(tran[::order], model[::order]) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert plot.largest_difference_db(tran[2:], model[2:]) == pytest.approx(0.05, abs=1e-9)


def test_response_plot_refuses_a_broken_response():
    plot = plot_response()
    for tran, model in (([1.0, 2.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 1.0]), ([1.0, 0.0], [1.0, 1.0])):
        with pytest.raises(plot.PlotError):
            plot.largest_difference_db(np.array(tran), np.array(model))
