"""How the direct runs are split into decks (obtrace.direct.parts): at most project.toml [direct]
copies_per_deck copies of the cell a deck, a related pin's copies never split, every point in
exactly one deck, and the results put back in the order of the points."""
from __future__ import annotations

import pytest

from obtrace import direct
from obtrace.direct import Point
from obtrace.settings import settings

# o311ai_2's shape: A1, A2 and A3 one sensitising state each, B1 and C1 seven
SHAPE = [("A1", 1), ("A2", 1), ("A3", 1), ("B1", 7), ("C1", 7)]


def _points(shape):
    return [Point(p, "Y", {"S": s}, edge, "fall" if edge == "rise" else "rise", 0.1, 0.01)
            for p, n in shape for s in range(n) for edge in ("rise", "fall")]


def _pins(points, split):
    return [sorted({points[n].related_pin for n in idx}) for idx in split]


def test_pins_pack_into_decks_up_to_the_count():
    pts = _points(SHAPE)
    split = direct.parts(pts, most=8)
    assert _pins(pts, split) == [["A1", "A2", "A3"], ["B1"], ["C1"]]
    assert sorted(n for idx in split for n in idx) == list(range(len(pts)))


@pytest.mark.parametrize("most", [1, 3, 4, 8, 17, 100])
def test_each_deck_holds_at_most_the_count_unless_one_pin_has_more(most):
    pts = _points(SHAPE)
    for idx in direct.parts(pts, most=most):
        pins = {pts[n].related_pin for n in idx}
        copies = {(pts[n].related_pin, tuple(pts[n].state.items())) for n in idx}
        assert len(copies) <= most or len(pins) == 1, (most, pins, len(copies))
    # a pin's points are in one deck
    for p, _ in SHAPE:
        assert sum(any(pts[n].related_pin == p for n in idx) for idx in direct.parts(pts, most=most)) == 1


def test_the_cells_built_so_far_keep_one_deck_at_the_project_count():
    most = int(settings()["direct"]["copies_per_deck"])
    a21oi = [("A1", 1), ("A2", 1), ("B1", 3)]
    assert len(direct.parts(_points(a21oi), most=most)) == 1
    assert len(direct.parts(_points(SHAPE), most=most)) == 3


def test_results_come_back_in_the_order_of_the_points(monkeypatch):
    pts = _points(SHAPE)
    seen = []

    def fake_deck(setup, points, name):
        seen.append(name)
        return type("D", (), {"name": name, "points": points})()

    def fake_run(decks, root, label):
        return {d.name: {"points": [{"delay": p.slew + ord(p.related_pin[0]) + p.state["S"] / 10,
                                      "transition": 0.0, "charges": [], "input_charge": 0.0}
                                     for p in d.points]} for d in decks}

    class _Corner:
        @staticmethod
        def of(_):
            return type("C", (), {"unit": lambda self, c, v: type("U", (), {"direct_runs": None})()})()

    monkeypatch.setattr(direct, "_deck", fake_deck)
    monkeypatch.setattr(direct, "run_decks", fake_run)
    monkeypatch.setattr(direct, "Corner", _Corner)
    setup = type("S", (), {"corner": "tt", "cell": "x", "view": "plain"})()
    got = direct.run(setup, pts, "t")
    assert seen == ["t-1of3", "t-2of3", "t-3of3"]
    assert [r.delay for r in got] == [p.slew + ord(p.related_pin[0]) + p.state["S"] / 10 for p in pts]
