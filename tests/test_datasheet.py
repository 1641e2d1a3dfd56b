"""Datasheets: built from the hand-written Liberty in tests/cases/datasheet/,
they must carry its numbers; with the real Liberty in lib/, the committed
pages must equal their regeneration."""
import re
import shutil
from pathlib import Path

import pytest

from zaffre import datasheet
from zaffre.functions import FUNCTIONS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
TEST_LIBS = [CASES / "zaffre_rail__tt_025C_1v80.lib", CASES / "zaffre_rail__ss_100C_1v60.lib"]
TEST_CELLS = ["zr_inv_1", "zr_tiehi_1", "zr_fill_1"]


def build(out, libs=TEST_LIBS, cells=TEST_CELLS):
    datasheet.main([a for p in libs for a in ("--lib", str(p))] + ["--out", str(out), *cells])
    return {c: (out / c / f"{c}.md").read_text() for c in cells}


def middle_rows(lib_text, cell):
    """Straight from the Liberty text (not through the parser under test):
    {table kind: [values of the middle slew row]} for one cell."""
    body = lib_text.split(f"cell ({cell})")[1].split("\n  cell (")[0]
    out = {}
    for kind, vals in re.findall(r"(\w+) \(\w+\) \{\s*values \(([^;]*)\);", body):
        rows = re.findall(r'"([^"]*)"', vals)
        out[kind] = [float(v) for v in rows[len(rows) // 2].split(",")]
    return out


def md_table(md, heading, corner):
    """Rows of the table after `corner` under `### heading`, as lists of cells."""
    sec = md.split(f"### {heading}")[1].split(f"{corner},")[1]
    rows = []
    for ln in sec.splitlines()[1:]:
        if ln.startswith("| load") or ln.startswith("|---"):
            continue
        if not ln.startswith("|"):
            if rows:
                break
            continue
        rows.append([c.strip() for c in ln.strip("|").split("|")])
    return rows


@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    return build(tmp_path_factory.mktemp("ds"))


@pytest.mark.parametrize("lib,corner", list(zip(TEST_LIBS, ["tt 25 C 1.80 V", "ss 100 C 1.60 V"])))
def test_delay_energy_numbers_come_from_liberty(pages, lib, corner):
    want = middle_rows(lib.read_text(), "zr_inv_1")
    order = ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "rise_power", "fall_power"]
    assert set(order) <= set(want)
    rows = md_table(pages["zr_inv_1"], "A -> Y", corner)
    assert len(rows) == len(want["cell_rise"])
    for j, row in enumerate(rows):
        assert [float(v) for v in row[1:]] == pytest.approx(
            [want[k][j] for k in order], rel=5e-4), row


def test_leakage_and_capacitance_come_from_liberty(pages):
    for lib in TEST_LIBS:
        text = lib.read_text()
        for cell in ("zr_inv_1", "zr_tiehi_1"):
            body = text.split(f"cell ({cell})")[1]
            leak = float(re.search(r"cell_leakage_power : ([\d.]+)", body).group(1))
            assert f"{leak:.4g} nW" in pages[cell]
        cap = float(re.search(r"capacitance : ([\d.]+)", text.split("pin (A)")[1]).group(1))
        assert f"{cap:.4g} pF" in pages["zr_inv_1"]


def test_changed_liberty_changes_the_page(tmp_path):
    """A halved delay in the Liberty must show: the page is not canned."""
    bad = tmp_path / "libs"
    bad.mkdir()
    for p in TEST_LIBS:
        shutil.copy(p, bad / p.name)
    tt = bad / TEST_LIBS[0].name
    text = tt.read_text()
    old = middle_rows(text, "zr_inv_1")["cell_rise"][0]
    tt.write_text(text.replace(f"{old}", f"{old / 2:g}", 1))
    md = build(tmp_path / "out", libs=[bad / p.name for p in TEST_LIBS], cells=["zr_inv_1"])
    rows = md_table(md["zr_inv_1"], "A -> Y", "tt 25 C 1.80 V")
    assert float(rows[0][1]) == pytest.approx(old / 2, rel=5e-4)


@pytest.mark.parametrize("cell", TEST_CELLS)
def test_pins_and_area_from_mag(pages, cell):
    mag = (ROOT / "cells" / cell / f"{cell}.mag").read_text()
    names = re.findall(r"^flabel (\S+) .* (\S+)$", mag, re.M)
    assert names, "no port labels"
    for layer, name in names:
        assert f"| {name} | " in pages[cell] and f"| {layer} |" in pages[cell]
    x0, y0, x1, y1 = map(int, re.search(r"FIXED_BBOX (\S+) (\S+) (\S+) (\S+)", mag).groups())
    w, h = (x1 - x0) * 0.005, (y1 - y0) * 0.005
    assert f"{w:.2f} um x {h:.2f} um = {w * h:.4f} um²" in pages[cell]
    for o, e in FUNCTIONS[cell]["outputs"].items():
        assert f"`{o} = {e}`" in pages[cell]


def test_png_small_and_stable(tmp_path):
    a = build(tmp_path / "a", cells=["zr_inv_1"])
    b = build(tmp_path / "b", cells=["zr_inv_1"])
    pa, pb = (tmp_path / d / "zr_inv_1/zr_inv_1.png" for d in "ab")
    assert pa.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert pa.stat().st_size < 100_000
    assert pa.read_bytes() == pb.read_bytes() and a == b


def test_missing_liberty_fails_clearly(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        build(tmp_path, libs=[tmp_path / "nope.lib"])


def test_logic_cell_missing_from_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing from the Liberty.*zr_buf_2"):
        build(tmp_path, cells=["zr_buf_2"])


REAL = [ROOT / p for p in datasheet.LIBS]


@pytest.mark.skipif(not all(p.exists() for p in REAL), reason="lib/*.lib not built yet")
def test_committed_datasheets_are_regenerated(tmp_path):
    """Every cell with a committed page; a logic cell the Liberty lacks fails."""
    cells = sorted(c for c in FUNCTIONS if (ROOT / "cells" / c / f"{c}.md").exists())
    assert cells, "no committed datasheets: run `make datasheets`"
    new = build(tmp_path, libs=REAL, cells=cells)
    for cell, md in new.items():
        d = ROOT / "cells" / cell
        assert (d / f"{cell}.md").read_text() == md, f"{cell}.md stale: run `make datasheets`"
        assert (d / f"{cell}.png").read_bytes() == (tmp_path / cell / f"{cell}.png").read_bytes()
