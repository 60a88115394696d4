"""§9.2 on OpenSTA's ccs_ceff results from the output current vectors, each point proven to be
timed from them (obtrace specification §9.2).

Each group, with when or without, is timed in OpenSTA (obtrace.sta.arcs: every point an instance
of its own in one run) driving a pi load (project.toml [gates]: a resistor between a near and a far
capacitor whose total is the point's load) at:
- §9.2's fixed points off the NLDM grid (gates.core.unseen_points of the table's grid);
- the same pattern on the vectors' own grid, which holds points in its last interval of both axes;
- the emulation's worst spots of each arc edge (char.ccs, notes["ccs"]);
the near capacitor raised to the vectors' first load where the fraction would put it below (OpenSTA
would time it from NLDM); a point outside the vectors' slews or loads is a failed check, never
dropped. ngspice runs the same netlist into the same pi in every state the group
stands for, and the slowest state is compared (delay and slew at the output pin).

The proof: the same points are timed again from a copy of the library whose NLDM tables are all
scaled by liberty.select.NLDM_SCALE. A point whose delay or slew moves was timed from NLDM (OpenSTA falls back
silently); it is a failed check whatever its error, with detail "timed_from": "NLDM". A third run
from a copy without any vectors gives NLDM's own answer at each point (detail "nldm_ns"), the
figure a group left without vectors is timed with.

Which group OpenSTA times: with the side inputs tied, OpenSTA 3.1.0 takes an instance's delay from
the group whose when holds for the tied state, and from the group without when only where no
group's when holds; but the slew it reports at the output pin is the largest over every group of
the pin pair (both measured 2026-12-17; Tool behaviours, OpenSTA). Two functions:
- check_written, the gate (§9.5): the library as written, every group timed in one run of the
  whole file, its instance tied to its own state (a group without when: a state without a group of
  its own), so a group whose slew a sibling's overtakes, or whose sibling has no vectors, misses;
- check_cell, a diagnosis of each group's own vectors: the group timed from a copy of the library
  in which its pin pair holds it alone (liberty.select.alone); it decides which grids grow and
  which vectors are left out before the library is written.
"""
from __future__ import annotations

from ..char import logic
from ..char.decks import Setup
from ..direct import Point, run_many
from ..liberty.select import alone, nldm_scaled, without_vectors
from ..liberty.writer import write_copy
from ..model import Cell
from ..settings import settings
from ..units import Corner
from ..sta import arcs as sta_arcs
from ..sta.runner import SAME_NS
from .core import Check, GateError, unseen_check, unseen_points
from .unseen import EDGES, arc_states, in_edge_for, worst_of


def tie_state(cell: Cell, arc, states: list[dict]) -> dict:
    """The side-input state OpenSTA's instance is tied to: a group with when its own state; the
    group without when the first of its states that has no group of its own (else its first)."""
    if arc.when:
        return states[0]
    own = {a.when for a in cell.arcs if a.when and (a.pin, a.related_pin, a.timing_sense)
           == (arc.pin, arc.related_pin, arc.timing_sense)}
    free = [st for st in states if logic.when_string(st) not in own]
    return (free or states)[0]


def plan(cell: Cell, states_by_tag: dict) -> list[dict]:
    """Every point to time: one dict a (group, output edge, point). A group edge without vectors
    is not timed here: it is written NLDM alone and judged by §9.2 on its tables (gates.unseen);
    the flow lists its vectors as left out, with the characterisation's reason."""
    cfg = settings()["gates"]
    r_ohm, near = float(cfg["ccs_rc_r_ohm"]), float(cfg["ccs_rc_near_frac"])
    rows = []
    for arc in cell.arcs:
        for o_edge, (d_name, _) in EDGES.items():
            cname = f"output_current_{o_edge}"
            vecs = arc.ccs.get(cname)
            if not vecs:
                continue
            s_idx = sorted({v.index_1 for v in vecs})
            l_idx = sorted({v.index_2 for v in vecs})
            if d_name not in arc.tables:
                raise GateError(f"{cell.name} {arc.label()}: no {d_name} table")
            tab = arc.tables[d_name]
            pts = [(x, y, f"table grid: {w}") for x, y, w in unseen_points(tab.index_1, tab.index_2)]
            pts += [(x, y, f"vector grid: {w}") for x, y, w in unseen_points(s_idx, l_idx)]
            key = f"{arc.label()} {o_edge}"
            rec = cell.notes.get("ccs", {}).get(key)
            if rec is None or "spots" not in rec:
                raise GateError(f"{cell.name} {key}: no record of the vector grid's worst spots")
            pts += [(x, y, f"emulation's worst spot ({r:.2f} of the bound)") for x, y, r in rec["spots"]]
            seen = set()
            for x, y, where in pts:
                if (x, y) in seen:
                    continue
                seen.add((x, y))
                # the pi's near capacitor is near_frac of the load, raised to the vectors' first
                # load where that is below it (OpenSTA times from the vectors only where the near
                # capacitor lies within their loads); a point whose load or slew lies outside the
                # vectors' ranges can't be timed from them and is a failed check, never dropped
                cn = max(near * y, l_idx[0]) if y > l_idx[0] else near * y
                outside = ("" if l_idx[0] < y <= l_idx[-1] and s_idx[0] <= x <= s_idx[-1] else
                           f"outside the vectors' slews {s_idx[0]:g}-{s_idx[-1]:g} ns or loads "
                           f"{l_idx[0]:g}-{l_idx[-1]:g} pF")
                states = arc_states(arc, states_by_tag)
                rows.append({"arc": arc, "o_edge": o_edge, "x": x, "y": y, "where": where,
                             "pi": (cn, r_ohm, y - cn), "states": states, "outside": outside,
                             "tie": tie_state(cell, arc, states)})
    return rows


def _direct(setup: Setup, cell: Cell, rows: list[dict]) -> dict[tuple, list]:
    """ngspice at every row's point in every state its group stands for: {(group key, output
    edge, slew, load): [Result a state]}."""
    groups: dict[str, list[Point]] = {}
    where: list[tuple[str, int]] = []
    for r in rows:
        arc, o_edge = r["arc"], r["o_edge"]
        deck = f"ccsceff-{cell.name}-{arc.related_pin}-{arc.pin}-{arc.timing_sense}-{o_edge}"
        where.append((deck, len(groups.get(deck, []))))
        groups.setdefault(deck, []).extend(
            Point(arc.related_pin, arc.pin, st, in_edge_for(arc, o_edge), o_edge, r["x"], pi=r["pi"])
            for st in r["states"])
    direct = run_many(setup, groups, f"ccsceff-{cell.name}")
    return {(r["arc"].key(), r["o_edge"], r["x"], r["y"]): direct[d][k:k + len(r["states"])]
            for r, (d, k) in zip(rows, where)}


def _sta_points(rows: list[dict]) -> list:
    out = []
    for r in rows:
        cn, rr, cf = r["pi"]
        out.append(sta_arcs.ArcPoint(r["arc"].related_pin, r["arc"].pin, tuple(sorted(r["tie"].items())),
                                     in_edge_for(r["arc"], r["o_edge"]), r["x"], rr, cn, cf))
    return out


def _time(lib: Cell, cell_name: str, rows: list[dict], wd) -> list[tuple]:
    """(library, NLDM-scaled copy, copy without vectors) answers of OpenSTA at every row."""
    points = _sta_points(rows)
    runs = [sta_arcs.time_points(write_copy(c, wd / f"{name}.lib"), cell_name, points, wd, name)
            for name, c in (("vectors", lib), ("nldm_scaled", nldm_scaled(lib)),
                            ("nldm_only", without_vectors(lib)))]
    return list(zip(*runs))


def check_cell(setup: Setup, cell: Cell, states_by_tag: dict) -> list[Check]:
    """§9.2 under ccs_ceff for every group of cell (the candidate as read back), each from a copy
    of the library in which its pin pair holds it alone: a diagnosis of each group's vectors on
    their own, which decides what a grid grows by and which vectors are left out. The gate on
    what is written is check_written."""
    rows = plan(cell, states_by_tag)
    direct = _direct(setup, cell, rows)
    root = Corner.of(setup.corner).unit(cell.name, cell.view).tool_run("sta") / "ccs_ceff"
    by_group: dict[tuple, list[int]] = {}
    for k, r in enumerate(rows):
        by_group.setdefault(r["arc"].key(), []).append(k)
    answers = [None] * len(rows)
    for n, (key, ks) in enumerate(by_group.items()):
        got = _time(alone(cell, rows[ks[0]]["arc"]), cell.name, [rows[k] for k in ks], root / f"group{n}")
        for j, k in enumerate(ks):
            answers[k] = got[j]
    return _checks(cell, rows, answers, direct, "each group alone")


def check_written(setup: Setup, cell: Cell, states_by_tag: dict, runs_of: Cell) -> list[Check]:
    """§9.2 under ccs_ceff on a library as written (cell, read from the file), every group with
    vectors timed in one OpenSTA run of the whole library, each instance tied to its group's
    state (a group without when: a state without a group of its own), as a path ties it; delay
    and slew as OpenSTA reports them, which for the slew is the largest over the pin pair's
    groups (Tool behaviours, OpenSTA). The direct runs are those made for runs_of (the candidate
    as read back, whose groups and grids the written file's are a part of), reused, not run
    again; a point of cell that runs_of has no run for is an error."""
    rows = plan(cell, states_by_tag)
    if not rows:
        return []
    direct = _direct(setup, runs_of, plan(runs_of, states_by_tag))
    missing = [(r["arc"].label(), r["o_edge"], r["x"], r["y"]) for r in rows
               if (r["arc"].key(), r["o_edge"], r["x"], r["y"]) not in direct]
    if missing:
        raise GateError(f"{cell.name} {cell.view}: written points without a direct run: {missing[:3]}")
    root = Corner.of(setup.corner).unit(cell.name, cell.view).tool_run("sta") / "ccs_ceff_written"
    return _checks(cell, rows, _time(cell, cell.name, rows, root), direct, "the library as written")


def _checks(cell: Cell, rows: list[dict], answers: list[tuple], direct: dict, timed_as: str) -> list[Check]:
    checks = []
    for r, (got, sc, nl) in zip(rows, answers):
        arc, o_edge = r["arc"], r["o_edge"]
        rs = direct[(arc.key(), o_edge, r["x"], r["y"])]
        cn, rr, cf = r["pi"]
        item = (f"{cell.view} {arc.label()} {o_edge} under ccs_ceff ({timed_as}) at slew {r['x']:.4g} ns, RC "
                f"{rr:g} ohm with {cn:.4g}+{cf:.4g} pF ({r['where']})")
        for c in point_checks(item, got, sc, worst_of([(q.delay, q.transition) for q in rs]), nl):
            if r["outside"]:
                c.passed = False
                c.item += f" ({r['outside']}: OpenSTA times it from NLDM)"
                c.detail["timed_from"] = "NLDM"
            c.detail.update({"arc": arc.label(), "table": f"ccs_ceff {c.detail['what']} {o_edge}",
                             "view": cell.view, "where": r["where"], "slew_ns": r["x"],
                             "load_pf": r["y"], "o_edge": o_edge, "timed_as": timed_as})
            checks.append(c)
    return checks


def point_checks(item: str, timed: tuple[float, float], scaled: tuple[float, float],
                 direct: tuple[float, float], nldm: tuple[float, float]) -> list[Check]:
    """The delay and slew checks of one point: OpenSTA's (delay, slew) from the library, from its
    NLDM-scaled copy and from its copy without vectors, and ngspice's. A point whose delay or
    slew moved with the NLDM tables was timed from NLDM and fails whatever its error."""
    from_vectors = all(abs(a - b) <= SAME_NS for a, b in zip(timed, scaled))
    out = []
    for k, what in enumerate(("delay", "slew")):
        c = unseen_check(f"{item}: {what}", timed[k], direct[k])
        if not from_vectors:
            c.passed = False
            c.item += " (timed from NLDM: the result moved with the NLDM tables)"
        c.detail.update({"what": what, "timed_from": "output_current" if from_vectors else "NLDM",
                         "nldm_ns": nldm[k]})
        out.append(c)
    return out
