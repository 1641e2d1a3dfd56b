"""From ngspice's `R key value` lines to per-cell transition records, the
committed CSVs, and the checks on both.  Every check returns a list of failure
strings: empty means pass."""
import csv
import io
import os

from ..functions import evaluate
from .. import regen
from . import deck as dk

E_FMT = "{:.6e}"    # fJ; a rerun on this host reproduces every digit, another host to ~1 ppm


def pin_state(cell, frm_or_to):
    """Logical state tuple -> {function pin: 0/1} (false rails inverted)."""
    out = {}
    for bit, pins in zip(frm_or_to, cell.inputs.values()):
        for pin, inv in pins:
            out[pin] = bit ^ inv
    return out


def func_pins(cell, state):
    """Pin values named as in the function table (kit pins mapped back)."""
    from .cells import KIT
    back = {v: k for k, v in KIT.get(cell.name, (None, {}))[1].items()}
    return {back.get(p, p): v for p, v in pin_state(cell, state).items()}


def collect(cells, r, vdd):
    """{cell: dict(source, area, func, inputs, transitions=[...])}."""
    out = {}
    for c in cells:
        trs = []
        for idx, (frm, to) in enumerate(dk.transitions(len(c.inputs))):
            key = f"{idx}.{c.name}"
            q = r.get(f"{key}.q.VDD")
            parts = {"VDD": None if q is None else -q * vdd * 1e15}
            qin = [v for k, v in r.items() if k.startswith(f"{key}.q.IN.")]
            parts["IN"] = None if None in qin or not qin else sum(qin) * vdd * 1e15
            if f"{key}.e.VPC" in r:
                e = r[f"{key}.e.VPC"]
                parts["VPC"] = None if e is None else -e * 1e15
            e_tot = None if None in parts.values() else sum(parts.values())
            t = dict(frm=dk.state_str(frm), to=dk.state_str(to), E_fJ=e_tot, parts_fJ=parts,
                     iend=r.get(f"{key}.iend"),
                     v0={o: r.get(f"{key}.v0.{o}") for o in c.outputs},
                     v1={o: r.get(f"{key}.v1.{o}") for o in c.outputs},
                     delay_ns={})
            for o in c.outputs:
                d = r.get(f"{key}.delay.{o}")
                if d is not None:
                    t["delay_ns"][o] = float(f"{d * 1e9:.6g}")
            trs.append(t)
        out[c.name] = dict(source=c.source, area=c.area, func=c.func,
                           inputs=list(c.inputs), transitions=trs)
    return out


def function_failures(cell, rec, vdd, func=None):
    """In every transition each output sits at the function's value of the
    from-state before the edge and of the to-state at the window's end, and
    the VDD current has fallen back to leakage (the window was long enough)."""
    func = func or cell.func
    bad = []
    for t in rec["transitions"]:
        for when, st in (("v0", t["frm"]), ("v1", t["to"])):
            want = evaluate(func, func_pins(cell, tuple(int(b) for b in st)))
            for o, pin in cell.outputs.items():
                v = t[when][o]
                if v is None:
                    bad.append(f"{cell.name} {t['frm']}->{t['to']} {o}: no {when} sample")
                elif (want[o] and v < dk.FN_HI * vdd) or (not want[o] and v > dk.FN_LO * vdd):
                    bad.append(f"{cell.name} {t['frm']}->{t['to']} {o} {when}={v:.3f} V, want {want[o]}")
        if t["iend"] is None or abs(t["iend"]) > dk.SETTLE_I:
            bad.append(f"{cell.name} {t['frm']}->{t['to']}: I(VDD) at window end {t['iend']} A")
        if t["E_fJ"] is None or not t["E_fJ"] > 0:
            bad.append(f"{cell.name} {t['frm']}->{t['to']}: energy {t['E_fJ']} fJ")
    return bad


def arc_failures(cell, rec):
    """Every single-input transition that flips an output has a positive delay."""
    bad = []
    for t in rec["transitions"]:
        frm, to = (tuple(int(b) for b in s) for s in (t["frm"], t["to"]))
        if sum(a != b for a, b in zip(frm, to)) != 1:
            continue
        w0, w1 = (evaluate(cell.func, func_pins(cell, s)) for s in (frm, to))
        for o in cell.outputs:
            if w0[o] != w1[o]:
                d = t["delay_ns"].get(o)
                if d is None or not d > 0:
                    bad.append(f"{cell.name} {t['frm']}->{t['to']} {o}: delay {d}")
    return bad


# ---- CSV ---------------------------------------------------------------------
def csv_name(cell, corner):
    return f"{cell}__{corner}.csv"


def csv_text(rec):
    ins = "".join(rec["inputs"])
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow([f"from_{ins}", f"to_{ins}", "energy_fJ"])
    for t in rec["transitions"]:
        w.writerow([t["frm"], t["to"], E_FMT.format(t["E_fJ"])])
    return buf.getvalue()


def read_csv(path):
    """[(from, to, energy fJ)] as written; states kept as strings."""
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    return [(a, b, float(e)) for a, b, e in rows[1:]]


def csv_differences(fresh_dir, committed_dir):
    """Every regenerated CSV equals its committed copy (numbers within
    zaffre.regen's cross-host tolerance), and the committed folder holds no CSV
    the bench no longer makes."""
    bad = []
    fresh = sorted(f for f in os.listdir(fresh_dir) if f.endswith(".csv"))
    if not fresh:
        return [f"{fresh_dir}: no CSV generated"]
    have = sorted(f for f in os.listdir(committed_dir) if f.endswith(".csv")) \
        if os.path.isdir(committed_dir) else []
    for f in sorted(set(have) - set(fresh)):
        bad.append(f"{f}: committed but not regenerated")
    for f in fresh:
        a = open(os.path.join(fresh_dir, f)).read()
        p = os.path.join(committed_dir, f)
        if not os.path.exists(p):
            bad.append(f"{f}: not committed")
            continue
        b = open(p).read()
        d = regen.first_difference(a, b)
        if d:
            bad.append(f"{f}: differs at line {d[0]}: regenerated {d[1]!r} vs committed {d[2]!r}")
    return bad
