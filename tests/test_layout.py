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
