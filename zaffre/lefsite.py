"""Write the SITE LEF for our row: zr_site, 0.46 x 5.44 um, CLASS CORE,
SYMMETRY Y.  OpenROAD needs it beside the kit tech LEF (which only knows
the kit's own sites).  Usage: python -m zaffre.lefsite OUT.lef"""
import sys

from . import template as T


def site_lef() -> str:
    return "\n".join([
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"SITE {T.SITE}",
        "  CLASS CORE ;",
        # as the kit's unithd site; the cells' own LEF carries X Y for flipped rows
        "  SYMMETRY Y ;",
        f"  SIZE {T.SITE_W:.3f} BY {T.HEIGHT:.3f} ;",
        f"END {T.SITE}",
        "END LIBRARY",
        "",
    ])


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python -m zaffre.lefsite OUT.lef")
    with open(argv[0], "w") as f:
        f.write(site_lef())


if __name__ == "__main__":
    main(sys.argv[1:])
