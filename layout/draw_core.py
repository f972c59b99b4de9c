#!/usr/bin/env python3
"""Draw the core blocks (neg_gm, tail_dac, cap_bank) into build/gds/NAME.gds from ip/*.sp."""

import argparse
import datetime
import importlib
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import kit  # noqa: E402

BLOCKS = ("neg_gm", "tail_dac", "cap_bank")


def draw(name, out):
    module = importlib.import_module(f"layout.{name}")
    library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
    top = module.draw(library)
    if top.name != name:
        raise RuntimeError(f"layout.{name} drew a top cell named {top.name}")
    for x0, y0, x1, y1 in kit.min_area(top):
        print(f"{name}: widened a metal shape under its least area to {x0:g},{y0:g} {x1:g},{y1:g}")
    for cell in [top] + top.dependencies(True):
        if cell not in library.cells:
            library.add(cell)
    out.mkdir(parents=True, exist_ok=True)
    # a fixed stamp, so that the same drawing writes the same file
    library.write_gds(str(out / f"{name}.gds"), timestamp=datetime.datetime(2026, 1, 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    for name in args.blocks:
        if name not in BLOCKS:
            parser.error(f"no drawing for {name}: one of {', '.join(BLOCKS)}")
        draw(name, Path(args.out))
        print(f"drew {name}")


if __name__ == "__main__":
    main()
