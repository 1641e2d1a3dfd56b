"""Drawing primitives on the template: the row frame, FET islands, contact
columns and poly contact pads.  Every distance comes from the rule table."""
import math

from . import rules as R
from . import template as T
from .layout import Cell, snap

C = R.v("licon.1")            # licon and mcon cut
HC = C / 2
LI_W = R.v("li.1")
LI_EXT = R.v("li.5")          # li past a licon, along the strap
DIFF_ENC = R.v("licon.5a")
GATE_L = R.v("poly.1a")
ENDCAP = R.v("poly.7")
PAD_ENC = R.v("licon.8")
PAD_ENC1 = R.v("licon.8a")
EDGE = (R.v("difftap.3") / 2)   # diff keeps half a spacing from the cell edge

DIFF = {"n": "ndiff", "p": "pdiff"}
DIFFC = {"n": "ndiffc", "p": "pdiffc"}
CHAN = {"n": "scnmos", "p": "scpmos"}


def frame(cell: Cell):
    """Rails, li rails with their mcons, nwell, pwell and the met2 tracks."""
    w, h = cell.width, T.HEIGHT
    hr, hl = T.RAIL_W / 2, T.LI_RAIL_W / 2
    for name, y, use in (("VGND", 0.0, "ground"), ("VPWR", h, "power")):
        cell.add("metal1", 0, y - hr, w, y + hr)
        cell.add("locali", 0, y - hl, w, y + hl)
        for k in range(cell.sites):
            x = T.SITE_W * k + T.SITE_W / 2
            cell.add("viali", x - HC, y - HC, x + HC, y + HC)
        cell.port(name, "metal1", 0, y - hr, w, y + hr, "bidirectional", use, "abutment")
    # nwell runs past both side edges, as the rails do past the top, so a
    # tap at a row end still encloses its ntap by difftap.10
    cell.add("nwell", -T.NWELL_OVER, T.NWELL_Y0, w + T.NWELL_OVER, T.NWELL_Y1)
    cell.port("VPB", "nwell", 0, T.NWELL_Y0, w, T.NWELL_Y1, "bidirectional", "power")
    cell.add("pwell", 0, 0, w, T.NWELL_Y0)
    cell.port("VNB", "pwell", 0, 0, w, T.NWELL_Y0, "bidirectional", "ground")
    for net, y, tw in T.MET2_TRACKS:
        cell.add("metal2", 0, y - tw / 2, w, y + tw / 2)
        use = T.TRACK_USE[net]     # pass-through rails (template.TRACK_USE)
        cell.port(net, "metal2", 0, y - tw / 2, w, y + tw / 2, "bidirectional", use, "abutment")


def cuts(y0: float, y1: float, pitch_space: float, enc: float):
    """Bottom edges of as many cuts as fit in [y0, y1], centred."""
    span = y1 - y0 - 2 * enc
    n = max(1, math.floor((span + pitch_space) / (C + pitch_space) + 1e-9))
    used = n * C + (n - 1) * pitch_space
    start = snap(y0 + enc + (span - used) / 2)
    return [round(start + i * (C + pitch_space), 6) for i in range(n)]


def col_x(i: int) -> float:
    return round(T.COL_X0 + i * T.COL_PITCH, 6)


def gate_x(i: int) -> float:
    """Centre of the gate between contact columns i and i+1."""
    return round(col_x(i) + T.COL_PITCH / 2, 6)


def band(kind: str, width: float):
    """(y0, y1) of a diffusion band of the given width; the bands must keep
    difftap.9 / difftap.8 from the nwell edge."""
    limit = T.MAX_WN if kind == "n" else T.MAX_WP
    if width > limit + 1e-9:
        raise R.RuleError(f"{kind}fet width {width} exceeds the template's {limit:.2f} um band")
    if kind == "n":
        return T.NDIFF_Y0, round(T.NDIFF_Y0 + width, 6)
    return round(T.PDIFF_Y1 - width, 6), T.PDIFF_Y1


def island(cell: Cell, kind: str, c0: int, c1: int, width: float, contacts=None):
    """A diffusion strip from contact column c0 to c1 with a channel between
    each pair of columns.  Returns {column: (li y0, li y1)} of its contacts."""
    if kind == "n" and width < R.v("difftap.2"):
        raise R.RuleError(f"{cell.name}: nfet width {width} below difftap.2")
    y0, y1 = band(kind, width)
    x0, x1 = col_x(c0) - HC - DIFF_ENC, col_x(c1) + HC + DIFF_ENC
    cell.add(DIFF[kind], x0, y0, x1, y1)
    for g in range(c0, c1):
        gx = gate_x(g)
        cell.add(CHAN[kind], gx - GATE_L / 2, y0, gx + GATE_L / 2, y1)
    out = {}
    for c in range(c0, c1 + 1):
        if contacts is not None and c not in contacts:
            continue
        x = col_x(c)
        ys = cuts(y0, y1, R.v("licon.2"), DIFF_ENC)
        for yb in ys:
            cell.add(DIFFC[kind], x - HC, yb, x + HC, yb + C)
        ly0, ly1 = ys[0] - LI_EXT, ys[-1] + C + LI_EXT
        cell.add("locali", x - LI_W / 2, ly0, x + LI_W / 2, ly1)
        out[c] = (ly0, ly1)
    return out


def gate(cell: Cell, g: int, y0: float, y1: float):
    """Poly of gate g from y0 to y1, around the channels already drawn:
    the channel rects win where they overlap (painted after poly)."""
    gx = gate_x(g)
    cell.add("poly", gx - GATE_L / 2, y0, gx + GATE_L / 2, y1)


def rail_strap(cell: Cell, kind: str, c: int, li):
    """li from a source column to its rail."""
    x = col_x(c)
    if kind == "n":
        cell.add("locali", x - LI_W / 2, 0, x + LI_W / 2, li[1])
    else:
        cell.add("locali", x - LI_W / 2, li[0], x + LI_W / 2, T.HEIGHT)


def li_v(cell: Cell, x: float, y0: float, y1: float):
    cell.add("locali", x - LI_W / 2, y0, x + LI_W / 2, y1)


def li_h(cell: Cell, x0: float, x1: float, yc: float):
    """Horizontal li bar between two strap centres x0, x1."""
    cell.add("locali", min(x0, x1) - LI_W / 2, yc - LI_W / 2, max(x0, x1) + LI_W / 2, yc + LI_W / 2)


PAD_H = 2 * C + R.v("licon.2")     # two stacked poly contacts


def poly_pad(cell: Cell, x: float, yb: float):
    """Two stacked poly contacts with their poly and li, bottom cut at yb.
    Returns the li rect (x0, y0, x1, y1)."""
    for k in range(2):
        y = yb + k * (C + R.v("licon.2"))
        cell.add("polycont", x - HC, y, x + HC, y + C)
    cell.add("poly", x - HC - PAD_ENC, yb - PAD_ENC1, x + HC + PAD_ENC, yb + PAD_H + PAD_ENC1)
    r = (x - LI_W / 2, yb - LI_EXT, x + LI_W / 2, yb + PAD_H + LI_EXT)
    cell.add("locali", *r)
    return r


def poly_h(cell: Cell, x0: float, x1: float, y0: float, y1: float):
    cell.add("poly", min(x0, x1), y0, max(x0, x1), y1)


M1_ENC, M1_ENC1 = R.v("m1.4"), R.v("m1.5")


def mcon_pad(cell: Cell, x: float, yb: float):
    """Two stacked mcons over a pad's li (same pitch as its poly contacts) and
    the met1 around them.  Returns the met1 rect."""
    for k in range(2):
        y = yb + k * (C + R.v("ct.2"))
        cell.add("viali", x - HC, y, x + HC, y + C)
    r = (x - HC - M1_ENC, yb - M1_ENC1, x + HC + M1_ENC, yb + 2 * C + R.v("ct.2") + M1_ENC1)
    cell.add("metal1", *r)
    return r


def mcon_strap(cell: Cell, xs, yb: float):
    """Pads at xs (bottom cut yb) each with two stacked mcons, joined by one
    met1 rectangle of the pads' full height.  A pin's met1 is then a plain
    rectangle that the router meets from any side: no notch and no hole for
    its wire to make against the pin."""
    for x in xs:
        for k in range(2):
            y = yb + k * (C + R.v("ct.2"))
            cell.add("viali", x - HC, y, x + HC, y + C)
    r = (min(xs) - HC - M1_ENC, yb - M1_ENC1, max(xs) + HC + M1_ENC, yb + 2 * C + R.v("ct.2") + M1_ENC1)
    cell.add("metal1", *r)
    return r


def m1_h(cell: Cell, x0: float, x1: float, yc: float):
    w = R.v("m1.1")
    cell.add("metal1", min(x0, x1) - HC - M1_ENC, yc - w / 2, max(x0, x1) + HC + M1_ENC, yc + w / 2)
