"""The sizing procedure of "A Q-Enhanced LC Bandpass Filter using CAIRO+" (sections II and III) on SG13G2.

The steps in the paper's order: the tank at each corner (eq. 1, 2 and 5), the bank that adds C_PC
(eq. 6), the pair that gives the Gm0 of the target Q (eq. 3 and 4) and the tail DAC that sets Gm0,
whose error eq. 10 magnifies; then each candidate core's checks, the choice among them and the
chosen core at every corner.
"""

import contextlib
import functools
import math
from dataclasses import dataclass

import numpy

from model import tank
from tables import (CORNERS, GRID, Corner, MIM_MIN, MIM_R, SizingError, diode_vgs, mim_capacitance, mim_side,
                    rppd_end_capacitance, rppd_length, rppd_resistance, saturated_vgs, solve_increasing, vdsat)


# target; aim moves F0 and Q_TARGET for one run (size_qbpf.py --f0, --q)
F0 = 2.442e9
Q_TARGET = 30.0
Q_STRETCH = 80.0

# supply
VDD = 1.2
VDD_MIN = 1.14

# loads of the other blocks on the tank, per side, from their block benches at tt, 1.2 V
# (benches/gm_in.sp: signoff sim signoff/qbpf.toml gm_in --corner tt)
GM_IN_G = 34.7e-6      # gm_in cascode output conductance at f0
GM_IN_C = 32.0e-15     # gm_in cascode drain capacitance at f0
GM_IN_GM = 3.21e-3     # gm_in differential transconductance from the pins at f0
GM_IN_GM_FIRST = 4.92e-3  # the first cut's, 40 um pair, for the linearity record
FIRST_CUT_W = 18.5     # the first cut's pair, one unit a code step, for the same record
FIRST_CUT_L = 0.13
FIRST_CUT_FINGERS = 10
BUFFER_G = -28e-6      # follower gate: its source load makes the input conductance negative
BUFFER_C = 14.4e-15    # follower gate capacitance at f0

# bias contract
I_UNIT = 5e-6          # one mirror unit under a cascode
UNIT_W = 3.0           # mirror unit 3 um x 3 um: a ninth of the 1 um x 1 um unit's mismatch
MIRROR_L = 3.0         # variance, so the DAC's largest step stays within half an LSB
CASCODE_W = 1.0
CASCODE_L = 0.5
CASCODE_VDS = 0.3      # tail node over the cascode source
NCAS_ABOVE_NB = 0.35    # the bias tap: the 3 um mirror keeps 50 mV over Vdsat at the hot corners too
IREF_LOW = 0.8         # the DAC's range is held for Iref 20% low and 20% high
IREF_HIGH = 1.2

# Q code
DAC_BITS = 7
TOP_CODE = 2 ** DAC_BITS - 1
X_TOP_MIN = 1.10       # Gm0 Rp at the top code: 1.0 and 10% for the tables' error and the tank's spread
X_BOTTOM_MAX = 0.25    # Gm0 Rp at code 0, under 0.3
Q_STEP_MAX = 2.0
DAC_SWITCH_L = 0.13
DAC_SWITCH_DROP = 0.01  # bit switch drop at ss_cold, 1.14 V
DAC_LSB_UNITS = (1, 2, 3)  # mirror units a code step: the DAC's full scale follows the pair's current
HEADROOM_MIN = 0.05    # every DAC device over its Vdsat at ss_cold, 1.14 V, Q = 80 code

# pair
PAIR_LENGTHS = (0.13, 0.18, 0.25)
PAIR_FINGER_MAX = 2.0
PAIR_W_STEP = 0.5
PAIR_W_COUNT = 120

# bank
BANK_BITS = 5
BANK_SPAN = 0.07       # +/- f0 at tt
BANK_SPAN_MARGIN = 0.02
BANK_LOSS_TARGET = 0.068  # share of the tank's loss at the f0 code, the drawn paths counted: the widest
                         # switches that keep C_par (445 fF) under its 450 fF budget
BANK_LOSS_BUDGET = 0.10
BANK_STEP_MAX = 15e6
SPARE_CODES = 4        # bank codes beyond the corners' f0 codes at each end
SWITCH_L = 0.13
SWITCH_W_STEP = 0.1
SWITCH_W_COUNT = 200
R_BIAS = 40e3          # inner node to vss
R_GATE = 20e3          # switch gate to its code pin
FIXED_ASPECT = 3.0     # fixed MIMs three times as long as wide: each one's crossed tab runs along
                       # half a long side, 0.13 ohm extracted against 0.19 for a square

# budgets
C_PAR_MAX = 0.45e-12
DRAWN_OVER_MAX = 40e-15  # the drawn core's extraction over the wire loads it replaced, a side

# the drawn core on tp and tn, a side, from its extraction at tt (signoff run signoff/NAME.toml, pex)
DRAWN_PAIR_C = 17.9e-15    # neg_gm: straps and drawn drain junctions over the schematic (c_side_ff, 60.8 against 42.9 fF)
DRAWN_BANK_C = 37.4e-15    # cap_bank: tp and tn rails, tabs and fixed bridges, 24.4 fF, and 6.5 fF tp to tn counted twice
REPLACED_C = 16.0e-15      # the marked loads these replaced: bank rail 10 fF, pair straps 5 fF, crossing 0.5 fF twice
SWITCH_LAYOUT_C = 0.51e-15  # cap_bank: each inner node's drawn capacitance a um of switch width (strips, via
                            # bars, plate straps), fitted to the extraction at code 0 (step bench, tt)
DRAWN_PLATE_C = (1.0e-15, 1.4e-15, 2.3e-15, 3.0e-15, 5.2e-15)  # cap_bank: tp to each bit's inner node beside
                            # its MIM (bridge and strap over the plate's rim), extracted at tt

# the drawn bank's series paths (layout/cap_bank.py; docs/layout.md, cap_bank), with the rc
# extraction's typical resistances for this kit
VIA_OHM = 9.0           # Via1 to Via4, a cut
TOPVIA1_OHM = 2.2       # a cut
CONT_OHM = 17.0         # diffusion contact, a cut
METAL1_OHM = 0.110      # a square
FINGER_PITCH = 0.51     # sg13_lv_nmos fingers at L 0.13 um, with 0.30 um of ends a row
BAR_COLUMNS, STRAP_COLUMNS = 4, 2   # Via1-Via4 and TopVia1 columns along each spine
STRAP_OHM = 0.13        # a side's bridge, strap and plate spread: the extraction reads 0.12 to 0.19 ohm
                        # over the cut counts, bit 0 to bit 4
# each bit MIM's bottom plate to its port (tab, TopVia1 array, the rail up to the port), and
# each fixed MIM's path between its ports (crossed tab and TopVia1 array, 0.13 ohm, and the
# bridge that both fixed MIMs' currents share, 0.024 ohm counted twice), from the rc
# extraction at tt (signoff run signoff/cap_bank.toml, pex)
DRAWN_MIM_OHM = (0.52, 0.45, 0.36, 0.28, 0.18)
DRAWN_FIXED_OHM = 0.20

# two-tone test of the iip3 bench: tones f0 -/+ 10 MHz from a 100 ohm differential source
TONE_OFFSET = 10e6
R_SOURCE = 100.0
SWING_FIT = 0.3        # tank amplitude range of the pair's cubic fit, V differential
CORE_CURRENT_MAX = 0.8e-3


@contextlib.contextmanager
def aim(f0=None, q=None):
    """The procedure at a target other than the design's when asked; the design's comes back afterwards."""
    global F0, Q_TARGET
    saved = F0, Q_TARGET
    F0 = F0 if f0 is None else f0
    Q_TARGET = Q_TARGET if q is None else q
    try:
        yield F0, Q_TARGET
    finally:
        F0, Q_TARGET = saved


# the tank at a corner, per side (eq. 1, 2 and 5)

@dataclass
class Tank:
    corner: Corner
    lp: float
    g_inductor: float
    c_inductor: float
    c_other: float     # pair, gm_in, buffer, wires
    g_other: float     # gm_in, buffer


def inductor_at(inductor, celsius):
    rs = tank.resistance_at(inductor["rs"], inductor["tc1"], celsius)
    return tank.pi_to_parallel(inductor["ls"], rs, inductor["csub"], inductor["rsub"], F0)


def make_tank(inductor, corner, c_pair, wires):
    parallel = inductor_at(inductor, corner.celsius)
    return Tank(corner=corner,
                lp=tank.side_inductance(parallel.lp),
                g_inductor=1.0 / tank.side_resistance(parallel.rp),
                c_inductor=tank.side_capacitance(parallel.cp),
                c_other=c_pair + GM_IN_C + BUFFER_C + wires,
                g_other=GM_IN_G + BUFFER_G)


@dataclass(frozen=True)
class Operating:
    code: int
    frequency: float
    g_bank: float
    rp: float
    capacitance: float
    q0: float


def at_code(tank_state, bank, table, code):
    """Bank code resonance: the bank is evaluated at f0 and the tank then solved for its resonance."""
    y = bank.admittance(code, table, tank_state.corner, F0)
    capacitance = tank_state.c_inductor + tank_state.c_other + y.imag / tank.angular(F0)
    frequency = tank.resonance(tank_state.lp, capacitance)
    rp = tank.parallel_resistance(1.0 / tank_state.g_inductor, 1.0 / tank_state.g_other if tank_state.g_other else math.inf,
                                  1.0 / y.real)
    return Operating(code=code, frequency=frequency, g_bank=y.real, rp=rp, capacitance=capacitance,
                     q0=tank.q0(rp, tank_state.lp, frequency))


def f0_code(tank_state, bank, table):
    return min((at_code(tank_state, bank, table, code) for code in range(2 ** BANK_BITS)),
               key=lambda op: (abs(op.frequency - F0), op.code))


# devices on the drawing grid

def pair_fingers(width):
    """A multiple of four: the ABBA / BAAB rows then put both devices' centroids at the centre."""
    return 4 * max(1, math.ceil(width / (4.0 * PAIR_FINGER_MAX) - 1e-9))


def fingers_for(width, finger_max):
    return 2 * max(1, math.ceil(width / (2.0 * finger_max) - 1e-9))


def on_grid_width(width, fingers):
    finger = max(0.15, round(width / fingers / GRID) * GRID)
    return round(finger * fingers, 2)


# the bank that adds C_PC (eq. 6): two fixed MIMs and five binary switched bits, per side

@dataclass(frozen=True)
class Switch:
    ron: float         # channel, tp side to tn side, gate at vdd
    goff: float
    coff: float        # drain to ground, gate and source grounded, with the drawn inner node
    path: float = 0.0  # the drawn path's resistance in series, both sides


def switch_path_cuts(fingers, width):
    """The drawing's counts along one side of a bit's switch: Via1-Via4 rows of its bar, TopVia1
    rows under its strap, its strips and each strip's contacts, and a stub's Metal1 squares."""
    half = fingers // 2
    spine = 2.0 * (FINGER_PITCH * half + 0.30) + 0.70 - 0.14
    finger = width / fingers
    return {"bar_rows": int((spine - 0.301) / 0.41) + 1,
            "strap_rows": int((spine - 1.861) / 0.84) + 1,
            "strips": half + 1,
            "contacts": int((finger - 0.30) / 0.34 + 1e-6) + 1,   # the PCell's: 0.16 um at 0.34 um or more
            "stub_squares": (1.75 - (finger / 2.0 - 0.1)) / 0.16}


def switch_path(fingers, width):
    """The drawn path's resistance of a bit, tp side and tn side together (ohm): in series with
    the channel, each side's Via1-Via4 bar (four levels of BAR_COLUMNS cuts a row), TopVia1
    columns, and the PCell's strips and contacts, every row and strip in parallel."""
    cuts = switch_path_cuts(fingers, width)
    bar = 4 * VIA_OHM / (BAR_COLUMNS * cuts["bar_rows"])
    strap = TOPVIA1_OHM / (STRAP_COLUMNS * cuts["strap_rows"])
    pcell = (METAL1_OHM * cuts["stub_squares"] + CONT_OHM / cuts["contacts"]) / cuts["strips"]
    return 2.0 * (bar + strap + pcell + STRAP_OHM)


@functools.lru_cache(maxsize=None)
def switch_at(table, width, fingers=None):
    return Switch(ron=1.0 / (table.value("gds_w", SWITCH_L, 0.0, VDD) * width),
                  goff=max(table.value("gds_w", SWITCH_L, 0.0, 0.0), 0.0) * width,
                  coff=(table.value("cdd_w", SWITCH_L, 0.0, 0.0) + SWITCH_LAYOUT_C) * width,
                  path=switch_path(fingers, width) if fingers else 0.0)


def bit_admittance(cb, switch, on, r_bias, c_end, frequency, r_mim=0.0, c_plate=0.0):
    """tp - Cb - inner node - switch - inner node - Cb - tn, per side; the inner node has rppd to vss.
    The drawn paths add in series: the switch's to its channel, r_mim (a MIM's to its port) to Cb;
    c_plate, the drawn coupling from tp to the inner node, stands beside Cb."""
    w = tank.angular(frequency)
    channel = tank.side_conductance(1.0 / (switch.ron + switch.path) if on else switch.goff)
    inner = channel + 1.0 / r_bias + 1j * w * (switch.coff + c_end)
    return 1.0 / (MIM_R + r_mim + 1.0 / (1j * w * (cb + c_plate)) + 1.0 / inner)


def fixed_admittance(side, corner_factor, frequency, r_path=DRAWN_FIXED_OHM):
    """The two antiparallel fixed MIMs bridging tp and tn, per side, each with its drawn path."""
    capacitance = tank.side_capacitance(2.0 * mim_capacitance(side, corner_factor, FIXED_ASPECT))
    r_series = tank.side_resistance((MIM_R + r_path) / 2.0)
    return 1.0 / (r_series + 1.0 / (1j * tank.angular(frequency) * capacitance))


@dataclass
class Bank:
    switch_unit: float
    bits: list            # (mim side, switch width, fingers)
    fixed_side: float     # MIM width of each of the two fixed capacitors, FIXED_ASPECT times as long
    r_bias_length: float
    r_gate_length: float
    delta_c: float

    def admittance(self, code, table, corner, frequency):
        total = fixed_admittance(self.fixed_side, corner.mim, frequency)
        r_bias = rppd_resistance(self.r_bias_length, corner.rppd)
        c_end = rppd_end_capacitance(self.r_bias_length)
        for bit, (side, width, fingers) in enumerate(self.bits):
            total += bit_admittance(mim_capacitance(side, corner.mim), switch_at(table, width, fingers),
                                    bool(code >> bit & 1), r_bias, c_end, frequency, DRAWN_MIM_OHM[bit],
                                    DRAWN_PLATE_C[bit])
        return total

    def parasitic(self, table, corner, frequency):
        """C_par share of the bank: every bit off, no fixed capacitor."""
        y = self.admittance(0, table, corner, frequency) - fixed_admittance(self.fixed_side, corner.mim, frequency)
        return y.imag / tank.angular(frequency)


def bit_step(cb, switch, r_bias, c_end, frequency, r_mim=0.0, c_plate=0.0):
    w = tank.angular(frequency)
    on = bit_admittance(cb, switch, True, r_bias, c_end, frequency, r_mim, c_plate).imag / w
    off = bit_admittance(cb, switch, False, r_bias, c_end, frequency, r_mim, c_plate).imag / w
    return on - off


@functools.lru_cache(maxsize=None)
def bank_bits(table, unit, delta_c, r_bias, c_end, frequency):
    """MIM and switch of each bit for a binary step, or None where the switch is too small for its step."""
    bits = []
    for bit in range(BANK_BITS):
        fingers = fingers_for(unit * 2 ** bit, PAIR_FINGER_MAX)
        width = on_grid_width(unit * 2 ** bit, fingers)
        switch = switch_at(table, width, fingers)
        target = delta_c * 2 ** bit
        r_mim, c_plate = DRAWN_MIM_OHM[bit], DRAWN_PLATE_C[bit]
        # the step peaks and falls again as Cb outgrows the switch; keep Cb under four steps
        if bit_step(4.0 * target, switch, r_bias, c_end, frequency, r_mim, c_plate) < target:
            return None
        cb = solve_increasing(lambda c: bit_step(c, switch, r_bias, c_end, frequency, r_mim, c_plate), target,
                              target, 4.0 * target, f"bank bit {bit} step {target * 1e15:.2f} fF")
        bits.append((mim_side(cb), width, fingers))
    return tuple(bits)


def design_bank(tank_tt, table_tt):
    """Binary bits of equal step per LSB, switch width for the loss target, fixed MIM to centre the range."""
    c_total = tank.tank_capacitance(F0, tank_tt.lp)
    c_high_f = c_total / (1.0 + BANK_SPAN) ** 2
    c_low_f = c_total / (1.0 - BANK_SPAN) ** 2
    delta_c = (c_low_f - c_high_f) * (1.0 + BANK_SPAN_MARGIN) / (2 ** BANK_BITS - 1)
    r_bias_length = rppd_length(R_BIAS)
    r_gate_length = rppd_length(R_GATE)
    r_bias = rppd_resistance(r_bias_length)
    c_end = rppd_end_capacitance(r_bias_length)
    corner = CORNERS[0]
    chosen = None
    for step in range(1, SWITCH_W_COUNT + 1):
        unit = round(step * SWITCH_W_STEP, 2)
        bits = bank_bits(table_tt, unit, delta_c, r_bias, c_end, F0)
        if bits is None:
            continue
        bank = Bank(switch_unit=unit, bits=list(bits), fixed_side=MIM_MIN, r_bias_length=r_bias_length,
                    r_gate_length=r_gate_length, delta_c=delta_c)
        # fixed MIM: code 0 half way inside its window at tt
        c_switched = bank.admittance(2 ** BANK_BITS - 1, table_tt, corner, F0).imag / tank.angular(F0)
        c_zero = bank.admittance(0, table_tt, corner, F0).imag / tank.angular(F0)
        span = c_switched - c_zero
        if span < c_low_f - c_high_f:
            raise SizingError("target not reachable: the bank's bits do not span the tuning range")
        c_fixed_small = fixed_admittance(MIM_MIN, 1.0, F0).imag / tank.angular(F0)
        c_rest = tank_tt.c_inductor + tank_tt.c_other + (c_zero - c_fixed_small)
        code_zero_target = 0.5 * (c_high_f + (c_low_f - span))
        # two MIMs bridge tp and tn
        fixed_side_c = (code_zero_target - c_rest) / tank.side_capacitance(2.0)
        if fixed_side_c <= mim_capacitance(MIM_MIN, 1.0, FIXED_ASPECT):
            raise SizingError(
                f"target not reachable: C_par {c_rest * 1e15:.0f} fF a side leaves no room for the bank at {F0 / 1e9:.3f} GHz")
        bank.fixed_side = mim_side(fixed_side_c, FIXED_ASPECT)
        op = f0_code(tank_tt, bank, table_tt)
        g_total = 1.0 / op.rp
        if op.g_bank <= BANK_LOSS_TARGET * g_total:
            chosen = bank
            break
    if chosen is None:
        raise SizingError("target not reachable: no bank switch meets the loss target")
    return chosen


# the pair: the Gm0 of the target Q (eq. 3 and 4)

@dataclass(frozen=True)
class PairPoint:
    vgs: float
    current: float     # one transistor
    gm: float
    gds: float
    capacitance: float  # per side: Cgg + Cdd + Cgd + Cdg, drain and gate in antiphase

    @property
    def gm0(self):
        return tank.gm0(self.gm, self.gds)


def pair_point(table, length, width, vgs):
    """One transistor of the cross-coupled pair: gate and drain sit at vdd, so VDS = VGS, and its source at vdd - VGS."""
    def value(column):
        return table.value(column, length, vgs, vgs, VDD - vgs) * width
    return PairPoint(vgs=vgs, current=value("id_w"), gm=value("gm_w"), gds=value("gds_w"),
                     capacitance=value("cgg_w") + value("cdd_w") + value("cgd_w") + value("cdg_w"))


def pair_at_current(table, length, width, current):
    if current <= 0.0:
        return PairPoint(0.0, 0.0, 0.0, 0.0, pair_point(table, length, width, 0.0).capacitance)
    vgs = solve_increasing(lambda v: pair_point(table, length, width, v).current, current,
                           table.vgs[0], table.vgs[-1], f"pair current {current * 1e6:.1f} uA at W {width} um")
    return pair_point(table, length, width, vgs)


def pair_at_gm0(table, length, width, gm0):
    top = min(table.vgs[-1], 1.0)
    vgs = solve_increasing(lambda v: pair_point(table, length, width, v).gm0, gm0,
                           table.vgs[0], top, f"pair Gm0 {gm0 * 1e3:.3f} mS at W {width} um, L {length} um")
    return pair_point(table, length, width, vgs)


def pair_cubic(table, length, width, tail):
    """The pair's differential current against the tank's differential voltage v, as g1 v + g3 v^3.

    M1's gate sits at vdd - v/2 and its drain at vdd + v/2, M2's the other way round, and the
    common source where their currents add to the tail. A fifth-order term is fitted too, over
    +/- SWING_FIT, so that it does not fold into g3.
    """
    def currents(v):
        def one(vs, sign):
            return table.current(length, VDD + sign * v / 2.0 - vs, VDD - sign * v / 2.0 - vs, vs) * width

        vs = solve_increasing(lambda x: -(one(x, 1.0) + one(x, -1.0)), -tail, 0.0, VDD,
                              f"pair source at {tail * 1e6:.0f} uA")
        return 0.5 * (one(vs, 1.0) - one(vs, -1.0))

    points = numpy.linspace(-SWING_FIT, SWING_FIT, 31)
    values = [currents(v) for v in points]
    g1, g3, _ = numpy.linalg.lstsq(numpy.stack([points, points ** 3, points ** 5], axis=1), values, rcond=None)[0]
    return float(g1), float(g3)


def x_at(tank_state, op, table, length, width, tail):
    point = pair_at_current(table, length, width, tail / 2.0)
    return point.gm0 * op.rp, point


def q_at(op, x):
    return tank.q_enh(op.q0, x / op.rp, op.rp)


# the tail DAC: Gm0 set by a code, since eq. 10 magnifies its error

def cascode_source(table, current, ncas, vds):
    """Source of a cascode unit with its gate at ncas, bulk at vss."""
    return solve_increasing(lambda vs: vs + saturated_vgs(table, CASCODE_L, CASCODE_W, current, vds, vs), ncas,
                            0.0, ncas, "cascode source")


def unit_current(table, iref, switch_width):
    """One unit's current: the mirror drain sits under the reference diode's VDS = VGS, so it carries less."""
    current = iref * I_UNIT
    nb = diode_vgs(table, MIRROR_L, UNIT_W, current)
    source = cascode_source(table, current, nb + NCAS_ABOVE_NB, CASCODE_VDS)
    ron = 1.0 / (table.value("gds_w", DAC_SWITCH_L, 0.0, VDD - source, source) * switch_width)
    drain = source - current * ron
    return current * table.value("id_w", MIRROR_L, drain, nb) / table.value("id_w", MIRROR_L, nb, nb)


def unit_currents(tables, switch_width):
    return {(corner.name, iref): unit_current(tables[corner.name], iref, switch_width)
            for corner in CORNERS for iref in (IREF_LOW, 1.0, IREF_HIGH)}


def dac_switch_width(tables):
    """Bit switch between the mirror and its cascode: drop under 10 mV at ss_cold, 1.14 V, Iref 20% high."""
    table = tables["ss_cold"]
    current = IREF_HIGH * I_UNIT
    ncas = diode_vgs(table, MIRROR_L, UNIT_W, current) + NCAS_ABOVE_NB
    drain = cascode_source(table, current, ncas, CASCODE_VDS)
    for step in range(1, 41):
        width = step * 0.5
        ron = 1.0 / (table.value("gds_w", DAC_SWITCH_L, 0.0, VDD_MIN - drain, drain) * width)
        if current * ron <= DAC_SWITCH_DROP:
            return width, ron
    raise SizingError("target not reachable: no DAC bit switch meets its drop")


def headroom(candidate, tables, tail, switch_ron, iref):
    """Mirror and cascode margins at ss_cold, 1.14 V, at a tail current."""
    table = tables["ss_cold"]
    current = iref * I_UNIT
    pair = pair_at_current(table, candidate.length, candidate.width, tail / 2.0)
    tail_node = VDD_MIN - pair.vgs
    nb = diode_vgs(table, MIRROR_L, UNIT_W, current)
    ncas = nb + NCAS_ABOVE_NB
    source = cascode_source(table, current, ncas, CASCODE_VDS)
    source = cascode_source(table, current, ncas, max(tail_node - source, 0.05))
    drain = source - current * switch_ron
    mirror_margin = drain - vdsat(table, MIRROR_L, nb, drain)
    cascode_margin = tail_node - source - vdsat(table, CASCODE_L, ncas - source, max(tail_node - source, 0.05))
    return {"tail": tail_node, "nb": nb, "ncas": ncas, "mirror_drain": drain,
            "mirror_margin": mirror_margin, "cascode_margin": cascode_margin}


def code_for_q(candidate, tables, corner_name, q_target, iref=1.0):
    """Lowest code whose Q reaches the target on the stable branch, or the nearer of it and the one below."""
    table = tables[corner_name]
    op = candidate.ops[corner_name]
    previous = None
    for code in range(2 ** DAC_BITS):
        tail = candidate.tail(corner_name, code, iref)
        x, point = x_at(candidate.tanks[corner_name], op, table, candidate.length, candidate.width, tail)
        q = q_at(op, x) if x < 1.0 else math.inf
        if q >= q_target:
            if previous and abs(previous[1] - q_target) < abs(q - q_target):
                return previous
            return code, q, tail, x, point
        previous = (code, q, tail, x, point)
    raise SizingError(f"target not reachable: Q {q_target:g} at {corner_name} is past the top code")


def q_step(candidate, tables, corner_name, code, iref=1.0):
    table = tables[corner_name]
    op = candidate.ops[corner_name]
    qs = []
    for c in (code, code + 1):
        x, _ = x_at(candidate.tanks[corner_name], op, table, candidate.length, candidate.width,
                    candidate.tail(corner_name, c, iref))
        qs.append(q_at(op, x) if x < 1.0 else math.inf)
    return qs[1] - qs[0]


# a candidate core: the pair, with the bank, the tanks and the DAC base it leads to

@dataclass
class Candidate:
    length: float
    width: float
    fingers: int
    bank: Bank
    tanks: dict
    ops: dict
    base: int
    c_pair: float
    units: dict           # (corner, Iref factor): one unit's current
    lsb: int = 1          # mirror units a code step

    def tail(self, corner_name, code, iref=1.0):
        return (self.base + self.lsb * code) * self.units[(corner_name, iref)]


def build(inductor, tables, wires, length, width, fingers, units, lsb=1):
    table_tt = tables["tt"]
    c_pair = pair_point(table_tt, length, width, 0.5).capacitance
    bank = None
    for _ in range(8):
        tank_tt = make_tank(inductor, CORNERS[0], c_pair, wires)
        bank = design_bank(tank_tt, table_tt)
        op = f0_code(tank_tt, bank, table_tt)
        x = tank.gm0_rp_for(op.q0, Q_TARGET)
        if x <= 0.0:
            raise SizingError(f"target not reachable: Q {Q_TARGET:g} is not above the tank's Q0 {op.q0:.2f}")
        point = pair_at_gm0(table_tt, length, width, x / op.rp)
        if abs(point.capacitance - c_pair) < 1e-18:
            break
        c_pair = point.capacitance
    tanks, ops = {}, {}
    for corner in CORNERS:
        tanks[corner.name] = make_tank(inductor, corner, c_pair, wires)
        ops[corner.name] = f0_code(tanks[corner.name], bank, tables[corner.name])
    base = 0
    for count in range(0, 64):
        worst = max(x_at(tanks[c.name], ops[c.name], tables[c.name], length, width,
                         count * units[(c.name, IREF_HIGH)])[0]
                    for c in CORNERS)
        if worst > X_BOTTOM_MAX:
            break
        base = count
    return Candidate(length, width, fingers, bank, tanks, ops, base, c_pair, units, lsb)


# checks

def range_ok(candidate, tables):
    for corner in CORNERS:
        x, _ = x_at(candidate.tanks[corner.name], candidate.ops[corner.name], tables[corner.name],
                    candidate.length, candidate.width, candidate.tail(corner.name, TOP_CODE, IREF_LOW))
        if x < X_TOP_MIN:
            return False
    return True


def headroom_ok(candidate, tables, switch_ron):
    """The DAC's devices at least HEADROOM_MIN over Vdsat at ss_cold, 1.14 V, at the Q = 80 code, Iref 20% high."""
    try:
        code80 = code_for_q(candidate, tables, "ss_cold", Q_STRETCH, IREF_HIGH)[0]
    except SizingError:
        return False
    head = headroom(candidate, tables, candidate.tail("ss_cold", code80, IREF_HIGH), switch_ron, IREF_HIGH)
    return min(head["mirror_margin"], head["cascode_margin"]) >= HEADROOM_MIN


def q_steps(candidate, tables):
    """Each corner's largest Q step at its Q = 30 code, over Iref 20% low, nominal and 20% high."""
    steps = {}
    for corner in CORNERS:
        worst = 0.0
        for iref in (IREF_LOW, 1.0, IREF_HIGH):
            code = code_for_q(candidate, tables, corner.name, Q_TARGET, iref)[0]
            worst = max(worst, q_step(candidate, tables, corner.name, code, iref))
        steps[corner.name] = worst
    return steps


def bank_margins(candidate, tables):
    """The bank's f0 at codes 0 and 31 at tt, and its spare codes below and above the corners' f0 codes."""
    tank_tt = candidate.tanks["tt"]
    top_f = at_code(tank_tt, candidate.bank, tables["tt"], 0).frequency
    bottom_f = at_code(tank_tt, candidate.bank, tables["tt"], 2 ** BANK_BITS - 1).frequency
    codes = [candidate.ops[c.name].code for c in CORNERS]
    return top_f, bottom_f, min(codes), 2 ** BANK_BITS - 1 - max(codes)


def bank_ok(candidate, tables):
    top_f, bottom_f, spare_low, spare_high = bank_margins(candidate, tables)
    return (top_f >= F0 * (1 + BANK_SPAN) and bottom_f <= F0 * (1 - BANK_SPAN)
            and min(spare_low, spare_high) >= SPARE_CODES)


def c_par_of(candidate, tables):
    tank_tt = candidate.tanks["tt"]
    return tank_tt.c_inductor + tank_tt.c_other + candidate.bank.parasitic(tables["tt"], CORNERS[0], F0)


@dataclass
class Linearity:
    gm_id: float
    vov_eff: float        # 2 / (gm/ID)
    g3: float             # differential, A/V^3
    r_enh: float          # differential, at f0
    swing: float          # tank amplitude a tone at the intercept, V differential
    v_pin: float          # source amplitude a tone at the intercept, V differential
    iip3_dbm: float


def linearity(candidate, tables, corner_name, code, gm_in=GM_IN_GM):
    """Two-tone intercept of the trimmed filter, the pair's IM3 weighed against the enhanced tank."""
    table = tables[corner_name]
    op = candidate.ops[corner_name]
    tail = candidate.tail(corner_name, code)
    x, point = x_at(candidate.tanks[corner_name], op, table, candidate.length, candidate.width, tail)
    q = q_at(op, x)
    r_enh = tank.differential_resistance(op.rp) * q / op.q0
    _, g3 = pair_cubic(table, candidate.length, candidate.width, tail)
    swing = tank.ip3_swing(g3, tank.lorentz(r_enh, q, F0, 3.0 * TONE_OFFSET))
    v_pin = swing / (gm_in * tank.lorentz(r_enh, q, F0, TONE_OFFSET))
    gm_id = point.gm / point.current
    return Linearity(gm_id, 2.0 / gm_id, g3, r_enh, swing, v_pin, tank.available_dbm(v_pin, R_SOURCE))


# the choice: the best two-tone intercept within the budgets

@dataclass
class Trial:
    lsb: int
    length: float
    candidate: object     # None where no width meets the range and the headroom
    c_par: float = 0.0
    q_step: float = 0.0
    current: float = 0.0
    iip3: object = None
    refused: str = ""


def narrowest(inductor, tables, wires, units, switch_ron, length, lsb):
    """The narrowest pair whose top Q code passes Gm0 Rp = 1.1 at every corner and whose tail
    leaves the DAC its headroom: both grow with W, so a bisection on the width grid finds it."""
    def at(step):
        width = step * PAIR_W_STEP
        fingers = pair_fingers(width)
        return build(inductor, tables, wires, length, on_grid_width(width, fingers), fingers, units, lsb)

    def ok(candidate):
        return range_ok(candidate, tables) and headroom_ok(candidate, tables, switch_ron)

    low, high = 4, PAIR_W_COUNT
    found = at(high)
    if not ok(found):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        candidate = at(middle)
        if ok(candidate):
            high, found = middle, candidate
        else:
            low = middle
    return found


def choose_core(inductor, tables, wires, units, switch_ron):
    """Pair and DAC for the best two-tone intercept at tt within the budgets.

    For each pair length and DAC step, the narrowest pair that the range and the headroom allow
    runs at the lowest gm/ID, so the largest Vov_eff; the bank's range and spare codes (what
    C_par protects), the Q step and the core current then accept or refuse it. Of those
    accepted, the highest predicted IIP3 wins, the least capacitance on a tie.
    """
    trials = []
    for lsb in DAC_LSB_UNITS:
        for length in (l for l in PAIR_LENGTHS if l in tables["tt"].lengths):
            candidate = narrowest(inductor, tables, wires, units, switch_ron, length, lsb)
            trial = Trial(lsb, length, candidate)
            trials.append(trial)
            if candidate is None:
                trial.refused = "no width meets the range and the headroom"
                continue
            code30, _, tail30, _, _ = code_for_q(candidate, tables, "tt", Q_TARGET)
            trial.c_par = c_par_of(candidate, tables)
            trial.q_step = max(q_steps(candidate, tables).values())
            trial.current = tail30
            trial.iip3 = linearity(candidate, tables, "tt", code30)
            if not bank_ok(candidate, tables):
                trial.refused = "bank range or spare codes"
            elif trial.q_step > Q_STEP_MAX:
                trial.refused = "Q step"
            elif tail30 > CORE_CURRENT_MAX:
                trial.refused = "core current"
    accepted = [t for t in trials if t.candidate is not None and not t.refused]
    if not accepted:
        raise SizingError("target not reachable from the tables: no pair and DAC step meets the range, "
                          "the headroom and the budgets")
    best = max(accepted, key=lambda t: (round(t.iip3.iip3_dbm, 2), -t.c_par))
    return best.candidate, trials


# the chosen core at every corner

def predict(candidate, tables, units, dac_width, dac_ron, trials):
    """Codes, checks and two-tone intercepts of the chosen core, for the netlists and the report."""
    code30, _, tail30, _, _ = code_for_q(candidate, tables, "tt", Q_TARGET)
    point = pair_at_current(tables["tt"], candidate.length, candidate.width, tail30 / 2.0)
    rows = []
    steps = q_steps(candidate, tables)
    worst_step = max(steps.values())
    for corner in CORNERS:
        op = candidate.ops[corner.name]
        code, q_code, tail, x30, point30 = code_for_q(candidate, tables, corner.name, Q_TARGET)
        code80 = code_for_q(candidate, tables, corner.name, Q_STRETCH)[0]
        x_top = x_at(candidate.tanks[corner.name], op, tables[corner.name], candidate.length, candidate.width,
                     candidate.tail(corner.name, TOP_CODE, IREF_LOW))[0]
        x_zero = x_at(candidate.tanks[corner.name], op, tables[corner.name], candidate.length, candidate.width,
                      candidate.tail(corner.name, 0, IREF_HIGH))[0]
        rows.append({"name": corner.name, "bank": op.code, "f0": op.frequency, "rp": op.rp, "q0": op.q0,
                     "code30": code, "tail30": tail, "q30": q_code, "step": steps[corner.name], "code80": code80,
                     "x_top": x_top, "x_zero": x_zero, "x30": x30, "gm0_30": point30.gm0})

    tank_tt = candidate.tanks["tt"]
    bank = candidate.bank
    ops = [at_code(tank_tt, bank, tables["tt"], code) for code in range(2 ** BANK_BITS)]
    top_f, bottom_f, spare_low, spare_high = bank_margins(candidate, tables)
    step_f0 = max(abs(a.frequency - b.frequency) for a, b in zip(ops, ops[1:])
                  if min(a.frequency, b.frequency) <= F0 * 1.0 + 60e6 and max(a.frequency, b.frequency) >= F0 - 60e6)
    step_max = max(a.frequency - b.frequency for a, b in zip(ops, ops[1:]))
    loss_share_f0 = max(candidate.ops[c.name].g_bank * candidate.ops[c.name].rp for c in CORNERS)
    loss_share_all = max(op.g_bank * op.rp for op in ops)
    c_par = c_par_of(candidate, tables)
    code80_cold = code_for_q(candidate, tables, "ss_cold", Q_STRETCH, IREF_HIGH)[0]
    head = headroom(candidate, tables, rows[2]["tail30"], dac_ron, 1.0)
    head80 = headroom(candidate, tables, candidate.tail("ss_cold", code80_cold, IREF_HIGH), dac_ron, IREF_HIGH)
    drawn_over = DRAWN_PAIR_C + DRAWN_BANK_C - REPLACED_C
    x_top_min = min(r["x_top"] for r in rows)
    x_zero_max = max(r["x_zero"] for r in rows)
    checks = [
        ("bank range at tt", f"{top_f / F0 - 1:+.1%} to {bottom_f / F0 - 1:+.1%}", f"beyond +/-{BANK_SPAN:.0%}",
         top_f >= F0 * (1 + BANK_SPAN) and bottom_f <= F0 * (1 - BANK_SPAN)),
        ("bank step near f0 at tt", f"{step_f0 / 1e6:.1f} MHz", f"<= {BANK_STEP_MAX / 1e6:g} MHz", step_f0 <= BANK_STEP_MAX),
        ("bank step, largest (code 0)", f"{step_max / 1e6:.1f} MHz", "", None),
        ("spare bank codes at the corners", f"{spare_low} below, {spare_high} above", f">= {SPARE_CODES} each end",
         min(spare_low, spare_high) >= SPARE_CODES),
        ("bank loss at the f0 code, worst corner", f"{loss_share_f0:.1%} of the tank's", f"<= {BANK_LOSS_BUDGET:.0%}",
         loss_share_f0 <= BANK_LOSS_BUDGET),
        ("bank loss, worst code at tt", f"{loss_share_all:.1%} of the tank's", f"<= {BANK_LOSS_BUDGET:.0%}",
         loss_share_all <= BANK_LOSS_BUDGET),
        ("C_par a side, with the drawn core", f"{c_par * 1e15:.0f} fF", f"<= {C_PAR_MAX * 1e15:.0f} fF",
         c_par <= C_PAR_MAX),
        ("drawn core over the marked loads it replaced, a side", f"{drawn_over * 1e15:.1f} fF",
         f"<= {DRAWN_OVER_MAX * 1e15:.0f} fF", drawn_over <= DRAWN_OVER_MAX),
        ("Q0 with every load at tt", f"{candidate.ops['tt'].q0:.2f}", ">= 12", candidate.ops["tt"].q0 >= 12.0),
        ("Gm0 Rp at the top code, Iref -20%, worst corner", f"{x_top_min:.2f}", "> 1.0", x_top_min > 1.0),
        ("Gm0 Rp at code 0, Iref +20%, worst corner", f"{x_zero_max:.2f}", "< 0.3", x_zero_max < 0.3),
        ("Q step at Q = 30, worst corner and Iref", f"{worst_step:.2f}", f"<= {Q_STEP_MAX:g}", worst_step <= Q_STEP_MAX),
        ("neg_gm + tail_dac current at Q = 30, tt", f"{tail30 * 1e3:.3f} mA", f"<= {CORE_CURRENT_MAX * 1e3:g} mA",
         tail30 <= CORE_CURRENT_MAX),
        ("mirror drain over Vdsat, ss_cold, 1.14 V, Q = 80 code", f"{head80['mirror_margin'] * 1e3:.0f} mV", ">= 50 mV",
         head80["mirror_margin"] >= 0.05),
        ("cascode drain over Vdsat, ss_cold, 1.14 V, Q = 80 code", f"{head80['cascode_margin'] * 1e3:.0f} mV", ">= 50 mV",
         head80["cascode_margin"] >= 0.05),
        ("tail node, ss_cold, 1.14 V, Q = 30 code", f"{head['tail']:.3f} V", "", None),
    ]
    bank_codes = sorted({0, 2 ** BANK_BITS - 1, *(r["bank"] for r in rows)})
    first = Candidate(FIRST_CUT_L, FIRST_CUT_W, FIRST_CUT_FINGERS, candidate.bank,
                      candidate.tanks, candidate.ops, candidate.base, candidate.c_pair, units, 1)
    first_code = code_for_q(first, tables, "tt", Q_TARGET)[0]
    return {"code30": code30, "point": point, "tail30": tail30, "corners": rows, "checks": checks,
            "bank_codes": bank_codes, "dac_switch_width": dac_width, "dac_switch_ron": dac_ron, "trials": trials,
            "linearity": linearity(candidate, tables, "tt", code30),
            "first_pair": linearity(first, tables, "tt", first_code),
            "first_cut": linearity(first, tables, "tt", first_code, GM_IN_GM_FIRST)}
