"""Write the block flow's LEF: lef/zaffre_rail.tlef (technology) and
lef/zaffre_rail_site.lef (our SITE).

The technology LEF is the kit's hd tech LEF (its layer rules, vias and
parasitics, unchanged) with the routing directions of our row (the routing
plan in zaffre/template.py): the met2 tracks of every cell forbid vertical
met2, so met2 runs horizontally with met1, and met3 and met4 are the layers
that cross rows.  The kit's own SITEs are dropped: our cells sit on zr_site.

Usage: python -m zaffre.techlef [--check]"""
import os
import re
import sys

from . import template as T
from .gen import ROOT, write_atomic
from .lefsite import site_lef

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_TLEF = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef",
                        "sky130_fd_sc_hd__nom.tlef")
LEF_DIR = os.path.join(ROOT, "lef")
TECH_LEF = os.path.join(LEF_DIR, "zaffre_rail.tlef")
SITE_LEF = os.path.join(LEF_DIR, "zaffre_rail_site.lef")


def _layer(text, name):
    m = re.search(rf"^LAYER {name}\n.*?^END {name}\n", text, re.M | re.S)
    if not m:
        raise ValueError(f"{KIT_TLEF}: no LAYER {name}")
    return m


def tech_lef(kit_text: str) -> str:
    out = kit_text
    for site in re.findall(r"^SITE (\w+)", out, re.M):
        out = re.sub(rf"(#[^\n]*\n)?^SITE {site}\n.*?^END {site}\n\n?", "", out, flags=re.M | re.S)
    for name, (direction, pitch, offset) in T.ROUTING.items():
        m = _layer(out, name)
        body = m.group(0)
        body = re.sub(r"DIRECTION \w+ ;", f"DIRECTION {direction} ;", body)
        body = re.sub(r"PITCH [\d. ]+;", f"PITCH {pitch} ;", body)
        body = re.sub(r"OFFSET [\d. ]+;", f"OFFSET {offset} ;", body)
        out = out[:m.start()] + body + out[m.end():]
    head = ("# zaffre_rail technology LEF, written by zaffre.techlef from the kit's\n"
            f"# {os.path.basename(KIT_TLEF)}: layer rules and vias as the kit gives them,\n"
            "# routing directions and pitches of our row (zaffre/template.py ROUTING).\n")
    return head + out


def expected():
    with open(KIT_TLEF) as f:
        return {TECH_LEF: tech_lef(f.read()), SITE_LEF: site_lef()}


def main(argv):
    stale = []
    for path, text in expected().items():
        if "--check" in argv:
            if not os.path.exists(path) or open(path).read() != text:
                stale.append(os.path.relpath(path, ROOT))
        else:
            write_atomic(path, text)
            print(f"wrote {os.path.relpath(path, ROOT)}")
    if stale:
        sys.exit("stale: " + " ".join(stale) + " (run make techlef)")


if __name__ == "__main__":
    main(sys.argv[1:])
