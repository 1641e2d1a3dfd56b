"""Recompute the seed papers' published leakage metrics from their own numbers.

Loads the typed tables in tests/fixtures/papers/, recomputes dE, sigma and NSD
(and NED where the energies are printed) with zaffre.metrics, and sets them
beside the printed values.  This is context printed next to our results; it is
never a pass mark (the papers' inputs are rounded to 2-3 digits before we see them).

    python -m zaffre.papers     -> markdown table on stdout
"""
from dataclasses import dataclass
import csv
import math
import os
from typing import Dict, List, Optional

from zaffre.metrics import energy_metrics

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURES = os.path.join(ROOT, "tests", "fixtures", "papers")


@dataclass(frozen=True)
class Row:
    paper: str                 # seed file
    table: str
    cell: str
    quantity: str              # with the unit both numbers are expressed in
    printed: Optional[float]   # None: the paper does not print it
    recomputed: float
    lo: Optional[float] = None  # range the exact value can take, given that the
    hi: Optional[float] = None  # inputs we recompute from were printed rounded
    printed_half_ulp: float = 0.0
    bound: bool = False        # recomputed is a lower bound, not an estimate
    note: str = ""

    @property
    def rel_diff(self) -> Optional[float]:
        if self.printed is None or self.printed == 0 or self.bound:
            return None
        return (self.recomputed - self.printed) / abs(self.printed)

    @property
    def consistent(self) -> Optional[bool]:
        """Can the printed value (itself rounded) come from the printed inputs?"""
        if self.printed is None or self.lo is None:
            return None
        p, h = self.printed, self.printed_half_ulp
        if self.bound:
            return p + h >= self.lo
        return p + h >= self.lo and p - h <= self.hi


def half_ulp(text: str) -> float:
    """Half a unit in the last printed digit: '0.674' -> 0.0005, '15' -> 0.5."""
    t = text.strip().lstrip("+-")
    decimals = len(t.split(".")[1]) if "." in t else 0
    return 0.5 * 10.0 ** (-decimals)


def _ratio_range(num_lo, num_hi, den_lo, den_hi):
    """Range of num/den for num, den in intervals with den > 0."""
    if den_lo <= 0:
        return (-math.inf, math.inf)
    q = [num_lo / den_lo, num_lo / den_hi, num_hi / den_lo, num_hi / den_hi]
    return (min(q), max(q))


@dataclass
class Table:
    path: str
    meta: Dict[str, str]
    header: List[str]
    rows: List[List[str]]


def load(path: str) -> Table:
    meta, lines = {}, []
    with open(path, encoding="utf-8") as fh:
        for line in fh:
            if line.startswith("#"):
                key, sep, val = line[1:].partition(":")
                if sep and key.strip() and key.strip() not in meta:
                    meta[key.strip()] = val.strip()
            elif line.strip():
                lines.append(line)
    reader = list(csv.reader(lines))
    for key in ("source", "title", "table", "units"):
        if key not in meta:
            raise ValueError(f"{path}: header comment lacks '# {key}:'")
    return Table(path, meta, reader[0], reader[1:])


def fixtures() -> List[Table]:
    names = sorted(f for f in os.listdir(FIXTURES) if f.endswith(".csv"))
    return [load(os.path.join(FIXTURES, f)) for f in names]


def energy_columns(t: Table):
    """{cell: (energies as printed strings, {quantity: printed string})}."""
    cells = t.header[3:]
    cols = {c: ([], {}) for c in cells}
    for r in t.rows:
        if len(r) != len(t.header):
            raise ValueError(f"{t.path}: row {r} has {len(r)} fields, header {len(t.header)}")
        for c, v in zip(cells, r[3:]):
            if r[0] == "E":
                cols[c][0].append(v)
            elif r[0] == "printed":
                cols[c][1][r[1]] = v
            else:
                raise ValueError(f"{t.path}: unknown row kind {r[0]!r}")
    return cols


def _energy_table(t: Table) -> List[Row]:
    """Per-transition columns in pJ, printed summaries (dE %, sigma fJ, NSD %).

    Rounding ranges: each energy is known to +-h (half its last digit).  Mean,
    max and min each move by at most h, and the population sigma by at most h
    (sigma = |x - mean| / sqrt(n), and |P e| <= |e| <= sqrt(n) max|e_i|).
    """
    paper = os.path.basename(t.meta["source"])
    tab = t.meta["table"]
    out = []
    for c, (texts, printed) in energy_columns(t).items():
        h = max(half_ulp(v) for v in texts)
        # The papers record supply energy as negative; negate so a drawn energy is > 0.
        col = [-float(v) for v in texts]
        signed = any(e <= 0 for e in col)
        m = energy_metrics(col, signed=signed)
        note = "mixed-sign column: signed arithmetic, /|Eavg|" if signed else ""
        spread = m.Emax - m.Emin
        a_lo, a_hi = abs(m.Eavg) - h, abs(m.Eavg) + h
        de = _ratio_range(max(spread - 2 * h, 0.0), spread + 2 * h, a_lo, a_hi)
        nsd = _ratio_range(max(m.sigma - h, 0.0), m.sigma + h, a_lo, a_hi)
        sig = 1000.0 * m.sigma  # pJ -> fJ

        def row(q, key, value, rng, scale):
            return Row(paper, tab, c, q, float(printed[key]), value,
                       scale * rng[0], scale * rng[1], half_ulp(printed[key]), note=note)

        out += [
            row("dE [%]", "dE_pct", 100 * m.dE, de, 100),
            row("sigma [fJ]", "sigma_fJ", sig, (m.sigma - h, m.sigma + h), 1000),
            row("NSD [%]", "NSD_pct", 100 * m.NSD, nsd, 100),
            Row(paper, tab, c, "NED [%]", None, 100 * m.NED,
                note="not printed" + ("; Emin < 0, so NED > 100 %" if signed else "")),
        ]
    return out


def _summary_table(t: Table) -> List[Row]:
    """Seed 000 Table 3: only Eavg and sigma per frequency, NED and NSD x1e3."""
    paper = os.path.basename(t.meta["source"])
    out = []
    for r in t.rows:
        d = dict(zip(t.header, r))
        cell = f"{d['cell']} @ {d['freq_MHz']} MHz"
        eavg, sigma = float(d["Eavg"]), float(d["sigma"])
        he, hs = half_ulp(d["Eavg"]), half_ulp(d["sigma"])
        nsd = _ratio_range(sigma - hs, sigma + hs, eavg - he, eavg + he)
        out.append(Row(paper, t.meta["table"], cell, "NSD [x1e-3]",
                       float(d["NSD_x1e3"]), 1e3 * sigma / eavg, 1e3 * nsd[0], 1e3 * nsd[1],
                       half_ulp(d["NSD_x1e3"]), note="sigma/Eavg of printed values"))
        # A population's range is at least 2 sigma, and Emax <= Eavg + range, so
        # NED = range/Emax >= 2 sigma / (Eavg + 2 sigma).  lo is the most lenient
        # bound the rounded sigma and Eavg allow.
        bound = 1e3 * 2 * sigma / (eavg + 2 * sigma)
        lenient = 1e3 * 2 * (sigma - hs) / (eavg + he + 2 * (sigma - hs))
        out.append(Row(paper, t.meta["table"], cell, "NED lower bound [x1e-3]",
                       float(d["NED_x1e3"]), bound, lenient, math.inf,
                       half_ulp(d["NED_x1e3"]), bound=True,
                       note="NED >= 2 sigma/(Eavg + 2 sigma)"))
    return out


def recompute() -> List[Row]:
    rows = []
    for t in fixtures():
        if t.header[0] == "kind":
            rows += _energy_table(t)
        elif t.header[:2] == ["cell", "freq_MHz"]:
            rows += _summary_table(t)
        else:
            raise ValueError(f"{t.path}: unknown table layout {t.header}")
    return rows


def _fmt(x: Optional[float], digits: int = 4) -> str:
    if x is None:
        return "-"
    return f"{x:.{digits}g}"


def markdown(rows: List[Row]) -> str:
    out = ["| paper | table | cell | quantity | printed | ours | rel. diff "
           "| ours, given input rounding | printed reachable? | note |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        rd = r.rel_diff
        rd_s = "-" if rd is None else f"{100 * rd:+.1f} %"
        if r.lo is None:
            rng = "-"
        elif r.bound:
            rng = f">= {_fmt(r.lo)}"
        else:
            rng = f"{_fmt(r.lo)} .. {_fmt(r.hi)}"
        ok = {None: "-", True: "yes", False: "**NO**"}[r.consistent]
        out.append(f"| {r.paper} | {r.table} | {r.cell} | {r.quantity} | "
                   f"{_fmt(r.printed, 6)} | {_fmt(r.recomputed)} | {rd_s} | {rng} | {ok} | {r.note} |")
    return "\n".join(out)


def main() -> None:
    rows = recompute()
    bad = [r for r in rows if not math.isfinite(r.recomputed)]
    print(markdown(rows))
    if bad:
        raise SystemExit(f"{len(bad)} non-finite recomputed values")


if __name__ == "__main__":
    main()
