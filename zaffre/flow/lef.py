"""Publish each cell's Magic-written LEF beside its layout, or check that the
committed one equals a fresh derivation.

Usage: python -m zaffre.flow.lef [--check] [CELL ...]"""
import os
import shutil
import sys

from .. import cells
from ..gen import ROOT
from . import views


def paths(cell: str):
    return (os.path.join(views.view_dir(cell), cell + ".lef"),
            os.path.join(ROOT, "cells", cell, cell + ".lef"))


def differs(cell: str) -> bool:
    fresh, committed = paths(cell)
    if not os.path.exists(committed):
        return True
    return open(fresh).read() != open(committed).read()


def main(argv):
    check = "--check" in argv
    names = [a for a in argv if a != "--check"] or list(cells.RECIPES)
    bad = []
    for n in names:
        fresh, committed = paths(n)
        if not os.path.exists(fresh):
            sys.exit(f"zaffre.flow.lef: no {os.path.relpath(fresh, ROOT)}; run make views")
        if check:
            if differs(n):
                bad.append(n)
        else:
            tmp = committed + ".tmp"
            shutil.copyfile(fresh, tmp)
            os.replace(tmp, committed)
    if bad:
        sys.exit("committed LEF differs from the derived one: " + " ".join(bad))


if __name__ == "__main__":
    main(sys.argv[1:])
