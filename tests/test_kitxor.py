"""No cell of ours equals a kit cell on diffusion, poly and met1; the XOR
does find a copy when one is planted."""
import os

import pytest

from zaffre import cells
from zaffre.flow import kitxor, views


@pytest.fixture(scope="module")
def kit():
    return kitxor.layers_of(kitxor.KIT_GDS)


def test_no_cell_equals_a_kit_cell(kit):
    ours = {}
    for n in cells.RECIPES:
        ours.update(kitxor.layers_of(os.path.join(views.view_dir(n), n + ".gds"), n))
    assert len(ours) == len(cells.RECIPES)
    assert kitxor.copies(ours, kit) == []


def test_a_planted_copy_is_found(kit):
    name = "sky130_fd_sc_hd__xor2_1"
    planted = {"zr_planted": kit[name]}
    assert ("zr_planted", name) in kitxor.copies(planted, kit)
    moved = {"zr_moved": {k: r.moved(5, 0) for k, r in kit[name].items()}}
    assert kitxor.copies(moved, kit) == []
