"""No cell of ours may equal a kit cell: KLayout XORs diffusion, poly and
met1 of each of our cells against every sky130_fd_sc_hd cell (both at their
origin); a cell is a copy when all three XORs are empty.

Usage: python -m zaffre.flow.kitxor [CELL ...]"""
import os
import sys

import klayout.db as db

from .. import cells
from . import views
from .magic import PDK_ROOT

KIT_GDS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}


def layers_of(path, top=None):
    """{cell name: {layer: merged Region}} for `top` (or every top cell)."""
    ly = db.Layout()
    ly.read(path)
    scale = ly.dbu / 0.001           # regions in nm
    idx = {k: ly.find_layer(*v) for k, v in LAYERS.items()}
    out = {}
    for c in ly.each_cell():
        if top and c.name != top:
            continue
        regs = {}
        for k, i in idx.items():
            r = db.Region(c.begin_shapes_rec(i)) if i is not None else db.Region()
            regs[k] = r.transformed(db.ICplxTrans(scale)).merged()
        out[c.name] = regs
    return out


def equal(a: dict, b: dict) -> bool:
    return all((a[k] ^ b[k]).is_empty() for k in LAYERS)


def copies(ours: dict, kit: dict):
    """Pairs (our cell, kit cell) whose three layers are identical."""
    return [(o, k) for o, ra in ours.items() for k, rb in kit.items() if equal(ra, rb)]


def main(argv):
    names = argv or list(cells.RECIPES)
    ours = {}
    for n in names:
        ours.update(layers_of(os.path.join(views.view_dir(n), n + ".gds"), n))
    kit = layers_of(KIT_GDS)
    found = copies(ours, kit)
    for o, k in found:
        print(f"FAIL {o} equals kit cell {k}")
    print(f"kitxor: {len(ours)} cells against {len(kit)} kit cells, {len(found)} equal")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
