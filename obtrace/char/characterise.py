"""Characterise one cell in one view and corner: truth table, arcs, decks, and the cell model.

The group without when of an arc carries, at each point, the values of the side-input state with
the largest delay there (its transition and output current vector with it). A state whose delay
differs from that group by more than the bound of obtrace specification §9.2 somewhere on the grid
also gets a group of its own (§3.2).
"""
from __future__ import annotations

import dataclasses
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit, spec
from ..model import Arc, Cell, Pin, Table, least_last_index
from ..settings import settings
from . import ccs, fit, logic, stepping
from .decks import (Setup, Unit, cell_deck, estimates_from, out_edge, pack, pilot_deck,
                    reduced_slews, sweep_axis, truth_deck, truth_tables)
from ..tools import jobs as tool_jobs
from ..units import Corner
from .runner import SimError, run_decks_grouped

NLDM = {"rise": ("cell_rise", "rise_transition", "output_current_rise"),
        "fall": ("cell_fall", "fall_transition", "output_current_fall")}


def model_lib(which: str | None = None) -> Path:
    rel = which or settings()["models"]["file"]
    if rel not in spec.limits()["kit"]["models"]:
        raise SimError(f"model file {rel} is not one of limits.toml [kit] models")
    return kit.kit_dir() / rel


def runs_root(cell: str, corner: str, view: str, model_tag: str = "") -> Path:
    return Corner.of(corner).unit(cell, view).char_runs(model_tag)


def _model_tag(setup: Setup) -> str:
    default = kit.kit_dir() / settings()["models"]["file"]
    return "" if setup.model_lib == default else setup.model_lib.parent.name


def characterise(cell: str, view: str, corner: str, netlist: Path, model: Path | None = None) -> Cell:
    return characterise_many([(cell, view, corner, Path(netlist))], model)[0]


def characterise_unit(cell: str, view: str, corner: str, netlist: Path, model: Path,
                      decision: dict | None = None, shares_netlist_with_chosen: bool = False,
                      sch: stepping.Scheme | None = None) -> tuple[Cell, dict | None]:
    """One unit's model (obtrace.stages.characterise). decision is the reduced-sweep decision
    of the cell's plain view (None for that view itself, which makes it: returned beside the
    cell). shares_netlist_with_chosen: the netlist is also run with the chosen model file, whose
    truth and pilot runs this one takes (as characterise_many does for a batch)."""
    decisions = None if decision is None else {cell: decision}
    got = characterise_many([(cell, view, corner, Path(netlist), model)], sch=sch, decisions=decisions,
                            truth_with_chosen=shares_netlist_with_chosen)
    return got[0], got[0].notes.get("sweep_evidence") if decision is None else None


def characterise_many(jobs: list[tuple], model: Path | None = None,
                      sch: stepping.Scheme | None = None, decisions: dict[str, dict] | None = None,
                      truth_with_chosen: bool = False) -> list[Cell]:
    """Characterise several (cell, view, corner, netlist[, model file]) at once, every run in
    one pool over the cores: all truth decks; all pilot runs; then the arc decks.

    The scheme (char.stepping; the main job's by default) sets the step rule, the stop time and
    the sweep. A reduced sweep runs an arc on every load of its full sweep but only on the grid
    slews and the midpoints of the last slew intervals, where the full sweep of its cell's plain
    view with the chosen model file, run first, shows that tables fitted to the reduced sweep
    still pass §9.2 at every midpoint left out (sweep_decisions); every other arc keeps the full
    sweep. decisions (cell -> sweep_decisions' record) gives that decision from a run made
    before, and then no plain view is run for it. truth_with_chosen: every job's truth and pilot
    runs are made with the chosen model file (in its run root), as for a view run with both."""
    sch = sch or stepping.scheme()
    sweep = sch.sweep
    if sweep not in ("full", "reduced"):
        raise SimError(f"project.toml [char] sweep is {sweep!r}: full or reduced")
    setups = [Setup(j[0], j[1], j[2], Path(j[3]).resolve(), (j[4] if len(j) > 4 else None) or model or model_lib())
              for j in jobs]
    roots = [runs_root(s.cell, s.corner, s.view, _model_tag(s)) for s in setups]
    # One truth deck a netlist: a cell's function does not depend on the model file, so a view
    # run with both files takes its truth table (and its pilot run) from the run with the chosen one.
    chosen = model_lib()
    first: dict[tuple, int] = {}
    for k in sorted(range(len(setups)), key=lambda k: setups[k].model_lib != chosen):
        first.setdefault((setups[k].cell, setups[k].corner, str(setups[k].netlist)), k)
    owners = sorted(set(first.values()))
    owner_setup = {k: (dataclasses.replace(setups[k], model_lib=chosen) if truth_with_chosen else setups[k])
                   for k in owners}
    owner_root = {k: runs_root(s.cell, s.corner, s.view, _model_tag(s)) for k, s in owner_setup.items()}
    ran = dict(zip(owners, run_decks_grouped([(owner_root[k], truth_deck(owner_setup[k])) for k in owners],
                                             label="truth tables")))
    truths = [ran[first[(s.cell, s.corner, str(s.netlist))]] for s in setups]
    planned = []
    for s, truth in zip(setups, truths):
        tables = truth_tables(s, truth)
        arcs = plan_arcs(s, tables)
        planned.append((s, tables, arcs, plan_units(s, arcs)))
    estimates: list[dict | None] = [None] * len(setups)
    if sch.step == "scaled" or sch.stop == "expected":
        # One pilot run a netlist, with the chosen model file where a view runs with both: the
        # estimates set steps and stop times only, and every point's output is checked settled.
        ran = dict(zip(owners, run_decks_grouped(
            [(owner_root[k], pilot_deck(owner_setup[k], planned[k][3])) for k in owners], label="pilot runs")))
        estimates = [estimates_from(ran[first[(s.cell, s.corner, str(s.netlist))]]) for s in setups]

    def run_units(which: list[int]) -> dict[int, dict]:
        items, owners = [], []
        for k in which:
            s, _, _, units = planned[k]
            groups = pack(units, sch.points_per_deck)
            for g in groups:
                name = (f"{s.cell}-{g[0].tag()}" if len(g) == 1 else
                        f"{s.cell}-{g[0].tag()}-and-{len(g) - 1}-more")
                items.append((roots[k], cell_deck(s, g, sch, estimates[k], name)))
                owners.append(k)
        out: dict[int, dict] = {k: {} for k in which}
        for k, res in zip(owners, run_decks_grouped(items, label="characterisation")):
            out[k].update(res["units"])
        return out

    results: dict[int, dict] = {}
    given = decisions is not None
    decisions = dict(decisions or {})
    if sweep == "reduced":
        evidence = [] if given else [k for k, (s, *_) in enumerate(planned)
                                     if s.view == "plain" and s.model_lib == chosen]
        results.update(run_units(evidence))
        for k in evidence:
            s, _, arcs, units = planned[k]
            decisions[s.cell] = sweep_decisions(s, arcs, units, results[k])
        for k, (s, tables, arcs, units) in enumerate(planned):
            if k in evidence:
                continue
            passed = decisions.get(s.cell, {})
            for unit in units:
                unit.reduced = bool(passed.get(unit.arc.label(), {}).get("reduced"))
    results.update(run_units([k for k in range(len(planned)) if k not in results]))
    # the tables and vectors of each (cell, view, model file) are fitted in processes of their
    # own (the fits are CPU-bound Python and linear programs; the same numbers as one by one)
    jobs_in = [(s, tables, arcs, {u.key(): results[k][u.tag()] for u in units})
               for k, (s, tables, arcs, units) in enumerate(planned)]
    if tool_jobs() > 1 and len(jobs_in) > 1:
        ctx = multiprocessing.get_context("fork")
        with ProcessPoolExecutor(max_workers=min(tool_jobs(), len(jobs_in)), mp_context=ctx) as pool:
            assembled = list(pool.map(_assemble, jobs_in))
    else:
        assembled = [_assemble(j) for j in jobs_in]
    cells = []
    for k, (s, tables, arcs, units) in enumerate(planned):
        cell = assembled[k]
        cell.notes["sweep"] = {u.arc.label(): ("reduced" if u.reduced else "full") for u in units}
        cell.notes["estimates"] = ({tag: e.to_json() for tag, e in estimates[k].items()}
                                   if estimates[k] is not None else None)
        cell.notes["sweep_evidence"] = decisions.get(s.cell, {})
        cells.append(cell)
    return cells


def _assemble(job: tuple) -> Cell:
    return assemble(*job)


def plan_arcs(setup: Setup, tables: dict) -> list[logic.ArcSpec]:
    pins = kit.cell_pins(setup.cell)
    return [arc for out in pins.outputs for arc in logic.arcs_of(pins.inputs, out, tables[out])]


def plan_units(setup: Setup, arcs: list[logic.ArcSpec]) -> list[Unit]:
    """Every arc edge in every sensitising state, on the reference grid of its table (§5.1)."""
    units = []
    for arc in arcs:
        for st in arc.states:
            for in_edge in ("rise", "fall"):
                table = NLDM[out_edge(arc, in_edge)][0]
                i1, i2 = kit.ref_grid(setup.corner, setup.cell, arc.related_pin, arc.pin, table)
                units.append(Unit(arc, st, in_edge, list(i1), list(i2)))
    return units


def sweep_decisions(setup: Setup, arcs: list[logic.ArcSpec], units: list[Unit],
                    results: dict) -> dict[str, dict]:
    """Per arc, whether its tables may be fitted from the reduced sweep: from the full sweep of
    every unit of the arc, the tables of each state and of the slowest state per point are fitted
    to the reduced subset and read at every midpoint left out; the worst error there, as a
    fraction of §9.2's bound, must be at most 1. Returns {arc label: {"worst": x, "where": ...,
    "reduced": bool}}."""
    out = {}
    for arc in arcs:
        mine = [u for u in units if u.arc is arc]
        worst, where = 0.0, ""
        for in_edge in ("rise", "fall"):
            res = [results[u.tag()] for u in mine if u.in_edge == in_edge]
            arrays = [_arrays(r) for r in res]
            pick = worst_state([a["delay"] for a in arrays])
            series = {f"{r['state']} {q}": a[q] for r, a in zip(res, arrays) for q in ("delay", "transition")}
            for q in ("delay", "transition"):
                series[f"slowest state {q}"] = np.choose(pick, [a[q] for a in arrays])
            r0 = res[0]
            ts = kit.ref_header(setup.corner).time_scale()
            acc = spec.limits()["accuracy"]
            cols = r0["nldm_2"]
            loads = [r0["dense_2"][j] for j in cols]
            for label, values in series.items():
                ratio, at = fit.left_out_error(r0["index_1"], r0["index_2"], r0["dense_1"], loads,
                                               sweep_axis(r0["index_1"], reduced_slews()), loads,
                                               values[:, cols] / ts, acc["unseen_rel"],
                                               acc["unseen_abs_ns"] * 1e-9 / ts)
                if ratio > worst:
                    worst, where = ratio, f"{in_edge} input, {label}, at slew {at[0]:.4g} load {at[1]:.4g}"
        out[arc.label()] = {"worst": float(worst), "where": where, "reduced": bool(worst <= 1.0)}
    return out


# ---------------------------------------------------------------------------------------------


def _arrays(res: dict) -> dict:
    """Delay and transition arrays over the sweep; per grid point the reduced extras."""
    d1, d2 = res["dense_1"], res["dense_2"]
    g1, g2 = res["grid_1"], res["grid_2"]
    n1, n2 = len(res["index_1"]), len(res["index_2"])
    nlev = len(next(iter(res["points"].values()))["levels"])
    out = {"delay": np.full((len(d1), len(d2)), np.nan), "transition": np.full((len(d1), len(d2)), np.nan),
           "levels": np.full((len(d1), len(d2), nlev), np.nan)}
    for k in ("c1", "c2", "cfull", "c1_near", "c2_near", "t_in"):
        out[k] = np.full((n1, n2), np.nan)
    for key, p in res["points"].items():
        i, j = (int(x) for x in key.split(","))
        out["delay"][i, j] = p["delay"]
        out["transition"][i, j] = p["transition"]
        out["levels"][i, j] = p["levels"]
        if i in g1 and j in g2:
            a, b = g1.index(i), g2.index(j)
            for k in ("c1", "c2", "cfull", "c1_near", "c2_near", "t_in"):
                out[k][a, b] = p[k]
    for k in ("delay", "transition", "levels", "c1", "c2", "cfull", "c1_near", "c2_near", "t_in"):
        if not np.all(np.isfinite(out[k])):
            raise SimError(f"results of {res.get('state')} {res.get('in_edge')}: {k} missing at some points")
    return out


def unseen_bound(direct: np.ndarray | float) -> np.ndarray:
    """§9.2's bound: the larger of the relative and the absolute term, in seconds."""
    acc = spec.limits()["accuracy"]
    return np.maximum(acc["unseen_rel"] * np.abs(direct), acc["unseen_abs_ns"] * 1e-9)


def worst_state(delays: list[np.ndarray]) -> np.ndarray:
    """Per point, the index (into delays) of the state with the largest delay."""
    return np.argmax(np.stack(delays), axis=0)


def _fit(res: dict, dense: np.ndarray, ts: float) -> tuple[Table, float]:
    """The NLDM table fitted to the sweep's points within its grid (not the loads added for the
    output current vectors); dense in the reference Liberty's time unit (ts seconds)."""
    acc = spec.limits()["accuracy"]
    cols = res["nldm_2"]
    table, worst = fit.fit_table(res["index_1"], res["index_2"], res["dense_1"],
                                 [res["dense_2"][j] for j in cols], dense[:, cols],
                                 acc["unseen_rel"], acc["unseen_abs_ns"] * 1e-9 / ts)
    return Table(list(res["index_1"]), list(res["index_2"]), table.tolist()), worst


def _group_tables(setup: Setup, group: Arc, o_edge: str, res: dict, sweep: ccs.EdgeSweep,
                  ts: float, notes: dict) -> None:
    """A group's NLDM tables for one output edge, fitted to the sweep; and its output current
    vectors on a grid of their own (char.ccs), with the grid's record in notes["ccs"]."""
    d_name, t_name, c_name = NLDM[o_edge]
    group.tables[d_name], w1 = _fit(res, sweep.delay, ts)
    group.tables[t_name], w2 = _fit(res, sweep.transition, ts)
    notes["fit"][f"{group.label()} {d_name}"] = w1
    notes["fit"][f"{group.label()} {t_name}"] = w2
    key = f"{group.label()} {o_edge}"
    notes["ccs_sweep"][key] = sweep.to_json()
    try:
        grid = ccs.choose_grid(sweep)
    except ccs.CcsError as e:
        notes["ccs"][key] = {"error": str(e)}
        return
    group.ccs[c_name] = ccs.vectors(sweep, grid, o_edge, setup.vpwr, ccs.thresholds(setup.corner))
    notes["ccs"][key] = ccs.grid_record(grid, sweep)


def assemble(setup: Setup, tables: dict, arcs: list[logic.ArcSpec], by_key: dict) -> Cell:
    header = kit.ref_header(setup.corner)
    ts, cs = header.time_scale(), header.cap_scale()
    if header.current_unit.lower() != "1ma":
        raise SimError(f"current unit {header.current_unit} not supported")
    pins_info = kit.cell_pins(setup.cell)
    model_arcs: list[Arc] = []
    recv: dict[tuple[str, str], list] = {}        # (pin, edge) -> [(arrays, state tag, index_1, index_2)]
    notes: dict = {"receiver": {}, "when_groups": {}, "fit": {}, "ccs": {},
                   "ccs_sweep": {}}
    if ts != 1e-9:
        raise SimError(f"time unit {header.time_unit}: the output current vectors are built in ns")
    for arc in arcs:
        base = Arc(arc.pin, arc.related_pin, "combinational", arc.timing_sense, None,
                   states=[logic.state_tag(s) for s in arc.states])
        groups: dict[str | None, Arc] = {None: base}
        own: dict[str, dict] = {}                 # when -> {o_edge: (res, arrays)}
        for in_edge in ("rise", "fall"):
            o_edge = out_edge(arc, in_edge)
            tags = [logic.state_tag(st) for st in arc.states]
            res = {t: by_key[(arc.related_pin, arc.pin, arc.timing_sense, t, in_edge)] for t in tags}
            arr = {t: _arrays(res[t]) for t in tags}
            for t in tags:
                recv.setdefault((arc.related_pin, in_edge), []).append(
                    (arr[t], t, res[t]["index_1"], res[t]["index_2"]))
            # per swept point, the state with the largest delay, its transition and output
            # waveform with it
            pick = worst_state([arr[t]["delay"] for t in tags])
            delay = np.choose(pick, [arr[t]["delay"] for t in tags])
            r0 = res[tags[0]]
            sweep = _edge_sweep(r0, [arr[t] for t in tags], tags, pick, ts)
            _group_tables(setup, base, o_edge, r0, sweep, ts, notes)
            # a state whose delay differs from the group by more than §9.2's bound gets its own group
            if len(tags) > 1:
                for t, st in zip(tags, arc.states):
                    cols = r0["nldm_2"]            # on the table's grid, not the vectors' loads
                    ratio = float(np.max(np.abs(arr[t]["delay"][:, cols] - delay[:, cols])
                                         / unseen_bound(delay[:, cols])))
                    w = logic.when_string(st)
                    notes["when_groups"][f"{arc.label()} when {w} {o_edge}"] = ratio
                    if ratio > 1.0:
                        groups.setdefault(w, Arc(arc.pin, arc.related_pin, "combinational",
                                                 arc.timing_sense, w, states=[t]))
            for t, st in zip(tags, arc.states):
                own.setdefault(logic.when_string(st), {})[o_edge] = (res[t], arr[t], t)
        for w, g in groups.items():
            if w is None:
                continue
            for o_edge, (r, a, t) in own[w].items():
                only = np.zeros(a["delay"].shape, dtype=int)
                _group_tables(setup, g, o_edge, r, _edge_sweep(r, [a], [t], only, ts), ts, notes)
        model_arcs.extend(groups.values())

    pins: dict[str, Pin] = {}
    for p in pins_info.inputs:
        pin = Pin(p, "input")
        for edge in ("rise", "fall"):
            entries = recv.get((p, edge))
            if not entries:
                continue
            c1, c2, cf, where = receiver_values(entries, cs)
            i1 = entries[0][2]
            pin.receiver[f"receiver_capacitance1_{edge}"] = Table(list(i1), [], [(np.array(c1) / cs).tolist()])
            pin.receiver[f"receiver_capacitance2_{edge}"] = Table(list(i1), [], [(np.array(c2) / cs).tolist()])
            setattr(pin, f"{edge}_capacitance", float(cf / cs))
            notes["receiver"][f"{p} {edge}"] = where
        if pin.rise_capacitance is not None and pin.fall_capacitance is not None:
            pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
        pins[p] = pin
    for o in pins_info.outputs:
        last_load, last_slew = least_last_index(model_arcs, o)
        if last_load is None:
            raise SimError(f"{setup.cell} view {setup.view}: output {o} has no table characterised")
        pins[o] = Pin(o, "output", function=logic.function_of(pins_info.inputs, tables[o]),
                      max_capacitance=last_load, max_transition=last_slew)
    cell = Cell(name=setup.cell, view=setup.view, corner=setup.corner, area=pins_info.area,
                pins=pins, arcs=model_arcs, pg_pins=pins_info.pg_pins)
    cell.comments.append(f"models: {setup.model_lib.relative_to(kit.kit_dir())} section "
                         f"{spec.corner(setup.corner)['section']}")
    cell.notes = notes
    return cell


def receiver_values(entries: list, cs: float) -> tuple[list[float], list[float], float, list]:
    """Per input transition, the receiver capacitances of the state and load where the pin takes
    the most charge over its transition (c1 + c2 largest), both from that one point (§6.1), with
    the pin's capacitance over the tenth of the swing each side of the delay threshold there (in
    the Liberty's unit; a record, not written); and the largest full-swing pin capacitance at the
    middle input transition (§6.2)."""
    n1 = len(entries[0][2])
    c1, c2, where = [], [], []
    for i in range(n1):
        best = max(((a["c1"][i, j] + a["c2"][i, j], a["c1"][i, j], a["c2"][i, j], tag, j,
                     a["c1_near"][i, j], a["c2_near"][i, j])
                    for a, tag, _, i2 in entries for j in range(len(i2))), key=lambda r: r[0])
        c1.append(best[1])
        c2.append(best[2])
        where.append({"c1": [best[3], best[4]], "c2": [best[3], best[4]],
                      "c1_near_pf": best[5] / cs, "c2_near_pf": best[6] / cs})
    mid = n1 // 2
    cf = max(a["cfull"][mid, j] for a, _, _, i2 in entries for j in range(len(i2)))
    return c1, c2, cf, where


def _edge_sweep(res: dict, arrays: list[dict], tags: list[str], pick: np.ndarray, ts: float) -> ccs.EdgeSweep:
    """The sweep of an arc edge in Liberty's units, at each point in the state pick gives (an
    index into arrays and tags)."""
    return ccs.EdgeSweep(
        slews=list(res["dense_1"]), loads=list(res["dense_2"]),
        delay=np.choose(pick, [a["delay"] for a in arrays]) / ts,
        transition=np.choose(pick, [a["transition"] for a in arrays]) / ts,
        levels=np.stack([np.choose(pick, [a["levels"][:, :, k] for a in arrays])
                         for k in range(arrays[0]["levels"].shape[2])], axis=2) / ts,
        states=[[tags[pick[i, j]] for j in range(pick.shape[1])] for i in range(pick.shape[0])])
