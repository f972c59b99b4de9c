import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import tank  # noqa: E402

# w0 = 1e10 rad/s makes every Q of the hand case a round number
F_ROUND = 1e10 / (2.0 * math.pi)


def test_pi_model_worked_by_hand():
    # Qrl = w Ls / Rs = 1e10 * 2 nH / 2 ohm = 10, Qrc = 1 / (w Rsub Csub) = 1 / (1e10 * 100 * 100 fF) = 10
    parallel = tank.pi_to_parallel(ls=2e-9, rs=2.0, csub=100e-15, rsub=100.0, frequency=F_ROUND)
    assert parallel.qrl == pytest.approx(10.0, rel=1e-12)
    assert parallel.qrc == pytest.approx(10.0, rel=1e-12)
    assert parallel.rpl == pytest.approx(202.0, rel=1e-12)        # 2 (1 + 100)
    assert parallel.lp == pytest.approx(2.02e-9, rel=1e-12)       # 2 nH 101 / 100
    assert parallel.rpc == pytest.approx(10100.0, rel=1e-12)      # 100 (1 + 100)
    assert parallel.cp == pytest.approx(100e-15 * 100 / 101, rel=1e-12)
    assert parallel.rp == pytest.approx(202.0 * 10100.0 / 10302.0, rel=1e-12)  # 198.04 ohm


def test_design_inductor_gives_the_architecture_figures():
    # differential pi-model: Ls 5 nH, Rs 4.383 ohm, Csub 40 fF, Rsub 354 ohm at 2.442 GHz
    parallel = tank.pi_to_parallel(5e-9, 4.383, 40e-15, 354.0, 2.442e9)
    assert parallel.rp == pytest.approx(1150.0, abs=1.0)
    assert parallel.lp == pytest.approx(5.016e-9, abs=0.001e-9)
    assert tank.q0(parallel.rp, parallel.lp, 2.442e9) == pytest.approx(15.0, abs=0.1)


def test_per_side_keeps_q_and_f0():
    rp_diff, lp_diff, c_diff = 1150.0, 5.016e-9, 0.8468e-12
    rp, lp, c = tank.side_resistance(rp_diff), tank.side_inductance(lp_diff), tank.side_capacitance(c_diff)
    assert (rp, lp, c) == pytest.approx((575.0, 2.508e-9, 1.6936e-12))
    assert tank.resonance(lp, c) == pytest.approx(tank.resonance(lp_diff, c_diff), rel=1e-12)
    assert tank.q0_from_capacitance(rp, lp, c) == pytest.approx(tank.q0_from_capacitance(rp_diff, lp_diff, c_diff),
                                                                rel=1e-12)
    assert tank.differential_resistance(rp) == rp_diff
    # a capacitor bridging tp and tn counts twice on each side
    assert tank.side_capacitance(0.5e-15) == pytest.approx(1e-15)


def test_rp_is_the_parallel_of_every_loss():
    assert tank.parallel_resistance(1000.0, 1000.0, 500.0) == pytest.approx(250.0)
    assert tank.parallel_resistance(800.0, math.inf) == pytest.approx(800.0)


def test_c_pc_and_q0_use_all_of_the_capacitance():
    # w0 = 1e10 rad/s, Lp = 1 nH: 10 pF in all, of which 2 pF parasitic
    assert tank.tank_capacitance(F_ROUND, 1e-9) == pytest.approx(10e-12, rel=1e-12)
    assert tank.c_pc(F_ROUND, 1e-9, 2e-12) == pytest.approx(8e-12, rel=1e-12)
    assert tank.q0(100.0, 1e-9, F_ROUND) == pytest.approx(10.0, rel=1e-12)
    assert tank.q0_from_capacitance(100.0, 1e-9, 10e-12) == pytest.approx(10.0, rel=1e-12)


def test_enhanced_q_and_its_sign():
    assert tank.q_enh(15.0, 1.0e-3, 500.0) == pytest.approx(30.0)          # Gm0 Rp = 0.5
    assert tank.gm0_rp_for(15.0, 30.0) == pytest.approx(0.5)
    assert tank.q_enh(12.0, 1.4e-3, 1000.0) == pytest.approx(-30.0)       # Gm0 Rp = 1.4 oscillates
    assert tank.gm0(1.1e-3, 0.1e-3) == pytest.approx(1.0e-3)


def test_paper_sensitivity_at_q80():
    # A Q-Enhanced LC Bandpass Filter using CAIRO+, eq. 10: Q 80 from Q0 15, a 2% Gm0 error moves Q by about 8.6%
    sensitivity = tank.q_sensitivity_gm0(tank.gm0_rp_for(15.0, 80.0))
    assert sensitivity == pytest.approx(80.0 / 15.0 - 1.0, rel=1e-12)
    assert 0.02 * sensitivity == pytest.approx(0.0867, abs=0.001)
    # the same figure from eq. 3 by a small step, and Q rises with Gm0
    x = tank.gm0_rp_for(15.0, 80.0)
    step = 1e-6
    q_low = tank.q_enh(15.0, x, 1.0)
    q_high = tank.q_enh(15.0, x * (1.0 + step), 1.0)
    assert (q_high / q_low - 1.0) / step == pytest.approx(sensitivity, rel=1e-4)


def test_resistor_noise_and_the_kt_over_c_integral():
    kt = tank.BOLTZMANN * (27.0 + 273.15)
    assert tank.resistor_noise(1000.0) == pytest.approx(4.0 * kt / 1000.0, rel=1e-12)
    # eq. 8 with only the tank's own resistor over the whole band: 2 (4kT/R) R / (4C) = 2 kT / C
    rp, lp, c = 100.0, 1e-9, 1e-12
    power = tank.noise_power(1e6, 1e12, rp, lp, c, 0.0, 0.0, points=200001)
    assert power == pytest.approx(2.0 * kt / c, rel=0.01)


def test_negative_conductance_raises_the_peak():
    rp, lp = 500.0, 2.5e-9
    c = tank.tank_capacitance(2.442e9, lp)
    assert abs(tank.impedance(2.442e9, rp, lp, c)) == pytest.approx(rp, rel=1e-9)
    assert abs(tank.impedance(2.442e9, rp, lp, c, 1.0e-3)) == pytest.approx(2.0 * rp, rel=1e-9)
