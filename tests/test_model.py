"""The tank relation (model/relation.py), the admittance grid (model/qbpf.py) and the model
bench's reading (benches/model.py) against known answers: an ideal RLC tank with a known
negative conductance, a known cubic, a known noise, the inductor deck on the inductor model,
and missing or garbled outputs."""

import dataclasses
import importlib.util
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import qbpf, relation, tank  # noqa: E402
from sizing import tables  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

GRID = np.linspace(2.2e9, 2.7e9, 501)
L, C = 5e-9, 0.85e-12            # f0 = 2.4413 GHz
G_LOSS = 1 / 1150.0              # Q0 = 15.0
G_PAIR = 0.6 * G_LOSS            # Gm0 Rp = 0.6: Q = 37.5
GM = 3.2e-3
KELVIN = 300.0


def ideal(g_pair=G_PAIR, pair_curve=None, gm_curve=None, **changes):
    """An ideal parallel RLC tank: the loss on the inductor, C on the bank, a constant negative
    conductance on the pair, a flat transconductor and buffer; the pair's two DC sweeps alike,
    so that its tail makes no difference."""
    w = 2 * math.pi * GRID
    zero = np.zeros_like(GRID)
    line = np.linspace(-0.3, 0.3, 121)
    blocks = qbpf.Blocks(
        frequency=GRID, inductor=G_LOSS + 1 / (1j * w * L), bank=1j * w * C, pair=-g_pair + 0j * w,
        gm_out=zero + 0j, buffer_in=zero + 0j, wires=zero + 0j, gm=GM + 0j * w, pins=1 + 0j * w,
        buffer_gain=1 + 0j * w, pair_noise=zero, gm_noise=zero, buffer_noise=zero,
        celsius=KELVIN - tank.ZERO_CELSIUS,
        pair_dc=pair_curve or qbpf.Curve(line, -g_pair * line),
        pair_held=pair_curve or qbpf.Curve(line, -g_pair * line),
        gm_dc=gm_curve or qbpf.Curve(line, GM * line),
        tail_frequency=np.array([1e6, 1e10]), tail=np.array([1e-3 + 0j, 1e-3 + 0j]))
    return dataclasses.replace(blocks, **changes)


F0 = 1 / (2 * math.pi * math.sqrt(L * C))
Q = 2 * math.pi * F0 * C / (G_LOSS - G_PAIR)


# --- small signal ----------------------------------------------------------------

def test_ideal_tank_gives_its_f0_q_and_gain():
    peak = qbpf.peak(GRID, qbpf.response(ideal()))
    assert peak.f0 == pytest.approx(F0, rel=1e-4)
    assert peak.q == pytest.approx(Q, rel=0.01)
    assert peak.gain_db == pytest.approx(20 * math.log10(GM / (G_LOSS - G_PAIR)), abs=0.01)


@pytest.mark.parametrize("g_pair, q", [(2 * G_PAIR, None), (0.0, 2 * math.pi * F0 * C / G_LOSS)])
def test_pair_conductance_doubled_or_gone_moves_q(g_pair, q):
    # twice the pair's Gm0 passes G_LOSS: the tank would oscillate and Q turns negative
    peak = qbpf.peak(GRID, qbpf.response(ideal(g_pair)))
    if q is None:
        assert peak.q < 0
    else:
        assert peak.q == pytest.approx(q, rel=0.01)
        assert abs(peak.q - Q) > 0.3 * Q


def test_gm0_is_one_sides_conductance():
    # -Re(Y_pair) is differential: one side's gm - gds is twice it
    assert qbpf.gm0(ideal(), F0) == pytest.approx(2 * G_PAIR, rel=1e-9)


def test_wires_are_half_a_sides_capacitance():
    y = qbpf.wire_admittance([1e10 / (2 * math.pi)], 20e-15)
    assert y[0] == pytest.approx(1j * 1e10 * 10e-15, rel=1e-12)


def test_noise_of_the_loss_alone():
    # only the inductor's loss is noisy: en = sqrt(4kT G) / Gm at every frequency
    en = qbpf.noise_density(ideal())
    assert en[250] == pytest.approx(math.sqrt(4 * tank.BOLTZMANN * KELVIN * G_LOSS) / GM, rel=1e-6)


def test_noise_adds_the_buffer_at_the_output():
    blocks = ideal(buffer_noise=np.full_like(GRID, 1e-16))
    at_f0 = int(np.argmin(abs(GRID - F0)))
    h = abs(qbpf.response(blocks)[at_f0])
    expected = math.sqrt(4 * tank.BOLTZMANN * KELVIN * G_LOSS / GM ** 2 + 1e-16 / h ** 2)
    assert qbpf.noise_density(blocks)[at_f0] == pytest.approx(expected, rel=1e-6)


def test_negative_noise_fails():
    with pytest.raises(qbpf.ModelError):
        qbpf.noise_density(ideal(pair_noise=np.full_like(GRID, -1e-20)))


def test_peak_at_the_grid_edge_fails():
    with pytest.raises(qbpf.ModelError, match="edge"):
        qbpf.peak(GRID, 1 / (GRID - 1e9))


def test_short_grid_or_bad_value_fails():
    with pytest.raises(qbpf.ModelError):
        ideal(bank=np.zeros(10))
    with pytest.raises(qbpf.ModelError):
        ideal(gm=np.full(GRID.shape, np.nan + 0j))


# --- the tank relation -------------------------------------------------------------
# The same ideal tank with its loss on the bank and a lossless inductor, since the relation
# takes the inductor from its pi-model's elements: per side Rp 575 ohm, Lp 2.5 nH, C 1.7 pF,
# Q0 = 15.0.

LOSSLESS = {"ls": L, "rs": 0.0, "tc1": 0.0, "csub": 0.0, "rsub": 0.0}
W = 2 * math.pi * GRID
RP_SIDE = 1 / (2 * G_LOSS)
Q0 = RP_SIDE / (2 * math.pi * F0 * L / 2)


def relation_tank(g_pair=G_PAIR, **changes):
    parts = {"inductor": 1 / (1j * W * L), "bank": G_LOSS + 1j * W * C, **changes}
    return ideal(g_pair, **parts)


def q_err(model, tran):
    return 100 * (model / tran - 1)


def test_relation_of_an_ideal_tank():
    terms = relation.solve(relation_tank(), LOSSLESS)
    assert terms.f0 == pytest.approx(F0, rel=1e-6)
    assert terms.rp == pytest.approx(RP_SIDE, rel=1e-9)
    assert terms.lp == pytest.approx(L / 2, rel=1e-12)
    assert terms.c_pc + terms.c_par == pytest.approx(2 * C, rel=1e-9)
    assert terms.gm0 == pytest.approx(2 * G_PAIR, rel=1e-9)
    assert terms.q0 == pytest.approx(Q0, rel=1e-6)
    assert terms.gm0_rp == pytest.approx(0.6, rel=1e-9)
    assert terms.q == pytest.approx(Q, rel=0.01)
    assert 20 * math.log10(terms.gain) == pytest.approx(20 * math.log10(GM / (G_LOSS - G_PAIR)), abs=0.01)


def test_relation_noise_of_the_loss_alone():
    # as the grid's: en = sqrt(4kT G) / Gm, differential G and Gm
    terms = relation.solve(relation_tank(), LOSSLESS)
    assert terms.noise == pytest.approx(math.sqrt(4 * tank.BOLTZMANN * KELVIN * G_LOSS) / GM, rel=1e-6)


def test_relation_finds_its_own_f0_from_either_side():
    for start in (2.25e9, 2.65e9):
        assert relation.solve(relation_tank(), LOSSLESS, start).f0 == pytest.approx(F0, rel=1e-6)


def test_relation_and_grid_on_the_inductor_model():
    # the pi-model's own admittance on the grid, the bank's C retuned to f0 and no other loss:
    # the closed form at f0 and the grid's peak agree within 1%
    inductor = tables.read_inductor(ROOT / "devices" / "ind5n_ct.sp", "ind5n_ct")
    y_ind = 1 / (inductor["rs"] + 1j * W * inductor["ls"]) + 1 / (inductor["rsub"] + 1 / (1j * W * inductor["csub"]))
    blocks = ideal(0.5 / 1150.0, inductor=y_ind, bank=1j * W * 0.81e-12)
    terms = relation.solve(blocks, inductor)
    grid = qbpf.peak(GRID, qbpf.response(blocks))
    assert terms.q == pytest.approx(grid.q, rel=0.01)
    assert terms.f0 == pytest.approx(grid.f0, rel=1e-3)


def test_inductor_series_resistance_follows_its_tempco():
    inductor = dict(LOSSLESS, rs=4.383, tc1=3.8e-3)
    hot = relation.terms_at(dataclasses.replace(relation_tank(), celsius=85.0), inductor, F0)
    rs = 4.383 * (1 + 3.8e-3 * 58)
    q = 2 * math.pi * F0 * L / rs
    assert hot.rpl == pytest.approx(rs * (1 + q * q) / 2, rel=1e-9)


# Q 30 from Q0 15: Gm0 Rp = 0.5, and the transistors' Q is the same tank's peak on the grid
G_PAIR30 = 0.5 * G_LOSS


def q_tran30():
    return qbpf.peak(GRID, qbpf.response(relation_tank(G_PAIR30))).q


def test_q30_tank_reads_no_error():
    assert q_err(relation.solve(relation_tank(G_PAIR30), LOSSLESS).q, q_tran30()) == pytest.approx(0, abs=0.5)


def test_gm0_by_1_1_moves_q_err_by_eq_3():
    # Q0 / (1 - 0.55) against Q0 / (1 - 0.5): +11.11%
    expected = 100 * ((1 - 0.5) / (1 - 0.55) - 1)
    terms = relation.solve(relation_tank(1.1 * G_PAIR30), LOSSLESS)
    assert terms.gm0_rp == pytest.approx(0.55, rel=1e-9)
    assert q_err(terms.q, q_tran30()) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_gm0_by_2_or_half_takes_q_err_out_of_10_percent(scale):
    # twice Gm0 passes Gm0 Rp = 1 from the Q 37.5 tank (Q turns negative), half drops Q to 20.8
    tran = qbpf.peak(GRID, qbpf.response(relation_tank())).q
    assert abs(q_err(relation.solve(relation_tank(scale * G_PAIR), LOSSLESS).q, tran)) > 10


def test_swapped_sign_of_gm0_caught():
    # the pair read as a loss: Q0 / (1 + 0.5) = 10 against 30
    terms = relation.solve(relation_tank(-G_PAIR30), LOSSLESS)
    assert terms.gm0 < 0
    assert q_err(terms.q, q_tran30()) == pytest.approx(100 * (0.5 / 1.5 - 1), abs=0.5)


def test_gm0_rp_of_one_has_no_q():
    blocks = relation_tank(G_LOSS)
    with pytest.raises(qbpf.ModelError):
        relation.terms_at(blocks, LOSSLESS, F0)


def test_q_with_moves_one_term():
    base = relation.solve(relation_tank(G_PAIR30), LOSSLESS)
    assert relation.q_with(base) == pytest.approx(base.q, rel=1e-12)
    # Gm0 Rp from 0.5 to 0.55, the rest held
    assert relation.q_with(base, gm0=1.1 * base.gm0) == pytest.approx(base.q0 / 0.45, rel=1e-9)
    # the bank holds the only loss: 20% less of it is Rp 1.25 times, Gm0 Rp 0.625
    rp = 1.25 * base.rp
    expected = tank.q_enh(tank.q0(rp, base.lp, base.f0), base.gm0, rp)
    assert relation.q_with(base, r_bank=1.25 * base.r_bank) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.25 * base.q0 / 0.375, rel=1e-9)
    with pytest.raises(qbpf.ModelError):
        relation.q_with(base, r_bank=2 * base.r_bank)


# --- large signal ----------------------------------------------------------------

A3 = 0.004                       # the pair's cubic, A/V^3, compressive against its -G_PAIR
LINE = np.linspace(-0.3, 0.3, 121)
R_NET = 1 / (G_LOSS - G_PAIR)


def cubic_pair(a3=A3):
    return qbpf.Curve(LINE, -G_PAIR * LINE + a3 * LINE ** 3)


def test_odd_fit_recovers_a_polynomial():
    odd = qbpf.Curve(LINE, 2e-3 * LINE - 5e-3 * LINE ** 3 + 1e-3 * LINE ** 2).odd()
    assert (odd.c1, odd.c3) == pytest.approx((2e-3, -5e-3), rel=1e-6)


def test_describing_function_of_a_cubic():
    # on the benches' 5 mV steps, linear between points
    curve = qbpf.Curve(LINE, 2e-3 * LINE - 5e-3 * LINE ** 3)
    assert curve.fundamental(0.2) == pytest.approx(2e-3 - 0.75 * 5e-3 * 0.04, rel=1e-4)


def test_intercept_of_the_pairs_cubic():
    # tones 1 kHz apart: Z is R_NET at all four lines. V1 = Gm R s, V3 = R (3/4) a3 V1^3,
    # so they meet at s^2 = 4 / (3 a3 R (Gm R)^2)
    blocks = ideal(pair_curve=cubic_pair())
    expected = tank.available_dbm(math.sqrt(4 / (3 * A3 * R_NET * (GM * R_NET) ** 2)), 100.0)
    assert qbpf.intercept(blocks, F0, 1e3) == pytest.approx(expected, abs=0.05)
    doubled = qbpf.intercept(ideal(pair_curve=cubic_pair(2 * A3)), F0, 1e3)
    assert doubled == pytest.approx(expected - 10 * math.log10(2), abs=0.05)


def test_intercept_of_gm_ins_cubic():
    # gm_in's own cubic: I3 = (3/4) G3 s^3 against Gm s, so s^2 = 4 Gm / (3 |G3|)
    g3 = -0.02
    blocks = ideal(gm_curve=qbpf.Curve(LINE, GM * LINE + g3 * LINE ** 3))
    expected = tank.available_dbm(math.sqrt(4 * GM / (3 * abs(g3))), 100.0)
    assert qbpf.intercept(blocks, F0, 1e3) == pytest.approx(expected, abs=0.05)


def test_intercept_takes_the_worse_side_either_way():
    # the buffer's gain sloped in frequency makes the high side worse than a flat gain and the
    # low side better, or the other way round: the worse side lies below the flat figure
    slope = 1 + 2 * (GRID - F0) / 1e9
    flat = qbpf.intercept(ideal(pair_curve=cubic_pair()), F0, 20e6)
    for gain in (slope, 2 - slope):
        assert qbpf.intercept(ideal(pair_curve=cubic_pair(), buffer_gain=gain + 0j), F0, 20e6) < flat - 0.1


TAIL_F = np.logspace(6, 10, 81)
TAIL_G, TAIL_C = 2.4e-3, 400e-15


def held_tail(**changes):
    """The pair's tail: its own conductance and 400 fF, h(f) = G / (G + j w C)."""
    return ideal(tail_frequency=TAIL_F, tail=TAIL_G + 2j * math.pi * TAIL_F * TAIL_C, **changes)


def test_tail_hold_of_a_known_tail():
    blocks = held_tail()
    f = TAIL_F[70]
    # the grid's first point, 1 MHz, stands for DC
    dc = TAIL_G + 2j * math.pi * 1e6 * TAIL_C
    assert blocks.tail_hold(f) == pytest.approx(dc / (TAIL_G + 2j * math.pi * f * TAIL_C), rel=1e-6)
    assert blocks.tail_hold(-f) == pytest.approx(blocks.tail_hold(f).conjugate())
    assert blocks.tail_hold(0.0) == 1


def test_pair_cubic_between_its_two_sweeps():
    # a tail fully held at the sum frequency and free at the difference: 2/3 of the way from held to DAC
    blocks = ideal(pair_curve=None, tail_frequency=np.array([1e6, 1e9, 1e10]),
                   tail=np.array([1e-3, 1e-3, 1e6]) + 0j)
    blocks = dataclasses.replace(blocks, pair_dc=cubic_pair(0.006), pair_held=cubic_pair(-0.0012))
    assert qbpf.pair_cubic(blocks, 20e6, 1e10) == pytest.approx(-0.0012 + 0.0072 * 2 / 3, rel=1e-4)
    assert qbpf.pair_cubic(blocks, 20e6, 1e7) == pytest.approx(0.006, rel=1e-4)


def test_intercept_follows_the_tail():
    # held at 2 f0, the pair's cubic is a3_held + (a3_dac - a3_held) (2/3 + h(2 f0)/3)
    blocks = dataclasses.replace(held_tail(), pair_dc=cubic_pair(0.006), pair_held=cubic_pair(-0.0012))
    a3 = qbpf.pair_cubic(blocks, 1e3, 2 * F0)
    plain = qbpf.intercept(ideal(pair_curve=cubic_pair(abs(a3))), F0, 1e3)
    assert qbpf.intercept(blocks, F0, 1e3) == pytest.approx(plain, abs=0.05)
    assert abs(a3) < 0.006 * 0.8


def test_bad_tail_grid_fails():
    with pytest.raises(qbpf.ModelError, match="tail"):
        ideal(tail_frequency=np.array([1e8, 1e10]), tail=np.array([1e-3, 1e-3]) + 0j)


def test_compression_of_the_pairs_cubic():
    # V (1 + (3/4) a3 R V^2) = Gm R s: 1 dB where (3/4) a3 R V^2 = 10^(1/20) - 1, that is
    # 10 log10((10^(1/20) - 1) 10^(2/20)) = -8.14 dB from the two-tone intercept
    blocks = ideal(pair_curve=cubic_pair())
    iip3 = qbpf.intercept(blocks, F0, 1e3)
    assert qbpf.p1db(blocks, F0) == pytest.approx(iip3 - 8.136, abs=0.05)


def test_compression_out_of_the_range_fails():
    # without a cubic, nothing compresses until the swing runs past the sweep's ends
    with pytest.raises(qbpf.ModelError, match="not compressed"):
        qbpf.p1db(ideal(), F0, high=1e-3)


def test_short_dc_sweep_fails():
    with pytest.raises(qbpf.ModelError):
        qbpf.Curve(np.linspace(-0.3, 0.3, 5), np.zeros(5))
    with pytest.raises(qbpf.ModelError, match="cover"):
        qbpf.Curve(np.linspace(0, 0.3, 31), np.zeros(31)).odd()


# --- the bench's reading ---------------------------------------------------------

def write_table(path, columns):
    np.savetxt(path, np.stack(columns, axis=1))


def test_table_reads_complex_vectors(tmp_path):
    write_table(tmp_path / "y.txt", [GRID, np.ones(501), -np.ones(501), GRID, 2 * np.ones(501), np.zeros(501)])
    x, (a, b) = bench.read_table(tmp_path / "y.txt", 2, True)
    assert a[0] == 1 - 1j and b[0] == 2


def test_missing_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such output"):
        bench.read_table(tmp_path / "none.txt", 1, True)
    with pytest.raises(bench.BenchError, match="no such output"):
        bench.read_facts(tmp_path / "none.txt", ["fc_code"])


@pytest.mark.parametrize("case", ["garbled_wave.txt", "garbled_facts.txt"])
def test_garbled_output_fails(case):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / case, 1, True)


def test_wrong_column_count_fails(tmp_path):
    write_table(tmp_path / "y.txt", [GRID, np.ones(501)])
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_table(tmp_path / "y.txt", 1, True)


def test_facts_need_every_name(tmp_path):
    (tmp_path / "facts.txt").write_text("fc_code = 14\nqc_code = nan\n")
    assert bench.read_facts(tmp_path / "facts.txt", ["fc_code"]) == [14.0]
    with pytest.raises(bench.BenchError, match="qc_code"):
        bench.read_facts(tmp_path / "facts.txt", ["fc_code", "qc_code"])


def test_noise_current_from_the_holds():
    # a block of admittance Y with noise current i across the holds' 0.5 S reads i / |Y + 0.5|
    y = np.array([1e-3 + 2e-3j])
    assert bench.short_circuit(np.array([1e-12]) / abs(y[0] + 0.5), y)[0] == pytest.approx(1e-24, rel=1e-9)


def test_wire_loads_of_the_top_level():
    sides = bench.wire_loads()
    assert sides == pytest.approx({"tank": 25e-15, "pin": 15e-15, "out": 10e-15})


def test_wire_loads_bridging_and_stray(tmp_path):
    # a capacitor across tp-tn counts twice a side; one from tp to inp is no wire load to vss
    top = tmp_path / "top.sp"
    top.write_text("* estimated wire loads\nc1 tp vss 10f\nc2 tp tn 5f\nc3 inp vss 4f\nc4 outp vss 3f\n.ends\n")
    assert bench.wire_loads(top) == pytest.approx({"tank": 20e-15, "pin": 4e-15, "out": 3e-15})
    top.write_text("* estimated wire loads\nc1 tp vss 10f\nc2 tp inp 5f\nc3 inp vss 4f\nc4 outp vss 3f\n.ends\n")
    with pytest.raises(bench.BenchError, match="neither to vss"):
        bench.wire_loads(top)


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include nothing_here.sp\n.end\n")
    with pytest.raises(bench.BenchError, match="nothing_here"):
        bench.inline(tmp_path / "deck.sp")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "Error" in capsys.readouterr().out


@pytest.fixture
def inductor_run(tmp_path, monkeypatch):
    """The inductor deck at 27 C on the inductor model, through the bench's own runner."""
    assert shutil.which("ngspice"), "ngspice is missing"
    header = tmp_path / "header.spice"
    header.write_text(f".temp 27\n.param vdd=1.2\n.include \"{ROOT / 'devices' / 'ind5n_ct.sp'}\"\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    bench.run("inductor", tmp_path)
    return tmp_path


def test_inductor_deck_gives_the_pi_models_admittance(inductor_run):
    # Ls 5 nH, Rs 4.383 ohm, Csub 40 fF, Rsub 354 ohm differential (devices/ind5n_ct.sp)
    f, (y,) = bench.read_table(inductor_run / "inductor_y.txt", 1, True)
    w = 2 * math.pi * f[250]
    expected = 1 / (4.383 + 1j * w * 5e-9) + 1 / (354 + 1 / (1j * w * 40e-15))
    assert y[250] == pytest.approx(expected, rel=1e-4)


def test_failed_deck_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(bench.BenchError, match="inductor"):
        bench.run("inductor", tmp_path)


# --- the bench's supply points, the pair's transistor, its runs ------------------------

HEADER = "* tt vdd=1.2\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param vnom=1.2\n"


def test_header_supply_moves_and_vnom_stays():
    assert bench.header_vdd(HEADER) == 1.2
    moved = bench.header_at(HEADER, 1.14)
    assert bench.header_vdd(moved) == pytest.approx(1.14)
    assert ".param vnom=1.2" in moved and ".temp 27" in moved


@pytest.mark.parametrize("text", ["* tt\n.param vnom=1.2\n", HEADER + ".param vdd=1.3\n"])
def test_header_without_one_supply_fails(text):
    with pytest.raises(bench.BenchError, match="vdd"):
        bench.header_at(text, 1.14)


def test_pair_fingers_of_the_transistor_on_tp():
    # X0 and X19 are the transistor on tn, X3 a dummy; the other cells' devices are not neg_gm's
    assert bench.pair_fingers(CASES / "neg_gm_cells.spice") == ["x7", "x9"]


def test_pair_fingers_of_the_schematic_and_of_the_fault(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt neg_gm tp tn tail vss\nxm1 tp tn tail vss sg13_lv_nmos w=16.56u l=0.13u ng=12\n"
                     "xm2 tn tp tail vss sg13_lv_nmos w=16.56u l=0.13u ng=12\n.ends neg_gm\n")
    assert bench.pair_fingers(cells) == ["xm1"]
    cells.write_text(".subckt neg_gm tp tn tail vss\nxm1 tp tp tail vss sg13_lv_nmos w=16.56u l=0.13u ng=12\n"
                     "xm2 tn tn tail vss sg13_lv_nmos w=16.56u l=0.13u ng=12\n.ends neg_gm\n")
    assert bench.pair_fingers(cells) == ["xm1"]


def test_pair_fingers_missing_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    with pytest.raises(bench.BenchError, match="no cells netlist"):
        bench.pair_fingers(cells)
    cells.write_text(".subckt cap_bank tp tn\n.ends\n")
    with pytest.raises(bench.BenchError, match="no neg_gm"):
        bench.pair_fingers(cells)
    cells.write_text(".subckt neg_gm tp tn tail vss\nX3 vss vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(bench.BenchError, match="between tp and tail"):
        bench.pair_fingers(cells)


def test_pair_deck_sums_each_finger():
    text = bench.with_fingers(bench.inline(bench.BLOCKS / "pair.sp"), ["x7", "x9"])
    assert text.count("let gm_one = gm_one + @n.xneg.x7.nsg13_lv_nmos[gm]") == 1
    assert text.count("let gds_one = gds_one + @n.xneg.x9.nsg13_lv_nmos[gds]") == 1
    with pytest.raises(bench.BenchError, match="gds_one"):
        bench.with_fingers("* deck\nop\n.end\n", ["x7"])


@pytest.mark.parametrize("text", ["tail_ua = 138\ngm_one = 1.1e-3\n", "tail_ua = 138\ngm_one = 1.1e-3\ngds_one = x\n"])
def test_pair_operating_point_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "pair_op.txt").write_text(text)
    with pytest.raises(bench.BenchError, match="gds_one"):
        bench.read_facts(tmp_path / "pair_op.txt", ["tail_ua", "gm_one", "gds_one"])


def ideal_run(blocks, vdd=1.2, fc=14, qc=24):
    terms = relation.solve(blocks, LOSSLESS)
    grid = qbpf.peak(GRID, qbpf.response(blocks))
    return bench.Run(vdd=vdd, fc=fc, qc=qc, f0_tran=grid.f0, q_tran=grid.q, gain_tran=grid.gain_db, noise_tran=1.0,
                     blocks=blocks, terms=terms, grid=grid, gm=1.1e-3, gds=0.09e-3, tail=138.0)


def test_summary_prints_every_term():
    values = bench.summary(ideal_run(relation_tank(G_PAIR30)))
    for name in ("rp_ohm", "lp_nh", "cp_ff", "c_pc_ff", "c_par_ff", "gm0_ms", "gds_ms", "gm_ms", "q0", "gm0_rp",
                 "f0_model_mhz", "gain_model_db", "noise_model_nv", "q_model", "q_tran", "q_err_pct", "q_grid"):
        assert math.isfinite(values[name]), name
    assert values["gm_gds_ms"] == pytest.approx(1.01, rel=1e-9)
    assert values["q_err_pct"] == pytest.approx(q_err(values["q_model"], values["q_tran"]), rel=1e-12)


def test_supply_summary_names_the_moving_term():
    nominal = ideal_run(relation_tank(G_PAIR30))
    # only the bank's loss moves at 1.14 V: its shift is the whole of the relation's
    low = ideal_run(relation_tank(G_PAIR30, bank=1.02 * G_LOSS + 1j * W * C), vdd=1.14)
    values = bench.supply_summary(nominal, low)
    assert values["q_shift_r_bank_pct_1v14"] == pytest.approx(values["q_supply_model_pct_1v14"], rel=1e-6)
    assert values["q_shift_r_bank_pct_1v14"] < -1
    assert values["q_shift_gm0_pct_1v14"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(bench.BenchError, match="other codes"):
        bench.supply_summary(nominal, ideal_run(relation_tank(G_PAIR30), vdd=1.14, qc=25))


def test_bench_with_supply_disagreeing_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    assert bench.main() == 1
    assert "disagree" in capsys.readouterr().out
