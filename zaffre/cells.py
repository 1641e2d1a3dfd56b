"""Recipes for the cells of the library: each draws one Cell on the template.

Sizes are per finger: WN/WP for x1; drives are built from fingers, never from
wider devices, so every cell shares the same diffusion bands."""
from . import draw as D
from . import template as T
from .layout import Cell

WN, WP = 0.65, 1.00            # one finger: two contacts fit in each column
PAD_YB = 1.70                  # bottom cut of an input pad
BAR_Y = 3.00                   # li bar joining the drains of a multi-finger stage


class UnknownCell(KeyError):
    def __str__(self):
        return f"unknown cell {self.args[0]!r}; known: {', '.join(sorted(RECIPES))}"


def stage(cell, c0, k, inp, out, wn=WN, wp=WP):
    """A static inverter stage of k fingers starting at contact column c0.
    Sources on even columns, drains on odd; the input pad on column c0."""
    nli = D.island(cell, "n", c0, c0 + k, wn)
    pli = D.island(cell, "p", c0, c0 + k, wp)
    ny0, _ = D.band("n", wn)
    _, py1 = D.band("p", wp)
    for g in range(c0, c0 + k):
        D.gate(cell, g, ny0 - D.ENDCAP, py1 + D.ENDCAP)
    drains = []
    for c in range(c0, c0 + k + 1):
        if (c - c0) % 2 == 0:
            D.rail_strap(cell, "n", c, nli[c])
            D.rail_strap(cell, "p", c, pli[c])
        else:
            D.li_v(cell, D.col_x(c), nli[c][0], pli[c][1])
            drains.append(c)
    if len(drains) > 1:
        D.li_h(cell, D.col_x(drains[0]), D.col_x(drains[-1]), BAR_Y)
    pad = D.poly_pad(cell, D.col_x(c0), PAD_YB)
    D.poly_h(cell, pad[0] - D.PAD_ENC, D.gate_x(c0 + k - 1) + D.GATE_L / 2,
             PAD_YB - D.PAD_ENC1, PAD_YB + D.PAD_H + D.PAD_ENC1)
    return pad, drains


def _out_port(cell, name, c, wn=WN, wp=WP):
    x = D.col_x(c)
    cell.port(name, "locali", x - D.LI_W / 2, D.band("n", wn)[0] + D.DIFF_ENC - D.LI_EXT,
              x + D.LI_W / 2, D.band("p", wp)[1] - D.DIFF_ENC + D.LI_EXT, "output")


def inv(name, sites, k):
    cell = Cell(name, sites)
    D.frame(cell)
    pad, drains = stage(cell, 0, k, "A", "Y")
    cell.port("A", "locali", *pad, "input")
    _out_port(cell, "Y", drains[0])
    return cell


def buf(name, sites, k1, k2):
    """Two stages; the second starts two columns after the first ends, so the
    diffusions break and the middle column carries the internal net."""
    cell = Cell(name, sites)
    D.frame(cell)
    pad1, d1 = stage(cell, 0, k1, "A", "n1")
    c2 = k1 + 2
    pad2, d2 = stage(cell, c2, k2, "n1", "X")
    D.li_h(cell, D.col_x(d1[-1]), D.col_x(c2), PAD_YB + D.PAD_H / 2)
    cell.port("A", "locali", *pad1, "input")
    _out_port(cell, "X", d2[0])
    return cell


def tie(name, out):
    """Two-transistor tie: the pfet drain drives the nfet gate and the nfet
    drain drives the pfet gate, so no gate sits on a rail.  tiehi takes its
    output from the pfet drain, tielo from the nfet drain."""
    cell = Cell(name, 4)
    D.frame(cell)
    nli = D.island(cell, "n", 0, 1, WN)
    pli = D.island(cell, "p", 0, 1, WP)
    ny0, ny1 = D.band("n", WN)
    py0, py1 = D.band("p", WP)
    D.rail_strap(cell, "n", 0, nli[0])
    D.rail_strap(cell, "p", 0, pli[0])
    gx, dx, rx = D.gate_x(0), D.col_x(1), D.col_x(2)
    # nfet gate up to its pad on the gate line; li from the pad up to the pfet drain
    D.gate(cell, 0, ny0 - D.ENDCAP, ny1)
    npad = D.poly_pad(cell, gx, PAD_YB)
    D.poly_h(cell, gx - D.GATE_L / 2, gx + D.GATE_L / 2, ny1, npad[1])
    hi_y = 3.60
    D.li_v(cell, gx, npad[1], hi_y + D.LI_W / 2)
    D.li_h(cell, gx, dx, hi_y)
    D.li_v(cell, dx, hi_y - D.LI_W / 2, pli[1][1])
    # pfet gate down to a pad on the spare column; li from the nfet drain
    ppad_yb = 2.75
    D.gate(cell, 0, ppad_yb - D.PAD_ENC1, py1 + D.ENDCAP)
    ppad = D.poly_pad(cell, rx, ppad_yb)
    D.poly_h(cell, gx - D.GATE_L / 2, rx, ppad_yb - D.PAD_ENC1, ppad_yb - D.PAD_ENC1 + 0.25)
    lo_y = 1.30
    D.li_v(cell, dx, nli[1][0], lo_y + D.LI_W / 2)
    D.li_h(cell, dx, rx, lo_y)
    D.li_v(cell, rx, lo_y - D.LI_W / 2, ppad[3])
    if out == "HI":
        cell.port("HI", "locali", gx - D.LI_W / 2, npad[1], gx + D.LI_W / 2, hi_y + D.LI_W / 2, "output")
    else:
        cell.port("LO", "locali", rx - D.LI_W / 2, lo_y - D.LI_W / 2, rx + D.LI_W / 2, ppad[3], "output")
    return cell


def decap(name, sites=4):
    """One long-channel nfet and pfet; the nfet gate ties to VPWR and the
    pfet gate to VGND through li."""
    cell = Cell(name, sites)
    D.frame(cell)
    c0, c1 = 0, 2
    ch0 = D.col_x(c0) + D.HC + D.R.v("licon.11")
    ch1 = D.col_x(c1) - D.HC - D.R.v("licon.11")
    w = 1.00
    for kind in "np":
        y0, y1 = D.band(kind, w)
        cell.add(D.DIFF[kind], D.col_x(c0) - D.HC - D.DIFF_ENC, y0, D.col_x(c1) + D.HC + D.DIFF_ENC, y1)
        cell.add(D.CHAN[kind], ch0, y0, ch1, y1)
        for c in (c0, c1):
            x = D.col_x(c)
            ys = D.cuts(y0, y1, D.R.v("licon.2"), D.DIFF_ENC)
            for yb in ys:
                cell.add(D.DIFFC[kind], x - D.HC, yb, x + D.HC, yb + D.C)
            D.rail_strap(cell, kind, c, (ys[0] - D.LI_EXT, ys[-1] + D.C + D.LI_EXT))
    ny0, ny1 = D.band("n", w)
    py0, py1 = D.band("p", w)
    mx = D.col_x(1)
    cell.add("poly", ch0, ny0 - D.ENDCAP, ch1, PAD_YB + D.PAD_H + D.PAD_ENC1)
    npad = D.poly_pad(cell, mx, PAD_YB)
    D.li_v(cell, mx, npad[1], T.HEIGHT)
    ppad_yb = 2.75
    cell.add("poly", ch0, ppad_yb - D.PAD_ENC1, ch1, py1 + D.ENDCAP)
    ppad = D.poly_pad(cell, D.col_x(c0), ppad_yb)
    D.poly_h(cell, ppad[0] - D.PAD_ENC, ch0, ppad_yb - D.PAD_ENC1, ppad_yb + D.PAD_H + D.PAD_ENC1)
    D.li_v(cell, D.col_x(c0), 0, ppad[3])
    return cell


def tap(name):
    """ptap to VGND at the bottom, ntap to VPWR at the top.  Two sites wide:
    a tap (0.29 um across its contact) keeps difftap.3 from the next tap only
    if it sits in the middle of 0.92 um."""
    cell = Cell(name, 2, "CORE WELLTAP")
    D.frame(cell)
    x = T.SITE_W
    hw = D.HC + D.DIFF_ENC
    for kind, layer, cont, y0, y1 in (("n", "psubdiff", "psubdiffcont", 0.30, 1.08),
                                      ("p", "nsubdiff", "nsubdiffcont", 4.36, 5.14)):
        cell.add(layer, x - hw, y0, x + hw, y1)
        ys = D.cuts(y0, y1, D.R.v("licon.2"), D.R.v("licon.7"))
        for yb in ys:
            cell.add(cont, x - D.HC, yb, x + D.HC, yb + D.C)
        if kind == "n":
            D.li_v(cell, x, 0, ys[-1] + D.C + D.LI_EXT)
        else:
            D.li_v(cell, x, ys[0] - D.LI_EXT, T.HEIGHT)
    return cell


def fill(name, sites):
    cell = Cell(name, sites, "CORE SPACER")
    D.frame(cell)
    return cell


RECIPES = {
    "zr_inv_1": lambda: inv("zr_inv_1", 3, 1),
    "zr_inv_4": lambda: inv("zr_inv_4", 6, 4),
    "zr_buf_2": lambda: buf("zr_buf_2", 7, 1, 2),
    "zr_buf_8": lambda: buf("zr_buf_8", 15, 3, 8),
    "zr_tiehi_1": lambda: tie("zr_tiehi_1", "HI"),
    "zr_tielo_1": lambda: tie("zr_tielo_1", "LO"),
    "zr_tap_1": lambda: tap("zr_tap_1"),
    "zr_fill_1": lambda: fill("zr_fill_1", 1),
    "zr_fill_2": lambda: fill("zr_fill_2", 2),
    "zr_fill_4": lambda: fill("zr_fill_4", 4),
    "zr_decap_4": lambda: decap("zr_decap_4", 4),
}


def build(name: str) -> Cell:
    if name not in RECIPES:
        raise UnknownCell(name)
    return RECIPES[name]()
