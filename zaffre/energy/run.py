"""Run the energy bench: one ngspice process per corner, the corners in
parallel.  Writes build/energy/<corner>.json and build/energy/csv/*.csv;
--publish then copies the CSVs to reports/energy/ (committed).

Usage: python -m zaffre.energy [--publish] [CORNER ...]"""
import json
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from ..char import session
from ..char.corners import CORNERS
from ..gen import ROOT
from . import cells as cl, deck as dk, results as rs
from ..gen import write_atomic

OUT = os.path.join(ROOT, "build", "energy")
CSV_OUT = os.path.join(OUT, "csv")
PUBLISHED = os.path.join(ROOT, "reports", "energy")


def conditions():
    return dict(slew_ns_20_80=dk.SLEW, ramp_ns_0_100=dk.RAMP, hold_ns=dk.T_HOLD,
                window_ns=dk.WINDOW, load=f"{dk.FANOUT} x extracted zr_inv_1 (R+C) per output",
                tmax_ns=dk.T_MAX)


def run_corner(corner):
    cfg = CORNERS[corner]
    wd = os.path.join(OUT, corner)
    cells = cl.all_cells()
    d = dk.EnergyDeck(corner, cfg, cells, cl.load_cell(), wd)
    for i, (a, b) in enumerate(dk.transitions(d.n)):
        d.add_transition(i, a, b)
    t = time.time()
    r = session.run(d.text(), wd, name="energy")
    recs = rs.collect(cells, r, cfg["vdd"])
    failures = []
    for c in cells:
        failures += rs.function_failures(c, recs[c.name], cfg["vdd"])
        failures += rs.arc_failures(c, recs[c.name])
    return dict(corner=corner, vdd=cfg["vdd"], temp=cfg["temp"], model=cfg["model"],
                conditions=conditions(), cells=recs, failures=failures,
                sim_seconds=round(time.time() - t, 1))


def main(argv):
    publish = "--publish" in argv
    corners = [a for a in argv if not a.startswith("-")] or list(CORNERS)
    os.makedirs(CSV_OUT, exist_ok=True)
    with ProcessPoolExecutor(max_workers=len(corners)) as ex:
        res = list(ex.map(run_corner, corners))
    bad = []
    for r in res:
        with open(os.path.join(OUT, f"{r['corner']}.json"), "w") as f:
            json.dump(r, f, indent=1, sort_keys=True)
        for name, rec in r["cells"].items():
            if rec["source"] != "ours":
                continue            # kit rows stay in build/: their netlist is not ours to publish
            write_atomic(os.path.join(CSV_OUT, rs.csv_name(name, r["corner"])), rs.csv_text(rec))
        print(f"energy {r['corner']}: {len(r['cells'])} cells, {r['sim_seconds']} s ngspice, "
              f"{len(r['failures'])} failures")
        bad += r["failures"]
    for b in bad:
        print("FAIL", b)
    if publish and not bad:
        os.makedirs(PUBLISHED, exist_ok=True)
        for f in sorted(os.listdir(CSV_OUT)):
            shutil.copyfile(os.path.join(CSV_OUT, f), os.path.join(PUBLISHED, f))
        print(f"published {len(os.listdir(CSV_OUT))} CSVs to {os.path.relpath(PUBLISHED, ROOT)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
