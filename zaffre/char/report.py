"""Our inverters and buffers beside the kit's, on the same bench: tt, 25 C,
1.80 V, input slew 0.1 ns (20-80 %), 10 fF load (about a fanout of 3 of our
x1 inverter's measured input).  Kit netlists are read in place from $PDK_ROOT.
Writes reports/simple_cells.md and build/char/simple_cells.json.

Usage: python -m zaffre.char.report"""
import json
import os

from ..gen import ROOT
from . import bench, cellinfo as ci, session
from .corners import CORNERS, MODELS, PDK_ROOT

KIT = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
KIT_LEF = os.path.join(KIT, "lef", "sky130_fd_sc_hd.lef")
PAIRS = [("zr_inv_1", "sky130_fd_sc_hd__inv_1"), ("zr_inv_4", "sky130_fd_sc_hd__inv_4"),
         ("zr_buf_2", "sky130_fd_sc_hd__buf_2"), ("zr_buf_8", "sky130_fd_sc_hd__buf_8")]
SLEW, LOAD = 0.1, 0.010        # ns, pF
CORNER = "tt"
REPORT = os.path.join(ROOT, "reports", "simple_cells.md")
WD = os.path.join(ROOT, "build", "char", "simple")


def run():
    c = CORNERS[CORNER]
    vdd = c["vdd"]
    deck = bench.Deck(CORNER, vdd, c["temp"], MODELS, c["model"])
    deck.include(KIT_SPICE)
    benches, who = {}, {}
    for ours, kit in PAIRS:
        path = ci.rc_netlist(ours)
        deck.include(os.path.relpath(path, WD))
        for name, sub, src in ((ours, ours, path), (kit, kit, KIT_SPICE)):
            arc = ci.arcs(ours)[0]          # same function: our arc table serves both
            bid = deck.sweep_bench(sub, ci.subckt_ports(src, sub), arc)
            benches[bid], who[bid] = arc, name
    bench.sweep_point(deck, benches, SLEW, 0.1, {b: LOAD for b in benches}, "k", vdd)
    r = session.run(deck.text(), WD)
    rows = {}
    for bid, arc in benches.items():
        up_on_rise = arc["sense"] == "positive_unate"
        d = {}
        for edge in "rf":
            od = "rise" if (edge == "r") == up_on_rise else "fall"
            d[f"t_{od}"] = r.get(f"k.{bid}.{edge}.delay") * 1e12          # ps
            d[f"e_{od}"] = -r.get(f"k.{bid}.{edge}.q") * vdd * 1e15       # fJ from VPWR
        rows[who[bid]] = d
    for ours, kit in PAIRS:
        w, _ = ci.lef_size(os.path.join(ci.VIEWS, ours, f"{ours}.lef"), ours)
        rows[ours]["area"] = w * ci.ROW_H
        kw, kh = ci.lef_size(KIT_LEF, kit)
        rows[kit]["area"] = kw * kh
    return rows


def markdown(rows):
    out = ["# Simple cells beside the kit (sky130_fd_sc_hd)", "",
           f"Bench: tt models, 25 C, 1.80 V; input a linear ramp of {SLEW} ns (20-80 %), "
           f"output loaded with {LOAD * 1000:.0f} fF; delay 50 %-50 %; energy = VPWR charge x VDD "
           "over each transition window (it includes charging the load on the rising output). "
           "Ours: Magic-extracted netlist with R and C. Kit: its pre-layout SPICE netlist "
           "(no parasitics; its pfets are the hvt flavour), read in place from the PDK. "
           "Area: our width x 5.44 um; kit: LEF SIZE (2.72 um rows). Our template is 16 tracks "
           "(5.44 um), twice the kit's row, and every cell also carries the VPC/PRE/DIS met2 tracks.", "",
           "| cell | area um2 | rise ps | fall ps | E rise fJ | E fall fJ | E/transition fJ |",
           "|---|---:|---:|---:|---:|---:|---:|"]
    for ours, kit in PAIRS:
        for n in (ours, kit):
            d = rows[n]
            out.append(f"| {n} | {d['area']:.2f} | {d['t_rise']:.1f} | {d['t_fall']:.1f} | "
                       f"{d['e_rise']:.2f} | {d['e_fall']:.2f} | {(d['e_rise'] + d['e_fall']) / 2:.2f} |")
    out += ["", "Regenerate with `make report-simple`.", ""]
    return "\n".join(out)


def main():
    rows = run()
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(os.path.join(WD, "..", "simple_cells.json"), "w") as f:
        json.dump(rows, f, indent=1, sort_keys=True)
    with open(REPORT, "w") as f:
        f.write(markdown(rows))
    print("report", os.path.relpath(REPORT, ROOT))


if __name__ == "__main__":
    main()
