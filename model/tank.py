"""Tank relations of "A Q-Enhanced LC Bandpass Filter using CAIRO+" (sections II and III)."""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def angular(frequency):
    return 2.0 * math.pi * frequency


# series to parallel at one frequency

def series_rl_to_parallel(resistance, inductance, frequency):
    """Series R-L as parallel (Rp, Lp): Q = w L / R, Rp = R (1 + Q^2), Lp = L (1 + Q^2) / Q^2."""
    if resistance == 0.0:
        return math.inf, inductance
    q = angular(frequency) * inductance / resistance
    return resistance * (1.0 + q * q), inductance * (1.0 + q * q) / (q * q)


def series_rc_to_parallel(resistance, capacitance, frequency):
    """Series R-C as parallel (Rp, Cp): Q = 1 / (w R C), Rp = R (1 + Q^2), Cp = C Q^2 / (1 + Q^2)."""
    if resistance == 0.0:
        return math.inf, capacitance
    if capacitance == 0.0:
        return math.inf, 0.0
    q = 1.0 / (angular(frequency) * resistance * capacitance)
    return resistance * (1.0 + q * q), capacitance * q * q / (1.0 + q * q)


# eq. 1

@dataclass(frozen=True)
class ParallelInductor:
    qrl: float
    qrc: float
    rpl: float
    rpc: float
    lp: float
    cp: float

    @property
    def rp(self):
        return parallel_resistance(self.rpl, self.rpc)


def pi_to_parallel(ls, rs, csub, rsub, frequency):
    """The inductor's differential pi-model (Ls, Rs, Csub, Rsub) as a parallel Rp, Lp, Cp (eq. 1)."""
    rpl, lp = series_rl_to_parallel(rs, ls, frequency)
    rpc, cp = series_rc_to_parallel(rsub, csub, frequency)
    return ParallelInductor(
        qrl=angular(frequency) * ls / rs if rs else math.inf,
        qrc=1.0 / (angular(frequency) * rsub * csub) if rsub and csub else math.inf,
        rpl=rpl, rpc=rpc, lp=lp, cp=cp)


def resistance_at(resistance, tc1, celsius, tnom=27.0):
    """A resistor at a temperature, first order about ngspice's tnom (the inductor's Rs)."""
    return resistance * (1.0 + tc1 * (celsius - tnom))


# differential to per side
# Only eq. 1 is differential. Everything after it is per side, against the virtual
# ground between tp and tn: a differential resistance splits in half, a differential
# capacitance or a capacitor bridging tp and tn doubles, and Gm0 (eq. 4) is one
# transistor's gm - gds. Q, f0 and Gm0 Rp are the same in either view.

def side_resistance(differential):
    return differential / 2.0


def side_inductance(differential):
    return differential / 2.0


def side_capacitance(differential):
    """A differential capacitance, or a capacitor bridging tp and tn, seen from one side."""
    return 2.0 * differential


def side_admittance(differential):
    """A block's differential admittance (current into one side per volt between tp and tn)
    seen from one side; its real part is a conductance, its imaginary part w C."""
    return 2.0 * differential


def side_conductance(differential):
    return side_admittance(differential)


def side_transconductance(differential):
    """Current into one side per volt between the pins, seen from one side's half input."""
    return 2.0 * differential


def side_noise(differential):
    """A short-circuit noise current density between tp and tn, A^2/Hz, as one side's: the
    differential current (i_p - i_n)/2 carries half of each side's own density."""
    return 2.0 * differential


def differential_resistance(side):
    return 2.0 * side


# per side

def loss_resistance(conductance):
    """A block's loss from the real part of its admittance (a negative one adds Q)."""
    return math.inf if conductance == 0.0 else 1.0 / conductance


def capacitance_of(susceptance, frequency):
    return susceptance / angular(frequency)


def parallel_resistance(*resistances):
    """Rp: the parallel of every loss on the tank (Rpl, Rpc, bank, gm_in output, buffer input)."""
    conductance = sum(0.0 if math.isinf(r) else 1.0 / r for r in resistances)
    return math.inf if conductance == 0.0 else 1.0 / conductance


def total_capacitance(*capacitances):
    """C_par (eq. 5): Cp, the pair, the bank's switches, gm_in, buffer and wires."""
    return sum(capacitances)


def tank_capacitance(frequency, lp):
    """C_PC + C_par that resonates Lp at the frequency."""
    return 1.0 / (angular(frequency) ** 2 * lp)


def c_pc(frequency, lp, c_par):
    """Capacitance the bank must add (eq. 6)."""
    return tank_capacitance(frequency, lp) - c_par


def resonance(lp, capacitance):
    return 1.0 / (2.0 * math.pi * math.sqrt(lp * capacitance))


def q0(rp, lp, frequency):
    """Unloaded Q with every loss in Rp and all of C_PC + C_par resonating Lp at the frequency."""
    return rp / (angular(frequency) * lp)


def q0_from_capacitance(rp, lp, capacitance):
    """eq. 2 with capacitance = C_PC + C_par."""
    return rp * math.sqrt(capacitance / lp)


def gm0(gm, gds):
    """Negative conductance of the cross-coupled pair, one transistor (eq. 4)."""
    return gm - gds


def q_enh(q_unloaded, gm0_value, rp):
    """Enhanced Q (eq. 3). Negative when Gm0 Rp > 1: the tank oscillates."""
    return q_unloaded / (1.0 - gm0_value * rp)


def enhanced_resistance(rp, gm0_value):
    """R_enh = Rp / (1 - Gm0 Rp): the tank's resistance at f0 with the pair."""
    return rp / (1.0 - gm0_value * rp)


def gain(gm_in, r_enh, a_buf):
    """Voltage gain at f0, pins to outputs: Gm_in R_enh A_buf (one side's Gm_in and R_enh)."""
    return gm_in * r_enh * a_buf


def gm0_rp_for(q_unloaded, q_target):
    """Gm0 Rp that eq. 3 needs for the target Q."""
    return 1.0 - q_unloaded / q_target


def q_sensitivity_gm0(gm0_rp):
    """S(Q_enh, Gm0) = Q_enh / Q0 - 1 = 1 / (1 - Gm0 Rp) - 1 (eq. 10)."""
    return 1.0 / (1.0 - gm0_rp) - 1.0


# thermal noise

def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def resistor_noise(rp, celsius=27.0):
    """Tank noise current density, A^2/Hz (eq. 7)."""
    return 4.0 * BOLTZMANN * kelvin(celsius) / rp


def mos_noise(gm, gamma=2.0 / 3.0, celsius=27.0):
    """Drain thermal noise current density of one transistor, A^2/Hz."""
    return 4.0 * BOLTZMANN * kelvin(celsius) * gamma * gm


def input_noise(current_side, r_enh, gm_in, a_buf, pins, buffer_noise):
    """Input-referred noise density at f0 against the source's open-circuit voltage, V^2/Hz:
    one side's noise current current_side (A^2/Hz, eq. 7 and the transistors') on R_enh, both
    sides uncorrelated between outp and outn, with the buffer's own output noise added."""
    output = 2.0 * current_side * (r_enh * a_buf) ** 2 + buffer_noise
    return output / (pins * gain(gm_in, r_enh, a_buf)) ** 2


def impedance(frequency, rp, lp, capacitance, gm0_value=0.0):
    """Tank impedance with the pair's negative conductance."""
    w = angular(frequency)
    admittance = 1.0 / rp - gm0_value + 1j * (w * capacitance - 1.0 / (w * lp))
    return 1.0 / admittance


def noise_power(f_low, f_high, rp, lp, capacitance, gm0_value, mos_density, celsius=27.0, points=2001):
    """Output noise power over the band, V^2 (eq. 8): 2 integral |Z|^2 (In_R^2 + In_M^2) df."""
    density = resistor_noise(rp, celsius) + mos_density
    step = (f_high - f_low) / (points - 1)
    total = 0.0
    for index in range(points):
        f = f_low + index * step
        weight = 0.5 if index in (0, points - 1) else 1.0
        total += weight * abs(impedance(f, rp, lp, capacitance, gm0_value)) ** 2
    return 2.0 * total * step * density


# two tones in band (the linearity of the Q-enhanced tank)
# The pair's differential current is i(v) = g1 v + g3 v^3 in the tank's differential
# voltage v. Its IM3 current sees the enhanced tank, Gp (1 - Gm0 Rp) = Gp Q0 / Q, not Gp.

def lorentz(r_enh, q, f0, offset):
    """|Z| of the enhanced tank at an offset from f0."""
    return r_enh / math.sqrt(1.0 + (2.0 * q * offset / f0) ** 2)


def ip3_swing(g3, z_im3):
    """Tank amplitude a tone at which IM3 would meet the fundamental: (3/4) |g3| A^3 |Z3| = A."""
    return math.sqrt(4.0 / (3.0 * abs(g3) * z_im3))


def available_dbm(v_peak, r_source):
    """Available power of a source of open-circuit amplitude v_peak, dBm."""
    return 10.0 * math.log10(v_peak * v_peak / (8.0 * r_source) / 1e-3)
