"""The project's own tests of the ilfd bench's margin (benches/ilfd.py, least_margin() and direct_figure(), design
review R24), on per-edge results written here: each edge's figure is the smaller of the law's margin and what the
run showed directly (step B's measured step beyond the edge when the ILFD locked at E, B and E2; else 0), and
the row's figure is the least of them over the bands and edges, with where it is set and by which.
"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ilfd  # noqa: E402

MHZ = 1e6
LOCKED = (True, True, True, True)           # steps A, E, B, E2


def edge(band, side, law_mhz, beyond_mhz, locked=LOCKED):
    return {"band": band, "edge": side, "margin": law_mhz * MHZ, "beyond": beyond_mhz * MHZ, "locked": locked}


def test_locked_step_below_law_sets_the_figure():
    got = ilfd.least_margin([edge(3, "lo", 200, 45)])
    e = got["edges"][0]
    assert e["law"] == pytest.approx(200 * MHZ)
    assert e["direct"] == pytest.approx(45 * MHZ)
    assert e["margin"] == pytest.approx(45 * MHZ)
    assert e["source"] == 1
    assert got["margin"]["margin"] == pytest.approx(45 * MHZ)


def test_law_below_locked_step_sets_the_figure():
    got = ilfd.least_margin([edge(3, "hi", 30, 45)])
    assert got["margin"]["margin"] == pytest.approx(30 * MHZ)
    assert got["margin"]["source"] == 0


def test_unlocked_b_fails_whatever_the_law():
    got = ilfd.least_margin([edge(0, "lo", 900, 48, (True, True, False, True))])
    assert got["edges"][0]["direct"] == 0.0
    assert got["margin"]["margin"] == 0.0
    assert got["margin"]["margin"] < 40 * MHZ
    assert got["margin"]["source"] == 1


@pytest.mark.parametrize("locked", [(True, False, True, True), (True, True, True, False),
                                    (False, False, False, False)])
def test_edge_not_locked_around_b_fails(locked):
    # B locked but E or E2 not: the run did not see the ILFD locked from the edge out to B
    assert ilfd.direct_figure(45 * MHZ, locked) == 0.0
    assert ilfd.least_margin([edge(5, "hi", 500, 45, locked)])["margin"]["margin"] == 0.0


def test_step_a_unlocked_does_not_set_the_direct_figure():
    # A is inside the band: the law takes it up; the direct figure is the step beyond the edge
    assert ilfd.direct_figure(45 * MHZ, (False, True, True, True)) == pytest.approx(45 * MHZ)


def test_locked_b_short_of_40_fails_honestly():
    got = ilfd.least_margin([edge(7, "lo", 400, 38)])
    assert got["margin"]["margin"] == pytest.approx(38 * MHZ)
    assert got["margin"]["margin"] < 40 * MHZ


def test_b_not_beyond_the_edge_counts_negative():
    got = ilfd.least_margin([edge(7, "hi", 400, -3)])
    assert got["margin"]["margin"] == pytest.approx(-3 * MHZ)


def test_least_over_bands_and_edges_and_where():
    edges = [edge(0, "lo", 786, 43.8), edge(0, "hi", 478, 46.2),
             edge(1, "lo", 678, 44.1), edge(1, "hi", 39.5, 46.4),      # the law's least
             edge(2, "lo", 563, 42.0), edge(2, "hi", 682, 46.6),       # the direct least, locked
             edge(3, "lo", 557, 44.7), edge(3, "hi", 664, 46.8)]
    got = ilfd.least_margin(edges)
    assert (got["law"]["band"], got["law"]["edge"]) == (1, "hi")
    assert got["law"]["law"] == pytest.approx(39.5 * MHZ)
    assert (got["direct"]["band"], got["direct"]["edge"]) == (2, "lo")
    assert got["direct"]["direct"] == pytest.approx(42.0 * MHZ)
    assert (got["margin"]["band"], got["margin"]["edge"], got["margin"]["source"]) == (1, "hi", 0)
    assert got["margin"]["margin"] == pytest.approx(39.5 * MHZ)
    assert [e["margin"] / MHZ for e in got["edges"]] == pytest.approx(
        [43.8, 46.2, 44.1, 39.5, 42.0, 46.6, 44.7, 46.8])


def test_least_set_by_an_unlocked_b_among_good_edges():
    edges = [edge(b, side, 500, 45) for b in range(16) for side in ("lo", "hi")]
    edges[25] = edge(12, "hi", 700, 49, (True, True, False, True))
    got = ilfd.least_margin(edges)
    assert (got["margin"]["band"], got["margin"]["edge"], got["margin"]["source"]) == (12, "hi", 1)
    assert got["margin"]["margin"] == 0.0
    assert (got["direct"]["band"], got["direct"]["edge"]) == (12, "hi")
    assert got["law"]["law"] == pytest.approx(500 * MHZ)
    assert (got["law"]["band"], got["law"]["edge"]) == (0, "lo")        # the first of equal ones


def test_tie_counts_as_the_law():
    got = ilfd.least_margin([edge(4, "lo", 45, 45)])
    assert got["margin"]["source"] == 0


@pytest.mark.parametrize("law, beyond", [(math.nan, 45), (200, math.nan), (math.inf, 45)])
def test_a_figure_that_is_no_number_raises(law, beyond):
    with pytest.raises(ValueError):
        ilfd.least_margin([edge(0, "lo", law, beyond)])


def test_no_edges_raises():
    with pytest.raises(ValueError):
        ilfd.least_margin([])
