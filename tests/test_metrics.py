"""zaffre.metrics known answers and errors; zaffre.papers runs over every fixture.

The papers' numbers are never a pass mark for our cells.  The only checks on
them here are properties that must hold if the fixtures were typed right:
Emax/Emin are picks from the column, and printed summaries lie within what
rounding of the printed energies allows.
"""
import math
import os

import pytest

from zaffre import papers
from zaffre.metrics import MetricError, energy_metrics


# --- metrics: known answers -------------------------------------------------

def test_constant_column_is_zero():
    m = energy_metrics([0.1] * 7)
    assert (m.n, m.NED, m.dE, m.NSD) == (7, 0.0, 0.0, 0.0)
    assert m.Eavg == pytest.approx(0.1, rel=1e-15)


def test_hand_computed_column():
    m = energy_metrics([1, 2, 3, 4])
    assert m.n == 4
    assert (m.Eavg, m.Emax, m.Emin) == (2.5, 4.0, 1.0)
    assert m.sigma == pytest.approx(math.sqrt(1.25), rel=1e-12)
    assert m.NSD == pytest.approx(math.sqrt(1.25) / 2.5, rel=1e-12)  # 0.4472...
    assert m.NED == pytest.approx(0.75, rel=1e-12)
    assert m.dE == pytest.approx(1.2, rel=1e-12)


def test_population_not_sample_sigma():
    # population sigma is exactly 2 here; the sample sigma would be 2.138
    m = energy_metrics([2, 4, 4, 4, 5, 5, 7, 9])
    assert m.NSD == pytest.approx(2 / 5, rel=1e-12)


def test_order_does_not_matter():
    a = energy_metrics([3.0, 1.0, 2.0, 5.0])
    b = energy_metrics([5.0, 2.0, 1.0, 3.0])
    assert a == b


def test_single_transition():
    m = energy_metrics([2.0])
    assert (m.n, m.NED, m.dE, m.NSD) == (1, 0.0, 0.0, 0.0)


# --- metrics: errors ------------------------------------------------------------

@pytest.mark.parametrize("bad", [
    [], [1.0, 0.0], [1.0, -0.5], [1.0, float("nan")], [1.0, float("inf")],
    [1.0, "x"], [1.0, None],
])
def test_refused(bad):
    with pytest.raises(MetricError):
        energy_metrics(bad)


def test_generator_input_accepted():
    assert energy_metrics(e for e in (1.0, 3.0)).Eavg == 2.0


def test_signed_mode_only_for_published_tables():
    m = energy_metrics([-1.0, 3.0], signed=True)
    assert (m.Eavg, m.dE, m.NSD) == (1.0, 4.0, 2.0)
    with pytest.raises(MetricError):
        energy_metrics([-1.0, 1.0], signed=True)   # Eavg = 0
    with pytest.raises(MetricError):
        energy_metrics([1.0, float("nan")], signed=True)


# --- papers: recomputation over the fixtures ------------------------------------

FIXTURE_FILES = sorted(f for f in os.listdir(papers.FIXTURES) if f.endswith(".csv"))


def test_fixtures_present():
    assert FIXTURE_FILES, "no typed tables in tests/fixtures/papers"


def test_every_fixture_recomputed_and_finite():
    rows = papers.recompute()
    seen = {(r.paper, r.table) for r in rows}
    expected = set()
    for f in FIXTURE_FILES:
        t = papers.load(os.path.join(papers.FIXTURES, f))
        expected.add((os.path.basename(t.meta["source"]), t.meta["table"]))
    assert seen == expected
    assert all(math.isfinite(r.recomputed) for r in rows)
    assert any(r.printed is not None for r in rows)


def test_markdown_has_a_line_per_row():
    rows = papers.recompute()
    assert len(papers.markdown(rows).splitlines()) == len(rows) + 2


def _energy_tables():
    for f in FIXTURE_FILES:
        t = papers.load(os.path.join(papers.FIXTURES, f))
        if t.header[0] == "kind":
            yield f, t


@pytest.mark.parametrize("name,table", list(_energy_tables()))
def test_printed_extremes_are_picks_from_the_column(name, table):
    # Emax and Emin are copied from the column itself, so they must match exactly:
    # catches a mistyped energy or summary.
    for cell, (texts, printed) in papers.energy_columns(table).items():
        col = [float(v) for v in texts]
        assert len(col) == 10, (name, cell)   # all 2-input transitions tabulated
        assert max(col) == float(printed["Emax"]), (name, cell)
        assert min(col) == float(printed["Emin"]), (name, cell)


@pytest.mark.parametrize("name,table", list(_energy_tables()))
def test_printed_mean_within_rounding(name, table):
    for cell, (texts, printed) in papers.energy_columns(table).items():
        h = max(papers.half_ulp(v) for v in texts)
        mean = sum(float(v) for v in texts) / len(texts)
        assert abs(mean - float(printed["Eavg"])) <= h + papers.half_ulp(printed["Eavg"]) + 1e-12


def test_energy_tables_summaries_reachable_by_rounding():
    # Observed property, not a match criterion: for the NSDDL papers (seeds 001,
    # 002) every printed dE, sigma and NSD lies within the range that rounding of
    # the printed energies (+-half a last digit) allows.  Fails on a typo in a
    # fixture or a sample-vs-population sigma mix-up in a large column.
    rows = [r for r in papers.recompute() if r.printed is not None and r.lo is not None
            and not r.paper.startswith("000_")]
    assert rows
    bad = [(r.paper, r.table, r.cell, r.quantity) for r in rows if not r.consistent]
    assert not bad


def test_reachability_flags_a_wrong_sigma(tmp_path):
    # Same machinery on a made-up table whose printed sigma is the SAMPLE sigma.
    col = ["-1.00", "-2.00", "-3.00", "-4.00"]
    sample = 1000 * math.sqrt(sum((x - 2.5) ** 2 for x in (1, 2, 3, 4)) / 3)
    lines = ["# source: made_up.txt", "# title: t", "# table: X", "# units: pJ",
             "kind,A,B,C"] + [f"E,0,0,{v}" for v in col] + [
             "printed,Emax,,-1.00", "printed,Emin,,-4.00", "printed,Eavg,,-2.50",
             "printed,dE_pct,,120.00", f"printed,sigma_fJ,,{sample:.2f}",
             "printed,NSD_pct,,44.72"]
    p = tmp_path / "made_up.csv"
    p.write_text("\n".join(lines) + "\n", encoding="utf-8")
    rows = {r.quantity: r for r in papers._energy_table(papers.load(str(p)))}
    assert rows["dE [%]"].consistent and rows["NSD [%]"].consistent
    assert rows["sigma [fJ]"].consistent is False


def test_ned_bound_flags_impossible_ned():
    # sigma 1, Eavg 10: any population with that sigma has NED >= 2/12.
    r = papers.Row("p", "t", "c", "NED", 0.1, 2 / 12, lo=2 / 12, hi=math.inf,
                   printed_half_ulp=0.05, bound=True)
    assert r.consistent is False
    assert papers.Row("p", "t", "c", "NED", 0.2, 2 / 12, lo=2 / 12, hi=math.inf,
                      printed_half_ulp=0.05, bound=True).consistent


@pytest.mark.parametrize("text,h", [("0.674", 0.0005), ("-0.05", 0.005), ("15", 0.5),
                                    ("210.2", 0.05)])
def test_half_ulp(text, h):
    assert papers.half_ulp(text) == pytest.approx(h)


def test_load_rejects_missing_header(tmp_path):
    p = tmp_path / "x.csv"
    p.write_text("kind,A,B,C\nE,0,0,-1\n", encoding="utf-8")
    with pytest.raises(ValueError):
        papers.load(str(p))
