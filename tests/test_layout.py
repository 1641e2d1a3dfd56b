"""The generator: rule table, determinism, committed views, bad input."""
import dataclasses
import os
import subprocess
import sys

import pytest

from zaffre import cells, rules
from zaffre.gen import ROOT, mag_path

ALL = list(cells.RECIPES)


def test_rule_below_kit_minimum_is_refused():
    bad = [dataclasses.replace(rules.RULES["li.3"], ours=0.16)]
    with pytest.raises(rules.RuleError, match=r"li\.3.*0\.16.*below the kit minimum 0\.17"):
        rules.check(bad)


def test_rule_off_grid_is_refused():
    with pytest.raises(rules.RuleError, match="off the"):
        rules.check([dataclasses.replace(rules.RULES["poly.2"], ours=0.2512)])


def test_every_relaxed_value_at_or_above_kit():
    for r in rules.RULES.values():
        assert r.ours >= r.kit, r.name


@pytest.mark.parametrize("name", ALL)
def test_generation_is_deterministic_and_committed(name):
    a, b = cells.build(name).to_mag(), cells.build(name).to_mag()
    assert a == b
    with open(mag_path(name)) as f:
        assert f.read() == a, f"cells/{name}/{name}.mag differs from the generator: run make cells"


@pytest.mark.parametrize("name", ALL)
def test_fets_on_template(name):
    """nfets at least 0.42 wide; FET layers are the kit's standard-cell ones;
    width a whole number of sites."""
    c = cells.build(name)
    for x1, y1, x2, y2 in c.shapes.get("scnmos", []):
        assert (y2 - y1) * rules.GRID >= 0.42 - 1e-9
    assert set(c.shapes) <= set(__import__("zaffre.layout", fromlist=["x"]).LAYER_ORDER)
    assert abs(c.width / 0.46 - round(c.width / 0.46)) < 1e-9


def test_unknown_cell_is_a_clear_error_and_writes_nothing(tmp_path):
    p = subprocess.run([sys.executable, "-m", "zaffre.gen", "zr_inv_1", "zr_nand9_1"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "unknown cell 'zr_nand9_1'" in p.stderr
    assert not os.path.exists(mag_path("zr_nand9_1"))


def test_device_wider_than_its_band_is_refused():
    from zaffre import draw, template
    with pytest.raises(rules.RuleError, match="band"):
        draw.band("p", template.MAX_WP + 0.005)
