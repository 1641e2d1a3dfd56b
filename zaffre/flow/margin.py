"""The rule-table margin check, in KLayout's geometry engine.

Every drawn dimension in a cell's GDS must be at or above our relaxed value
from zaffre.rules (not just the kit minimum), and every contact on a node
that has room for two must be doubled.  Usage:
python -m zaffre.flow.margin [CELL ...]   (reads build/views/<cell>/<cell>.gds)"""
import sys

import klayout.db as db

from .. import cells
from .. import rules as R
from .. import template as T
from ..layout import UNIT
from . import views

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
     "nsdm": (93, 44), "psdm": (94, 20)}


def dbu(um: float) -> int:
    return round(um / 0.001)


def load(gds: str):
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    regions = {}
    for name, (layer, dt) in L.items():
        idx = ly.find_layer(layer, dt)
        regions[name] = db.Region(top.begin_shapes_rec(idx)) if idx is not None else db.Region()
        regions[name].merge()
    return regions


def _edge_pairs(ep, rule):
    return [(rule, f"{rule}: {R.v(rule)} um needed, {ep_dist(e):.3f} um drawn at {e.first.bbox().center()}")
            for e in ep.each()]


def ep_dist(e) -> float:
    return e.distance() * 0.001


def violations(g: dict):
    """(rule, message) for each dimension below its relaxed value."""
    gate = g["poly"] & g["diff"]
    pdiff, ndiff = g["diff"] & g["psdm"], g["diff"] & g["nsdm"]
    dlicon = g["licon"] & g["diff"]
    plicon = g["licon"] & g["poly"]
    m = db.Metrics.Projection
    checks = [
        ("poly.1a", g["poly"].width_check(dbu(R.v("poly.1a")), False, m)),
        ("poly.2", g["poly"].space_check(dbu(R.v("poly.2")), False, m)),
        ("poly.4", (g["poly"] - g["diff"]).separation_check(g["diff"] - g["poly"], dbu(R.v("poly.4")), False, m)),
        # a gate's width ends lie on the diff edge and its sides on the poly
        # edge: the endcap is measured from the first, the source/drain from the second
        ("poly.7", (gate.edges() & g["diff"].edges()).enclosed_check(g["poly"].edges(), dbu(R.v("poly.7")), False, m)),
        ("poly.8", (gate.edges() & g["poly"].edges()).enclosed_check(g["diff"].edges(), dbu(R.v("poly.8")), False, m)),
        ("difftap.1", (g["diff"] + g["tap"]).width_check(dbu(R.v("difftap.1")), False, m)),
        ("difftap.2", gate.width_check(dbu(R.v("difftap.2")), False, m).with_distance(dbu(R.v("poly.1a")) + 1, None)),
        ("difftap.3", (g["diff"] + g["tap"]).space_check(dbu(R.v("difftap.3")), False, m)),
        ("difftap.8", g["nwell"].enclosing_check(pdiff, dbu(R.v("difftap.8")), False, m)),
        ("difftap.9", ndiff.separation_check(g["nwell"], dbu(R.v("difftap.9")), False, m)),
        ("difftap.10", g["nwell"].enclosing_check(g["tap"] & g["nwell"], dbu(R.v("difftap.10")), False, m)),
        ("licon.2", g["licon"].space_check(dbu(R.v("licon.2")), False, m)),
        ("licon.5a", g["diff"].enclosing_check(dlicon, dbu(R.v("licon.5a")), False, m)),
        ("licon.8", g["poly"].enclosing_check(plicon, dbu(R.v("licon.8")), False, m)),
        ("licon.11", dlicon.separation_check(gate, dbu(R.v("licon.11")), False, m)),
        ("licon.14", plicon.separation_check(g["diff"], dbu(R.v("licon.14")), False, m)),
        ("li.1", g["li"].width_check(dbu(R.v("li.1")), False, m)),
        ("li.3", g["li"].space_check(dbu(R.v("li.3")), False, m)),
        ("ct.2", g["mcon"].space_check(dbu(R.v("ct.2")), False, m)),
        ("m1.1", g["met1"].width_check(dbu(R.v("m1.1")), False, m)),
        ("m1.2", g["met1"].space_check(dbu(R.v("m1.2")), False, m)),
        ("via.2", g["via"].space_check(dbu(R.v("via.2")), False, m)),
        ("m2.1", g["met2"].width_check(dbu(R.v("m2.1")), False, m)),
        ("m2.2", g["met2"].space_check(dbu(R.v("m2.2")), False, m)),
        ("nwell.1", g["nwell"].width_check(dbu(R.v("nwell.1")), False, m)),
    ]
    out = []
    for rule, ep in checks:
        out += _edge_pairs(ep, rule)
    for rule, layer in (("licon.1", "licon"), ("ct.1", "mcon"), ("via.1a", "via")):
        size = dbu(R.v(rule))
        for p in g[layer].each():
            b = p.bbox()
            if not (p.is_box() and b.width() == size and b.height() == size):
                out.append((rule, f"{rule}: {layer} cut at {b.center()} is not {R.v(rule)} um square"))
    for p in g["li"].each():
        if p.area() * 1e-6 < R.v("li.6") - 1e-9:
            out.append(("li.6", f"li.6: li1 area {p.area() * 1e-6:.4f} um^2 at {p.bbox().center()}"))
    return out


def two_fit(length_um: float, enc: float, space: float, cut: float) -> bool:
    return length_um + 1e-9 >= 2 * cut + space + 2 * enc


def single_cuts(g: dict):
    """Contacts without a partner on a node where two fit.  A node is a
    source/drain region (diff minus gates), a poly shape, or a met1 shape off
    the rails; its long side decides whether two cuts fit.  (A rail holds one
    mcon per site by design: it is a supply, not a signal node.)"""
    out = []
    cut, enc_d = R.v("licon.1"), R.v("licon.5a")
    sd = (g["diff"] - g["poly"])
    for region, label, enc, cuts, space in (
            (sd, "diff", enc_d, g["licon"], R.v("licon.2")),
            (g["tap"], "tap", enc_d, g["licon"], R.v("licon.2")),
            (g["poly"], "poly", R.v("licon.8"), g["licon"], R.v("licon.2")),
            (g["met1"], "met1", R.v("m1.4"), g["mcon"], R.v("ct.2")),
    ):
        for p in region.each():
            if label == "met1" and _is_rail(p):
                continue
            b = p.bbox()
            if not two_fit(max(b.width(), b.height()) * 0.001, enc, space, cut):
                continue
            # each cut needs a partner on the same node one pitch away: a node
            # joined at two places must be doubled at both
            centres = [c.bbox().center() for c in (cuts & db.Region(p)).each()]
            reach = round((cut + space) / 0.001) + 1
            for c in centres:
                if not any(o != c and c.distance(o) <= reach for o in centres):
                    out.append(("double", f"{label} node at {b.center()}: contact at {c} has no partner"))
    return out


def _is_rail(p) -> bool:
    b = p.bbox()
    h = round(T.HEIGHT / 0.001)
    return b.bottom <= 0 <= b.top or b.bottom <= h <= b.top


def check(gds: str):
    g = load(gds)
    return violations(g) + single_cuts(g)


def main(argv):
    names = argv or list(cells.RECIPES)
    bad = 0
    for n in names:
        if n not in cells.RECIPES:
            sys.exit(f"zaffre.flow.margin: {cells.UnknownCell(n)}")
        v = check(f"{views.view_dir(n)}/{n}.gds")
        bad += bool(v)
        print(f"{'PASS' if not v else 'FAIL'} margin {n}" + "".join(f"\n  {m}" for _, m in v[:20]))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
