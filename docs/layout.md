# The drawn core

layout/draw_core.py draws neg_gm, tail_dac and cap_bank into build/gds/NAME.gds (`make layout`). Each
block reads its devices and sizes from its netlist in ip/, so the drawing follows the sizing
procedure; devices are the kit's PCells, made by KLayout in batch and placed by gdstk, and the
wiring is a fixed arrangement in a few loops. Every port is labelled on its metal in the top
cell. Each block passes the kit's DRC and LVS in its own configuration (signoff/NAME.toml), and
every bench of the filter simulates its extraction.

## neg_gm

The netlist gives two devices, A (d tp, g tn) and B (d tn, g tp), of equal W, L and ng.
Each is split into its ng unit fingers, W/ng wide, and the 2 ng fingers stand in two rows
of ng, one kit nmos PCell a row, so that fingers share their diffusion:

    upper row   A B B A A B B A A B B A      (ng = 12; ng = 10 would read AABBAABBAA)
    lower row   B A A B B A A B B A A B      the upper row turned half a turn, A and B exchanged

A strip between two fingers of one device is their shared drain; across a source strip
(tail) the device changes. The upper row is a palindrome, so the lower row is its
complement under the same fingers: each device's centroid is at the centre in x, and in y
too when ng is a multiple of 4, which the sizing procedure chooses for the pair (with another
even ng, A has one pair more in the upper row and B in the lower; an odd ng leaves the
centroids under a finger pitch apart). The whole drawing is one half and
that half turned by 180 degrees about the centre, with tp and tn exchanged, so tp and tn see
the same wiring and the same devices, capacitor for capacitor.

Section through the upper half (the lower half is its turn):

    ptap ring (vss)                                     Metal1 over pSD Activ
    gate track, far:  gates of A (tn)  -> right spine   Metal2, 0.5 um above the near one
    gate track, near: gates of B (tp)  -> left spine    Metal2 over the poly contacts
    drain track:      drains of A (tp) -> left spine    Metal2 over the fingers, spread
    source track:     tail             -> centre column Metal2, between tp's and tn's
    drain track:      drains of B (tn) -> right spine   Metal2

The spines are Metal3 over the end dummies (tp left, tn right), the tail column is Metal3 at
the centre, and each row end has a one-finger dummy on its own Activ with gate, source and
drain on vss, which LVS drops.

## tail_dac

The netlist gives, for the base and each bit, a mirror (gate nb), a switch (gate qcK, vdd for
the base) at the mirror's drain and a cascode (gate ncas) up to tail, each one device of ng
units. Every unit is drawn as one column of three kit nmos PCells of one finger each:

    tail rail   Metal1-3, the cascodes' left strips rise to it; Metal4 columns take it down
    ncas bus    poly along the row, over the cascodes' gate ends
    cascode     right strip = s, the switch's left strip below it
    switch      right strip = m, the mirror's drain below it; gate by a poly contact at left
    mirror      left strip = vss
    nb bus      poly along the row, a poly stub to each unit's gate
    ptap row    vss, Metal1 over pSD Activ

A bit's units are one device each in LVS only if their inner nodes are one net, as in the
netlist, so each unit's m, s and gate go down or up a Metal2 stub of their own to a Metal3
track of that net, which runs along the row over the devices; a Metal4 column joins a net's
tracks in every row, and the gate columns end at the top edge as the ports qcK and vdd.

Units sit in R rows of C slots, odd by odd when the units are odd, R chosen for the squarest
outline. Each group's units lie in pairs turned half a turn about the
array's centre, so each group's centroid is the centre; an odd unit takes the centre slot
(the LSB). The pairs are dealt out from the centre outwards, each to the group that is
furthest behind its share, so that every large group spans all radii. The slots left over
are the farthest pairs, and they and one column at each row end hold dummy mirrors with
gate, source and drain on vss, which LVS drops. Every unit has the same orientation.

nb and ncas enter each poly bus by a contact at both row ends, under a Metal4 spine on each
side; Metal5 bars at the top join the two spines of each. tail leaves on a Metal5 strap
along the bottom edge, vss is the ptap ring and its rows.

## cap_bank

The bank is mirrored about a vertical tp/tn axis at x = 0: tp on the left, tn on the right.

      tp rail |  xcf1 (top plate tp)  ><  xcf2 (top plate tn)   | tn rail    fixed pair, crossed
      tp rail |  cp4 ==a4 strap| switch 4 |b4 strap== cn4       | tn rail
              |   ...                                           |            bits 4 .. 0 down
      tp rail |  cp0 ==a0 strap| switch 0 |b0 strap== cn0       | tn rail
      ------------------ vss bus: substrate tie across the bank ------------------
      fc4 rg4 ------------------|g lines|------------------ rg3 fc3    gate resistors
      ra0 (two halves) ----| a0 ... |vss| ... b0 |---- rb0 (two halves)  bias resistors, bit 0 first
      ...

Bits: each MIM's bottom plate (Metal5) goes out on a tab as tall as the plate to a TopVia1 array
of three columns 1.64 um beyond its top plate (under the rail for bit 4), and a TopMetal1 tab
carries it on to the rail; its top plate (TopMetal1) goes in on a bridge to the strap of its
switch. Switches: each is two halves of ng/2 fingers, turned so that the fingers cross the axis;
a strips run out left and b strips right onto Metal1 spines. Each spine carries a via bar along
the whole switch: Via1 to Via4 arrays of four columns, Metal2 to Metal4 over them and Metal5 out
under the strap, whose two TopVia1 columns run the bar's length, so every finger has cuts beside
it. The lower half gives its even strips to b and the upper half to a, so a and b have the same
diffusion. Gates: poly down both sides of each half, contacted between the halves. Substrate ties
lie between the bits and along the vss bus. Lines: a and b on Metal3 in channels beside the bars,
gates and vss on Metal2 over the switches. The fixed MIMs, three times as tall as wide, sit side by
side above the switches; each one's bottom plate crosses the centre gap on a tab half a plate tall
over a TopVia1 array of four columns into the other's top plate, so tp and tn meet only there, and
each top plate reaches its rail on a bridge as tall as the plate, narrowed to 3.5 um where it
crosses its own bottom plate's rim. The ports tp and tn are labelled on the rails where the fixed
pair's bridges meet them.

### Series paths

Every resistance in series with a MIM or a switch is tank loss that the capacitance-only
extraction cannot see (design review DR13). The paths below are computed from the drawing's cut
counts (layout/cap_bank.py records them as it draws) with the rc extraction's typical values:
Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm, diffusion contact 17 ohm, Metal5 0.088 and TopMetal1
0.018 ohm a square. A switch's figures are one side (a or b); the path in series with the
channel is twice that. The sizing procedure counts the same paths (the sizing record, Drawn paths).

| bit | switch W, ng | Via1-Via4 cuts a level, a side | TopVia1 under the strap | bar and TopVia1, a side | PCell strips and contacts, a side | bar, TopVia1 and 0.13 ohm of bridge, both sides, over Ron | MIM: tab, cuts and bridge |
|---|---|---|---|---|---|---|---|
| 0 | 7.2 um, 4 | 32 | 4 | 1.68 ohm | 1.35 ohm | 3.9% of 92 ohm | 0.25 ohm, 12 TopVia1 |
| 1 | 14.4 um, 8 | 52 | 10 | 0.91 ohm | 0.81 ohm | 4.5% of 46 ohm | 0.21 ohm, 15 TopVia1 |
| 2 | 28.8 um, 16 | 88 | 18 | 0.53 ohm | 0.45 ohm | 5.8% of 23 ohm | 0.15 ohm, 24 TopVia1 |
| 3 | 57.6 um, 30 | 160 | 36 | 0.29 ohm | 0.25 ohm | 7.2% of 11.5 ohm | 0.11 ohm, 36 TopVia1 |
| 4 | 115.4 um, 58 | 300 | 70 | 0.15 ohm | 0.13 ohm | 9.8% of 5.7 ohm | 0.09 ohm, 51 TopVia1 |
| fixed | | | | | | | 0.16 ohm a MIM, 33 TopVia1 a crossing |

The drawn wiring adds 3.9% to 9.8% of each bit's Ron; with the PCell's own strips and contacts,
which any drawing of the device carries, the path is 6.9% to 14.5% of Ron. Each MIM's own path is
0.09 to 0.25 ohm. The rc extraction agrees within 0.15 ohm a side (bit 0 3.20 ohm a side from its
MIM's top plate to its fingers, bit 4 0.47 ohm; each fixed MIM 0.15 ohm port to port, and the
bridge that both fixed MIMs' currents share 0.024 ohm). The rails add their length to each bit's
path to its port: 0.52 ohm for bit 0 at the foot of the rail, 0.18 ohm for bit 4.

Before the via bars (design review DR13), each MIM reached its rail through one TopVia1 (2.7 to
4.2 ohm to the port) and each switch node through single-cut pillars every 2 um (2.8 to 40 ohm a
side, about 0.9 Ron for both sides).

### Extracted loss and the other blocks on rc

The bank's loss row, `signoff run signoff/cap_bank.toml` (extracted rc), against the same bench
on the capacitance extraction (a scratch copy of the configuration without its [[cell]] entry,
`signoff run build/cap_bank_c.toml --only spec`, not committed):

| corner | f0 code | loss a side, rc | loss a side, c | limit | step, rc |
|---|---|---|---|---|---|
| tt | 14 | 137.7 uS | 109.2 uS | 187.3 uS | 10.95 MHz |
| ss_hot | 6 | 119.4 uS | 96.5 uS | 187.3 uS | 12.39 MHz |
| ff_cold | 24 (23 on c) | 175.5 uS | 110.6 uS | 187.3 uS | 10.42 MHz |

The drawing before the via bars read 439.3, 409.7 and 461.9 uS on rc at tt, ss_hot and ff_cold
(`signoff run signoff/cap_bank.toml`, extracted rc).

neg_gm and tail_dac on rc, once (scratch copies of signoff/neg_gm.toml and signoff/tail_dac.toml
with `parasitics = "rc"` on their [[cell]], run as `signoff run build/neg_gm_rc.toml -j 2` and
`signoff run build/tail_dac_rc.toml -j 2`, not committed), beside their own runs on c
(`signoff run signoff/neg_gm.toml -j 2`, `signoff run signoff/tail_dac.toml -j 2`):

| block | row | c | rc |
|---|---|---|---|
| neg_gm | Gm0 a side, tt, ss_hot, ff_cold | 0.991, 0.955, 1.057 mS | 0.987, 0.952, 1.053 mS |
| tail_dac | worst step, tt, samples 1, 2 and 3 of 10 | 0.101, 0.097, 0.164 LSB | 0.104, 0.099, 0.166 LSB |

neg_gm passes on rc, its Gm0 0.4% lower. The DAC's rc run was stopped after three of its ten
samples (each took 7 to 14 minutes on its rc netlist against under a minute on c); those three
move by 0.002 to 0.003 LSB against the 0.5 LSB limit, and its c run's worst of ten is 0.244 LSB.
The DAC without mismatch then ran on rc at all three corners (`signoff sim build/tail_dac_rc.toml
step --corner tt,ss_hot,ff_cold --samples 0`): worst step 0.0029, 0.0024 and 0.0036 LSB, full
scale 633.2, 629.8 and 636.0 uA. The other seven mismatch samples were not run on rc.

The filter's benches stay on the capacitance extraction. As a check of the re-sized bank, the ac
and q80 benches ran once with the bank on rc (a scratch copy of signoff/qbpf.toml with
`parasitics = "rc"` on its cap_bank entry, `signoff sim build/qbpf_bank_rc.toml ac --corner tt`,
not committed) beside signoff/qbpf.toml itself (`signoff sim signoff/qbpf.toml ac --corner tt`):

| bench, corner | bank on c | bank on rc |
|---|---|---|
| ac, tt | fc 14, qc 23, f0 error -1.54 MHz, Q 29.89, gain 16.04 dB | fc 14, qc 24, -1.44 MHz, Q 29.75, 16.00 dB |
| ac, ss_hot | fc 6, qc 45, f0 error +1.86 MHz, Q 29.84, gain 14.54 dB | fc 6, qc 47, +2.01 MHz, Q 30.29, 14.67 dB |
| q80, ss_hot | qc 77, Q 78.7 | qc 79, Q 81.0 |

Design review DR13 found the Q = 30 code at ss_hot at 64 and the Q = 80 code at 99 with the bank on
rc before the via bars; the sizing record lists the predicted codes against the DAC's top (127).
