"""Write the generated .mag view of each cell: cells/<cell>/<cell>.mag.

Usage: python -m zaffre.gen [CELL ...]   (no names: every cell)
A view is written to a temporary file and renamed, so a failed run never
leaves half a view behind."""
import os
import sys
import tempfile

from . import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_atomic(path: str, text: str):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(path), prefix=".tmp.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)        # mkstemp makes 0600; views are shared files
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def mag_path(name: str, root: str = ROOT) -> str:
    return os.path.join(root, "cells", name, name + ".mag")


def main(argv):
    names = argv or list(cells.RECIPES)
    try:
        built = [cells.build(n) for n in names]      # all or nothing
    except Exception as e:
        sys.exit(f"zaffre.gen: {e}")
    for c in built:
        write_atomic(mag_path(c.name), c.to_mag())
        print(f"wrote {os.path.relpath(mag_path(c.name), ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
