"""The rule-table margin check passes on every cell and fails on a cell drawn
one rule step too tight or with a single contact where two fit."""
import os

import pytest

from zaffre import cells, draw
from zaffre.flow import magic, margin, views

ALL = list(cells.RECIPES)
STEP = 0.005




@pytest.mark.parametrize("name", ALL)
def test_margin_clean(name):
    gds = os.path.join(views.view_dir(name), name + ".gds")
    assert os.path.exists(gds), "run make views first"
    assert margin.check(gds) == []


def _gds_of(cell, tag):
    wd = magic.workdir("damaged", "margin_" + tag)
    with open(os.path.join(wd, cell.name + ".mag"), "w") as f:
        f.write(cell.to_mag())
    magic.run(wd, f"load {cell.name}\ngds write {cell.name}.gds")
    return os.path.join(wd, cell.name + ".gds")


def test_endcap_one_step_short_fails(monkeypatch):
    monkeypatch.setattr(draw, "ENDCAP", draw.ENDCAP - STEP)
    rules = {r for r, _ in margin.check(_gds_of(cells.build("zr_inv_1"), "endcap"))}
    assert "poly.7" in rules


def test_contact_enclosure_one_step_short_fails(monkeypatch):
    monkeypatch.setattr(draw, "DIFF_ENC", draw.DIFF_ENC - STEP)
    rules = {r for r, _ in margin.check(_gds_of(cells.build("zr_inv_1"), "enc"))}
    assert "licon.5a" in rules


def test_single_contact_where_two_fit_fails(monkeypatch):
    real = draw.cuts
    monkeypatch.setattr(draw, "cuts", lambda *a: real(*a)[:1])
    rules = {r for r, _ in margin.check(_gds_of(cells.build("zr_inv_1"), "single"))}
    assert "double" in rules


def test_single_mcon_on_a_met1_signal_node_fails():
    cell = cells.build("zr_xor2_1")
    rail_free = [r for r in cell.shapes["viali"] if 100 < r[1] < 900]   # off both rails
    assert len(rail_free) >= 2
    cell.shapes["viali"].remove(rail_free[0])
    found = [m for r, m in margin.check(_gds_of(cell, "mcon")) if r == "double"]
    assert any(m.startswith("met1") for m in found), found
