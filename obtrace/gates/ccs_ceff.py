"""§9.2 on OpenSTA's ccs_ceff results from the CCS vectors.

Each group without when is timed by OpenSTA (obtrace.sta.arc.time_arc) driving an RC load, a pi of
a resistor and two capacitors whose total is an unseen load, at an unseen input slew, so that
ccs_ceff uses the output current vectors; ngspice runs the same netlist into the same RC. Delay and
slew are taken at the cell's output pin. With side inputs tied, OpenSTA times a group with when
beside the group without when and reports the larger, so groups with when are not timed on their
own here (they stand on the unmet list as such).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..char.decks import Setup
from ..char.runner import jobs
from ..direct import Point, run_many
from ..model import Cell
from ..settings import settings
from ..spec import corner_dir
from ..sta import arc as sta_arc
from .core import Check, GateError, unseen_check, unseen_points
from .unseen import EDGES, arc_states, in_edge_for, worst_of




def check_cell(setup: Setup, cell: Cell, liberty: Path, states_by_tag: dict) -> list[Check]:
    cfg = settings()["gates"]
    r_ohm, near = float(cfg["ccs_rc_r_ohm"]), float(cfg["ccs_rc_near_frac"])
    plans, groups = [], {}
    for arc in cell.arcs:
        if arc.when:
            continue
        for o_edge, (d_name, t_name) in EDGES.items():
            cname = f"output_current_{o_edge}"
            if not arc.ccs.get(cname):
                raise GateError(f"{cell.name} {arc.label()}: no {cname} vectors to time")
            tab = arc.tables[d_name]
            deck = f"ccsceff-{cell.name}-{arc.related_pin}-{arc.pin}-{arc.timing_sense}-{o_edge}"
            rows = []
            states = arc_states(arc, states_by_tag)
            for x, y, where in unseen_points(tab.index_1, tab.index_2):
                cn, cf = near * y, (1 - near) * y
                for st in states:
                    rows.append(Point(arc.related_pin, arc.pin, st, in_edge_for(arc, o_edge), o_edge, x,
                                      pi=(cn, r_ohm, cf)))
                plans.append((deck, arc, o_edge, x, y, where, cn, cf, states, len(rows) - len(states)))
            groups[deck] = rows
    direct = run_many(setup, groups, f"ccsceff-{cell.name}")

    def sta_one(plan):
        deck, arc, o_edge, x, y, where, cn, cf, states, _ = plan
        wd = corner_dir(setup.corner) / "sta" / cell.view / f"{deck}-{x:.4g}-{y:.4g}"
        wd.mkdir(parents=True, exist_ok=True)
        spef = sta_arc.write_pi_spef(wd / "load.spef", arc.pin, r_ohm, cn * 1e3, cf * 1e3)
        return sta_arc.time_arc(liberty, cell.name, arc.related_pin, arc.pin, states[0],
                                in_edge_for(arc, o_edge), x, spef, wd)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs(), 4))) as pool:
        sta_results = list(pool.map(sta_one, plans))
    checks = []
    for plan, (d_sta, s_sta) in zip(plans, sta_results):
        deck, arc, o_edge, x, y, where, cn, cf, states, first = plan
        rs = direct[deck][first:first + len(states)]
        d_dir, s_dir = worst_of([(r.delay, r.transition) for r in rs])
        item = (f"{cell.view} {arc.label()} {o_edge} under ccs_ceff at slew {x:.4g} ns, RC "
                f"{r_ohm:g} ohm with {cn:.4g}+{cf:.4g} pF ({where})")
        for what, m, dv in (("delay", d_sta, d_dir), ("slew", s_sta, s_dir)):
            c = unseen_check(f"{item}: {what}", m, dv)
            c.detail.update({"arc": arc.label(), "table": f"ccs_ceff {what} {o_edge}", "view": cell.view})
            checks.append(c)
    return checks
