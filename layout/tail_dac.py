"""tail_dac: the tail DAC as one common-centroid array of unit stacks, from ip/tail_dac.sp (docs/layout.md)."""

import math

import gdstk

from layout import kit

NAME = "tail_dac"

CUT = 0.19                  # Via1..Via4 side (V1.a)
PAD = CUT + 2 * 0.05        # metal around one cut, 0.05 on every side (V1.c1, M2.c1 ...)
LONG_PAD = 0.5              # a lone pad's length: 0.29 x 0.5 meets the least areas (M1.d 0.09, M2.d 0.144)
MIN_LINE = 0.75             # a 0.2 wide Metal2 or Metal3 piece at least this long (M2.d, M3.d 0.144 um2, and the grid)
LINE = 0.2                  # Metal2 stubs, Metal3 tracks, Metal4 columns (M2.a): a cut fits with 0.005 (M2.c)
PITCH = LINE + 0.21         # tracks and stubs at their least space (M3.b)
CONT = 0.16                 # contact side (Cnt.a)
POLY_PAD = CONT + 2 * 0.07  # poly around a contact (Cnt.d)
BUS = POLY_PAD              # poly bus height: one contact fits at its ends
ACTIV_SPACE = 0.21          # Act.b
POLY_SPACE = 0.18           # Gat.b
POLY_ACTIV = 0.07           # Gat.d
CONT_ACTIV = 0.14           # contact on poly to Activ (Cnt.e)
M1_SPACE = 0.18             # M1.b
RAIL_H = 0.8                # tail rail Metal1-3: two rows of cuts under each tail column
PTAP_H = 0.36               # a row's ptap: one contact 0.1 in from each side, as the kit's ptap1
RING_W = 0.5                # ptap ring width
TAIL_COLUMN = 0.8           # Metal4 tail columns: 2 x 2 Via3 on each rail
TAIL_COLUMNS = 4            # about 0.17 mA each at full scale, over 4 Via3 a rail
STRAP_H = 2.0               # Metal5 tail strap along the bottom edge, the tail port
BAR_H = 0.5                 # Metal5 bars joining the nb and ncas spines


def up(value):
    """Up to the next grid point, so that a least distance stays met."""
    return math.ceil(round(value / kit.GRID, 6)) * kit.GRID


def um(value):
    return f"{value:g}u"


# the netlist: groups of units ------------------------------------------------------------

class Group:
    """The base or one bit: its mirror, switch and cascode, and its nets."""

    def __init__(self, mirror, switch, cascode, units):
        self.mirror, self.switch, self.cascode = mirror, switch, cascode
        self.units = units
        self.m = mirror.nodes[0]          # mirror drain = switch source
        self.s = switch.nodes[0]          # switch drain = cascode source
        self.gate = switch.nodes[1]       # qcK, or vdd for the base
        self.nets = (self.m, self.s, self.gate)


def groups(sub):
    """Follow each mirror on nb to its switch and cascode; units from W over the unit W."""
    mirrors = [d for d in sub.devices if d.nodes[1] == "nb" and d.nodes[0] != "nb"]
    chains = []
    for mirror in mirrors:
        switch = next(d for d in sub.devices if d.nodes[2] == mirror.nodes[0] and d is not mirror)
        cascode = next(d for d in sub.devices if d.nodes[2] == switch.nodes[0] and d.nodes[1] == "ncas")
        if cascode.nodes[0] != "tail":
            raise ValueError(f"{cascode.name} does not reach tail")
        chains.append((mirror, switch, cascode))
    unit = {}
    for role in range(3):
        per_finger = {round(chain[role].params["w"] / chain[role].params.get("ng", 1), 6) for chain in chains}
        lengths = {chain[role].params["l"] for chain in chains}
        if len(lengths) != 1:
            raise ValueError(f"{sub.name}: units of unequal L {sorted(lengths)}")
        unit[role] = (min(per_finger), lengths.pop())
    found = []
    for chain in chains:
        counts = {round(chain[role].params["w"] / unit[role][0], 6) for role in range(3)}
        units = counts.pop()
        if counts or abs(units - round(units)) > 1e-6:
            raise ValueError(f"{chain[0].name}: mirror, switch and cascode are not whole units alike")
        found.append(Group(*chain, int(round(units))))
    # the base first, then the bits from the LSB
    found.sort(key=lambda g: (g.gate != "vdd", g.units, g.gate))
    return found, unit


# the arrangement -------------------------------------------------------------------------

def turned(slot, rows, cols):
    return (rows - 1 - slot[0], cols - 1 - slot[1])


def arrange(counts, rows, cols, pitch_x, pitch_y):
    """Group index (or None for a dummy) in each slot (row, column); common centroid."""
    total = sum(counts)
    slots = [(r, c) for r in range(rows) for c in range(cols)]
    middle = ((rows - 1) / 2, (cols - 1) / 2)

    def distance(slot):
        return ((slot[0] - middle[0]) * pitch_y) ** 2 + ((slot[1] - middle[1]) * pitch_x) ** 2

    centre = [s for s in slots if turned(s, rows, cols) == s]
    pairs = sorted({tuple(sorted((s, turned(s, rows, cols)))) for s in slots if turned(s, rows, cols) != s},
                   key=lambda p: (round(distance(p[0]), 6), p))
    grid = {}
    spare = rows * cols - total
    if spare < 0 or spare % 2:
        raise ValueError(f"{rows} x {cols} slots for {total} units")
    for pair in pairs[len(pairs) - spare // 2:]:
        for slot in pair:
            grid[slot] = None
    pairs = pairs[:len(pairs) - spare // 2]
    odd = [g for g, n in enumerate(counts) if n % 2]
    odd.sort(key=lambda g: counts[g])
    if centre:
        grid[centre[0]] = odd.pop(0)
    while odd:   # odd units left over: two groups share the nearest pair, one unit each side
        pair = pairs.pop(0)
        grid[pair[0]], grid[pair[1]] = odd.pop(0), odd.pop(0)
    need = [n // 2 for n in counts]
    share = [max(n, 1) for n in need]
    for pair in pairs:
        g = max((g for g in range(len(counts)) if need[g]),
                key=lambda g: (need[g] / share[g], counts[g], -g))
        need[g] -= 1
        grid[pair[0]] = grid[pair[1]] = g
    return grid


# drawing helpers -------------------------------------------------------------------------

def cut(cell, layer, cx, cy):
    """One cut centred at (cx, cy)."""
    kit.rect(cell, layer, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)


def pad(cell, layer, cx, cy, size=PAD):
    kit.rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def poly_contact(cell, cx, cy):
    """A contact on poly with its poly around it (Cnt.d); Metal1 is the caller's."""
    pad(cell, "GatPoly", cx, cy, POLY_PAD)
    pad(cell, "Cont", cx, cy, CONT)


def bus_tap(cell, cx, cy):
    """A poly bus's end up to its Metal4 spine: contact, then Via1 to Via3 on pads long enough in x."""
    poly_contact(cell, cx, cy)
    for layer in ("Metal1", "Metal2", "Metal3"):
        kit.rect(cell, layer, cx - LONG_PAD / 2, cy - PAD / 2, cx + LONG_PAD / 2, cy + PAD / 2)
    for layer in ("Via1", "Via2", "Via3"):
        cut(cell, layer, cx, cy)


def ptap(cell, x0, y0, x1, y1):
    """A substrate tie drawn as the kit's ptap1: pSD Activ under the Substrate mark, a row of contacts, Metal1."""
    kit.rect(cell, "Activ", x0, y0, x1, y1)
    kit.rect(cell, "Substrate", x0, y0, x1, y1)
    kit.rect(cell, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)     # pSD.c1
    kit.rect(cell, "Metal1", x0, y0, x1, y1)
    contact = kit.Cut("Cont", CONT, 0.18, 0.07, 0.05)                      # Cnt.b
    kit.cut_array(cell, contact, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)  # 0.1 in: Cnt.c 0.07, Cnt.g2 0.09


class Device:
    """A PCell's boxes: Activ, gate poly, left and right Metal1 strips."""

    def __init__(self, cell):
        self.cell = cell
        self.activ = kit.bbox(cell, "Activ")
        self.poly = kit.bbox(cell, "GatPoly")
        strips = kit.shapes(cell, "Metal1")
        self.left, self.right = strips[0], strips[-1]
        self.w = self.activ[3] - self.activ[1]


# the block -------------------------------------------------------------------------------

def draw(library):
    sub = kit.read_subckt(NAME)
    found, unit = groups(sub)
    counts = [g.units for g in found]
    total = sum(counts)

    names = {0: "tail_dac_mirror", 1: "tail_dac_switch", 2: "tail_dac_cascode"}
    made = kit.pcells({names[role]: ("nmos", {"w": um(unit[role][0]), "l": um(unit[role][1]), "ng": 1})
                       for role in range(3)})
    mirror, switch, cascode = (Device(made[names[role]]) for role in range(3))

    # --- one unit column, x from the mirror's Activ, y from the mirror's Activ bottom
    xs = mirror.right[0] - switch.right[0]            # switch's right strip on the mirror's drain strip: m
    xc = xs + switch.left[0] - cascode.right[0]       # cascode's right strip on the switch's left strip: s
    m_bar = (min(mirror.right[0], xs + switch.right[0]), max(mirror.right[2], xs + switch.right[2]))
    s_bar = (min(xs + switch.left[0], xc + cascode.right[0]), max(xs + switch.left[2], xc + cascode.right[2]))
    tail_strip = (xc + cascode.left[0], xc + cascode.left[2])
    vss_strip = (mirror.left[0], mirror.left[2])
    m_x = (m_bar[0] + m_bar[1]) / 2                   # Metal2 stubs over the bars
    s_x = (s_bar[0] + s_bar[1]) / 2
    # switch gate contact left of the s bar: its stub a pitch away, its Metal1 pad 0.18 off the bar
    g_x = min(s_x - PITCH - 0.04, s_bar[0] - M1_SPACE - PAD / 2)
    g_x = math.floor(round(g_x / kit.GRID, 6)) * kit.GRID

    ext = mirror.activ[1] - mirror.poly[1]            # poly end cap of the PCells (0.18)
    y_gate = up(mirror.w + ext + POLY_SPACE)           # switch gate poly clear of the mirror's poly
    y_sw = up(y_gate + POLY_PAD + max(POLY_ACTIV, CONT_ACTIV - 0.07))
    y_cas = up(y_sw + switch.w + max(ACTIV_SPACE, ext + POLY_ACTIV))
    y_ncas = up(y_cas + cascode.w + ext - 0.03)        # bus overlaps the cascodes' gate ends
    y_via = y_gate + POLY_PAD / 2                      # m and gate cuts on the gate's level
    y_svia = (y_sw + switch.w + y_cas) / 2             # s cut between switch and cascode

    # row section, from the row's bottom edge (the rail below it, or the ring)
    y_ptap = 0.3                                       # 0.22 clear of the rail below (M1.e)
    y_nb = up(y_ptap + PTAP_H + M1_SPACE + (PAD - POLY_PAD) / 2 + 0.02)   # nb contact's Metal1 clear of the ptap's
    y_m = up(y_nb + BUS + POLY_SPACE + ext)            # mirror Activ: gate end 0.18 over the bus, dummies stay off
    first_track = 0.3

    pitch_x = up(max(mirror.activ[2], xs + switch.activ[2]) - min(0, xc) + ACTIV_SPACE)
    pitch_x = max(pitch_x, up(m_x + PAD / 2 - vss_strip[0] + M1_SPACE))

    def row_height(tracks):
        """Tail rail's bottom and the row pitch: above the cascodes' strips and 0.3 over the top track."""
        top_tracks = first_track + PITCH * (tracks - 1) + LINE + 0.3
        rail = max(y_m + y_cas + cascode.w + M1_SPACE, top_tracks)
        return up(rail), up(rail + RAIL_H)

    # --- choose rows: odd by odd when the units are odd (the LSB at the centre), squarest outline
    best = None
    for rows in range(1, 12):
        cols = math.ceil(total / rows)
        if total % 2 and (rows % 2 == 0 or cols % 2 == 0):
            if rows % 2 == 0:
                continue
            cols += 1
        if not total % 2 and (rows * cols) % 2:
            cols += 1
        grid = arrange(counts, rows, cols, pitch_x, 11.0)     # a row pitch to weigh distances by
        tracks = max(len({n for c in range(cols) if grid[(r, c)] is not None for n in found[grid[(r, c)]].nets})
                     for r in range(rows))
        _, height = row_height(tracks)
        width = (cols + 2) * pitch_x + 6.2          # dummies, contacts, spines, ring: as drawn below
        score = (abs(math.log(width / (rows * height + 4.6))), rows * cols)
        if best is None or score < best[0]:
            best = (score, rows, cols, height)
    _, rows, cols, pitch_y = best
    grid = arrange(counts, rows, cols, pitch_x, pitch_y)
    row_nets = []
    for r in range(rows):
        present = sorted({grid[(r, c)] for c in range(cols)} - {None})
        row_nets.append([n for g in present for n in found[g].nets])
    tracks = max(len(n) for n in row_nets)
    y_rail, pitch_y = row_height(tracks)

    top = gdstk.Cell(NAME)
    for device in (mirror, switch, cascode):
        library.add(device.cell)

    # --- outline in x: ring, ncas and nb contacts, dummy column, columns, and the same mirrored
    ring_in_x0 = RING_W
    x_ncas_l = ring_in_x0 + 0.6
    x_nb_l = x_ncas_l + 0.6
    x_dummy_l = up(x_nb_l + 0.6 - vss_strip[0] - min(0, xc))
    x_col0 = x_dummy_l + pitch_x
    x_dummy_r = x_col0 + cols * pitch_x
    x_nb_r = up(x_dummy_r + mirror.activ[2] + 0.6 - (mirror.activ[2] - mirror.right[2]))
    x_ncas_r = x_nb_r + 0.6
    ring_in_x1 = x_ncas_r + 0.6
    width = ring_in_x1 + RING_W

    ring_in_y0 = STRAP_H + RING_W
    rows_y = [ring_in_y0 - y_ptap + r * pitch_y for r in range(rows)]    # the first ptap row on the ring (pSD.b)
    ring_in_y1 = rows_y[-1] + pitch_y + 0.3                             # 0.22 over the last rail (M1.e)

    # --- ptap ring on vss
    ptap(top, 0, STRAP_H, width, ring_in_y0)
    ptap(top, 0, ring_in_y1, width, ring_in_y1 + RING_W)
    ptap(top, 0, ring_in_y0 - 0.01, RING_W, ring_in_y1 + 0.01)
    ptap(top, ring_in_x1, ring_in_y0 - 0.01, width, ring_in_y1 + 0.01)

    row_tracks = []   # each row: net -> [y of its track, x of the cuts on it]

    def mirror_at(x, y):
        top.add(gdstk.Reference(mirror.cell, (x, y)))

    def dummy(x, y):
        """A mirror with gate, source and drain on vss: its strips down to the ptap, its gate up to a bar."""
        mirror_at(x, y)
        y0 = y - y_m + y_ptap
        gx = (mirror.poly[0] + mirror.poly[2]) / 2
        cy = y + mirror.w + CONT_ACTIV + CONT / 2
        kit.rect(top, "Metal1", x + mirror.left[0], y0, x + mirror.left[2], cy)
        kit.rect(top, "Metal1", x + mirror.right[0], y0, x + mirror.right[2], cy)
        kit.rect(top, "GatPoly", x + mirror.poly[0], y + mirror.w, x + mirror.poly[2], cy + POLY_PAD / 2)
        pad(top, "Cont", x + gx, cy, CONT)
        kit.rect(top, "Metal1", x + mirror.left[0], cy - CONT / 2 - 0.05, x + mirror.right[2], cy + CONT / 2 + 0.05)

    for r in range(rows):
        y0 = rows_y[r]
        ym = y0 + y_m
        nets = row_nets[r]
        track_y = {net: y0 + first_track + LINE / 2 + i * PITCH for i, net in enumerate(nets)}
        reach = {net: [] for net in nets}
        row_tracks.append({net: (track_y[net], reach[net]) for net in nets})

        # ptap row and vss rail, across to the ring
        ptap(top, RING_W, y0 + y_ptap, ring_in_x1, y0 + y_ptap + PTAP_H)
        # nb bus: poly under the mirrors' gate ends, a stub up to each active unit's gate
        kit.rect(top, "GatPoly", x_nb_l - POLY_PAD / 2, y0 + y_nb, x_nb_r + POLY_PAD / 2, y0 + y_nb + BUS)
        # ncas bus over the cascodes' gate ends
        yc = ym + y_ncas
        kit.rect(top, "GatPoly", x_ncas_l - POLY_PAD / 2, yc, x_ncas_r + POLY_PAD / 2, yc + BUS)
        for x, y in ((x_nb_l, y0 + y_nb + BUS / 2), (x_nb_r, y0 + y_nb + BUS / 2),
                     (x_ncas_l, yc + BUS / 2), (x_ncas_r, yc + BUS / 2)):
            bus_tap(top, x, y)
        # tail rail, Metal1 to Metal3
        yr = y0 + y_rail
        rail = (x_col0 + min(0, xc), yr,
                x_col0 + (cols - 1) * pitch_x + max(mirror.activ[2], xs + switch.activ[2]), yr + RAIL_H)
        for layer in ("Metal1", "Metal2", "Metal3"):
            kit.rect(top, layer, *rail)
        for via in kit.CUTS[:2]:
            kit.cut_array(top, via, rail[0] + 0.05, rail[1] + 0.05, rail[2] - 0.05, rail[3] - 0.05)

        dummy(x_dummy_l, ym)
        dummy(x_dummy_r, ym)
        for c in range(cols):
            x = x_col0 + c * pitch_x
            g = grid[(r, c)]
            if g is None:
                dummy(x, ym)
                continue
            group = found[g]
            mirror_at(x, ym)
            top.add(gdstk.Reference(switch.cell, (x + xs, ym + y_sw)))
            top.add(gdstk.Reference(cascode.cell, (x + xc, ym + y_cas)))
            # gate stub from the nb bus
            kit.rect(top, "GatPoly", x + mirror.poly[0], y0 + y_nb + BUS - 0.01, x + mirror.poly[2], ym - ext + 0.01)
            # source strip down to the ptap
            kit.rect(top, "Metal1", x + vss_strip[0], y0 + y_ptap, x + vss_strip[1], ym + mirror.w)
            # m: mirror drain up to the switch; s: switch down from the cascode; tail strip up to the rail
            kit.rect(top, "Metal1", x + m_bar[0], ym, x + m_bar[1], ym + y_sw + switch.w)
            kit.rect(top, "Metal1", x + s_bar[0], ym + y_sw, x + s_bar[1], ym + y_cas + cascode.w)
            kit.rect(top, "Metal1", x + tail_strip[0], ym + y_cas, x + tail_strip[1], yr + 0.01)
            # switch gate: poly from its gate end left to a contact, clear of the switch's Activ by 0.07
            kit.rect(top, "GatPoly", x + g_x - POLY_PAD / 2, ym + y_gate,
                     x + xs + switch.poly[2], ym + y_gate + POLY_PAD)
            if y_sw - ext > y_gate + POLY_PAD:
                kit.rect(top, "GatPoly", x + xs + switch.poly[0], ym + y_gate + POLY_PAD - 0.01,
                         x + xs + switch.poly[2], ym + y_sw - ext + 0.01)
            poly_contact(top, x + g_x, ym + y_via)
            kit.rect(top, "Metal1", x + g_x - LONG_PAD + PAD / 2, ym + y_via - PAD / 2,     # long enough for M1.d
                     x + g_x + PAD / 2, ym + y_via + PAD / 2)
            # the three inner nodes, each by Via1 onto its stub
            for net, sx, sy in ((group.gate, g_x, y_via), (group.m, m_x, y_via), (group.s, s_x, y_svia)):
                cx, cy = x + sx, ym + sy
                pad(top, "Metal1", cx, cy)
                cut(top, "Via1", cx, cy)
                ty = track_y[net]
                lo, hi = min(cy, ty) - CUT / 2 - 0.05, max(cy, ty) + CUT / 2 + 0.05
                if hi - lo < MIN_LINE:      # a short stub grows on past its Via1
                    lo = hi - MIN_LINE if ty > cy else lo
                    hi = lo + MIN_LINE
                kit.rect(top, "Metal2", cx - LINE / 2, lo, cx + LINE / 2, hi)
                cut(top, "Via2", cx, ty)
                reach[net].append(cx)

    # --- Metal4 columns: one per net that spans rows or leaves as a port, and the tail columns
    gate_nets = [g.gate for g in found]
    inner = [n for g in found for n in (g.m, g.s)
             if sum(1 for r in range(rows) if n in row_nets[r]) > 1]
    nets_up = gate_nets + inner
    slots = len(nets_up) + TAIL_COLUMNS
    span = cols * pitch_x
    positions = [up(x_col0 + (i + 0.5) * span / slots) for i in range(slots)]
    tail_slots = {round((k + 0.5) * slots / TAIL_COLUMNS - 0.5) for k in range(TAIL_COLUMNS)}
    tail_x = [positions[i] for i in sorted(tail_slots)]
    net_x = dict(zip(nets_up, [positions[i] for i in range(slots) if i not in tail_slots]))

    y_top = ring_in_y1 + RING_W + 0.8 + BAR_H
    bar_nb = (ring_in_y1 + RING_W + 0.8, y_top)
    bar_ncas = (ring_in_y1, ring_in_y1 + BAR_H)

    # extend every track to its column and drop Via3 there
    for r in range(rows):
        for net, (ty, cuts) in row_tracks[r].items():
            lo, hi = min(cuts), max(cuts)
            if net in net_x:
                lo, hi = min(lo, net_x[net]), max(hi, net_x[net])
                cut(top, "Via3", net_x[net], ty)
            if hi - lo < MIN_LINE - PAD:
                lo, hi = (lo + hi) / 2 - (MIN_LINE - PAD) / 2, (lo + hi) / 2 + (MIN_LINE - PAD) / 2
            kit.rect(top, "Metal3", lo - CUT / 2 - 0.05, ty - LINE / 2, hi + CUT / 2 + 0.05, ty + LINE / 2)
    for net, x in net_x.items():
        ys = [row_tracks[r][net][0] for r in range(rows) if net in row_tracks[r]]
        lo = min(ys) - CUT / 2 - 0.05
        hi = y_top if net in gate_nets else max(ys) + CUT / 2 + 0.05
        kit.rect(top, "Metal4", x - LINE / 2, lo, x + LINE / 2, hi)
        if net in gate_nets:
            kit.label(top, "Metal4", net, x, y_top - 0.1)

    # tail: columns from the top rail down to the strap along the bottom edge
    strap = (x_col0, 0, x_col0 + span, STRAP_H)
    kit.rect(top, "Metal5", *strap)
    kit.label(top, "Metal5", "tail", (strap[0] + strap[2]) / 2, STRAP_H / 2)
    for x in tail_x:
        x0, x1 = x - TAIL_COLUMN / 2, x + TAIL_COLUMN / 2
        kit.rect(top, "Metal4", x0, 0, x1, rows_y[-1] + y_rail + RAIL_H)
        kit.cut_array(top, kit.CUTS[3], x0 + 0.05, 0.05, x1 - 0.05, STRAP_H - 0.05)
        for r in range(rows):
            yr = rows_y[r] + y_rail
            kit.cut_array(top, kit.CUTS[2], x0 + 0.05, yr + 0.05, x1 - 0.05, yr + RAIL_H - 0.05)

    # nb and ncas: spines on both sides, joined by Metal5 bars above the ring
    for name, xl, xr, bar in (("nb", x_nb_l, x_nb_r, bar_nb), ("ncas", x_ncas_l, x_ncas_r, bar_ncas)):
        low = rows_y[0] + (y_nb + BUS / 2 if name == "nb" else y_m + y_ncas + BUS / 2) - PAD / 2
        for x in (xl, xr):
            kit.rect(top, "Metal4", x - LINE / 2, low, x + LINE / 2, bar[1])
            kit.via_stack(top, x - CUT / 2, bar[1] - 0.05 - CUT, x + CUT / 2, bar[1] - 0.05, "Metal4", "Metal5")
        kit.rect(top, "Metal5", xl - PAD / 2, bar[0], xr + PAD / 2, bar[1])
        kit.label(top, "Metal5", name, xl, (bar[0] + bar[1]) / 2)

    kit.label(top, "Metal1", "vss", RING_W / 2, STRAP_H + RING_W / 2)
    return top
