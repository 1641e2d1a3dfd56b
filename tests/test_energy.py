"""The 16-transition energy bench (zaffre.energy).  Reads build/energy/, made by
`make energy-sim`; compares against the committed reports/energy/*.csv."""
import copy
import json
import os
import shutil

import pytest

from zaffre.char.corners import CORNERS
from zaffre.energy import cells as cl, deck as dk, results as rs
from zaffre import regen
from zaffre.gen import ROOT

BUILD = os.path.join(ROOT, "build", "energy")
COMMITTED = os.path.join(ROOT, "reports", "energy")


@pytest.fixture(scope="module", params=sorted(CORNERS))
def result(request):
    path = os.path.join(BUILD, f"{request.param}.json")
    assert os.path.exists(path), f"{path} missing: run `make energy-sim`"
    return json.load(open(path))


@pytest.fixture(scope="module")
def cells():
    return {c.name: c for c in cl.all_cells()}


def test_every_cell_and_transition_simulated(result, cells):
    assert set(result["cells"]) == set(cells)
    assert any(c.source == "kit" for c in cells.values()) and any(c.source == "ours" for c in cells.values())
    for name, rec in result["cells"].items():
        pairs = [(t["frm"], t["to"]) for t in rec["transitions"]]
        assert len(pairs) == 16 and len(set(pairs)) == 16, name


def test_function_sanity(result, cells):
    """Before each edge the output holds the from-state's value, at the cycle's
    end the to-state's; the supply current has settled; energies are > 0."""
    bad = []
    for name, rec in result["cells"].items():
        bad += rs.function_failures(cells[name], rec, result["vdd"])
    assert bad == []
    assert result["failures"] == []


def test_function_check_fails_on_wrong_function(result, cells):
    """Judged against XNOR, the XOR's samples must fail in every transition."""
    rec = result["cells"]["zr_xor2_1"]
    bad = rs.function_failures(cells["zr_xor2_1"], rec, result["vdd"], func="zr_xnor2_1")
    assert len(bad) == 32       # 16 transitions x (before, after)


def test_function_check_fails_on_a_mid_rail_output(result, cells):
    rec = copy.deepcopy(result["cells"]["zr_xor2_1"])
    rec["transitions"][5]["v1"]["Y"] = result["vdd"] / 2
    bad = rs.function_failures(cells["zr_xor2_1"], rec, result["vdd"])
    assert len(bad) == 1 and "01->01" in bad[0]


def test_unsettled_window_fails(result, cells):
    rec = copy.deepcopy(result["cells"]["zr_xor2_1"])
    rec["transitions"][1]["iend"] = -10 * dk.SETTLE_I
    assert len(rs.function_failures(cells["zr_xor2_1"], rec, result["vdd"])) == 1


def test_every_arc_timed(result, cells):
    for name, rec in result["cells"].items():
        assert rs.arc_failures(cells[name], rec) == []
        timed = [t for t in rec["transitions"] if t["delay_ns"]]
        assert len(timed) == 8, name        # XOR/XNOR: every single-input edge flips Y


def test_non_transitions_cost_only_leakage(result):
    """A cycle without an input edge draws leakage only: far below any switching cycle."""
    for name, rec in result["cells"].items():
        still = [t["E_fJ"] for t in rec["transitions"] if t["frm"] == t["to"]]
        moving = [t["E_fJ"] for t in rec["transitions"] if t["frm"] != t["to"]]
        assert max(still) < 0.01 * min(moving), name


def test_csvs_regenerate():
    assert rs.csv_differences(os.path.join(BUILD, "csv"), COMMITTED) == []


def test_csv_is_the_json_formatted(result):
    for name, rec in result["cells"].items():
        if rec["source"] != "ours":
            continue
        p = os.path.join(BUILD, "csv", rs.csv_name(name, result["corner"]))
        assert open(p).read() == rs.csv_text(rec)


def test_mutated_csv_is_detected(tmp_path):
    mut = tmp_path / "energy"
    shutil.copytree(COMMITTED, mut)
    target = mut / "zr_xor2_1__tt.csv"
    lines = target.read_text().splitlines(keepends=True)
    a, b, e = lines[3].rstrip("\n").split(",")
    lines[3] = f"{a},{b},{rs.E_FMT.format(float(e) * (1 + 3 * regen.RTOL))}\n"    # one energy
    target.write_text("".join(lines))
    bad = rs.csv_differences(os.path.join(BUILD, "csv"), str(mut))
    assert len(bad) == 1 and "zr_xor2_1__tt.csv" in bad[0]


def test_missing_committed_csv_is_detected(tmp_path):
    mut = tmp_path / "energy"
    shutil.copytree(COMMITTED, mut)
    os.remove(mut / "zr_xnor2_2__ss.csv")
    bad = rs.csv_differences(os.path.join(BUILD, "csv"), str(mut))
    assert bad == ["zr_xnor2_2__ss.csv: not committed"]


def test_transitions_cover_all_pairs():
    t = dk.transitions(2)
    assert len(t) == 16 and len(set(t)) == 16 and sum(a == b for a, b in t) == 4


def test_dual_rail_inputs_fold():
    from zaffre import functions
    functions.FUNCTIONS["_dr"] = dict(inputs=["At", "Af", "Bt", "Bf"], outputs={"OT": "At ^ Bt"})
    try:
        assert cl.logical_inputs("_dr") == {"A": [("At", False), ("Af", True)],
                                            "B": [("Bt", False), ("Bf", True)]}
    finally:
        del functions.FUNCTIONS["_dr"]
