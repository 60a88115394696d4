"""§9.2 on OpenSTA's ccs_ceff results from the output current vectors, each point proven to be
timed from them (obtrace specification §9.2).

Each group, with when or without, is timed in OpenSTA (obtrace.sta.arcs: every point an instance
of its own in one run) driving a pi load (project.toml [gates]: a resistor between a near and a far
capacitor whose total is the point's load) at:
- §9.2's fixed points off the NLDM grid (gates.core.unseen_points of the table's grid);
- the same pattern on the vectors' own grid, which holds points in its last interval of both axes;
- the emulation's worst spots of each arc edge (char.ccs, notes["ccs"]);
leaving out any point whose near capacitor would lie below the vectors' first load (OpenSTA would
time it from NLDM). ngspice runs the same netlist into the same pi in every state the group
stands for, and the slowest state is compared (delay and slew at the output pin).

The proof: the same points are timed again from a copy of the library whose NLDM tables are all
scaled by liberty.select.NLDM_SCALE. A point whose delay or slew moves was timed from NLDM (OpenSTA falls back
silently); it is a failed check whatever its error, with detail "timed_from": "NLDM". A third run
from a copy without any vectors gives NLDM's own answer at each point (detail "nldm_ns"), the
figure a group left without vectors is timed with.

Which group OpenSTA times: with the side inputs tied, OpenSTA 3.1.0 takes an instance's delay from
the group whose when holds for the tied state, and from the group without when only where no
group's when holds; but the slew it reports at the output pin is the largest over every group of
the pin pair (both measured 2026-12-17; Tool behaviours, OpenSTA). So each group is timed from a copy of the
library in which its pin pair holds that group alone (liberty.select.alone), tied to its own state (a group
with when) or to a state without a group of its own where there is one (tie_state).
"""
from __future__ import annotations

from ..char import logic
from ..char.decks import Setup
from ..direct import Point, run_many
from ..liberty.select import alone, nldm_scaled, without_vectors
from ..liberty.writer import write_copy
from ..model import Cell
from ..settings import settings
from ..spec import corner_dir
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
    """Every point to time: one dict a (group, output edge, point)."""
    cfg = settings()["gates"]
    r_ohm, near = float(cfg["ccs_rc_r_ohm"]), float(cfg["ccs_rc_near_frac"])
    rows = []
    for arc in cell.arcs:
        for o_edge, (d_name, _) in EDGES.items():
            cname = f"output_current_{o_edge}"
            vecs = arc.ccs.get(cname)
            if not vecs:
                raise GateError(f"{cell.name} {arc.label()}: no {cname} vectors to time")
            s_idx = sorted({v.index_1 for v in vecs})
            l_idx = sorted({v.index_2 for v in vecs})
            tab = arc.tables[d_name]
            pts = [(x, y, f"table grid: {w}") for x, y, w in unseen_points(tab.index_1, tab.index_2)]
            pts += [(x, y, f"vector grid: {w}") for x, y, w in unseen_points(s_idx, l_idx)]
            rec = cell.notes.get("ccs", {}).get(f"{arc.label()} {o_edge}", {})
            pts += [(x, y, f"emulation's worst spot ({r:.2f} of the bound)") for x, y, r in rec.get("spots", [])]
            seen = set()
            for x, y, where in pts:
                if (x, y) in seen or near * y < l_idx[0] or y > l_idx[-1] or not s_idx[0] <= x <= s_idx[-1]:
                    continue
                seen.add((x, y))
                states = arc_states(arc, states_by_tag)
                rows.append({"arc": arc, "o_edge": o_edge, "x": x, "y": y, "where": where,
                             "pi": (near * y, r_ohm, (1 - near) * y), "states": states,
                             "tie": tie_state(cell, arc, states)})
    return rows


def check_cell(setup: Setup, cell: Cell, states_by_tag: dict) -> list[Check]:
    """§9.2 under ccs_ceff for every group of cell (the candidate as read back), each from a copy
    of the library in which its pin pair holds it alone."""
    rows = plan(cell, states_by_tag)
    groups: dict[str, list[Point]] = {}
    for k, r in enumerate(rows):
        arc, o_edge = r["arc"], r["o_edge"]
        deck = f"ccsceff-{cell.name}-{arc.related_pin}-{arc.pin}-{arc.timing_sense}-{o_edge}"
        r["deck"] = deck
        r["first"] = len(groups.get(deck, []))
        groups.setdefault(deck, []).extend(
            Point(arc.related_pin, arc.pin, st, in_edge_for(arc, o_edge), o_edge, r["x"], pi=r["pi"])
            for st in r["states"])
    direct = run_many(setup, groups, f"ccsceff-{cell.name}")

    root = corner_dir(setup.corner) / "sta" / cell.view / "ccs_ceff"
    by_group: dict[tuple, list[int]] = {}
    for k, r in enumerate(rows):
        by_group.setdefault(r["arc"].key(), []).append(k)
    timed, scaled, nldm = [None] * len(rows), [None] * len(rows), [None] * len(rows)
    for n, (key, ks) in enumerate(by_group.items()):
        lib = alone(cell, rows[ks[0]]["arc"])
        wd = root / f"group{n}"
        points = []
        for k in ks:
            r = rows[k]
            cn, rr, cf = r["pi"]
            points.append(sta_arcs.ArcPoint(r["arc"].related_pin, r["arc"].pin, tuple(sorted(r["tie"].items())),
                                            in_edge_for(r["arc"], r["o_edge"]), r["x"], rr, cn, cf))
        runs = [sta_arcs.time_points(write_copy(c, wd / f"{name}.lib"), cell.name, points, wd, name)
                for name, c in (("vectors", lib), ("nldm_scaled", nldm_scaled(lib)),
                                ("nldm_only", without_vectors(lib)))]
        for j, k in enumerate(ks):
            timed[k], scaled[k], nldm[k] = runs[0][j], runs[1][j], runs[2][j]
    checks = []
    for r, got, sc, nl in zip(rows, timed, scaled, nldm):
        arc, o_edge = r["arc"], r["o_edge"]
        rs = direct[r["deck"]][r["first"]:r["first"] + len(r["states"])]
        cn, rr, cf = r["pi"]
        item = (f"{cell.view} {arc.label()} {o_edge} under ccs_ceff at slew {r['x']:.4g} ns, RC "
                f"{rr:g} ohm with {cn:.4g}+{cf:.4g} pF ({r['where']})")
        for c in point_checks(item, got, sc, worst_of([(q.delay, q.transition) for q in rs]), nl):
            c.detail.update({"arc": arc.label(), "table": f"ccs_ceff {c.detail['what']} {o_edge}",
                             "view": cell.view, "where": r["where"], "slew_ns": r["x"],
                             "load_pf": r["y"], "o_edge": o_edge})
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
