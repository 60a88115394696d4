"""The main job: one cell through every step and every check (the spine), for one corner.

kit -> extract (views) -> lvs -> char -> liberty (candidate) -> gates -> liberty (written) ->
reads (OpenSTA, Yosys) -> wires and SPEF -> path -> results, report and the unmet list.

An arc, a receiver table or a corner whose model misses a gate is left out of the written library
and recorded with its measured error (§9.5); a gate that cannot run raises.
"""
from __future__ import annotations

import dataclasses
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, spec, tools
from .char import logic, stepping
from .char.characterise import characterise_many, model_lib
from .char.decks import Setup
from .char.runner import STATS, jobs
from .extract.views import check_same_total_c, extract_cell
from .gates import ccs_ceff, kit_median, playback, unseen
from .gates.core import Check, GateError
from .liberty import checks as lib_checks
from .liberty.reader import read_cell
from .liberty.select import ccs_subset, fit_size, without
from .liberty.writer import merge_files, write_cell
from .lvs.netgen import run_lvs
from .model import Cell
from .paths import spine as spine_path
from .settings import settings
from .sta import sdf as sta_sdf
from .wires import pair


def say(msg: str) -> None:
    print(f"[obtrace] {msg}", file=sys.stderr, flush=True)


def results_path(corner: str) -> Path:
    return spec.corner_dir(corner) / "spine.json"


def _save(out: dict, corner: str, partial: bool = True) -> None:
    """Results so far (spine.partial.json), so that a run that stops shows where."""
    name = "spine.partial.json" if partial else "spine.json"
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


def gate_view(setup: Setup, cell: Cell, corner: str) -> dict:
    """Write the candidate Liberty, read it back, and judge it by every gate."""
    view = cell.view
    cand, for_size = fit_size(ccs_subset(cell))
    cand_path = write_cell(cand, lib_dir(corner, view) / "candidate" / f"{cell.name}.lib")
    back = read_cell(cand_path, cell.name, view=view, corner=corner)
    for arc in back.arcs:                        # the states swept are provenance, not Liberty
        twin = next((a for a in cell.arcs if a.key() == arc.key()), None)
        if twin is None:
            raise GateError(f"{cell.name} {arc.label()}: read back but not characterised")
        arc.states = list(twin.states)
    tags = states_by_tag(cell.name)
    checks: list[Check] = []
    gone = kit_median.missing(back, corner)
    if gone:
        raise GateError(f"{cell.name} view {view}: reference arcs not characterised: {gone}")
    k_checks, unmatched = kit_median.check_cell(back, corner)
    checks += k_checks
    say(f"{view}: §9.2 unseen points (NLDM)")
    checks += unseen.check_cell(setup, back, tags)
    say(f"{view}: §9.2 unseen points (ccs_ceff)")
    checks += ccs_ceff.check_cell(setup, back, cand_path, tags)
    say(f"{view}: §10.1 receiver playback")
    checks += playback.receiver(setup, back, cell, tags)
    say(f"{view}: §10.2 CCS charge")
    checks += playback.ccs_charge(setup, back, cell, tags)
    return {"candidate": str(cand_path), "checks": [c.row() for c in checks], "unmatched": unmatched,
            "model": cand, "left_for_size": for_size}


def left_out(view_result: dict, cell: Cell) -> tuple[set, set, set, list[dict]]:
    """What missed a gate, with its worst error: whole arcs (§9.1, §9.2 on the NLDM tables), the
    output current vectors of an arc (§9.2 under ccs_ceff, §10.2), and receiver tables (§10.1)."""
    arcs, vectors, receivers, rows = set(), set(), set(), {}
    labels = {a.label(): a.key() for a in cell.arcs}
    for c in view_result["checks"]:
        if c["passed"]:
            continue
        d = c["detail"]
        if "pin" in d:
            key = ("receiver", f"{d['pin']} {d['edge']}")
            receivers.add((d["pin"], d["edge"]))
        elif "arc" in d and (c["gate"] == "10.2" or str(d.get("table", "")).startswith("ccs_ceff")):
            key = ("output_current vectors of arc", d["arc"])
            vectors.add(labels[d["arc"]])
        elif "arc" in d:
            key = ("arc", d["arc"])
            arcs.add(labels[d["arc"]])
        else:
            raise GateError(f"a failed check names no arc or pin: {c['item']}")
        worst = rows.get(key)
        ratio = c["value"] / c["limit"]
        if worst is None or ratio > worst["ratio"]:
            rows[key] = {"kind": key[0], "name": key[1], "gate": c["gate"], "item": c["item"],
                         "value": c["value"], "limit": c["limit"], "ratio": ratio}
    vectors -= arcs
    out = [r for k, r in rows.items() if not (k[0].startswith("output_current") and labels[k[1]] in arcs)]
    return arcs, vectors, receivers, sorted(out, key=lambda r: (r["kind"], r["name"]))


def run_spine(corner: str | None = None, views: list[str] | None = None) -> dict:
    cfg = settings()["spine"]
    cell = cfg["cell"]
    corner = corner or cfg["corner"]
    views = views or list(cfg["views"])
    t_start = time.monotonic()
    stats_before, runs_before = STATS.copy(), len(tools.RUNS)
    results_path(corner).unlink(missing_ok=True)     # a run that stops leaves no old results
    out: dict = {"cell": cell, "corner": corner, "views": {}, "started": time.strftime("%Y-%m-%d %H:%M:%S"),
                 "commit": spec.commit()}

    say(f"extracting {cell} ({corner})")
    netlists = extract_cell(cell, corner)
    extracted = [v for v in spec.limits()["views"]["extracted"]]
    out["same_total_c"] = check_same_total_c({v: netlists[v] for v in extracted})
    for v in views:
        run_lvs(cell, corner, v, netlists[v])            # raises LvsError naming what differs
        out["views"].setdefault(v, {})["lvs"] = "match"
        say(f"LVS {v}: match")

    # every view with the chosen model file, and (§2.1, for the record) with the other one too,
    # in one pool of ngspice processes
    chosen = settings()["models"]["file"]
    files = [chosen] + [m for m in spec.limits()["kit"]["models"] if m != chosen]
    say(f"characterising {len(views)} views with {len(files)} model files")
    every = characterise_many([(cell, v, corner, netlists[v], model_lib(m)) for m in files for v in views])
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

    def judge(c: Cell) -> dict:
        setup = Setup(cell, c.view, corner, Path(netlists[c.view]).resolve(), model_lib(),
                      estimates=c.notes.get("estimates"))
        say(f"{c.view}: gates on the candidate library")
        return gate_view(setup, c, corner)

    # the views' gates at once (each view's runs are its own); then each view written in turn
    with ThreadPoolExecutor(max_workers=max(1, len(cells))) as pool:
        judged = list(pool.map(judge, cells))
    for c, vr in zip(cells, judged):
        v = c.view
        cand = vr.pop("model")
        arcs, vectors, receivers, rows = left_out(vr, cand)
        rows += vr["left_for_size"]
        final = without(cand, arcs, receivers, vectors)
        final.left_out = rows
        for r in rows:
            if r["gate"] == "6.3":
                final.comments.append(f"left out for size (obtrace specification, 6.3): {r['kind']} {r['name']}")
            else:
                final.comments.append(f"left out (obtrace specification, {r['gate']}): {r['kind']} "
                                      f"{r['name']}, error {r['value']:.4g} against {r['limit']:.4g}")
        path = write_cell(final, lib_dir(corner, v) / f"{cell}.lib")
        merged = merge_files([path], corner=corner, view=v)
        written = read_cell(path, cell, view=v, corner=corner)
        held = {a.key() for a in written.arcs}
        bad = held & arcs
        if bad:
            raise GateError(f"{v}: the written library holds arcs that missed a gate: {sorted(bad)}")
        lib_checks.opensta_read(path, cell, workdir=lib_dir(corner, v) / "read")
        ymap = lib_checks.yosys_map(path, cell, workdir=lib_dir(corner, v) / "yosys")
        vr.update({"liberty": str(path), "merged": str(merged), "left_out": rows,
                   "arcs_written": sorted(a.label() for a in written.arcs),
                   "bytes": path.stat().st_size, "yosys": ymap.get("cells")})
        out["views"][v].update(vr)
        _save(out, corner)

    say("wires: the parallel met1 pair")
    out["pair"] = {"coupling": pair.coupling_report(corner), "summary": pair.summary(corner)}

    for v in views:
        out["views"][v]["paths"] = {}
        for path in spine_path.paths():
            name = path["name"]
            needed = spine_path.arcs_needed(path)
            absent = [a for a in needed if a not in out["views"][v]["arcs_written"]]
            if absent:
                why = [r for r in out["views"][v]["left_out"] if r["kind"] == "arc" and r["name"] in absent]
                out["views"][v]["paths"][name] = {"timed": False, "absent_arcs": absent, "why": why}
                say(f"{v}: path {name} not timed: {', '.join(absent)} left out of the library")
                continue
            say(f"{v}: path {name}")
            lib = Path(out["views"][v]["liberty"])
            checks, figs = spine_path.check(corner, v, path, lib, netlists[v])
            inp = figs["inputs"]
            sdf = sta_sdf.roundtrip(lib, Path(inp["verilog"]), Path(inp["spef"]), Path(inp["sdc"]),
                                    spine_path.workdir(corner, v, name) / "sdf", top="spine",
                                    from_port="in", to_port="out")
            out["views"][v]["paths"][name] = {"timed": True, "checks": [c.row() for c in checks], **figs,
                                              "sdf_max_diff_ns": sdf["max_diff_ns"]}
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
    return out
