"""§9.2 on the NLDM tables: the model, interpolated as OpenSTA does, against direct ngspice runs of
the same netlist at points off the characterisation grid (both axes, and the last interval)."""
from __future__ import annotations

from ..char import logic
from ..char.decks import Setup
from ..direct import Point, run_many
from ..model import Arc, Cell
from .core import Check, GateError, interp2, unseen_check, unseen_points

EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def in_edge_for(arc: Arc, o_edge: str) -> str:
    if arc.timing_sense == "positive_unate":
        return o_edge
    if arc.timing_sense == "negative_unate":
        return "fall" if o_edge == "rise" else "rise"
    raise GateError(f"arc {arc.label()}: timing_sense {arc.timing_sense!r} not supported")


def arc_states(arc: Arc, all_states: dict[str, dict[str, int]]) -> list[dict[str, int]]:
    """The side-input states a group stands for: its when state, or every sensitising state."""
    if arc.when:
        tags = [t for t, s in all_states.items() if logic.when_string(s) == arc.when]
        if len(tags) != 1:
            raise GateError(f"arc {arc.label()}: when {arc.when!r} matches no characterised state")
        return [all_states[tags[0]]]
    if not arc.states:
        raise GateError(f"arc {arc.label()}: no states recorded")
    return [all_states[t] for t in arc.states]


def worst_of(results: list[tuple[float, float]]) -> tuple[float, float]:
    """(delay, transition) of the state with the largest delay."""
    if not results:
        raise GateError("no direct results")
    return max(results, key=lambda r: r[0])


def plan(cell: Cell, states_by_tag: dict[str, dict[str, int]]) -> dict[str, list[tuple]]:
    """Direct points per deck: {deck: [(arc, o_edge, x, y, where, state, Point)]}."""
    groups: dict[str, list[tuple]] = {}
    for arc in cell.arcs:
        for o_edge, (d_name, t_name) in EDGES.items():
            if d_name not in arc.tables:
                raise GateError(f"{cell.name} {arc.label()}: no {d_name} table")
            tab = arc.tables[d_name]
            name = f"unseen-{cell.name}-{arc.related_pin}-{arc.pin}-{arc.timing_sense}-{arc.when or 'all'}-{o_edge}"
            name = name.replace("!", "n").replace("&", "_")
            rows = []
            for x, y, where in unseen_points(tab.index_1, tab.index_2):
                for st in arc_states(arc, states_by_tag):
                    rows.append((arc, o_edge, x, y, where, st,
                                 Point(arc.related_pin, arc.pin, st, in_edge_for(arc, o_edge), o_edge, x, y)))
            groups[name] = rows
    return groups


def check_cell(setup: Setup, cell: Cell, states_by_tag: dict[str, dict[str, int]],
               runs_of: Cell | None = None) -> list[Check]:
    """§9.2 on every group's NLDM tables of cell against direct runs at the fixed unseen points,
    the slowest of the group's states taken. The runs are those of runs_of's plan (the candidate
    as read back, default cell itself): a written library, whose groups and grids are a part of
    the candidate's, is judged against the runs already made (reused, not run again)."""
    groups = plan(cell, states_by_tag)
    ran = plan(runs_of, states_by_tag) if runs_of is not None else groups
    results = run_many(setup, {k: [r[-1] for r in rows] for k, rows in ran.items()}, f"unseen-{cell.name}")
    found: dict[tuple, object] = {}
    for name, rows in ran.items():
        for row, r in zip(rows, results[name]):
            arc, o_edge, x, y, _, st = row[:6]
            found[(arc.key(), o_edge, x, y, logic.state_tag(st))] = r
    checks = []
    for name, rows in groups.items():
        by_point: dict[tuple, list] = {}
        for row in rows:
            arc, o_edge, x, y, where, st = row[:6]
            r = found.get((arc.key(), o_edge, x, y, logic.state_tag(st)))
            if r is None:
                raise GateError(f"{cell.name} {arc.label()} {o_edge} at slew {x:g} ns, load {y:g} pF, "
                                f"state {logic.state_tag(st)}: no direct run")
            by_point.setdefault((id(arc), o_edge, x, y), [arc, o_edge, x, y, where, []])[5].append(
                (r.delay, r.transition))
        for arc, o_edge, x, y, where, rs in by_point.values():
            d_name, t_name = EDGES[o_edge]
            d_direct, t_direct = worst_of(rs)
            item = f"{cell.view} {arc.label()} {o_edge} at slew {x:.4g} ns, load {y:.4g} pF ({where})"
            for table, direct in ((d_name, d_direct), (t_name, t_direct)):
                tab = arc.tables[table]
                model = interp2(tab.index_1, tab.index_2, tab.array(), x, y)
                c = unseen_check(f"{item}: {table}", model, direct)
                c.detail.update({"arc": arc.label(), "table": table, "view": cell.view})
                checks.append(c)
    return checks
