"""Planted faults in zr_xor2_1 that sign-off must catch: the inner node of
the AOI pull-up cut in the layout, and A and B swapped on the AOI's series
stack in the schematic (an asymmetric stack: A sits next to VGND)."""
import os
import re

from zaffre import schematics
from zaffre.flow import lvs, magic
from zaffre.gen import mag_path

CELL = "zr_xor2_1"
# li bar joining the pull-up's internal node z (columns 5 and 7), from the recipe
Z_BAR = "rect 535 733 753 767"


def _lvs_of(mag_text, tag):
    wd = magic.workdir("xor2_faults", tag)
    src = os.path.join(wd, "mag")
    os.makedirs(src, exist_ok=True)
    with open(os.path.join(src, CELL + ".mag"), "w") as f:
        f.write(mag_text)
    spice = lvs.extract(CELL, src, os.path.join(wd, "ext"))
    return lvs.compare(CELL, spice, schematics.cdl_path(CELL), os.path.join(wd, "lvs"))


def test_cut_inner_node_fails_lvs():
    text = open(mag_path(CELL)).read()
    assert text.count(Z_BAR + "\n") == 1, "the z bar moved: update Z_BAR from the recipe"
    assert _lvs_of(text, "intact").ok
    r = _lvs_of(text.replace(Z_BAR + "\n", ""), "cut")
    assert not r.ok, "LVS passed with the pull-up's inner node cut"


def test_swapped_series_inputs_fail_lvs():
    """In the AOI pull-down VGND -A- y1 -B- Y, swap the gates of A and B."""
    cdl = open(schematics.cdl_path(CELL)).read()
    lines = cdl.splitlines()
    hits = [i for i, ln in enumerate(lines) if re.match(r"^\S+ (y1 A VGND|Y B y1) VNB ", ln)]
    assert len(hits) == 2, "the AOI series stack is not in the CDL as expected"
    for i in hits:
        lines[i] = re.sub(r"^(\S+) y1 A VGND", r"\1 y1 B VGND", lines[i])
        lines[i] = re.sub(r"^(\S+) Y B y1", r"\1 Y A y1", lines[i])
    wd = magic.workdir("xor2_faults", "swap")
    path = os.path.join(wd, CELL + "_swapped.cdl")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    layout = os.path.join(magic.BUILD, "views", CELL, CELL + "_lvs.spice")
    assert lvs.compare(CELL, layout, schematics.cdl_path(CELL), os.path.join(wd, "ok")).ok
    r = lvs.compare(CELL, layout, path, os.path.join(wd, "lvs"))
    assert not r.ok, "LVS passed with A and B swapped on the series stack"
