"""SG13G2 layers, rules and PCells for the drawn core, and the device lists of ip/*.sp."""

import json
import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# layer, datatype; labels are datatype 25 on the metal itself (a TEXT label is no port)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Substrate": (40, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL_TYPE = 25
GRID = 0.005

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# least area of a lone metal shape, um2 (M1.d, Mn.d): a single cut's 0.29 um pads are under it
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}

# least width and space of each metal (M1.a/b, Mn.a/b, TM1.a/b, TM2.a/b)
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "TopMetal2": 2.0}


@dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    space: float
    below: float   # enclosure by the lower metal
    above: float   # enclosure by the upper metal
    array_space: float = 0.0  # space in one direction in arrays of more than 3 x 3 (Vn.b1)


# between METALS[i] and METALS[i + 1]; enclosures kept at 0.05 um so that no end rule bites
CUTS = (
    Cut("Via1", 0.19, 0.22, 0.05, 0.05, 0.29),
    Cut("Via2", 0.19, 0.22, 0.05, 0.05, 0.29),
    Cut("Via3", 0.19, 0.22, 0.05, 0.05, 0.29),
    Cut("Via4", 0.19, 0.22, 0.05, 0.05, 0.29),
    Cut("TopVia1", 0.42, 0.42, 0.1, 0.42),
    Cut("TopVia2", 0.9, 1.06, 0.5, 0.5),
)


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on the grid, corners in any order."""
    number, datatype = LAYER[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    """A port: a text on the metal's own label layer, placed over drawn metal."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LABEL_TYPE))


def cut_array(cell, cut, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred; at least one. Past 3 x 3 the columns take the
    array space."""
    pitch = cut.size + cut.space

    def count(span, step):
        return max(1, int((span - cut.size) // step) + 1)

    nx, ny = count(x1 - x0, pitch), count(y1 - y0, pitch)
    pitch_x = pitch
    if cut.array_space and nx > 3 and ny > 3:
        pitch_x = cut.size + cut.array_space
        nx = count(x1 - x0, pitch_x)
    sx = snap((x0 + x1 - (nx - 1) * pitch_x - cut.size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - cut.size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = sx + i * pitch_x
            y = sy + j * pitch
            rect(cell, cut.layer, x, y, x + cut.size, y + cut.size)
    return nx * ny


def via_stack(cell, x0, y0, x1, y1, low, high):
    """Cuts from metal low up to metal high over the box, with each metal between drawn over it.

    The box is the cut area: every metal is drawn around it with its enclosure, so a box
    narrower than one cut still gets a single cut and metal wide enough for it. A lone single
    cut's pads are under MIN_AREA: min_area widens them once the drawing is done.
    """
    first, last = METALS.index(low), METALS.index(high)
    if last <= first:
        raise ValueError(f"via_stack from {low} to {high}")
    for index in range(first, last):
        cut = CUTS[index]
        w = max(x1 - x0, cut.size)
        h = max(y1 - y0, cut.size)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        bx0, by0, bx1, by1 = cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2
        cut_array(cell, cut, bx0, by0, bx1, by1)
        rect(cell, METALS[index], bx0 - cut.below, by0 - cut.below, bx1 + cut.below, by1 + cut.below)
        rect(cell, METALS[index + 1], bx0 - cut.above, by0 - cut.above, bx1 + cut.above, by1 + cut.above)


def min_area(cell):
    """Widen every metal shape of the finished drawing that lies under its least area (M1.d,
    Mn.d), such as a lone via's pads: along its longer side, about its centre. Shapes of the
    cell's references count, so a pad that touches a PCell's metal is left alone. Returns the
    rectangles added."""
    flat = cell.copy(f"{cell.name}_flat").flatten()
    added = []
    for layer, least in MIN_AREA.items():
        number, datatype = LAYER[layer]
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]
        for shape in gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype):
            if shape.area() >= least - 1e-9:
                continue
            (x0, y0), (x1, y1) = shape.bounding_box()
            w, h = x1 - x0, y1 - y0
            if w >= h:
                grow = GRID * math.ceil((least / h - w) / 2 / GRID - 1e-9)
                added.append(rect(cell, layer, x0 - grow, y0, x1 + grow, y1))
            else:
                grow = GRID * math.ceil((least / w - h) / 2 / GRID - 1e-9)
                added.append(rect(cell, layer, x0, y0 - grow, x1, y1 + grow))
    return added


# the kit's PCells, made by KLayout in a child process and read back by gdstk

PCELL_SCRIPT = ROOT / "layout" / "pcells.py"


def pcells(devices):
    """Make the kit's PCells; devices maps a cell name to (pcell, {parameter: value}).

    Returns a dict of gdstk cells of those names, each flattened, with the PCell's origin kept.
    """
    klayout_python = os.environ.get("PYTHON_EXE", "")
    if not klayout_python:
        raise RuntimeError("PYTHON_EXE is not set: it names the Python that has the klayout module")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        raise RuntimeError(f"missing kit: {kit}")
    with tempfile.TemporaryDirectory() as folder:
        request = Path(folder) / "pcells.json"
        out = Path(folder) / "pcells.gds"
        request.write_text(json.dumps({name: [pcell, params] for name, (pcell, params) in devices.items()}))
        env = dict(os.environ, KLAYOUT_PATH=str(kit))
        done = subprocess.run([klayout_python, str(PCELL_SCRIPT), str(request), str(out)],
                              env=env, capture_output=True, text=True)
        if done.returncode != 0 or not out.is_file():
            raise RuntimeError(f"PCells failed:\n{done.stdout}{done.stderr}")
        library = gdstk.read_gds(str(out))
    cells = {cell.name: cell for cell in library.cells}
    missing = sorted(set(devices) - set(cells))
    if missing:
        raise RuntimeError(f"PCells not made: {', '.join(missing)}")
    return {name: cells[name] for name in devices}


def bbox(cell, layer=None):
    """Bounding box of a cell, or of one layer of it, as (x0, y0, x1, y1)."""
    if layer is None:
        (x0, y0), (x1, y1) = cell.bounding_box()
        return (x0, y0, x1, y1)
    number, datatype = LAYER[layer]
    shapes = [p for p in cell.get_polygons(layer=number, datatype=datatype)]
    if not shapes:
        raise ValueError(f"cell {cell.name} has nothing on {layer}")
    xs = [x for p in shapes for x, _ in p.points]
    ys = [y for p in shapes for _, y in p.points]
    return (min(xs), min(ys), max(xs), max(ys))


def shapes(cell, layer):
    """Boxes of the polygons of a cell on one layer, each (x0, y0, x1, y1)."""
    number, datatype = LAYER[layer]
    boxes = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        xs = [x for x, _ in polygon.points]
        ys = [y for _, y in polygon.points]
        boxes.append((min(xs), min(ys), max(xs), max(ys)))
    return sorted(boxes)


# device lists of the committed netlists

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number in um where it carries u (sizes), else as written."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix == "u":
        return value
    return value * SCALE[suffix] if suffix else value


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")


def read_subckt(name, path=None):
    """The devices of .subckt name in ip/name.sp, with sizes in um."""
    path = Path(path) if path else ROOT / "ip" / f"{name}.sp"
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = Subckt(name, words[2:], [])
        elif words[0].lower() == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            nodes = [w for w in words[1:] if "=" not in w]
            params = {k: number(v) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            inside.devices.append(Device(words[0], nodes[:-1], nodes[-1], params))
    raise ValueError(f"no .subckt {name} in {path}")
