"""neg_gm: the cross-coupled pair, common-centroid, drawn from ip/neg_gm.sp (docs/layout.md)."""

import math

import gdstk

from layout import kit

NAME = "neg_gm"

CUT = 0.19                    # Via1/Via2 side
PAD = CUT + 2 * 0.05          # metal around one cut: 0.05 endcap on every side (V1.c1, M2.c1)
TRACK_SPACE = 0.21            # Metal2 tracks of 0.29 at their least space (M2.b)
GATE_TRACK_SPACE = 0.5        # tp's gate track to tn's: tp-tn coupling counts twice a side, so 0.5 rather than 0.21
INSET = 0.03                  # top drain pad 0.03 inside the finger: 0.21 below the near gate track (M2.b)
ACTIV_SPACE = 0.21            # dummy Activ to the row's Activ (Act.b)
ROW_HALF_GAP = 0.27           # centre to a row's Activ: poly ends 0.18 out, then 0.18 apart (Gat.c, Gat.b)
POLY_PAD = 0.16 + 2 * 0.07    # poly around a gate contact (Cnt.d)
CONT_LOW = 0.24               # gate contact above Activ: >= 0.14 (Cnt.e), and its Metal1 pad 0.18 clear of the strips' ends
GATE_M1_LOW = 0.18            # gate Metal1 starts 0.18 above the Metal1 strips, which end at Activ (M1.b)
RING = 0.5                    # ptap ring width: one contact across, 0.17 in from each side
RING_CLEAR = 0.5              # ring to the devices: pSD 0.3 from gates (pSD.j), Metal1 0.22 from lines (M1.e)
RING_OVER_TRACKS = 0.3        # ring above the far gate track's top


def grid(value):
    """Up to the next grid point, so that a least distance stays met."""
    return math.ceil(round(value / kit.GRID, 6)) * kit.GRID


def um(value):
    return f"{value:g}u"


def pair_of_devices(circuit):
    """A and B: equal sizes, each one's drain the other's gate, one source and one bulk."""
    if len(circuit.devices) != 2:
        raise ValueError(f"{circuit.name} has {len(circuit.devices)} devices; the pair has two")
    a, b = circuit.devices
    d_a, g_a, s_a, b_a = a.nodes
    d_b, g_b, s_b, b_b = b.nodes
    if (d_a, g_a, s_a, b_a) != (g_b, d_b, s_b, b_b):
        raise ValueError(f"{a.name} and {b.name} are not a cross-coupled pair")
    if a.model != b.model or a.params != b.params:
        raise ValueError(f"{a.name} and {b.name} differ: {a.model} {a.params}, {b.model} {b.params}")
    return a, b


def row_pattern(fingers):
    """The upper row: which device (0 = A, 1 = B) each gate is, and which strips are drains.

    Strips alternate source and drain. Two gates about a drain are one device; across a source
    the device changes (finger-level ABBA). With an even count the centre strip is a drain, so
    the row reads the same from both ends.
    """
    first_drain = (fingers // 2) % 2 if fingers % 2 == 0 else 0
    drain = [j % 2 == first_drain for j in range(fingers + 1)]
    gates = [0]
    for i in range(1, fingers):
        gates.append(gates[-1] if drain[i] else 1 - gates[-1])
    return gates, drain


def via(cell, x, y, low, high):
    """One cut centred at (x, y) from metal low to metal high, with 0.29 square pads."""
    h = CUT / 2
    kit.via_stack(cell, x - h, y - h, x + h, y + h, low, high)


def draw(library):
    circuit = kit.read_subckt(NAME)
    a, b = pair_of_devices(circuit)
    tp, tn = a.nodes[0], b.nodes[0]            # A's drain, B's drain
    tail, vss = a.nodes[2], a.nodes[3]
    width, length, fingers = a.params["w"], a.params["l"], int(round(a.params.get("ng", 1)))
    finger = round(width / fingers, 2)          # the PCell draws fingers on the 10 nm grid
    if abs(finger * fingers / width - 1) > 0.005:
        raise ValueError(f"W/ng = {width / fingers:.4f} um is {finger} um on the 10 nm grid: "
                         f"{100 * (finger * fingers / width - 1):+.2f}% of W")

    made = kit.pcells({
        f"{NAME}_row": ("nmos", {"w": um(round(finger * fingers, 3)), "l": um(length), "ng": fingers}),
        f"{NAME}_dummy": ("nmos", {"w": um(finger), "l": um(length), "ng": 1}),
    })
    row, dummy = made[f"{NAME}_row"], made[f"{NAME}_dummy"]
    strips = kit.shapes(row, "Metal1")
    gates = kit.shapes(row, "GatPoly")
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"the nmos PCell drew {len(gates)} gates and {len(strips)} strips for ng = {fingers}")
    row_w = kit.bbox(row, "Activ")[2]
    dummy_w = kit.bbox(dummy, "Activ")[2]
    d_strips = kit.shapes(dummy, "Metal1")
    d_gate = kit.shapes(dummy, "GatPoly")[0]

    pattern, drain = row_pattern(fingers)

    # upper row: Activ from x0 to -x0, y0 to y1; tracks counted down from the top of the fingers
    x0 = -row_w / 2
    # over the fingers: tp's drains, tail, tn's drains, so that tail stands between tp and tn;
    # spread over the finger, or at least space below it for narrow fingers
    space = max(TRACK_SPACE, math.floor(round((finger - 2 * INSET - 3 * PAD) / 2 / kit.GRID, 6)) * kit.GRID)
    y_low = finger - INSET - 3 * PAD - 2 * space    # the lowest pad's foot, from the row's foot
    y0 = grid(max(ROW_HALF_GAP, 0.105 - min(0.0, y_low)))  # a pad below the fingers keeps Metal2 0.21 apart
    y1 = y0 + finger
    y_top = y1 - INSET - PAD / 2
    track = {
        "gate_far": y1 + GATE_M1_LOW + PAD / 2 + PAD + GATE_TRACK_SPACE,
        "gate_near": y1 + GATE_M1_LOW + PAD / 2,
        "drain_a": y_top,
        "source": y_top - (PAD + space),
        "drain_b": y_top - 2 * (PAD + space),
    }
    gate_track = {0: "gate_far", 1: "gate_near"}    # A's gates (tn) far, B's gates (tp) near
    drain_track = {0: "drain_a", 1: "drain_b"}
    net_of_track = {"gate_far": a.nodes[1], "gate_near": b.nodes[1], "drain_a": tp, "drain_b": tn, "source": tail}

    dummy_x = x0 - ACTIV_SPACE - dummy_w            # left dummy's Activ; the right one is the turn of the lower row's
    spine_left = dummy_x + dummy_w / 2              # tp spine over the left dummy; tn's is at -spine_left
    ring_x = dummy_x - RING_CLEAR                   # inner edge of the ring, left
    ring_y = track["gate_far"] + PAD / 2 + RING_OVER_TRACKS  # inner edge of the ring, top

    half = gdstk.Cell(f"{NAME}_half")
    half.add(gdstk.Reference(row, (x0, y0)))
    half.add(gdstk.Reference(dummy, (dummy_x, y0)))           # the upper row's two dummies; the turn
    half.add(gdstk.Reference(dummy, (-x0 + ACTIV_SPACE, y0)))  # draws the lower row's

    vias = {name: [] for name in track}

    # gates: a poly pad and contact above the fingers, Metal1 up to the device's gate track
    for i, (gx0, _, gx1, _) in enumerate(gates):
        gx = x0 + (gx0 + gx1) / 2
        name = gate_track[pattern[i]]
        kit.rect(half, "GatPoly", gx - POLY_PAD / 2, y1 + CONT_LOW - 0.07, gx + POLY_PAD / 2, y1 + CONT_LOW + 0.23)
        kit.rect(half, "Cont", gx - 0.08, y1 + CONT_LOW, gx + 0.08, y1 + CONT_LOW + 0.16)
        top = max(track[name] + PAD / 2, y1 + GATE_M1_LOW + 0.33)   # >= 0.09 um2 of Metal1 (M1.d)
        kit.rect(half, "Metal1", gx - PAD / 2, y1 + GATE_M1_LOW, gx + PAD / 2, top)
        via(half, gx, track[name], "Metal1", "Metal2")
        vias[name].append(gx)

    # strips: drains to their device's drain track, sources to the source track
    for j, (sx0, sy0, sx1, _) in enumerate(strips):
        sx = x0 + (sx0 + sx1) / 2
        if drain[j]:
            device = pattern[j - 1] if j > 0 else pattern[j]
            name = drain_track[device]
        else:
            name = "source"
        if track[name] - PAD / 2 < y0 + sy0:        # narrow fingers: the strip reaches down to its pad
            kit.rect(half, "Metal1", x0 + sx0, track[name] - PAD / 2, x0 + sx1, y0 + sy0)
        via(half, sx, track[name], "Metal1", "Metal2")
        vias[name].append(sx)

    # tracks run to their spine: tp's to the left, tn's to the right, tail's stays under the centre column
    for name, xs in vias.items():
        if not xs:
            continue
        net = net_of_track[name]
        lo, hi = min(xs), max(xs)
        if net == tp:
            lo = spine_left
        elif net == tn:
            hi = -spine_left
        else:
            lo, hi = min(lo, 0.0), max(hi, 0.0)
        y = track[name]
        kit.rect(half, "Metal2", lo - PAD / 2, y - PAD / 2, hi + PAD / 2, y + PAD / 2)
        if net in (tp, tn):
            via(half, lo if net == tp else hi, y, "Metal2", "Metal3")
        else:
            via(half, 0.0, y, "Metal2", "Metal3")

    # tp spine: from the lower row's tp tracks (the turn of the upper row's tn tracks) to the upper row's
    up = [track[n] for n in track if net_of_track[n] == tp and vias[n]]
    down = [track[n] for n in track if net_of_track[n] == tn and vias[n]]
    kit.rect(half, "Metal3", spine_left - PAD / 2, -max(down) - PAD / 2, spine_left + PAD / 2, max(up) + PAD / 2)

    # tail column: from the centre up through the ring; the turn draws the lower half
    kit.rect(half, "Metal3", -PAD / 2, 0.0, PAD / 2, ring_y + RING)

    # dummies: gate contact like the others, and one Metal1 sheet over strips and contact up to the ring (vss)
    for dx in (dummy_x, -x0 + ACTIV_SPACE):
        gx = dx + (d_gate[0] + d_gate[2]) / 2
        kit.rect(half, "GatPoly", gx - POLY_PAD / 2, y1 + CONT_LOW - 0.07, gx + POLY_PAD / 2, y1 + CONT_LOW + 0.23)
        kit.rect(half, "Cont", gx - 0.08, y1 + CONT_LOW, gx + 0.08, y1 + CONT_LOW + 0.16)
        kit.rect(half, "Metal1", dx + d_strips[0][0], y0, dx + d_strips[-1][2], ring_y)

    # ptap ring: the top and left sides here, the bottom and right in the turn
    outer = -ring_x + RING
    taps = kit.pcells({
        f"{NAME}_tap_h": ("ptap1", {"w": um(round(2 * outer, 3)), "l": um(RING)}),
        f"{NAME}_tap_v": ("ptap1", {"w": um(RING), "l": um(round(2 * ring_y, 3))}),
    })
    half.add(gdstk.Reference(taps[f"{NAME}_tap_h"], (-outer, ring_y)))
    half.add(gdstk.Reference(taps[f"{NAME}_tap_v"], (ring_x - RING, -ring_y)))
    kit.rect(half, "Metal1", -outer, ring_y, outer, ring_y + RING)
    kit.rect(half, "Metal1", ring_x - RING, -ring_y, ring_x, ring_y)

    top = gdstk.Cell(NAME)
    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, rotation=math.pi))
    top.flatten()
    top.remove(*top.labels)                     # the PCells' texts: no ports

    kit.label(top, "Metal3", tp, spine_left, 0.0)
    kit.label(top, "Metal3", tn, -spine_left, 0.0)
    kit.label(top, "Metal3", tail, 0.0, 0.0)
    kit.label(top, "Metal1", vss, ring_x - RING / 2, 0.0)
    return top
