"""§9.1: per arc and table, the median over the grid of |model - reference| / reference.

The project's timing groups are matched to the reference's by related_pin, timing_type, timing_sense and
when; a group without when is matched to the reference's group without when. A group of the model
whose when has no reference counterpart is held to §9.2 alone, and is listed so.
"""
from __future__ import annotations

from .. import kit
from ..model import Cell
from .core import Check, GateError, kit_median_check

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def match(cell: Cell, ref: kit.RefCell, arc) -> kit.RefArc | None:
    found = [r for r in ref.arcs if (r.pin, r.related_pin, r.timing_type, r.timing_sense, r.when) ==
             (arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when)]
    if len(found) > 1:
        raise GateError(f"{cell.name} {arc.label()}: {len(found)} reference groups match")
    return found[0] if found else None


def check_cell(cell: Cell, corner: str) -> tuple[list[Check], list[str]]:
    """The §9.1 checks of every matched group, and the labels of groups with no counterpart."""
    ref = kit.ref_cell(corner, cell.name)
    checks, unmatched = [], []
    for arc in cell.arcs:
        r = match(cell, ref, arc)
        if r is None:
            if arc.when is None:
                raise GateError(f"{cell.name} {arc.label()}: the reference has no group without when")
            unmatched.append(arc.label())
            continue
        for t in TABLES:
            if t not in arc.tables or t not in r.tables:
                raise GateError(f"{cell.name} {arc.label()}: table {t} missing "
                                f"({'model' if t not in arc.tables else 'reference'})")
            model, theirs = arc.tables[t], r.tables[t]
            if not (_same(model.index_1, theirs.index_1) and _same(model.index_2, theirs.index_2)):
                raise GateError(f"{cell.name} {arc.label()} {t}: grid differs from the reference")
            c = kit_median_check(cell.view, f"{cell.view} {arc.label()} {t}", model.array(), theirs.values)
            c.detail.update({"arc": arc.label(), "table": t, "view": cell.view})
            checks.append(c)
    return checks, unmatched


def missing(cell: Cell, corner: str) -> list[str]:
    """Reference groups that have no group in the model (an arc not characterised, or left out)."""
    ref = kit.ref_cell(corner, cell.name)
    model = {a.key() for a in cell.arcs}
    return [f"{r.related_pin}->{r.pin} {r.timing_sense}" + (f" when {r.when}" if r.when else "")
            for r in ref.arcs if r.key() not in model]


def _same(a: list[float], b: list[float], rel: float = 1e-5) -> bool:
    return len(a) == len(b) and all(abs(x - y) <= rel * max(abs(x), abs(y)) for x, y in zip(a, b))
