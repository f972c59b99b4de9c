"""cap_bank: the switched capacitor bank, mirrored about the tp/tn axis, from ip/cap_bank.sp (docs/layout.md)."""

import math

import gdstk

from layout import kit
from layout.kit import rect, label, via_stack

# --- fixed spacings (um), each from the kit's rules ---------------------------------------
TIE_GAP = 0.25        # active to substrate tie: pSD.d 0.18 and Act.b 0.21, with margin
TIE_H = 0.5           # tie active height: contacts 0.16 with 0.07 Activ enclosure and more
GATE_ZONE = 0.7       # between a switch's halves: poly bar 0.1..0.6 (Gat.d 0.07), contacts
                      # 0.27..0.43 (Cnt.e 0.14), Metal1 pad 0.2..0.5 (M1.b 0.18 to strips)
SPINE_IN = 1.7        # inner edge of the Metal1 spines: poly bar (to wf/2 + 0.45) and 0.25
# via bar from each spine to its strap: Via1-Via4 arrays STACK_COLUMNS wide along the whole
# spine, Metal1-Metal5 over them, STRAP_TV TopVia1 columns under the strap; a side's path comes
# to 1.7 ohm for bit 0 down to 0.15 ohm for bit 4, 3.9% to 9.8% of Ron for both sides with the
# bridge (docs/layout.md, cap_bank, Series paths)
STACK_COLUMNS = 4     # Via1-Via4 columns: the added resistance of a switch path under 10% of Ron
STACK_CUTS = 0.19 + (STACK_COLUMNS - 1) * 0.48   # width of the cut columns (V1.a 0.19, V1.b1 0.29)
SPINE_W = STACK_CUTS + 0.12  # Metal1 spine and the bar's metals: 0.055 enclosure each side
PILLAR_TV = 2.4       # first TopVia1 column, on the bar's Metal5: the a and b straps 3.5 apart
STRAP_TV = 2          # TopVia1 columns under each strap (TV1.a, TV1.b 0.42)
STRAP_W = 1.64 + (STRAP_TV - 1) * 0.84   # TopMetal1 strap (TM1.a) over them (TV1.d 0.42)
STRAP_TRIM = 0.3      # straps stop short of the spine ends: 1.74 apart between bits (TM1.b 1.64)
PAD_X = 1.45          # half width of the gate pads: 0.25 inside the spines
TIE_X = 1.3           # half width of the ties between bits
MIM_IN = 6.0          # MIM inner edge: 1.75 from the straps (TM1.b 1.64 to the top plate)
MIM_GAP = 1.7         # between MIMs one above another: plates 1.66 apart (TM1.b 1.64)
RAIL_TV = 3           # TopVia1 columns from each bit's bottom plate to its TopMetal1 tab
RAIL_W = 5.0          # tp and tn rails, TopMetal1: their length carries the bits' current to the port
BRIDGE = 2.0          # TopMetal1 bridge from a top plate to its strap (TM1.a 1.64)
RAIL_GAP = 1.8        # MIM edge to rail: plate 1.78 from it (TM1.b)
FIX_GAP = 8.4         # between the fixed MIMs: their crossed tabs over four TopVia1 columns
CROSS_TM1 = 3.0       # a crossed pad to the other top plate (TM1.b 1.64): tp to tn coupling
CROSS_M5 = 1.5        # a crossed tab to the other bottom plate (M5.b 0.21): the same
FIX_NECK = 3.5        # a fixed top plate's bridge where it crosses its own bottom plate's rim
ROW = 1.4             # resistor pitch: EXTBlock 0.9 wide, 0.5 apart (EXT.b 0.31)
RES_IN = 1.8          # resistors start 1.8 from the axis: the Metal2 slots pass between
VSS_X = 40.0          # half length of the vss bus
LINE = 0.2            # Metal2 and Metal3 lines (M2.a, M3.a)
SLOT_PITCH = 0.41     # Metal2 slots over the switches (M2.b 0.21): vss on the axis, gates about it
SLOT_MAX = 1.3        # outermost slot centre: 0.3 clear of the via bars' Metal2 at 1.7
# Metal3 channels beside each spine, bit 0 nearest: 1.2 pitch, since Metal3 lines couple
# 0.15 fF/um at 0.3 apart and 0.04 fF/um at 1.0 (the extraction's sidewall rule)
CHANNEL0, CHANNEL_PITCH = 2.7, 1.2

# the rc extraction's typical values for this kit (Magic): ohm a cut, ohm a square
VIA_OHM = 9.0         # Via1 to Via4
TOPVIA1_OHM = 2.2
CONT_OHM = 17.0       # diffusion contact, inside the switch PCell
SHEET_OHM = {"Metal1": 0.110, "Metal5": 0.088, "TopMetal1": 0.018}


def slot(name):
    """x of a Metal2 slot: vss on the axis, g0 left, g1 right, g2 further left, ..."""
    if name == "vss":
        return 0.0
    k = int(name[1:])
    x = (-1 if k % 2 == 0 else 1) * SLOT_PITCH * (k // 2 + 1)
    if abs(x) > SLOT_MAX:
        raise RuntimeError(f"no Metal2 slot over the switches for {name}")
    return x


def um(value):
    return f"{round(value, 4):g}u"


def place(top, cell, x, y, rotation=0.0):
    top.add(gdstk.Reference(cell, (kit.snap(x), kit.snap(y)), rotation=rotation))


def line(cell, layer, x, y0, y1, width=LINE):
    """A vertical line centred on x."""
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def hline(cell, layer, y, x0, x1, width=0.3):
    """A horizontal line centred on y."""
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def slot_via(cell, x, y):
    """Via1 from a wide Metal1 pad onto a 0.2 um Metal2 slot line, which encloses it by 0.005 (M2.c)."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via(cell, x, y, low, high, h=0.45):
    """One cut a level from low to high at (x, y), its pads 0.29 x (h + 0.1): M2-M5 need 0.144 um2."""
    via_stack(cell, x - 0.095, y - h / 2, x + 0.095, y + h / 2, low, high)


def via_bar(cell, side, y0, y1):
    """Spine to Metal5 along y0..y1: a Via1-Via4 array at every level; returns the cuts a level."""
    x0, x1 = sorted((side * (SPINE_IN + 0.055), side * (SPINE_IN + SPINE_W - 0.055)))
    # the box 1 nm short of a whole row, so that no row count rests on a rounding
    counts = [kit.cut_array(cell, cut, x0, y0 + 0.055, x1, y1 - 0.056) for cut in kit.CUTS[:4]]
    for metal in ("Metal2", "Metal3", "Metal4"):
        rect(cell, metal, x0 - 0.055, y0, x1 + 0.055, y1)
    # Metal5 out over the strap's TopVia1 columns
    tv_out = side * (PILLAR_TV + (STRAP_TV - 1) * 0.84 + 0.21 + 0.1)
    rect(cell, "Metal5", side * SPINE_IN, y0, tv_out, y1)
    return counts


def series(counts, via_ohm):
    """Resistance of cut arrays in series, each level's cuts in parallel."""
    return sum(via_ohm / n for n in counts)


def devices():
    """The netlist's devices by role, with their sizes in um."""
    sub = kit.read_subckt("cap_bank")
    want = ["tp", "tn", "fc0", "fc1", "fc2", "fc3", "fc4", "vdd", "vss"]
    if sub.ports != want:
        raise RuntimeError(f"cap_bank ports {sub.ports}, drawn for {want}")
    bits = []
    k = 0
    while any(d.name == f"xs{k}" for d in sub.devices):
        cp, cn, sw = sub.device(f"xcp{k}"), sub.device(f"xcn{k}"), sub.device(f"xs{k}")
        ra, rb, rg = sub.device(f"xra{k}"), sub.device(f"xrb{k}"), sub.device(f"xrg{k}")
        expect = {cp.name: [f"a{k}", "tp"], cn.name: [f"b{k}", "tn"], sw.name: [f"a{k}", f"g{k}", f"b{k}", "vss"],
                  ra.name: [f"a{k}", "vss", "vss"], rb.name: [f"b{k}", "vss", "vss"], rg.name: [f"fc{k}", f"g{k}", "vss"]}
        for device in (cp, cn, sw, ra, rb, rg):
            if device.nodes != expect[device.name]:
                raise RuntimeError(f"{device.name} on {device.nodes}, drawn for {expect[device.name]}")
        if (cp.params["w"], cp.params["l"]) != (cn.params["w"], cn.params["l"]):
            raise RuntimeError(f"bit {k}: {cp.name} and {cn.name} differ, and the bank is drawn mirrored")
        ng = int(sw.params.get("ng", 1))
        if ng % 2:
            raise RuntimeError(f"{sw.name} has ng = {ng}: the switch is drawn as two halves of ng/2 fingers")
        bits.append({"k": k, "mim": cp.params, "w": sw.params["w"], "l": sw.params["l"], "ng": ng,
                     "ra": ra.params, "rb": rb.params, "rg": rg.params})
        k += 1
    fixed = [sub.device("xcf1"), sub.device("xcf2")]
    if fixed[0].nodes != ["tp", "tn"] or fixed[1].nodes != ["tn", "tp"]:
        raise RuntimeError("the fixed MIMs are drawn as xcf1 tp tn and xcf2 tn tp")
    if (fixed[0].params["w"], fixed[0].params["l"]) != (fixed[1].params["w"], fixed[1].params["l"]):
        raise RuntimeError("the fixed MIMs differ, and are drawn mirrored")
    return bits, fixed[0].params


def draw(library, paths=None):
    """The bank's top cell; paths, a dict if given, receives each path's cuts and series resistance."""
    bits, fixed = devices()
    paths = {} if paths is None else paths
    top = gdstk.Cell("cap_bank")

    # the kit's PCells, one per distinct size
    wanted = {"cb_fix": ("cmim", {"w": um(fixed["w"]), "l": um(fixed["l"])}),
              "cb_tie": ("ptap1", {"w": um(2 * TIE_X), "l": um(TIE_H)}),
              "cb_bus": ("ptap1", {"w": um(2 * (VSS_X + 0.5)), "l": um(TIE_H)})}
    resistors, halves = {}, {}
    for bit in bits:
        k = bit["k"]
        wanted[f"cb_mim{k}"] = ("cmim", {"w": um(bit["mim"]["w"]), "l": um(bit["mim"]["l"])})
        wanted[f"cb_sw{k}"] = ("nmos", {"w": um(bit["w"] / 2), "l": um(bit["l"]), "ng": bit["ng"] // 2})
        size = (bit["rg"]["w"], bit["rg"]["l"])
        resistors.setdefault(size, f"cb_rppd{len(resistors)}")
        wanted[resistors[size]] = ("rppd", {"w": um(size[0]), "l": um(size[1]), "b": 0})
        for role in ("ra", "rb"):
            size = (bit[role]["w"], bit[role]["l"])
            halves.setdefault(size, f"cb_rhalf{len(halves)}")
            wanted[halves[size]] = ("rppd", {"w": um(size[0]), "l": um(size[1] / 2), "b": 0})
    cells = kit.pcells(wanted)

    def mim_of(name):
        """MIM width, height, and the inset of the PCell's top plate (TopMetal1 over the Vmim array)."""
        box = kit.bbox(cells[name], "MIM")
        plate = kit.bbox(cells[name], "TopMetal1")
        return box[2] - box[0], box[3] - box[1], plate[0] - box[0]

    # ---- switch column, bottom up from the vss bus -------------------------------------
    # vss bus: a substrate tie across the bank; its Metal1 is widened below the tie
    bus_y0 = 0.0
    place(top, cells["cb_bus"], -(VSS_X + 0.5), bus_y0)
    rect(top, "Metal1", -(VSS_X + 0.5) + 0.2, bus_y0 - 0.5, VSS_X + 0.5 - 0.2, bus_y0 + 0.38)
    y = bus_y0 + TIE_H + TIE_GAP
    column = []
    for bit in bits:
        k = bit["k"]
        sw = cells[f"cb_sw{k}"]
        act = kit.bbox(sw, "Activ")
        wf, lh = act[3] - act[1], act[2] - act[0]
        strips = [b for b in kit.shapes(sw, "Metal1") if b[1] <= act[1] + 1e-6 and b[3] >= act[3] - 1e-6]
        gates = kit.shapes(sw, "GatPoly")
        y_h1 = y
        y_gz = y_h1 + lh
        y_h0 = y_gz + GATE_ZONE
        y_top = y_h0 + lh
        half = wf / 2
        if half + 0.45 + 0.25 > SPINE_IN:
            raise RuntimeError(f"xs{k}: fingers of {wf:.2f} um reach the spines; SPINE_IN is drawn for 2 um")
        # the halves, turned so that the fingers cross the axis; origin puts the active at |x| <= wf/2
        for y_half, even_net in ((y_h1, "b"), (y_h0, "a")):
            place(top, sw, half, y_half, rotation=math.pi / 2)
            for i, (sx0, _, sx1, _) in enumerate(strips):
                net = even_net if i % 2 == 0 else ("a" if even_net == "b" else "b")
                ys0, ys1 = y_half + sx0, y_half + sx1
                if net == "a":   # Metal1 out to the a spine on the left
                    rect(top, "Metal1", -SPINE_IN - 0.05, ys0, -half + 0.1, ys1)
                else:
                    rect(top, "Metal1", half - 0.1, ys0, SPINE_IN + 0.05, ys1)
        # gates: poly bars down both sides, a bar across the gate zone with its contacts
        g_first = y_h1 + gates[0][0]
        g_last = y_h0 + gates[-1][2]
        for side in (-1, 1):
            rect(top, "GatPoly", side * (half + 0.1), g_first, side * (half + 0.45), g_last)
        rect(top, "GatPoly", -(half + 0.45), y_gz + 0.1, half + 0.45, y_gz + 0.6)
        n_cont = int((wf + 0.6 - 0.16) // 0.4) + 1
        x_cont = -(n_cont - 1) * 0.4 / 2
        for i in range(n_cont):
            cx = x_cont + i * 0.4
            rect(top, "Cont", cx - 0.08, y_gz + 0.27, cx + 0.08, y_gz + 0.43)
        rect(top, "Metal1", -PAD_X, y_gz + 0.2, PAD_X, y_gz + 0.5)
        slot_via(top, slot(f"g{k}"), y_gz + 0.35)
        # spines: Metal1 along the whole switch, a via bar up to Metal5 on each
        sp0 = y_h1 + strips[0][0]
        sp1 = y_h0 + strips[-1][2]
        for side in (-1, 1):
            rect(top, "Metal1", side * SPINE_IN, sp0, side * (SPINE_IN + SPINE_W), sp1)
            bar = via_bar(top, side, sp0, sp1)
        # a side's strips (a on the left, b on the right) and their contacts, all in parallel
        n_strips = len(strips)            # each half gives half its strips to a and half to b
        stub = (SPINE_IN + 0.05 - (half - 0.1)) / (strips[0][2] - strips[0][0])
        contacts = len(kit.shapes(sw, "Cont")) // len(strips)
        column.append({"k": k, "gz": y_gz, "sp0": sp0, "sp1": sp1, "bar": bar, "strips": n_strips,
                       "stub_squares": stub, "contacts": contacts,
                       "strap": (sp0 + STRAP_TRIM, sp1 - STRAP_TRIM)})
        # tie above the bit
        y_tie = y_top + TIE_GAP
        place(top, cells["cb_tie"], -TIE_X, y_tie)
        slot_via(top, slot("vss"), y_tie + 0.25)
        y = y_tie + TIE_H + TIE_GAP
    y_column_top = y - TIE_GAP
    # vss over the column, from the top tie to the bus
    line(top, "Metal2", slot("vss"), bus_y0 + 0.1, y_column_top - TIE_H + 0.4)
    slot_via(top, slot("vss"), bus_y0 + 0.25)

    # ---- the bits' MIMs beside their switches, inner edges on a line near the straps ---------
    # (short top-plate bridges keep the switch nodes light; the bottom-plate tabs take the length)
    rail_x = MIM_IN + max(mim_of(f"cb_mim{b['k']}")[0] for b in bits) + RAIL_GAP
    last_top = bus_y0 + TIE_H + 0.6
    mims = []
    for row in column:
        k = row["k"]
        w, h, inset = mim_of(f"cb_mim{k}")
        s0, s1 = row["strap"]
        y0 = max((s0 + s1) / 2 - h / 2, last_top + MIM_GAP if mims else last_top)
        y0 = kit.snap(y0)
        y1 = y0 + h
        b0, b1 = max(y0 + inset, s0), min(y1 - inset, s1)
        if b1 - b0 < BRIDGE:
            raise RuntimeError(f"bit {k}: its MIM meets its strap over {b1 - b0:.2f} um only")
        mims.append((k, y0, y1, b0, b1))
        last_top = y1
        x_in = MIM_IN                         # the MIM's inner edge
        for side in (-1, 1):
            # the PCell's origin is the MIM's lower left corner; mirrored by placing at the other edge
            x0 = -(x_in + w) if side < 0 else x_in
            place(top, cells[f"cb_mim{k}"], x0, y0)
            # top plate bridged to the strap, 2 um wide at the middle of their overlap
            bm = kit.snap((b0 + b1) / 2)
            rect(top, "TopMetal1", side * (x_in + inset + 0.5), bm - BRIDGE / 2, side * PILLAR_TV, bm + BRIDGE / 2)
            # bottom plate out on a Metal5 tab as tall as the plate to a TopVia1 array of
            # RAIL_TV columns 1.64 beyond the top plate (TM1.b), or under the rail where that is
            # nearer, and a TopMetal1 tab on to the rail; the TopMetal1 tabs stand MIM_GAP apart,
            # as the MIMs (TM1.b 1.64). Metal5 goes no further than the cuts: it loads tp.
            ax0 = min(x_in + w - inset + 1.64 + 0.42 + 0.01, rail_x + 0.42)
            ax1 = min(ax0 + RAIL_TV * 0.84 - 0.42 + 0.01, rail_x + RAIL_W - 0.42)
            cx0, cx1 = sorted((side * ax0, side * ax1))
            rect(top, "Metal5", side * (x_in + w + 0.5), y0 - 0.6, side * (ax1 + 0.1), y1 + 0.6)
            rail_cuts = kit.cut_array(top, kit.CUTS[4], cx0, y0 + 0.42, cx1, y1 - 0.42)
            rect(top, "TopMetal1", side * (ax0 - 0.42), y0, side * rail_x, y1)
        # the MIM's series path: Metal5 from the plate's edge to the first cuts, the cuts, the
        # bridge to the strap; the TopMetal1 tab runs beside the Metal5 one, left out
        tab = (ax0 + 0.21 - (x_in + w + 0.6)) / (h + 1.2)
        bridge = (x_in + inset + 0.5 - PILLAR_TV) / BRIDGE
        paths[f"mim{k}"] = {"rail_cuts": rail_cuts,
                            "ohm": TOPVIA1_OHM / rail_cuts + SHEET_OHM["Metal5"] * tab + SHEET_OHM["TopMetal1"] * bridge}
    # straps, reaching each bridge, over a TopVia1 column along the via bar
    for row, (k, y0, y1, b0, b1) in zip(column, mims):
        s0, s1 = min(row["strap"][0], b0), max(row["strap"][1], b1)
        t0, t1 = max(s0, row["sp0"]) + 0.42, min(s1, row["sp1"]) - 0.421
        for side in (-1, 1):
            rect(top, "TopMetal1", side * (PILLAR_TV - 0.63), s0, side * (PILLAR_TV - 0.63 + STRAP_W), s1)
            tv0, tv1 = sorted((side * (PILLAR_TV - 0.215), side * (PILLAR_TV + (STRAP_TV - 1) * 0.84 + 0.215)))
            strap_cuts = kit.cut_array(top, kit.CUTS[4], tv0, t0, tv1, t1)
        # a side of the switch path, strap to diffusion, every cut and strip in parallel along the
        # switch; the strap's own spread (TopMetal1, under 0.03 ohm) is left out
        a_strips = row["strips"]
        wiring = series(row["bar"], VIA_OHM) + TOPVIA1_OHM / strap_cuts
        pcell = (SHEET_OHM["Metal1"] * row["stub_squares"] + CONT_OHM / row["contacts"]) / a_strips
        paths[f"switch{k}"] = {"bar_cuts": row["bar"], "strap_cuts": strap_cuts, "strips": a_strips,
                               "contacts": row["contacts"], "wiring_ohm": wiring, "pcell_ohm": pcell}

    # ---- the fixed pair above the column: xcf1 (top plate tp) left, xcf2 (top plate tn) right ----
    fw, fh, finset = mim_of("cb_fix")
    yf = kit.snap(max(mims[-1][2] + MIM_GAP, y_column_top + 1.3))
    g = FIX_GAP / 2
    place(top, cells["cb_fix"], -(g + fw), yf)
    place(top, cells["cb_fix"], g, yf)
    for side in (-1, 1):
        # each top plate to its own rail on a bridge as tall as the plate: xcf1 to tp (left), xcf2
        # to tn (right); the whole fixed pair's current runs in it, about 250 uS a side an ohm.
        # It crosses its own bottom plate's rim (tp to tn) on a neck FIX_NECK tall
        rect(top, "TopMetal1", side * (g + fw - finset - 0.5), yf + fh / 2 - FIX_NECK / 2,
             side * (g + fw + 4.0), yf + fh / 2 + FIX_NECK / 2)
        rect(top, "TopMetal1", side * (g + fw + 4.0), yf + finset, side * (rail_x + RAIL_W), yf + fh - finset)
    # crossed tabs: xcf1's bottom plate (tn) across the gap at the top into xcf2's top plate,
    # xcf2's bottom plate (tp) across at the bottom into xcf1's; a half turn maps one on the other.
    # Each tab is a half plate tall, over a TopVia1 array under its pad.
    for side in (-1, 1):
        pad_in = -side * (g + finset - CROSS_TM1)
        tab_out = side * (g - 0.6 - CROSS_M5)
        own_rim = -side * (g - 0.6 + 0.2)           # inside the bottom plate's rim
        # pads 1.64 apart at the middle (TM1.b), inside the plate's height at the ends
        if side > 0:
            c0, c1 = yf + fh / 2 + 0.82 + 0.42, yf + fh - 0.42
        else:
            c0, c1 = yf + 0.42, yf + fh / 2 - 0.82 - 0.42
        rect(top, "Metal5", own_rim, c0 - 0.1, tab_out, c1 + 0.1)
        cx0, cx1 = sorted((pad_in + side * 0.42, tab_out - side * 0.1))
        cross_cuts = kit.cut_array(top, kit.CUTS[4], cx0, c0, cx1, c1)
        rect(top, "TopMetal1", pad_in, c0 - 0.42, side * (g + finset + 0.5), c1 + 0.42)
    # a fixed MIM's series path: its bridge, the crossing's tab and cuts, the other's bridge
    fix_bridge = (finset + 4.0) / FIX_NECK + (rail_x + RAIL_W / 2 - (g + fw + 4.0)) / (fh - 2 * finset)
    cross_tab = ((cx0 + cx1) / 2 * side + g - 0.6) / (c1 - c0 + 0.2)   # plate edge to the cuts' centre
    paths["fixed"] = {"cross_cuts": cross_cuts,
                      "ohm": TOPVIA1_OHM / cross_cuts + SHEET_OHM["Metal5"] * cross_tab
                      + 2 * SHEET_OHM["TopMetal1"] * fix_bridge}
    rail_y0 = mims[0][1] - 1.0
    rail_y1 = yf + fh + 0.6
    for side, name in ((-1, "tp"), (1, "tn")):
        rect(top, "TopMetal1", side * rail_x, rail_y0, side * (rail_x + RAIL_W), rail_y1)
        # the port where the fixed pair's bridge meets the rail: the most current runs there
        label(top, "TopMetal1", name, side * (rail_x + RAIL_W / 2), yf + fh / 2)

    # ---- resistor rows: gate resistors first, then each bias resistor folded in two rows ----
    # A bias resistor is two series rppd of l/2 (LVS merges series resistors) joined at the far
    # end, so both its heads stand next to the axis: the a and b lines drop straight onto them
    # and run no length along the rows. Bit 0 comes first, since its nodes feel wire most.
    lefts = [b["k"] for b in bits if slot(f"g{b['k']}") < 0][::-1]
    rights = [b["k"] for b in bits if slot(f"g{b['k']}") > 0][::-1]
    n_rg = max(len(lefts), len(rights))
    rows_y = [bus_y0 - 0.5 - 0.8 - i * ROW for i in range(n_rg + 2 * len(bits))]
    row_of = {}
    for i, k in enumerate(lefts):
        row_of[("rg", k)] = rows_y[i]
    for i, k in enumerate(rights):
        row_of[("rg", k)] = rows_y[i]
    for bit in bits:
        row_of[("bias", bit["k"])] = rows_y[n_rg + 2 * bit["k"]]    # and the row below
    bottom = rows_y[n_rg + 2 * len(bits) - 1] - 0.6

    # gate lines: from each gate pad down to its resistor's row
    for row in column:
        k = row["k"]
        line(top, "Metal2", slot(f"g{k}"), row_of[("rg", k)] - 0.15, row["gz"] + 0.5)
    # a and b lines: a jog from each spine out to the bit's channel, then down to its row
    for row in column:
        k = row["k"]
        cx = CHANNEL0 + CHANNEL_PITCH * k
        jy = row["sp0"] + 0.3
        for side in (-1, 1):
            hline(top, "Metal3", jy, side * SPINE_IN, side * (cx + LINE / 2))
            line(top, "Metal3", side * cx, row_of[("bias", k)] - 0.15, jy + 0.15)
    # vss down the axis to the last row
    line(top, "Metal2", slot("vss"), bottom + 0.3, bus_y0 + 0.4)

    def resistor(name, side, yc):
        """A horizontal rppd on row yc, from RES_IN out to one side; returns its (inner, outer) head x."""
        cell = cells[name]
        heads = kit.shapes(cell, "Metal1")
        lo, hi = min(h[1] for h in heads), max(h[3] for h in heads)
        span = hi + lo             # l: the heads stand 0.43 beyond each end
        x_left = -RES_IN - span if side < 0 else RES_IN
        # turned a quarter clockwise: native (x, y) -> (y, -x); native x 0..0.5 onto yc + 0.25..-0.25
        place(top, cell, x_left, yc + 0.25, rotation=-math.pi / 2)
        left, right = x_left + lo + 0.15, x_left + hi - 0.15
        return (right, left) if side < 0 else (left, right)

    for i, k in enumerate(lefts + rights):
        side = -1 if k in lefts else 1
        bit = bits[k]
        yc = row_of[("rg", k)]
        inner, outer = resistor(resistors[(bit["rg"]["w"], bit["rg"]["l"])], side, yc)
        sx = slot(f"g{k}")
        slot_via(top, sx, yc)
        hline(top, "Metal1", yc, sx, inner)
        label(top, "Metal1", f"fc{k}", outer, yc)
    for bit in bits:
        k = bit["k"]
        cx = CHANNEL0 + CHANNEL_PITCH * k
        ya = row_of[("bias", k)]
        yv = ya - ROW
        for side, role in ((-1, "ra"), (1, "rb")):
            name = halves[(bit[role]["w"], bit[role]["l"])]
            inner_a, outer_a = resistor(name, side, ya)
            inner_v, outer_v = resistor(name, side, yv)
            # the node's half: Metal3 from the channel onto its inner head
            hline(top, "Metal3", ya, side * cx, inner_a - side * 0.15)
            via(top, inner_a, ya, "Metal1", "Metal3", h=0.45)
            # the far ends joined; the other half's inner head to vss on the axis
            rect(top, "Metal1", outer_a - 0.15, yv, outer_a + 0.15, ya)
            hline(top, "Metal1", yv, inner_v, slot("vss"))
            slot_via(top, slot("vss"), yv)
    label(top, "Metal1", "vss", 0.0, bus_y0 - 0.3)
    # vdd: no device of the bank uses it yet; a labelled stub keeps the port for LVS and the level above
    rect(top, "Metal1", -1.0, bottom - 0.6, 1.0, bottom - 0.1)
    label(top, "Metal1", "vdd", 0.0, bottom - 0.35)
    return top
