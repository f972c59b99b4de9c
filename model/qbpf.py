"""qbpf's model on the admittance grid: the Q-enhanced tank of "A Q-Enhanced LC Bandpass Filter
using CAIRO+" (sections II and III), summed from each block's differential admittance at one
corner. It serves the records; model_q gates on the tank relation (model/relation.py).

Every quantity is differential, between tp and tn (see model/tank.py on the two views):

    Y(f)  = Y_ind + Y_bank + Y_pair + Y_gm,out + Y_buf,in + Y_wires      tank admittance
    Z(f)  = 1 / Y(f)                         Re(Y_pair) = -Gm0/2, Gm0 one side's gm - gds
    H(f)  = Gm(f) Z(f) A(f)                                             pins to outputs
    f0, Q = the peak of |H| and its half-power width, found as the trim finds them
    en(f) = sqrt(|A Z|^2 (4kT Re Y_ind + 4kT Re Y_bank + In_pair^2 + In_gm^2) + Vn_buf^2)
            / |P Gm Z A|                                                (eqs. 7 and 8)

Gm is gm_in's current into the tank per volt between the pins, A the buffer's gain, P the
pins' share of the source's open-circuit voltage, In^2 the short-circuit noise current of the
pair and of gm_in from .noise of each block. The inductor and the bank's switches are losses at
the block's temperature, so their noise is 4kT Re(Y).

Large signal: the pair draws i(v) and gm_in injects i(u) (u its gates' differential voltage),
DC sweeps at the corner. Their cubic terms a3 and G3 give the intercept: two tones at f1 and
f2 leave a current (3/4)(G3 u1^2 u2* - a3 V1^2 V2*) at 2 f1 - f2, which the tank turns into
V3 = Z(2 f1 - f2) I3; IIP3 is the tone level where A(f3) V3 would meet A(f1) V1. Their
describing functions give the tank's swing for one large tone, and so compression.

The pair's tail is a current source at DC but not at 2 f0, where its capacitance holds it: the
pair's second-order current moves the tail by h(f) = Y_tail(0) / Y_tail(f) of what it does at
DC, and that movement is what folds back into the third order. Two DC sweeps bound it, a3_dac
with the tail on its DAC and a3_held with the tail at a fixed voltage; of the second-order
products that make the third order, the one at the tones' difference carries 2/3 and the one at
their sum 1/3, so

    a3 = a3_held + (a3_dac - a3_held) (2/3 h(f1 - f2) + 1/3 h(2 f1))
"""

import math
from dataclasses import dataclass

import numpy as np

from model import tank

SOURCE_OHMS = 100.0
HALF_POWER_DB = 10.0 * math.log10(2.0)
# the loads on the tank, in the order of Y(f) above
TANK = ("inductor", "bank", "pair", "gm_out", "buffer_in", "wires")
# the intercept's cubic terms: fitted within +/-FIT_SPAN of the bias point, where the fifth
# order keeps them to the Taylor series (0.05 to 0.1 V agree within 0.1 dB at tt)
FIT_SPAN = 0.1
# samples of one cycle in a describing function
CYCLE_POINTS = 256


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Odd:
    """An odd polynomial c1 x + c3 x^3 + c5 x^5."""
    c1: float
    c3: float
    c5: float


@dataclass(frozen=True)
class Curve:
    """A DC sweep y(x) about the bias point: a block's differential current against its
    differential voltage. Past the sweep's ends it holds its end values, as a switched pair does."""
    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        x = np.asarray(self.x, dtype=float)
        y = np.asarray(self.y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 7:
            raise ModelError("a DC sweep needs one value at each of at least 7 points")
        if np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
            raise ModelError("a DC sweep must rise in x and hold finite values")

    def odd(self, span=FIT_SPAN):
        """c1, c3, c5 of the odd part over |x| <= span (the even part folds nothing into them)."""
        inside = np.abs(self.x) <= span * (1 + 1e-9)
        x, y = self.x[inside], self.y[inside]
        if len(x) < 7 or x.min() > -0.9 * span or x.max() < 0.9 * span:
            raise ModelError(f"the DC sweep does not cover +/-{span:g} V with 7 points")
        odd = 0.5 * (y - np.interp(-x, x, y))
        c1, c3, c5 = np.linalg.lstsq(np.stack([x, x ** 3, x ** 5], axis=1), odd, rcond=None)[0]
        return Odd(float(c1), float(c3), float(c5))

    def fundamental(self, amplitude):
        """Describing function: the fundamental of y(a cos t) - y(0), per unit of a."""
        if not amplitude > 0:
            raise ModelError("a tone's amplitude must be positive")
        phase = 2.0 * math.pi * (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
        wave = np.interp(amplitude * np.cos(phase), self.x, self.y)
        return 2.0 * float(np.mean(wave * np.cos(phase))) / amplitude


@dataclass
class Blocks:
    """Each block alone at one corner and its codes, on one frequency grid, differential."""
    frequency: np.ndarray
    inductor: np.ndarray      # admittance, S
    bank: np.ndarray
    pair: np.ndarray
    gm_out: np.ndarray
    buffer_in: np.ndarray
    wires: np.ndarray
    gm: np.ndarray            # gm_in: current into the tank per volt between the pins, S
    pins: np.ndarray          # volts between the pins per volt of the source's open circuit
    buffer_gain: np.ndarray   # volts between outp and outn per volt between tp and tn
    pair_noise: np.ndarray    # short-circuit noise current, A^2/Hz
    gm_noise: np.ndarray
    buffer_noise: np.ndarray  # between outp and outn with the tank held, V^2/Hz
    celsius: float
    pair_dc: Curve            # current drawn from the tank against the volts across it, tail on its DAC
    pair_held: Curve          # the same with the tail held at its DC voltage
    gm_dc: Curve              # current into the tank against the volts between gm_in's gates
    tail_frequency: np.ndarray  # the tail node's admittance from about DC to past 2 f0
    tail: np.ndarray

    def __post_init__(self):
        f = np.asarray(self.frequency, dtype=float)
        if f.ndim != 1 or len(f) < 5 or np.any(np.diff(f) <= 0):
            raise ModelError("the frequency grid must rise, with at least 5 points")
        for name in TANK + ("gm", "pins", "buffer_gain", "pair_noise", "gm_noise", "buffer_noise"):
            values = np.asarray(getattr(self, name))
            if values.shape != f.shape:
                raise ModelError(f"{name}: {values.size} points on a grid of {len(f)}")
            if not np.all(np.isfinite(values)):
                raise ModelError(f"{name}: a value is not finite")
        t = np.asarray(self.tail_frequency, dtype=float)
        if (t.ndim != 1 or len(t) < 2 or t[0] <= 0 or t[0] > 10e6 or np.any(np.diff(t) <= 0) or np.shape(self.tail) != t.shape
                or not np.all(np.isfinite(self.tail)) or np.any(np.asarray(self.tail) == 0)):
            raise ModelError("the tail's admittance needs a finite nonzero value on a rising grid from 10 MHz or below")

    def tail_hold(self, frequency):
        """h(f) = Y_tail(0) / Y_tail(f): the tail's movement at f against its movement at DC."""
        f = abs(frequency)
        if f <= self.tail_frequency[0]:
            return 1.0 + 0.0j          # the grid's first point stands for DC
        if f > self.tail_frequency[-1]:
            raise ModelError(f"{f / 1e9:.4f} GHz lies outside the tail's grid")
        x = np.log(self.tail_frequency)
        y = complex(np.interp(math.log(f), x, self.tail.real), np.interp(math.log(f), x, self.tail.imag))
        h = complex(self.tail[0]) / y
        return h if frequency >= 0 else h.conjugate()

    def at(self, name, frequency):
        """A quantity between grid points, linear in its real and imaginary parts."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency / 1e9:.4f} GHz lies outside the grid")
        values = np.asarray(getattr(self, name))
        return complex(np.interp(frequency, self.frequency, values.real),
                       np.interp(frequency, self.frequency, values.imag))


def wire_admittance(frequency, side_capacitance):
    """The marked wire loads on tp and tn, side_capacitance a side, seen between tp and tn."""
    return 1j * tank.angular(np.asarray(frequency, dtype=float)) * side_capacitance / 2.0


# --- small signal on the grid -----------------------------------------------------

def admittance(blocks):
    return sum(np.asarray(getattr(blocks, name)) for name in TANK)


def admittance_at(blocks, frequency):
    return sum(blocks.at(name, frequency) for name in TANK)


def response(blocks):
    """H(f) from the pins to the outputs."""
    return blocks.gm * blocks.buffer_gain / admittance(blocks)


def source_response(blocks):
    """From the source's open-circuit voltage to the outputs."""
    return blocks.pins * response(blocks)


@dataclass(frozen=True)
class Peak:
    f0: float
    q: float          # negative where the phase rises through f0: the net conductance is negative
    gain_db: float


def peak(frequency, h):
    """f0, Q and gain of a response on a grid, as the trim measures them: a parabola through
    the top three points in dB, the half-power points interpolated in dB, and the sign of Q
    from the phase's turn between them."""
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h, dtype=complex)
    if frequency.shape != h.shape or len(frequency) < 5 or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ModelError("a response needs a nonzero finite value at every grid point")
    y = 20.0 * np.log10(np.abs(h))
    top = int(np.argmax(y))
    if top == 0 or top == len(y) - 1:
        raise ModelError(f"the peak lies at the grid's edge ({frequency[top] / 1e9:.4f} GHz)")
    step = frequency[top + 1] - frequency[top]
    y0, y1, y2 = y[top - 1:top + 2]
    p = 0.5 * (y0 - y2) / (y0 - 2.0 * y1 + y2)
    f0 = frequency[top] + p * step
    gain = y1 - 0.25 * (y0 - y2) * p
    edge = gain - HALF_POWER_DB
    high = top
    while high < len(y) - 1 and y[high] >= edge:
        high += 1
    low = top
    while low > 0 and y[low] >= edge:
        low -= 1
    if y[high] >= edge or y[low] >= edge:
        raise ModelError("a half-power point lies outside the grid")
    f_high = frequency[high - 1] + (edge - y[high - 1]) / (y[high] - y[high - 1]) * (frequency[high] - frequency[high - 1])
    f_low = frequency[low] + (edge - y[low]) / (y[low + 1] - y[low]) * (frequency[low + 1] - frequency[low])
    q = f0 / (f_high - f_low)
    stable = (h[high] / h[low]).imag < 0
    return Peak(float(f0), float(q if stable else -q), float(gain))


def gm0(blocks, frequency):
    """The pair's Gm0 (eq. 4), one side's gm - gds: -Re(Y_pair) seen from one side."""
    return tank.side_conductance(-blocks.at("pair", frequency).real)


def noise_density(blocks):
    """Input-referred noise against the source's open-circuit voltage, V/rtHz on the grid."""
    four_kt = 4.0 * tank.BOLTZMANN * tank.kelvin(blocks.celsius)
    current = four_kt * (blocks.inductor.real + blocks.bank.real) + blocks.pair_noise + blocks.gm_noise
    if np.any(current < 0) or np.any(blocks.buffer_noise < 0):
        raise ModelError("a noise density is negative")
    output = np.abs(blocks.buffer_gain / admittance(blocks)) ** 2 * current + blocks.buffer_noise
    return np.sqrt(output) / np.abs(source_response(blocks))


# --- large signal at a few frequencies --------------------------------------------

def _tone(blocks, frequency, source, gm_slope):
    """A tone's gate voltage and tank voltage, with every block linear."""
    current = blocks.at("gm", frequency) * blocks.at("pins", frequency) * source
    return current / gm_slope, current / admittance_at(blocks, frequency)


def tail_share(blocks, beat, second):
    """The share of the DC sweep's tail movement left at the products that make the third order."""
    return 2.0 / 3.0 * blocks.tail_hold(beat) + 1.0 / 3.0 * blocks.tail_hold(second)


def pair_cubic(blocks, beat, second):
    """a3 of the pair between its two DC sweeps (the module's notes)."""
    dac, held = blocks.pair_dc.odd().c3, blocks.pair_held.odd().c3
    return held + (dac - held) * tail_share(blocks, beat, second)


def intercept(blocks, f0, offset):
    """Two-tone IIP3 in dBm of available source power, tones at f0 -/+ offset, the worse side."""
    gm = blocks.gm_dc.odd()
    worst = math.inf
    for fa, fb in ((f0 - offset, f0 + offset), (f0 + offset, f0 - offset)):
        f3 = 2.0 * fa - fb
        ua, va = _tone(blocks, fa, 1.0, gm.c1)
        ub, vb = _tone(blocks, fb, 1.0, gm.c1)
        a3 = pair_cubic(blocks, fa - fb, 2.0 * fa)
        i3 = 0.75 * (gm.c3 * ua * ua * ub.conjugate() - a3 * va * va * vb.conjugate())
        out1 = abs(blocks.at("buffer_gain", fa) * va)
        out3 = abs(blocks.at("buffer_gain", f3) * i3 / admittance_at(blocks, f3))
        if out3 == 0:
            raise ModelError("no third-order term: the cubic fits are zero")
        # out1 grows with the tone's amplitude s, out3 with s^3: they meet at s^2 = out1 / out3
        worst = min(worst, tank.available_dbm(math.sqrt(out1 / out3), SOURCE_OHMS))
    return worst


def pair_fundamental(blocks, amplitude, share):
    """The pair's describing function between its two DC sweeps, as a3 is (the module's notes)."""
    held = blocks.pair_held.fundamental(amplitude)
    return held + (blocks.pair_dc.fundamental(amplitude) - held) * share


def tank_swing(blocks, frequency, source, rounds=400):
    """The tank's voltage for one tone of open-circuit amplitude source (V peak), the pair's
    and gm_in's fundamentals from their describing functions."""
    small = 1e-4
    gm_slope = blocks.gm_dc.fundamental(small)
    gates, v = _tone(blocks, frequency, source, gm_slope)
    drive = gates * blocks.gm_dc.fundamental(abs(gates))
    y = admittance_at(blocks, frequency)
    # one tone: its second-order products lie at DC and at 2 f
    share = tail_share(blocks, 0.0, 2.0 * frequency)
    pair_slope = pair_fundamental(blocks, small, share)
    for _ in range(rounds):
        # Y holds the pair's small-signal part: only the change of its fundamental is added
        new = (drive - (pair_fundamental(blocks, abs(v), share) - pair_slope) * v) / y
        if abs(new - v) <= 1e-9 * abs(new):
            return new
        v = 0.5 * (v + new)
    raise ModelError(f"the tank's swing did not settle at {source * 1e3:.3g} mV a tone")


def compression_db(blocks, frequency, source):
    """Gain at one tone of open-circuit amplitude source against the small-signal gain, dB."""
    small = 1e-6
    linear = abs(tank_swing(blocks, frequency, small)) / small
    return 20.0 * math.log10(abs(tank_swing(blocks, frequency, source)) / source / linear)


def p1db(blocks, frequency, low=1e-4, high=1.0):
    """Available source power, dBm, of the one tone that compresses the gain by 1 dB."""
    if compression_db(blocks, frequency, low) < -1.0:
        raise ModelError("compressed by 1 dB already at the lowest level")
    if compression_db(blocks, frequency, high) >= -1.0:
        raise ModelError("not compressed by 1 dB at the highest level")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if compression_db(blocks, frequency, middle) >= -1.0:
            low = middle
        else:
            high = middle
    return tank.available_dbm(math.sqrt(low * high), SOURCE_OHMS)
