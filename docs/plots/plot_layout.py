#!/usr/bin/env python3
"""The drawn core's layers, one PNG a block, from build/gds/NAME.gds (`make layout`)."""

# KLayout's LayoutView renders each block with the kit's layer colours in $PYTHON_EXE, which
# has the klayout module but no matplotlib; this script then runs itself there with --render,
# and frames the picture with axes in um, the cell's size and a layer key here.

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
OUT = ROOT / "docs" / "plots"
BLOCKS = ("neg_gm", "tail_dac", "cap_bank")
LAYER_PROPERTIES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# drawing layers only: implants, markers, pins and labels would hide the wiring
SHOWN = ("Activ", "GatPoly", "PolyRes", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
         "Metal4", "Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1")

# picture size in pixels: the longer side of the cell, and the frame around it
LONG_SIDE = 500
MARGIN = {"left": 62, "right": 118, "top": 46, "bottom": 48}
BORDER = 0.02


class PlotError(Exception):
    pass


# --- in $PYTHON_EXE ----------------------------------------------------------------

def render(gds, name, properties, png, key):
    """Render the top cell NAME with the kit's layer properties; write the picture and, as JSON,
    the box it shows (um) and the colour of each layer that it shows."""
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise PlotError(f"{gds}: top cells {tops}, not [{name!r}]")
    cell = layout.top_cell()
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{gds}: {name} is empty")
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not cell.bbox_per_layer(index).empty()}

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties))
    view.max_hier()

    layers = []
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        layer, _, purpose = node.name.partition(".")
        visible = layer in SHOWN and purpose == "drawing"
        node.visible = visible
        if visible and (node.source_layer, node.source_datatype) in drawn:
            layers.append({"name": layer, "colour": f"#{node.fill_color & 0xffffff:06x}"})
        entry.next()
    if not layers:
        raise PlotError(f"{gds}: none of the drawing layers is in {name}")

    # the cell and a thin border, sized so that one pixel is the same length in x and y
    width, height = box.width() * (1 + 2 * BORDER), box.height() * (1 + 2 * BORDER)
    scale = max(width, height) / LONG_SIDE
    pixels_x, pixels_y = round(width / scale), round(height / scale)
    centre = box.center()
    shown = db.DBox(centre.x - pixels_x * scale / 2, centre.y - pixels_y * scale / 2,
                    centre.x + pixels_x * scale / 2, centre.y + pixels_y * scale / 2)
    view.get_pixels_with_options(pixels_x, pixels_y, 1, 1, 0, shown).write_png(str(png))
    Path(key).write_text(json.dumps({
        "cell": [box.left, box.bottom, box.right, box.top],
        "shown": [shown.left, shown.bottom, shown.right, shown.top],
        "layers": layers,
    }))


# --- here, with matplotlib -----------------------------------------------------------

def klayout_python():
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(python).is_file():
        raise PlotError(f"PYTHON_EXE {python}: no such file")
    return python


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not path.is_file():
        raise PlotError(f"{path}: the kit's layer properties are missing (PDK_ROOT)")
    return path


def frame(name, png, key, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch
    from PIL import Image

    picture = image.imread(png)
    facts = json.loads(Path(key).read_text())
    left, bottom, right, top = facts["cell"]
    pixels_y, pixels_x = picture.shape[:2]
    width = pixels_x + MARGIN["left"] + MARGIN["right"]
    height = pixels_y + MARGIN["top"] + MARGIN["bottom"]

    figure = plt.figure(figsize=(width / 100, height / 100), dpi=100)
    axes = figure.add_axes((MARGIN["left"] / width, MARGIN["bottom"] / height, pixels_x / width, pixels_y / height))
    shown = facts["shown"]
    axes.imshow(picture, extent=(shown[0], shown[2], shown[1], shown[3]), interpolation="nearest", aspect="auto")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7.5)
    size_x, size_y = right - left, top - bottom
    axes.set_title(f"{name}: {size_x:.2f} x {size_y:.2f} um, {size_x * size_y:.0f} um$^2$", fontsize=10)
    handles = [Patch(facecolor=layer["colour"], edgecolor="black", lw=0.4, label=layer["name"])
               for layer in facts["layers"]]
    figure.legend(handles=handles, loc="upper left", fontsize=7, frameon=False, handlelength=1.2,
                  bbox_to_anchor=((MARGIN["left"] + pixels_x + 8) / width, 1 - MARGIN["top"] / height))
    figure.text(0.99, 0.01, f"build/gds/{name}.gds, make layout", ha="right", va="bottom", fontsize=6.5, color="grey")
    figure.savefig(out, dpi=100)
    plt.close(figure)

    # a palette keeps the stipples small
    Image.open(out).convert("RGB").quantize(colors=96, method=Image.Quantize.MEDIANCUT).save(out, optimize=True)


def plot(name, gds, out):
    if not gds.is_file():
        raise PlotError(f"{gds}: no such file (run `make layout` first)")
    with tempfile.TemporaryDirectory() as scratch:
        png, key = Path(scratch) / f"{name}.png", Path(scratch) / f"{name}.json"
        done = subprocess.run([klayout_python(), __file__, "--render", name, "--gds", str(gds),
                               "--properties", str(layer_properties()), "--png", str(png), "--key", str(key)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not png.is_file() or not key.is_file():
            raise PlotError(f"{name}: rendering failed in {klayout_python()}:\n{done.stderr.strip()}")
        out.parent.mkdir(parents=True, exist_ok=True)
        frame(name, png, key, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS, help="the folder of NAME.gds (with --render, the file)")
    parser.add_argument("--out", type=Path, default=OUT, help="the folder of layout_NAME.png")
    parser.add_argument("--render", metavar="NAME", help=argparse.SUPPRESS)
    parser.add_argument("--properties", type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--png", type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--key", type=Path, help=argparse.SUPPRESS)
    args = parser.parse_args()
    try:
        if args.render:
            render(args.gds, args.render, args.properties, args.png, args.key)
            return 0
        for name in BLOCKS:
            out = args.out / f"layout_{name}.png"
            plot(name, args.gds / f"{name}.gds", out)
            print(f"wrote {out}")
    except (PlotError, OSError, RuntimeError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
