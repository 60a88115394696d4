"""The main job: a library of one cell through every step and every check, for one corner.

kit -> extract (views) -> lvs -> char -> liberty (candidate) -> gates -> liberty (written) ->
reads (OpenSTA, Yosys) -> wires and SPEF -> path -> results, report and the unmet list.

An arc, a receiver table or a corner whose model misses a gate is left out of the written library
and recorded with its measured error (§9.5); the library as written is then judged again from its
file by every gate (gates.written), and a written entry that misses, an entry the committed samples
hold and the run left out, or a timed path that misses §9.3 ends the run with an error; a gate that
cannot run raises.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, spec, tools
from .char import ccs, logic, stepping
from .char.characterise import characterise_many, model_lib
from .char.decks import Setup
from .char.runner import STATS, jobs
from .extract.views import check_same_total_c, extract_cell, model_files, rcc_name, view_paths
from .gates import ccs_ceff, kit_median, registry
from .gates.core import Check, GateError
from .gates.core import ratio as check_ratio
from .liberty import checks as lib_checks
from .liberty.reader import read_cell
from .liberty.select import fit_size, without
from .liberty.writer import merge_files, write_cell, write_copy
from .lvs.netgen import run_lvs
from .model import Cell
from .paths import pair_paths
from .settings import settings
from .sta import sdf as sta_sdf
from .wires import pair


def say(msg: str) -> None:
    print(f"[obtrace] {msg}", file=sys.stderr, flush=True)


def results_path(corner: str) -> Path:
    return spec.corner_dir(corner) / "library.json"


def _save(out: dict, corner: str, partial: bool = True) -> None:
    """Results so far (library.partial.json), so that a run that stops shows where."""
    name = "library.partial.json" if partial else "library.json"
    tools.write_atomic(spec.corner_dir(corner) / name, json.dumps(out, indent=1, default=str))


def states_by_tag(cell: str) -> dict[str, dict[str, int]]:
    pins = kit.cell_pins(cell)
    out = {}
    for p in pins.inputs:
        for st in logic.states([q for q in pins.inputs if q != p]):
            out[logic.state_tag(st)] = st
    return out


def filter_comments(netlist: Path) -> list[str]:
    """The view's filtering settings (§4.2), from the record the extraction wrote beside it."""
    rec = netlist.with_suffix(".filter.json")
    if not rec.is_file():
        raise GateError(f"no filter record beside {netlist}")
    data = json.loads(rec.read_text())
    if not data.get("comment"):
        raise GateError(f"the filter record {rec} has no comment line")
    return [f"filtering (obtrace specification, 4.2): {data['comment']}"]


def lib_dir(corner: str, view: str) -> Path:
    return spec.view_dir(corner, view)


def _read_back(cand: Cell, path: Path, corner: str) -> Cell:
    back = read_cell(path, cand.name, view=cand.view, corner=corner)
    for arc in back.arcs:                        # the states swept are provenance, not Liberty
        twin = next((a for a in cand.arcs if a.key() == arc.key()), None)
        if twin is None:
            raise GateError(f"{cand.name} {arc.label()}: read back but not characterised")
        arc.states = list(twin.states)
    back.notes = cand.notes
    return back


def _write_candidate(cand: Cell, corner: str) -> Path:
    """The candidate Liberty, whatever its size: it is read by the gates only; the written
    library is fitted to §6.3's bound afterwards (fit_size)."""
    return write_copy(cand, lib_dir(corner, cand.view) / "candidate" / f"{cand.name}.lib")


def grow_vectors(cand: Cell, edges: set[tuple[str, str]], setup: Setup) -> list[str]:
    """Grow the vector grid of each (arc label, output edge) by one position a axis (char.ccs)."""
    grown = []
    for arc in cand.arcs:
        for o_edge in ("rise", "fall"):
            if (arc.label(), o_edge) not in edges:
                continue
            key = f"{arc.label()} {o_edge}"
            rec = cand.notes.get("ccs", {}).get(key)
            if rec is None or key not in cand.notes.get("ccs_sweep", {}) or "size" not in rec:
                raise GateError(f"{cand.name} {key}: no vector grid or sweep on record to grow")
            sweep = ccs.EdgeSweep.from_json(cand.notes["ccs_sweep"][key])
            n1, n2 = rec["size"]
            try:
                grid = ccs.choose_grid(sweep, at_least=(n1 + 1, n2 + 1))
            except ccs.CcsError as e:
                rec["grow_error"] = str(e)
                continue
            arc.ccs[f"output_current_{o_edge}"] = ccs.vectors(sweep, grid, o_edge, setup.vpwr,
                                                             ccs.thresholds(setup.corner))
            new = ccs.grid_record(grid, sweep)
            new["grown_from"] = [n1, n2]
            cand.notes["ccs"][key] = new
            grown.append(key)
    return grown


def gate_view(setup: Setup, cell: Cell, corner: str) -> dict:
    """Write the candidate Liberty, read it back, and judge it by every gate. Where §9.2 under
    ccs_ceff misses on an arc edge timed from its vectors, that edge's vector grid grows and the
    CCS checks run again, at most project.toml [ccs] grow_rounds times."""
    view = cell.view
    cand = copy.deepcopy(cell)
    cand_path = _write_candidate(cand, corner)
    back = _read_back(cand, cand_path, corner)
    tags = states_by_tag(cell.name)
    checks: list[Check] = []
    gone = kit_median.missing(back, corner)
    if gone:
        raise GateError(f"{cell.name} view {view}: reference arcs not characterised: {gone}")
    unmatched = kit_median.check_cell(back, corner)[1]
    subject = registry.Subject(setup, back, cand, tags)
    checks += registry.judge(subject, only={"kit median", "timing_sense", "unseen points, NLDM"}, say=say)
    rounds = int(settings()["ccs"]["grow_rounds"])
    grown: list[list[str]] = []
    for rnd in range(rounds + 1):
        say(f"{view}: §9.2 unseen points (ccs_ceff){f', grid grown {rnd} times' if rnd else ''}")
        ccs_checks = ccs_ceff.check_cell(setup, back, tags)
        missed = {(c.detail["arc"], c.detail["o_edge"]) for c in ccs_checks
                  if not c.passed and c.detail["timed_from"] == "output_current"}
        if not missed or rnd == rounds:
            break
        done = grow_vectors(cand, missed, setup)
        if not done:
            break
        grown.append(done)
        cand_path = _write_candidate(cand, corner)
        back = _read_back(cand, cand_path, corner)
    checks += ccs_checks
    subject.cell = back                          # the candidate as its vector grids ended
    checks += registry.judge(subject, only={"receiver playback", "CCS charge and playback"}, say=say)
    return {"candidate": str(cand_path), "checks": [c.row() for c in checks], "unmatched": unmatched,
            "model": cand, "back": back, "grown": grown}


def left_out(view_result: dict, cell: Cell) -> tuple[set, set, set, list[dict]]:
    """What missed a gate, with its worst error: whole arcs (§9.1, §9.2 on the NLDM tables), the
    output current vectors of an arc (§9.2 under ccs_ceff, §10.2, §10.3), and receiver tables (§10.1)."""
    arcs, vectors, receivers, rows = set(), set(), set(), {}
    labels = {a.label(): a.key() for a in cell.arcs}
    for c in view_result["checks"]:
        if c["passed"]:
            continue
        d = c["detail"]
        if "pin" in d:
            key = ("receiver", f"{d['pin']} {d['edge']}")
            receivers.add((d["pin"], d["edge"]))
        elif "arc" in d and (c["gate"] in ("10.2", "10.3") or str(d.get("table", "")).startswith("ccs_ceff")):
            key = ("output_current vectors of arc", d["arc"])
            vectors.add(labels[d["arc"]])
        elif "arc" in d:
            key = ("arc", d["arc"])
            arcs.add(labels[d["arc"]])
        else:
            raise GateError(f"a failed check names no arc or pin: {c['item']}")
        worst = rows.get(key)
        ratio = check_ratio(c["value"], c["limit"])
        if worst is None or ratio > worst["ratio"]:
            rows[key] = {"kind": key[0], "name": key[1], "gate": c["gate"], "item": c["item"],
                         "value": c["value"], "limit": c["limit"], "ratio": ratio}
            if "pin" in d:
                rows[key]["reason"] = receiver_reason(cell, d)
    # A group with when does not go out without its group without when: a state with no group of
    # its own would be left with no arc at all.
    for a in cell.arcs:
        if a.when and a.key() not in arcs:
            base = next((b for b in cell.arcs if b.when is None and (b.pin, b.related_pin, b.timing_sense)
                         == (a.pin, a.related_pin, a.timing_sense)), None)
            if base is not None and base.key() in arcs:
                arcs.add(a.key())
                why = rows[("arc", base.label())]
                rows[("arc", a.label())] = {**why, "kind": "arc", "name": a.label(),
                                            "item": f"its group without when left out: {why['item']}"}
    vectors -= arcs
    out = [r for k, r in rows.items() if not (k[0].startswith("output_current") and labels[k[1]] in arcs)]
    return arcs, vectors, receivers, sorted(out, key=lambda r: (r["kind"], r["name"]))


def receiver_reason(cell: Cell, d: dict) -> str:
    """What the characterisation measured of a pin edge whose receiver playback missed: its
    capacitance over the tenth of the swing each side of the delay threshold against the tables'
    averages (20-50% and 50-80%) at that slew (Tool behaviours, Receiver capacitance)."""
    where = cell.notes.get("receiver", {}).get(f"{d['pin']} {d['edge']}")
    k = d.get("slew_index")
    pin = cell.pins.get(d["pin"])
    if where is None or k is None or pin is None or "c1_near_pf" not in where[k]:
        return "no record of the pin's capacitance near the threshold"
    t1 = pin.receiver.get(f"receiver_capacitance1_{d['edge']}")
    t2 = pin.receiver.get(f"receiver_capacitance2_{d['edge']}")
    if t1 is None or t2 is None:
        return "no receiver table"
    under = ""
    if "c1_drive_pf" in d:
        under = (f"; under this drive the pin took {d['c1_drive_pf'] * 1e3:.3g} fF (20-50%) and "
                 f"{d['c2_drive_pf'] * 1e3:.3g} fF (50-80%), the tables at its slew of "
                 f"{d['pin_slew_ns']:.4g} ns give {d['c1_pf'] * 1e3:.3g} and {d['c2_pf'] * 1e3:.3g} fF")
    return (f"characterised (ideal ramp of {t1.index_1[k]:.4g} ns at the pin): "
            f"{where[k]['c1_near_pf'] * 1e3:.3g} fF over the tenth of the swing before the delay "
            f"threshold and {where[k]['c2_near_pf'] * 1e3:.3g} fF after it, against "
            f"receiver_capacitance1 {t1.values[0][k] * 1e3:.3g} fF (20-50%) and receiver_capacitance2 "
            f"{t2.values[0][k] * 1e3:.3g} fF (50-80%){under}")


def vectors_not_built(cell: Cell) -> tuple[set, list[dict]]:
    """The group edges whose output current vectors the characterisation could not build (its
    record's error, char.ccs): each is written NLDM alone and listed with the reason."""
    keys, rows = set(), []
    for a in cell.arcs:
        for o_edge in ("rise", "fall"):
            name = f"output_current_{o_edge}"
            if a.ccs.get(name):
                continue
            rec = cell.notes.get("ccs", {}).get(f"{a.label()} {o_edge}", {})
            rows.append({"kind": f"{name} vectors of arc", "name": a.label(), "gate": "6.1",
                         "not_built": rec.get("error", "no vectors and no record of why"),
                         "item": "not built", "value": None, "limit": None, "ratio": None})
            keys.add(a.key())
    return keys, rows


def as_written_left_out(missed: list[Check], written: Cell) -> tuple[set, set, list[dict]]:
    """What to leave out after §9.2 under ccs_ceff misses on the library as written: a group with
    when that misses goes out (OpenSTA reports its pin pair's largest slew, so a sibling's larger
    slew, or a sibling timed from NLDM, overtakes its own); where a group without when misses, its
    pin pair's groups with when go out if it has any (they are what differs from the group timed
    alone), else its vectors. Returns (arc keys, vector keys, rows with the worst miss of each)."""
    arcs, vectors, rows = set(), set(), {}
    by_label = {a.label(): a for a in written.arcs}
    for c in missed:
        g = by_label.get(c.detail["arc"])
        if g is None:
            raise GateError(f"a miss on the written library names no written group: {c.item}")
        pair = (g.pin, g.related_pin, g.timing_sense)
        sibs = [a for a in written.arcs if a.when and (a.pin, a.related_pin, a.timing_sense) == pair]
        if g.when:
            out = [(g, "arc", "")]
        elif sibs:
            out = [(a, "arc", f"its group without when, {g.label()}, timed with it as written: ") for a in sibs]
        else:
            out = [(g, "output_current vectors of arc", "")]
        for a, kind, pre in out:
            (arcs if kind == "arc" else vectors).add(a.key())
            r = check_ratio(c.value, c.limit)
            key = (kind, a.label())
            nldm = c.detail.get("timed_from") == "NLDM"
            if nldm:
                r = max(r, 1.0)                 # a failed check however small its error
            if key not in rows or r > rows[key]["ratio"]:
                rows[key] = {"kind": kind, "name": a.label(), "gate": c.gate, "item": pre + c.item,
                             "value": c.value, "limit": c.limit, "ratio": r}
                if nldm:
                    rows[key]["timed_from"] = "NLDM"
    return arcs, vectors, sorted(rows.values(), key=lambda r: (r["kind"], r["name"]))


def read_written(path: Path, cand: Cell, corner: str) -> Cell:
    """The written library as the project's reader reads it, with the candidate's records (the
    states each group stands for, the characterisation's notes) attached."""
    return _read_back(cand, path, corner)


def write_view(setup: Setup, cand: Cell, back: Cell, vr: dict, corner: str) -> tuple[Cell, Path, list[dict], list[Check]]:
    """Write a view's library and judge it as written (§9.5): what missed on the candidate is left
    out; the file is written, read back and timed under ccs_ceff as a whole (gates.ccs_ceff.
    check_written); what misses there is left out too and the file written again, until the
    library as written passes. Then every gate runs on the written file (gates.written.judge),
    and any miss there, or an entry the committed samples hold and this run left out, raises.
    Returns the written cell, its path, the rows left out and the checks of the written file."""
    from .gates import written as written_gate

    view = cand.view
    tags = states_by_tag(cand.name)
    arcs, vectors, receivers, rows = left_out(vr, cand)
    no_vec, no_vec_rows = vectors_not_built(cand)
    rows = rows + [r for r in no_vec_rows if r["name"] not in {a.label() for a in cand.arcs if a.key() in arcs}]
    as_written_misses: list[dict] = []
    for rnd in range(len(cand.arcs) + 1):
        final, every = fitted(without(cand, arcs, receivers, vectors), rows, vr["checks"])
        path = write_cell(final, lib_dir(corner, view) / f"{cand.name}.lib")
        written = read_written(path, cand, corner)
        say(f"{view}: §9.2 under ccs_ceff on the library as written" + (f", round {rnd + 1}" if rnd else ""))
        as_written = ccs_ceff.check_written(setup, written, tags, back)
        missed = [c for c in as_written if not c.passed]
        if not missed:
            break
        as_written_misses += [c.row() for c in missed]
        more_arcs, more_vectors, more_rows = as_written_left_out(missed, written)
        arcs |= more_arcs
        vectors |= more_vectors - arcs
        rows = rows + more_rows
    else:
        raise GateError(f"{cand.name} view {view}: the library as written still misses §9.2 under "
                        f"ccs_ceff after {len(cand.arcs) + 1} rounds of leaving out")
    vr["as_written_misses"] = as_written_misses
    held = {a.key() for a in written.arcs}
    if held & arcs:
        raise GateError(f"{view}: the written library holds arcs that missed a gate: {sorted(held & arcs)}")
    say(f"{view}: every gate on the library as written")
    checks = written_gate.judge(setup, written, back, cand, tags, as_written)
    written_gate.misses(checks, path)
    written_gate.hold_samples(written, corner, view)
    return written, path, every, checks


def fitted(cell: Cell, rows: list[dict], checks: list[dict]) -> tuple[Cell, list[dict]]:
    """The cell as written: fitted to §6.3's bound (fit_size) with a comment for each row left
    out; the comments count towards the bound, so fitting runs again until the text fits with
    them. Returns the cell and every row left out."""
    base = list(cell.comments)
    out, for_size = fit_size(cell, checks)
    while True:
        every = rows + for_size
        out.comments = base + [
            f"left out for size (obtrace specification, 6.3): {r['kind']} {r['name']}" if r["gate"] == "6.3"
            else f"left out (obtrace specification, {r['gate']}): {r['kind']} {r['name']}: not built"
            if r.get("not_built")
            else f"left out (obtrace specification, {r['gate']}): {r['kind']} {r['name']}, error "
                 f"{r['value']:.4g} against {r['limit']:.4g}"
                 + (", timed from NLDM" if r.get("timed_from") == "NLDM" else "") for r in every]
        out.left_out = every
        more_cell, more = fit_size(out, checks)
        if not more:
            return out, every
        out, for_size = more_cell, for_size + more


def run_library(corner: str | None = None, views: list[str] | None = None, cell: str | None = None) -> dict:
    cfg = settings()["library"]
    cell = cell or cfg["cell"]
    corner = corner or cfg["corner"]
    spec.corner(corner)                               # SpecError names a corner of no table
    kit.kit_subckt(cell)                              # KitError names a cell the kit lacks
    if cell != cfg["cell"]:
        raise spec.SpecError(f"cell {cell}: the main job of this edition builds project.toml [library] "
                             f"cell {cfg['cell']} only; the other cells stand on the unmet list")
    views = views or list(cfg["views"])
    t_start = time.monotonic()
    stats_before, runs_before = STATS.copy(), len(tools.RUNS)
    results_path(corner).unlink(missing_ok=True)     # a run that stops leaves no old results
    out: dict = {"cell": cell, "corner": corner, "views": {}, "started": time.strftime("%Y-%m-%d %H:%M:%S"),
                 "commit": spec.commit()}

    say(f"extracting {cell} ({corner})")
    netlists = extract_cell(cell, corner)
    extracted = [v for v in spec.limits()["views"]["extracted"]]
    # the rcc view made for each model file (§4.1): rcc for the chosen one, rcc-<tag> for another
    rcc_for = {m: rcc_name(tag) for m, tag in model_files()}
    others = [n for n in rcc_for.values() if n != "rcc"] if "rcc" in views else []
    out["same_total_c"] = check_same_total_c({v: netlists[v] for v in extracted + others})
    for v in views + others:
        run_lvs(cell, corner, v, netlists[v])            # raises LvsError naming what differs
        if v in views:
            out["views"].setdefault(v, {})["lvs"] = "match"
        say(f"LVS {v}: match")
    # per model file, its rcc view's resistance filter (§4.1, §4.2): what the file holds, what
    # was extracted, and the resistance by layer; each of these views passed LVS and §4.3 above
    out["rcc_views"] = {m: {"view": n, "lvs": "match",
                            **json.loads(view_paths(cell, corner, n)[1].read_text())["resistance_filter"]}
                        for m, n in rcc_for.items()} if "rcc" in views else {}

    # every view with the chosen model file, and (§2.1, for the record) with the other one too,
    # in one pool of ngspice processes; the rcc view is the one made for that model file
    chosen = settings()["models"]["file"]
    files = [chosen] + [m for m in spec.limits()["kit"]["models"] if m != chosen]
    say(f"characterising {len(views)} views with {len(files)} model files")

    def netlist_for(v: str, m: str) -> Path:
        return netlists[rcc_for[m]] if v == "rcc" else netlists[v]
    every = characterise_many([(cell, v, corner, netlist_for(v, m), model_lib(m)) for m in files for v in views])
    by_file = {m: every[k * len(views):(k + 1) * len(views)] for k, m in enumerate(files)}
    cells = by_file[chosen]
    out["sweep"] = {"evidence": cells[0].notes.get("sweep_evidence", {}),
                    "by_view": {c.view: c.notes.get("sweep", {}) for c in cells}}
    for c in cells:
        c.comments = filter_comments(netlists[c.view]) + c.comments
        c.to_json(spec.view_dir(corner, c.view) / f"{cell}.char.json")
    out["models"] = {"chosen": chosen, "kit_median": {
        m: {c.view: {ch.item: ch.value for ch in kit_median.check_cell(c, corner)[0]} for c in these}
        for m, these in by_file.items()}}

    def judge(c: Cell) -> tuple[dict, Cell, Path, list[dict], list[Check]]:
        setup = Setup(cell, c.view, corner, Path(netlists[c.view]).resolve(), model_lib(),
                      estimates=c.notes.get("estimates"))
        say(f"{c.view}: gates on the candidate library")
        vr = gate_view(setup, c, corner)
        cand, back = vr.pop("model"), vr.pop("back")
        return (vr, cand, *write_view(setup, cand, back, vr, corner))

    # the views' gates and written libraries at once (each view's runs are its own); then the
    # tools' reads of each view in turn
    with ThreadPoolExecutor(max_workers=max(1, len(cells))) as pool:
        judged = list(pool.map(judge, cells))
    for c, (vr, cand, written, path, rows, written_checks) in zip(cells, judged):
        v = c.view
        merged = merge_files([path], corner=corner, view=v)
        vr["written_checks"] = [ch.row() for ch in written_checks]
        if written.arcs:
            lib_checks.opensta_read(path, cell, workdir=lib_dir(corner, v) / "read")
            ymap = lib_checks.yosys_map(path, cell, workdir=lib_dir(corner, v) / "yosys")
        else:
            # every arc missed a gate: nothing for OpenSTA to time or Yosys to map (the unmet
            # list names the view, and each arc's miss)
            ymap = {"cells": None}
            vr["library_without_arcs"] = True
        vr.update({"ccs": cand.notes.get("ccs", {}),
                   "vectors_written": sorted(f"{a.label()} {n.rsplit('_', 1)[1]}" for a in written.arcs
                                             for n in a.ccs if a.ccs[n]),
                   "liberty": str(path), "merged": str(merged), "left_out": rows,
                   "arcs_written": sorted(a.label() for a in written.arcs),
                   "bytes": path.stat().st_size, "yosys": ymap.get("cells")})
        out["views"][v].update(vr)
        _save(out, corner)

    say("wires: the parallel met1 pair")
    out["pair"] = {"coupling": pair.coupling_report(corner), "summary": pair.summary(corner)}

    for v in views:
        out["views"][v]["paths"] = {}
        for path in pair_paths.paths():
            name = path["name"]
            needed = pair_paths.arcs_needed(path)
            absent = [a for a in needed if a not in out["views"][v]["arcs_written"]]
            if absent:
                why = [r for r in out["views"][v]["left_out"] if r["kind"] == "arc" and r["name"] in absent]
                out["views"][v]["paths"][name] = {"timed": False, "absent_arcs": absent, "why": why}
                say(f"{v}: path {name} not timed: {', '.join(absent)} left out of the library")
                continue
            say(f"{v}: path {name}")
            lib = Path(out["views"][v]["liberty"])
            checks, figs = pair_paths.check(corner, v, path, lib, netlists[v])
            inp = figs["inputs"]
            sdf = sta_sdf.roundtrip(lib, Path(inp["verilog"]), Path(inp["spef"]), Path(inp["sdc"]),
                                    pair_paths.workdir(corner, v, name) / "sdf", top="path",
                                    from_port="in", to_port="out")
            out["views"][v]["paths"][name] = {"timed": True, "checks": [c.row() for c in checks], **figs,
                                              "sdf_max_diff_ns": sdf["max_diff_ns"],
                                              **pair_paths.facts(path)}
        _save(out, corner)

    st = STATS.since(stats_before)
    out["stats"] = {"ngspice_processes": st.ngspice_processes, "decks": st.decks,
                    "reused": st.reused, "ngspice_seconds": st.ngspice_seconds,
                    "ngspice_cpu_seconds": st.ngspice_cpu_seconds,
                    "wall_seconds": time.monotonic() - t_start, "jobs": jobs(),
                    "scheme": dataclasses.asdict(stepping.scheme()),
                    "per_deck_seconds": dict(st.per_deck),    # deck names are unique within a job
                    "tool_runs": tools.runs_summary(runs_before)}
    tools.write_atomic(results_path(corner), json.dumps(out, indent=1, default=str))
    say(f"results: {results_path(corner)}")
    # §9.5: a timed path that misses §9.3 fails the run (the results above show it)
    missed = [c for v in views for p in out["views"][v]["paths"].values() if p["timed"]
              for c in p["checks"] if not c["passed"]]
    if missed:
        raise GateError(f"{len(missed)} timed path check(s) miss §9.3: " + "; ".join(
            f"{c['item']}: error {c['value']:.4g} against {c['limit']:.4g}" for c in missed[:4]))
    return out
