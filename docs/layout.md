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

Bits: each MIM's bottom plate (Metal5) goes out on a short tab to its rail, its top plate
(TopMetal1) in on a bridge to the strap of its switch. Switches: each is two halves of ng/2
fingers, turned so that the fingers cross the axis; a strips run out left and b strips right
onto Metal1 spines, which sparse pillars (Via1 to TopVia1) tie to a TopMetal1 strap along the
whole switch, so that Ron gains no bus and the a and b nodes carry little metal. The lower half
gives its even strips to b and the upper half to a, so a and b have the same diffusion. Gates:
poly down both sides of each half, contacted between the halves. Substrate ties lie between the
bits and along the vss bus. Lines: a and b on Metal3 in channels beside the spines, gates and vss
on Metal2 over the switches. The fixed MIMs sit side by side above the switches; each one's
bottom plate crosses the centre gap into the other's top plate, so tp and tn meet only there.
