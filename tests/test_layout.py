"""The drawing kit's least-area pass (layout/kit.py, min_area) on known shapes."""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import kit  # noqa: E402


def areas(cell, layer):
    number, datatype = kit.LAYER[layer]
    shapes = [p for p in cell.copy("flat").flatten().polygons if (p.layer, p.datatype) == (number, datatype)]
    return sorted(p.area() for p in gdstk.boolean(shapes, [], "or"))


def test_lone_via_pads_are_widened():
    # one Via1 and one Via2: 0.29 um pads, 0.0841 um2, under M1.d (0.09) and M2.d, M3.d (0.144)
    cell = gdstk.Cell("lone")
    kit.via_stack(cell, 0, 0, 0.19, 0.19, "Metal1", "Metal3")
    assert areas(cell, "Metal1") == pytest.approx([0.0841])
    added = kit.min_area(cell)
    assert len(added) == 3
    for layer in ("Metal1", "Metal2", "Metal3"):
        (area,) = areas(cell, layer)
        assert kit.MIN_AREA[layer] <= area < 1.1 * kit.MIN_AREA[layer]
    assert kit.min_area(cell) == []


def test_pad_on_a_references_metal_is_left_alone():
    # the pad touches a long Metal1 strap drawn in a referenced cell: together they are large
    strap = gdstk.Cell("strap")
    kit.rect(strap, "Metal1", 0.2, 0, 5.2, 0.29)
    cell = gdstk.Cell("joined")
    cell.add(gdstk.Reference(strap))
    kit.rect(cell, "Metal1", -0.05, 0, 0.24, 0.29)
    assert kit.min_area(cell) == []


def test_tall_pad_grows_in_y():
    cell = gdstk.Cell("tall")
    kit.rect(cell, "Metal2", 0, 0, 0.2, 0.5)       # 0.1 um2 under 0.144
    ((x0, y0, x1, y1),) = kit.min_area(cell)
    assert (x0, x1) == pytest.approx((0, 0.2))
    assert (y1 - y0) * 0.2 >= 0.144 - 1e-9


# --- the bank's drawn paths against the sizing's count of them --------------------------

def test_bank_paths_are_the_sizings():
    """The drawing's cuts, strips and contacts a side are those the sizing counts in each bit's
    path (sizing/procedure.py, switch_path_cuts), and each MIM's own path stays under 0.3 ohm."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
    import procedure
    from layout import cap_bank

    paths = {}
    cap_bank.draw(gdstk.Library(), paths)
    sub = kit.read_subckt("cap_bank")
    k = 0
    while f"switch{k}" in paths:
        switch = sub.device(f"xs{k}")
        cuts = procedure.switch_path_cuts(int(switch.params["ng"]), switch.params["w"])
        drawn = paths[f"switch{k}"]
        assert drawn["bar_cuts"] == [procedure.BAR_COLUMNS * cuts["bar_rows"]] * 4, k
        assert drawn["strap_cuts"] == procedure.STRAP_COLUMNS * cuts["strap_rows"], k
        assert (drawn["strips"], drawn["contacts"]) == (cuts["strips"], cuts["contacts"]), k
        assert paths[f"mim{k}"]["ohm"] <= 0.3, k
        k += 1
    assert k == 5
    assert paths["fixed"]["ohm"] <= 0.3
