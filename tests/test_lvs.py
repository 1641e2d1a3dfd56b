"""Schematics and LVS: the committed schematics are what the device table and
xschem give, every cell passes LVS, and LVS fails on a cut connection, a
wrong transistor width, a missing pin or a missing well tie.
Needs `make lvs` (or `make views`) first: it reads build/views/<cell>/."""
import json
import os
import re
import tempfile

import pytest

from zaffre import cells, schematics
from zaffre.flow import lvs, magic
from zaffre.gen import mag_path

ROOT = schematics.ROOT
CELLS = list(schematics.TABLE)
CUTS = json.load(open(os.path.join(ROOT, "tests", "cases", "lvs", "cuts.json")))["cuts"]
WITH_FETS = [c for c in CELLS if schematics.TABLE[c].fets]


def views(cell):
    d = os.path.join(magic.BUILD, "views", cell)
    if not os.path.exists(os.path.join(d, cell + "_lvs.spice")):
        pytest.fail(f"no extracted view of {cell} in build/views: run `make lvs` first")
    return d


def work(*parts):
    return magic.workdir("lvs_tests", *parts)


def layout(cell):
    return os.path.join(views(cell), cell + "_lvs.spice")


def edited_cdl(cell, wd, edit):
    """A copy of the committed CDL in build/, changed by edit(text)."""
    with open(schematics.cdl_path(cell)) as f:
        text = f.read()
    new = edit(text)
    assert new != text, "the edit changed nothing"
    path = os.path.join(wd, cell + "_edited.cdl")
    with open(path, "w") as f:
        f.write(new)
    return path


# ---- the schematics themselves ---------------------------------------------

def test_a_schematic_for_every_cell():
    assert set(CELLS) == set(cells.RECIPES)


@pytest.mark.parametrize("cell", CELLS)
def test_sch_is_drawn_from_the_table(cell):
    with open(schematics.sch_path(cell)) as f:
        assert f.read() == schematics.draw(cell), "run `make schematics`"


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_is_what_xschem_writes(cell):
    with open(schematics.cdl_path(cell)) as f:
        committed = f.read()
    with tempfile.TemporaryDirectory() as d:
        assert committed == schematics.xschem_netlist(schematics.sch_path(cell), d), \
            "run `make schematics`"


@pytest.mark.parametrize("cell", WITH_FETS)
def test_cdl_has_the_table_devices(cell):
    _, devs, _ = lvs.subckt(schematics.cdl_path(cell), cell)
    assert len(devs) == len(schematics.TABLE[cell].fets)


# ---- every cell passes -----------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_cell_passes_lvs(cell):
    r = lvs.compare(cell, layout(cell), schematics.cdl_path(cell), work("pass", cell))
    assert r.ok, r.line()
    assert r.devices == len(schematics.TABLE[cell].fets), r.line()


# ---- and the check can fail ------------------------------------------------

def cut(mag_text, port, layers):
    """Delete every rect of the given layers that overlaps the label of port."""
    m = re.search(rf"^flabel \S+ \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* {port}$", mag_text, re.M)
    assert m, f"no label {port}"
    lx1, ly1, lx2, ly2 = map(int, m.groups())
    out, layer, removed = [], None, 0
    for ln in mag_text.splitlines():
        if ln.startswith("<<"):
            layer = ln.strip("<> ")
        elif layer in layers and ln.startswith("rect "):
            x1, y1, x2, y2 = map(int, ln.split()[1:5])
            if x1 < lx2 and x2 > lx1 and y1 < ly2 and y2 > ly1:
                removed += 1
                continue
        out.append(ln)
    return "\n".join(out) + "\n", removed


@pytest.mark.parametrize("case", CUTS, ids=lambda c: f"{c['cell']}-{c['port']}")
def test_cut_contacts_fail_lvs(case):
    cell, port = case["cell"], case["port"]
    wd = work("cut", f"{cell}_{port}")
    with open(mag_path(cell)) as f:
        text = f.read()
    damaged, removed = cut(text, port, case["layers"])
    assert removed > 0, f"no {case['layers']} under {port} in {cell}"
    results = {}
    for name, mag in (("intact", text), ("damaged", damaged)):
        src = os.path.join(wd, name, "mag")
        os.makedirs(src, exist_ok=True)
        with open(os.path.join(src, cell + ".mag"), "w") as f:
            f.write(mag)
        spice = lvs.extract(cell, src, os.path.join(wd, name, "ext"))
        results[name] = lvs.compare(cell, spice, schematics.cdl_path(cell),
                                    os.path.join(wd, name, "lvs"))
    assert results["intact"].ok, results["intact"].line()     # the route itself is sound
    assert not results["damaged"].ok, "LVS passed a layout with a cut connection"
    assert port in " ".join(results["damaged"].errors), results["damaged"].line()


@pytest.mark.parametrize("cell", ["zr_inv_1", "zr_buf_8", "zr_decap_4"])
def test_wrong_width_fails_on_properties(cell):
    wd = work("width", cell)
    cdl = edited_cdl(cell, wd, lambda t: re.sub(r"W=([\d.]+)", lambda m: f"W={float(m[1]) - 0.05:g}",
                                                t, count=1))
    r = lvs.compare(cell, layout(cell), cdl, wd)
    assert not r.ok
    assert any(e.startswith("property errors") and " w " in f" {e}" for e in r.errors), r.line()


def drop_pin(pin):
    def edit(t):
        t = re.sub(rf"^(\.subckt .*) {pin}\b", r"\1", t, count=1, flags=re.M)
        return re.sub(rf" {pin}:\w", "", t, count=1)
    return edit


@pytest.mark.parametrize("cell,pin", [("zr_inv_1", "Y"), ("zr_buf_2", "A"), ("zr_fill_1", "VPC"),
                                      ("zr_tiehi_1", "VPB")])
def test_missing_schematic_pin_is_named(cell, pin):
    wd = work("pin", f"{cell}_{pin}")
    r = lvs.compare(cell, layout(cell), edited_cdl(cell, wd, drop_pin(pin)), wd)
    assert not r.ok
    assert f"pin {pin} is in the layout but not in the schematic" in r.errors, r.line()


def test_extra_schematic_pin_is_named():
    cell, wd = "zr_inv_1", work("pin", "zr_inv_1_extra")
    cdl = edited_cdl(cell, wd, lambda t: re.sub(r"^(\.subckt .*)$", r"\1 Z", t, count=1, flags=re.M))
    r = lvs.compare(cell, layout(cell), cdl, wd)
    assert "pin Z is in the schematic but not in the layout" in r.errors, r.line()


def test_missing_tie_fails():
    cell, wd = "zr_tap_1", work("tie", "zr_tap_1")
    cdl = edited_cdl(cell, wd, lambda t: re.sub(r"^\*\.tie VPWR VPB\n", "", t, flags=re.M))
    r = lvs.compare(cell, layout(cell), cdl, wd)
    assert "pins VPB+VPWR are one net in the layout, not in the schematic" in r.errors, r.line()
