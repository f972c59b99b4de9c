"""qbpf's tank relation at f0, per side, with each term from the blocks' own simulations at one
corner (model/tank.py states every equation once):

    Rpl, Rpc, Lp, Cp   the inductor's pi-model at the corner's temperature and at f0      (eq. 1)
    Rp    = Rpl // Rpc // R_bank // R_gm,out // R_buf,in     1/R = Re(Y) of each block at f0
    C_PC  = Im(Y_bank) / w0
    C_par = Cp + (Im(Y_pair) + Im(Y_gm,out) + Im(Y_buf,in) + Im(Y_wires)) / w0            (eq. 5)
    Gm0   = -Re(Y_pair) at f0, at the Q code's tail current                                (eq. 4)
    f0    = 1 / (2 pi sqrt(Lp (C_PC + C_par))), every term read at this f0
    Q0    = Rp / (w0 Lp),  Q = Q0 / (1 - Gm0 Rp)                                           (eq. 3)
    gain  = Gm_in R_enh A_buf,  R_enh = Rp / (1 - Gm0 Rp)
    en^2  = (2 (4kT/Rp_passive + In_pair^2 + In_gm^2) (R_enh A)^2 + Vn_buf^2) / (P gain)^2  (eqs. 7, 8)

Y is each block's admittance seen from one side (twice its differential admittance). Only the
inductor and the bank are passive, so 4kT/R is their noise; the pair's and gm_in's losses are
inside their own short-circuit noise currents from .noise.
"""

import math
from dataclasses import dataclass

from model import tank
from model.qbpf import ModelError

# where the search for f0 starts; it converges to the relation's own f0 from anywhere on the grid
START = 2.442e9
ROUNDS = 50
SETTLED_HZ = 1.0


@dataclass(frozen=True)
class Terms:
    """The relation at its own f0, per side (ohm, H, F, S)."""
    f0: float
    rpl: float
    rpc: float
    r_bank: float
    r_gm_out: float
    r_buffer_in: float
    rp: float
    lp: float
    cp: float
    c_pc: float
    c_pair: float
    c_gm_out: float
    c_buffer_in: float
    c_wires: float
    c_par: float
    gm0: float
    q0: float
    gm0_rp: float
    q: float
    r_enh: float
    gm_in: float
    a_buf: float
    gain: float
    noise: float      # V/rtHz against the source's open-circuit voltage


def side(blocks, name, frequency):
    return tank.side_admittance(blocks.at(name, frequency))


def terms_at(blocks, inductor, frequency):
    """Every term with each block read at the frequency."""
    rs = tank.resistance_at(inductor["rs"], inductor["tc1"], blocks.celsius)
    parallel = tank.pi_to_parallel(inductor["ls"], rs, inductor["csub"], inductor["rsub"], frequency)
    rpl, rpc = tank.side_resistance(parallel.rpl), tank.side_resistance(parallel.rpc)
    lp, cp = tank.side_inductance(parallel.lp), tank.side_capacitance(parallel.cp)

    bank, pair = side(blocks, "bank", frequency), side(blocks, "pair", frequency)
    gm_out, buffer_in = side(blocks, "gm_out", frequency), side(blocks, "buffer_in", frequency)
    wires = side(blocks, "wires", frequency)
    r_bank = tank.loss_resistance(bank.real)
    r_gm_out = tank.loss_resistance(gm_out.real)
    r_buffer_in = tank.loss_resistance(buffer_in.real)
    rp = tank.parallel_resistance(rpl, rpc, r_bank, r_gm_out, r_buffer_in)
    if not 0.0 < rp < math.inf:
        raise ModelError(f"the tank's losses sum to Rp = {rp:g} ohm at {frequency / 1e9:.4f} GHz")

    c_pc = tank.capacitance_of(bank.imag, frequency)
    c_pair = tank.capacitance_of(pair.imag, frequency)
    c_gm_out = tank.capacitance_of(gm_out.imag, frequency)
    c_buffer_in = tank.capacitance_of(buffer_in.imag, frequency)
    c_wires = tank.capacitance_of(wires.imag, frequency)
    c_par = tank.total_capacitance(cp, c_pair, c_gm_out, c_buffer_in, c_wires)
    if c_pc + c_par <= 0.0:
        raise ModelError(f"no capacitance on the tank at {frequency / 1e9:.4f} GHz")

    gm0 = -pair.real
    gm0_rp = gm0 * rp
    if gm0_rp == 1.0:
        raise ModelError("Gm0 Rp = 1: the relation has no Q")
    q0 = tank.q0(rp, lp, frequency)
    q = tank.q_enh(q0, gm0, rp)
    r_enh = tank.enhanced_resistance(rp, gm0)

    gm_in = abs(tank.side_transconductance(blocks.at("gm", frequency)))
    a_buf = abs(blocks.at("buffer_gain", frequency))
    pins = abs(blocks.at("pins", frequency))
    passive = tank.parallel_resistance(rpl, rpc, r_bank)
    current = (tank.resistor_noise(passive, blocks.celsius) + tank.side_noise(blocks.at("pair_noise", frequency).real)
               + tank.side_noise(blocks.at("gm_noise", frequency).real))
    density = tank.input_noise(current, abs(r_enh), gm_in, a_buf, pins, blocks.at("buffer_noise", frequency).real)
    if current < 0 or density < 0:
        raise ModelError("a noise density is negative")
    return Terms(f0=frequency, rpl=rpl, rpc=rpc, r_bank=r_bank, r_gm_out=r_gm_out, r_buffer_in=r_buffer_in, rp=rp,
                 lp=lp, cp=cp, c_pc=c_pc, c_pair=c_pair, c_gm_out=c_gm_out, c_buffer_in=c_buffer_in, c_wires=c_wires,
                 c_par=c_par, gm0=gm0, q0=q0, gm0_rp=gm0_rp, q=q, r_enh=r_enh, gm_in=gm_in, a_buf=a_buf,
                 gain=tank.gain(gm_in, abs(r_enh), a_buf), noise=math.sqrt(density))


def solve(blocks, inductor, start=START):
    """The relation at its own f0: Lp and every admittance read at the f0 that they give."""
    frequency = start
    for _ in range(ROUNDS):
        terms = terms_at(blocks, inductor, frequency)
        following = tank.resonance(terms.lp, terms.c_pc + terms.c_par)
        if abs(following - frequency) <= SETTLED_HZ:
            return terms_at(blocks, inductor, following)
        frequency = following
    raise ModelError(f"the relation's f0 did not settle in {ROUNDS} rounds")


def q_with(base, **changes):
    """The relation's Q with some terms replaced (Rp's parts, Gm0, or Lp and f0),
    the rest kept: which term moves Q between two runs."""
    values = {name: getattr(base, name) for name in ("rpl", "rpc", "r_bank", "r_gm_out", "r_buffer_in", "gm0", "lp", "f0")}
    values.update(changes)
    rp = tank.parallel_resistance(values["rpl"], values["rpc"], values["r_bank"], values["r_gm_out"],
                                  values["r_buffer_in"])
    if values["gm0"] * rp == 1.0:
        raise ModelError("Gm0 Rp = 1: the relation has no Q")
    return tank.q_enh(tank.q0(rp, values["lp"], values["f0"]), values["gm0"], rp)
