"""Make the kit's PCells in KLayout and write them flat to one GDS (run by $PYTHON_EXE).

usage: pcells.py REQUEST.json OUT.gds, where the request maps a cell name to [pcell, parameters].
"""

import json
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(request, out):
    with open(request) as handle:
        wanted = json.load(handle)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for name, (pcell, params) in sorted(wanted.items()):
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"no PCell {pcell} with {params}")
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        holder.flatten(True)
    keep = set(wanted)
    for cell in list(layout.each_cell()):
        if cell.name not in keep:
            layout.delete_cell(cell.cell_index())
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
