"""The step rule and stop time of the characterisation decks against runs at a 0.1 ps step and
maximum step (obtrace.char.stepping, obtrace.char.accuracy): on a fixed set of points spread over
the grid (its four corners and its middle, both input edges of a21oi_1's A1->Y, every view),
every table value, receiver value and output current vector agrees within 0.2% or 0.2 ps,
whichever is larger. The production points run with their own pilot estimates.
"""
from __future__ import annotations

import pytest

from obtrace.char import accuracy
from obtrace.settings import settings

pytestmark = [pytest.mark.tools, pytest.mark.slow]

CORNER = "tt"


@pytest.fixture(scope="module")
def rows(main_run):
    found = accuracy.pairs(CORNER, list(main_run["views"]))
    assert set(found) == set(main_run["views"])
    return found, accuracy.differences(found)


def _misses(rows, quantities) -> list[str]:
    return [f"{r['view']} {r['unit']} point {r['point']} {r['quantity']}: {r['value']:.6g} against "
            f"{r['reference']:.6g} (allowed {r['allowed']:.3g}, {r['ratio']:.2f} of it)"
            for r in rows if r["quantity"] in quantities and r["ratio"] > 1.0]


def test_the_fixed_set_covers_every_view_edge_and_corner(rows, main_run):
    found, diffs = rows
    units = {u.tag() for u in accuracy.units(CORNER)}
    for view, (scheme_run, ref) in found.items():
        assert set(scheme_run) == set(ref) == units
        for tag in ref:
            assert len(ref[tag]["points"]) == 5 == len(scheme_run[tag]["points"])
    per_point = 2 + 3 + len(settings()["ccs"]["levels_pct"]) + 9
    assert len(diffs) == len(found) * len(units) * 5 * per_point


def test_delay_and_transition_agree_with_the_reference(rows):
    bad = _misses(rows[1], ("delay", "transition"))
    assert not bad, "\n".join(bad)


def test_receiver_values_agree_with_the_reference(rows):
    """c1, c2 and the full-swing pin capacitance within 0.2%."""
    bad = _misses(rows[1], ("c1", "c2", "cfull"))
    assert not bad, "\n".join(bad)


def test_output_current_vectors_agree_with_the_reference(rows):
    """The output waveform the vectors are built from: its crossing time of each vector level
    but the first and last (ill-conditioned on the flat ends, reported by make bench but not
    judged: obtrace.char.accuracy) and of each tenth of the swing (10% to 90%), within 0.2% of
    the time from the input's crossing or 0.2 ps."""
    levels = [f"level_{p:g}%" for p in settings()["ccs"]["levels_pct"][1:-1]]   # the ends: not judged
    bad = _misses(rows[1], levels + [f"out_{k}0%" for k in range(1, 10)])
    assert not bad, "\n".join(bad)


def test_a_difference_just_past_the_allowance_is_a_miss(rows):
    """The judging itself: a value moved to just past max(0.2%, 0.2 ps) of its reference is a
    miss, on either side and for each term; just inside is not."""
    where = {"view": "x", "unit": "u", "point": "0,0"}
    for ref, abs_ in ((1e-9, accuracy.ABS_S), (1e-11, accuracy.ABS_S), (2e-15, 0.0)):
        allowed = max(accuracy.REL * ref, abs_)
        for sign in (1, -1):
            assert accuracy._row(where, "delay", ref + sign * allowed * 1.01, ref, abs_)["ratio"] > 1
            assert accuracy._row(where, "delay", ref + sign * allowed * 0.99, ref, abs_)["ratio"] <= 1
