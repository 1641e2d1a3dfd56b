"""The smoke-test block (SPEC "Special checks"): routed by OpenROAD with no
violations, DRC-clean in Magic and in the kit's KLayout deck, LVS-clean
against its Verilog, timed by OpenSTA.  Reads build/block/ as `make block`
(and, once lib/ exists, `make sta`) left it."""
import os
import re
import shutil
import subprocess

import pytest

from zaffre import lefsite, template as T
from zaffre.flow import block as B

WD = os.path.join(B.magic.BUILD, "block")


def art(name):
    p = os.path.join(WD, name)
    if not os.path.exists(p):
        pytest.fail(f"{p} missing: run `make block` first")
    return p


def tagged(log, tag):
    vals = B._tagged(open(art(log)).read(), tag)
    assert vals, f"{log} has no {tag} line: the step did not finish"
    return vals


# ------------------------------------------------------------ inputs
def test_site_lef_matches_template():
    text = lefsite.site_lef()
    m = re.search(r"SITE (\w+).*CLASS (\w+).*SYMMETRY (\w+).*SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    assert m, text
    assert m.group(1) == T.SITE and m.group(2) == "CORE" and m.group(3) == "Y"
    assert float(m.group(4)) == pytest.approx(T.SITE_W) and float(m.group(5)) == pytest.approx(T.HEIGHT)


def test_netlist_uses_every_logic_cell():
    _, ports, insts = B.parse_verilog(B.VERILOG)
    used = {c for c, _, _ in insts}
    assert set(B.LOGIC) <= used, set(B.LOGIC) - used
    # named connections were all read: each instance drives or reads a net
    assert all(conns for _, _, conns in insts)
    # every declared input and output is a port the parser kept
    text = open(B.VERILOG).read()
    declared = [n.strip() for d in re.findall(r"^\s*(?:input|output)\s+([^;]+);", text, re.M)
                for n in d.split(",")]
    assert sorted(ports) == sorted(declared) and declared


# ------------------------------------------------------------ OpenROAD
def test_routing_has_no_violations():
    assert int(tagged("openroad.log", "ZR_ROUTE_VIOLATIONS")[0]) == 0
    rpt = open(art("route_drc.rpt")).read()
    assert "violation type" not in rpt


def test_every_signal_net_is_routed():
    text = open(art(B.TOP + ".def")).read()
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S).group(1)
    routed = {m.group(1) for m in re.finditer(r"^\s*-\s+(\S+)[^;]*?\+ ROUTED", nets, re.M | re.S)}
    _, ports, insts = B.parse_verilog(B.VERILOG)
    wanted = set(ports) | {n for _, _, c in insts for n in c.values()}
    assert wanted <= routed, wanted - routed


def test_no_signal_wire_on_li1():
    """li1 is for pin access only (too resistive to route on)."""
    text = open(art(B.TOP + ".def")).read()
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S).group(1)
    assert "L1M1_PR" in nets
    assert not re.search(r"li1 \( \d+ \d+ \) \(", nets)


def test_rows_are_full_and_hold_every_cell():
    comps = B.def_components(art(B.TOP + ".def"))
    masters = {m for _, m in comps}
    assert set(B.LOGIC) | {B.TAP} <= masters
    assert masters & (set(B.FILLS) | set(B.DECAPS)), "no filler placed"
    # no gaps: cell widths per row add up to the row (abutting met2 tracks
    # and rails depend on it)
    text = open(art(B.TOP + ".def")).read()
    widths = {}
    for c in B.CELLS:
        m = re.search(r"SIZE ([\d.]+) BY", open(B.cell_lef(c)).read())
        widths[c] = round(float(m.group(1)) * 1000)
    rows = {int(m.group(1)): int(m.group(2)) * int(m.group(3)) for m in
            re.finditer(r"^ROW \S+ \S+ \d+ (\d+) \S+ DO (\d+) BY 1 STEP (\d+)", text, re.M)}
    fill = dict.fromkeys(rows, 0)
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+).*?\(\s*\d+\s+(\d+)\s*\)", text, re.M):
        if m.group(1) in widths and int(m.group(2)) in fill:
            fill[int(m.group(2))] += widths[m.group(1)]
    assert fill == rows


def test_met2_tracks_strapped_in_every_row():
    """VPC/PRE/DIS get a via stack on every row, else the rows float apart."""
    text = open(art(B.TOP + ".def")).read()
    nrows = len(re.findall(r"^ROW ", text, re.M))
    special = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.M | re.S).group(1)
    for net, _, _ in T.MET2_TRACKS:
        m = re.search(rf"^\s*-\s+{net}\b.*?;\s*$", special, re.M | re.S)
        assert m, f"no special net {net}"
        assert m.group(0).count("M2M3_PR_R") >= nrows


# ------------------------------------------------------------ Magic / KLayout
def test_magic_drc_clean():
    assert int(tagged("magic.log", "ZR_MAGIC_DRC")[0]) == 0
    assert not B._tagged(open(art("magic.log")).read(), "ZR_MAGIC_WHY")


def test_magic_drc_catches_a_shifted_cell(tmp_path):
    """The same script must flag a cell moved 0.1 um off its site."""
    text = open(art(B.TOP + ".def")).read()
    m = re.search(r"(- u3 \S+ \+ PLACED \( )(\d+) ", text)
    assert m
    (tmp_path / (B.TOP + ".def")).write_text(text.replace(m.group(0), f"{m.group(1)}{int(m.group(2)) + 100} ", 1))
    for c in B.CELLS:
        shutil.copy(B.mag_path(c), tmp_path)
    out = B.magic.run(str(tmp_path), f"set tech_lef {B.TECH_LEF}\nset top {B.TOP}\n"
                      f"source {os.path.join(B.TCL, 'block_magic.tcl')}")
    assert int(B._tagged(out, "ZR_MAGIC_DRC")[0]) > 0


def test_klayout_deck_clean():
    n, per = B.count_lyrdb(art(B.TOP + ".lyrdb"))
    text = open(art(B.TOP + ".lyrdb")).read()
    # the deck really ran its FEOL and BEOL rule sets
    cats = re.findall(r"<category>\s*<name>'?([^<']+)", text)
    assert any(c.startswith("poly") for c in cats) and any(c.startswith("m4") for c in cats)
    assert n == 0, per


def test_gds_holds_every_cell():
    import klayout.db as db
    ly = db.Layout()
    ly.read(art(B.TOP + ".gds"))
    names = {c.name for c in ly.each_cell()}
    assert set(B.LOGIC) | {B.TAP} <= names


# ------------------------------------------------------------ LVS
def test_lvs_matches():
    import json
    text = open(art("lvs.txt")).read()
    js = json.load(open(art("lvs.json")))
    assert B.lvs_verdict(text, js), "netgen: no unique match (see build/block/lvs.txt)"


def _netgen(tmp_path, sch_text):
    sch = tmp_path / "sch.spice"
    sch.write_text(sch_text)
    shutil.copy(art(B.TOP + "_lvs.spice"), tmp_path / "lay.spice")
    ignore = [c for c in B.CELLS if not B.has_devices(B.cell_source(c), c)]
    env = dict(os.environ, ZR_LVS_IGNORE=" ".join(ignore), ZR_NETGEN_SETUP=B.NETGEN_SETUP)
    subprocess.run(["netgen", "-batch", "lvs", f"lay.spice {B.TOP}", f"sch.spice {B.TOP}",
                    os.path.join(B.TCL, "block_lvs_setup.tcl"), "out.txt", "-json"],
                   cwd=tmp_path, env=env, capture_output=True, timeout=300, stdin=subprocess.DEVNULL)
    import json
    return B.lvs_verdict((tmp_path / "out.txt").read_text(), json.loads((tmp_path / "out.json").read_text()))


def test_lvs_catches_a_miswired_netlist(tmp_path):
    """The same comparison must fail when one input moves to another net."""
    sch = open(art(B.TOP + "_sch.spice")).read()
    assert _netgen(tmp_path, sch), "unchanged schematic should match"
    bad, n = re.subn(r"^(Xu9 .*?) n3 ", r"\1 n6 ", sch, flags=re.M)
    assert n == 1
    assert not _netgen(tmp_path, bad)


def test_lvs_catches_a_wrong_width(tmp_path):
    """A device size that differs inside one cell must fail the block too."""
    sch = open(art(B.TOP + "_sch.spice")).read()
    bad, n = re.subn(r"(\.subckt zr_inv_1 .*?sky130_fd_pr__nfet_01v8[^\n]*?\b[wW]=)0\.65",
                     r"\g<1>0.42", sch, count=1, flags=re.S)
    assert n == 1
    assert not _netgen(tmp_path, bad)


# ------------------------------------------------------------ STA
def test_sta_times_the_block():
    missing = [l for l in B.LIBS if not os.path.exists(l)]
    if missing:
        pytest.skip(f"Liberty not written yet: {missing}")
    r = B.load_results().get("sta")
    assert r and r.get("ran"), "run `make sta` (or `make block`) after lib/ exists"
    for corner, v in r["corners"].items():
        assert v["ok"], (corner, v)
        # a 10 ns virtual clock on a handful of gates leaves positive slack
        assert 0 < v["worst_slack"] < 10, (corner, v)
