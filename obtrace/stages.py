"""The stages of the main job, each a command over one unit that reads files and writes its own.

    extract       (corner, cell)        every view's netlist and filter record, §4.3's check
    lvs           (corner, cell, view)  the view against the kit's CDL
    characterise  (corner, cell, view)  the model with the chosen model file (plain: and the
                                        reduced-sweep decision the other views read)
    characterise --model other          the same with the other model file of §2.1, for the record
    check         (corner, cell, view)  the candidate Liberty judged by every gate
    write         (corner, cell, view)  the cell's Liberty as written, judged again from its file,
                                        read by OpenSTA and mapped by Yosys
    merge         (corner, view)        the view's cells in one library, read and mapped again
    wires         (corner)              the parallel met1 pair in every wire view
    paths         (corner, view)        the paths of project.toml [[paths]] timed and simulated
    collect       (corner)              every stage's results in one file (units.Corner.results),
                                        read by the report, the unmet list and the tests

Where each writes is named by obtrace.units; every result is written by temporary name and
rename, after the stage's work, so a stage that fails leaves no result and runs again. Each stage
run appends its tool runs to the corner's run log (units.Corner.run_log). make drives the stages
(the Makefile and the fragment `python -m obtrace makefile` writes).
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from . import kit, spec, tools
from .char.runner import STATS
from .settings import settings
from .units import Corner, Unit


class StageError(RuntimeError):
    """A stage's input is missing or is not what the stage needs."""


def say(msg: str) -> None:
    print(f"[obtrace] {msg}", file=sys.stderr, flush=True)


# --------------------------------------------------------------------------------------------
# What the main job builds


def corners() -> list[Corner]:
    return [Corner.of(c) for c in settings()["library"]["corners"]]


def cells() -> list[str]:
    """The cells built: project.toml [library] cells, or the part of them OBTRACE_CELLS names
    (comma-separated; CI builds limits.toml [ci] sample_cells that the project builds)."""
    every = list(settings()["library"]["cells"])
    chosen = [c for c in os.environ.get("OBTRACE_CELLS", "").split(",") if c]
    if not chosen:
        return every
    unknown = [c for c in chosen if c not in every]
    if unknown:
        raise StageError(f"OBTRACE_CELLS names {', '.join(unknown)}, not in project.toml [library] cells")
    return [c for c in every if c in chosen]


def views() -> list[str]:
    return list(settings()["library"]["views"])


def chosen_model() -> str:
    return settings()["models"]["file"]


def other_models() -> list[str]:
    return [m for m in spec.limits()["kit"]["models"] if m != chosen_model()]


def model_tag(model: str) -> str:
    """The tag of a model file other than the chosen one: its folder's name (ngspice)."""
    return "" if model == chosen_model() else Path(model).parent.name


def netlist_view(view: str, model: str) -> str:
    """The view whose netlist a view runs with a model file: the rcc view made for that file
    (§4.1), else the view itself."""
    from .extract.views import rcc_name

    return rcc_name(model_tag(model)) if view == "rcc" else view


def extra_views() -> list[str]:
    """Views extracted and checked by LVS for the record only: the rcc view of each other model."""
    return [netlist_view("rcc", m) for m in other_models()] if "rcc" in views() else []


def _need(path: Path, what: str) -> Path:
    if not Path(path).is_file():
        raise StageError(f"{what}: {path} not found (its stage has not run)")
    return Path(path)


def _read(path: Path, what: str) -> dict:
    try:
        return json.loads(_need(path, what).read_text())
    except json.JSONDecodeError as err:
        raise StageError(f"{what}: {path} is not JSON ({err})") from None


def _write(path: Path, data: dict, byproducts: list[Path] = ()) -> Path:
    """The stage's result file, written last; the files it stands for (written before it, each a
    prerequisite of other stages) take its time, so that make finds them no older than it."""
    out = tools.write_atomic(path, json.dumps(data, indent=1, default=str) + "\n")
    t = out.stat().st_mtime_ns
    for f in byproducts:
        os.utime(f, ns=(t, t))
    return out


# --------------------------------------------------------------------------------------------
# Stage runs and their record


@contextmanager
def stage_run(corner: Corner, stage: str, what: str):
    """Time a stage, count its ngspice runs and tool runs, and append them to the corner's run
    log as one JSON line (also when the stage fails). Yields a dict the stage's result carries
    under "run"."""
    t0, started = time.monotonic(), time.time()
    before, first = STATS.copy(), len(tools.RUNS)
    flags = os.environ.get("MAKEFLAGS", "")
    slots = re.search(r"(?:^|\s)-j(\d+)", flags)
    server = re.findall(r"--jobserver-auth=(\S+)", flags)
    rec: dict = {"stage": stage, "unit": what, "pid": os.getpid(), "started": started,
                 "make_jobs": int(slots.group(1)) if slots else None,
                 "jobserver": server[-1] if server else None}   # one make run's job server
    ok = False
    say(f"{stage} {what}")
    try:
        yield rec
        ok = True
    finally:
        st = STATS.since(before)
        rec.update({"ended": time.time(), "wall_seconds": round(time.monotonic() - t0, 3), "ok": ok,
                    "jobs": tools.jobs(), "decks": st.decks, "reused": st.reused,
                    "ngspice_processes": st.ngspice_processes,
                    "ngspice_seconds": round(st.ngspice_seconds, 3),
                    "ngspice_cpu_seconds": round(st.ngspice_cpu_seconds, 3),
                    "per_deck_seconds": [[k, round(s, 3)] for k, s in st.per_deck],
                    "tool_runs": tools.runs_summary(first),
                    "runs": tools.runs_record(first)})
        corner.run_log.parent.mkdir(parents=True, exist_ok=True)
        with open(corner.run_log, "a") as fh:            # one write a line: lines never interleave
            fh.write(json.dumps(rec, default=str) + "\n")


def run_log(corner: Corner) -> list[dict]:
    """Every stage run the corner's log holds, oldest first."""
    if not corner.run_log.is_file():
        return []
    out = []
    for n, line in enumerate(corner.run_log.read_text().splitlines(), 1):
        try:
            out.append(json.loads(line))
        except json.JSONDecodeError:
            raise StageError(f"{corner.run_log} line {n}: not a JSON record") from None
    return out


def print_runs(corner_name: str | None = None) -> int:
    """Per stage, over the corner's run log: runs, summed and longest wall time, ngspice processes
    and tool runs (CI prints it after the main job)."""
    corner = Corner.of(corner_name or corners()[0].name)
    log = run_log(corner)
    if not log:
        print(f"no stage runs recorded in {corner.run_log}")
        return 1
    by: dict[str, list[dict]] = {}
    for rec in log:
        by.setdefault(rec["stage"], []).append(rec)
    print(f"stage runs of {corner.kit} {corner.name} ({corner.run_log}):")
    print(f"{'stage':<13} {'runs':>5} {'failed':>6} {'summed s':>9} {'longest s':>9} {'ngspice':>8} {'tools':>6}  longest unit")
    for stage, recs in by.items():
        longest = max(recs, key=lambda r: r["wall_seconds"])
        print(f"{stage:<13} {len(recs):>5} {sum(not r['ok'] for r in recs):>6} "
              f"{sum(r['wall_seconds'] for r in recs):>9.1f} {longest['wall_seconds']:>9.1f} "
              f"{sum(r['ngspice_processes'] for r in recs):>8} {sum(len(r['runs']) for r in recs):>6}  {longest['unit']}")
    return 0


# --------------------------------------------------------------------------------------------
# extract, lvs


def extract(corner: Corner, cell: str) -> Path:
    from .extract.views import check_same_total_c, extract_views

    kit.kit_subckt(cell)                             # KitError names a cell the kit lacks
    out_path = corner.extracted(cell)
    with stage_run(corner, "extract", f"{corner.name} {cell}") as run:
        results = extract_views(cell, corner.name, check=False)
        extracted = list(spec.limits()["views"]["extracted"])
        same = check_same_total_c({v: results[v].netlist for v in extracted + extra_views()})
        rcc = {}
        if "rcc" in views():
            for m in [chosen_model()] + other_models():
                n = netlist_view("rcc", m)
                rcc[m] = {"view": n, **json.loads(corner.unit(cell, n).filter_record.read_text())["resistance_filter"]}
        out = {"cell": cell, "corner": corner.name, "views": sorted(results), "same_total_c": same,
               "rcc_views": rcc}
    out["run"] = run
    # reused or made again, each view's netlist and filter record now stand for this run
    return _write(out_path, out, [f for r in results.values() for f in (r.netlist, r.filter)])


def lvs(unit: Unit) -> Path:
    from .lvs.netgen import run_lvs

    _need(unit.netlist, f"the {unit.view} netlist of {unit.cell}")
    with stage_run(unit.corner, "lvs", str(unit)):
        run_lvs(unit.cell, unit.corner.name, unit.view)   # raises LvsError naming what differs
    return unit.lvs_verdict


# --------------------------------------------------------------------------------------------
# characterise


def characterise(unit: Unit, model: str | None = None) -> Path:
    """The unit's model with a model file (the chosen one by default). The plain view with the
    chosen file runs the full sweep and writes the reduced-sweep decision; every other view and
    model file reads that decision (units.Unit.sweep_decision)."""
    from .char.characterise import characterise_unit, model_lib
    from .flow import filter_comments

    model = model or chosen_model()
    tag = model_tag(model)
    nl_unit = unit.with_view(netlist_view(unit.view, model))
    _need(nl_unit.lvs_verdict, f"the LVS verdict of {unit.cell} view {nl_unit.view}")
    evidence = unit.view == "plain" and not tag
    decision = None if evidence else _read(unit.sweep_decision, f"the sweep decision of {unit.cell}")
    with stage_run(unit.corner, "characterise", f"{unit}" + (f" with {model}" if tag else "")) as run:
        cell, made = characterise_unit(unit.cell, unit.view, unit.corner.name, nl_unit.netlist,
                                       model_lib(model), decision=decision,
                                       shares_netlist_with_chosen=bool(tag) and nl_unit.view == unit.view)
        if not tag:
            cell.comments = filter_comments(unit.netlist) + cell.comments
    cell.notes["run"] = run
    if evidence:
        _write(unit.sweep_decision, made)
    path = unit.characterised(tag)
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.to_json(path)
    if evidence:
        t = path.stat().st_mtime_ns
        os.utime(unit.sweep_decision, ns=(t, t))
    return path


# --------------------------------------------------------------------------------------------
# check, write


def _setup(unit: Unit, cell):
    from .char.characterise import model_lib
    from .char.decks import Setup

    return Setup(unit.cell, unit.view, unit.corner.name, unit.netlist.resolve(), model_lib(),
                 estimates=cell.notes.get("estimates"))


def check(unit: Unit) -> Path:
    """The candidate Liberty written, read back and judged by every gate (flow.gate_view)."""
    from .flow import gate_view
    from .model import Cell

    cell = Cell.from_json(_need(unit.characterised(), f"the model of {unit.cell} view {unit.view}"))
    with stage_run(unit.corner, "check", str(unit)) as run:
        vr = gate_view(_setup(unit, cell), cell, unit.corner.name)
        cand = vr.pop("model")
        vr.pop("back")
    cand.to_json(unit.candidate_model)
    vr["run"] = run
    return _write(unit.checked, vr)


def write(unit: Unit) -> Path:
    """The cell's Liberty as written (flow.write_view), read by OpenSTA and mapped by Yosys."""
    from .flow import read_back, write_view
    from .liberty import budget
    from .liberty import checks as lib_checks
    from .model import Cell

    vr = _read(unit.checked, f"the gate verdicts of {unit.cell} view {unit.view}")
    vr.pop("run", None)
    cand = Cell.from_json(_need(unit.candidate_model, f"the candidate of {unit.cell} view {unit.view}"))
    with stage_run(unit.corner, "write", str(unit)) as run:
        back = read_back(cand, Path(vr["candidate"]), unit.corner.name)
        written, path, rows, written_checks = write_view(_setup(unit, cand), cand, back, vr, unit.corner.name)
        out = {"as_written_misses": vr["as_written_misses"],
               "written_checks": [ch.row() for ch in written_checks]}
        if written.arcs:
            lib_checks.opensta_read(path, unit.cell, workdir=unit.tool_run("read"))
            ymap = lib_checks.yosys_map(path, unit.cell, workdir=unit.tool_run("yosys"))
        else:
            # every arc missed a gate: nothing for OpenSTA to time or Yosys to map (the unmet
            # list names the view, and each arc's miss)
            ymap = {"cells": None}
            out["library_without_arcs"] = True
        out.update({"ccs": cand.notes.get("ccs", {}),
                    "vectors_written": sorted(f"{a.label()} {n.rsplit('_', 1)[1]}" for a in written.arcs
                                              for n in a.ccs if a.ccs[n]),
                    "liberty": str(path), "left_out": rows,
                    "arcs_written": sorted(a.label() for a in written.arcs),
                    "bytes": path.stat().st_size, "budget": budget.spend_file(path),
                    "form": written.form, "yosys": ymap.get("cells")})
    out["run"] = run
    return _write(unit.written, out, [path])


# --------------------------------------------------------------------------------------------
# merge, wires, paths


def merge(corner: Corner, view: str, cells_: list[str] | None = None) -> Path:
    """The view's cell files merged into one library (liberty.writer.merge_files), read by
    OpenSTA and mapped by Yosys. A cell file that is missing fails naming it."""
    from .liberty import checks as lib_checks
    from .liberty.writer import merge_files

    names = cells_ if cells_ is not None else cells()
    files = [_need(corner.unit(c, view).liberty, f"the {view} Liberty of {c}") for c in names]
    vf = corner.view(view)
    with stage_run(corner, "merge", f"{corner.name} {view}") as run:
        merged = merge_files(files, out=vf.library, corner=corner.name, view=view)
        held = [c for c in names if _read(corner.unit(c, view).written, f"the write result of {c}").get("arcs_written")]
        for c in held:                   # the merged file read, each cell timed in its design
            lib_checks.opensta_read(merged, c, workdir=vf.tool_run("read") / c)
        ymap = None
        if len(held) > 1:                # a design that needs every cell, mapped and proven equal
            ymap = lib_checks.yosys_map_library(merged, workdir=vf.tool_run("yosys"))["cells"]
        out = {"view": view, "library": str(merged), "cells": names, "bytes": merged.stat().st_size,
               "read_by_opensta": held, "yosys": ymap}
    out["run"] = run
    return _write(vf.merged, out, [merged])


def wires(corner: Corner) -> Path:
    from .wires import pair

    with stage_run(corner, "wires", corner.name) as run:
        out = {"coupling": pair.coupling_report(corner.name), "summary": pair.summary(corner.name)}
    out["run"] = run
    return _write(corner.wires, out)


def paths(corner: Corner, view: str) -> Path:
    """Every path of the configuration timed through the view's merged library and simulated;
    a timed path that misses §9.3 fails the stage (§9.5), naming it, and leaves no result."""
    from .gates.core import GateError
    from .paths import pair_paths
    from .sta import sdf as sta_sdf

    vf = corner.view(view)
    merged = _read(vf.merged, f"the merged {view} library")
    _need(corner.wires, "the wires stage's result")
    out: dict = {"view": view, "paths": {}}
    with stage_run(corner, "paths", f"{corner.name} {view}") as run:
        for path in pair_paths.paths():
            name = path["name"]
            cell = path["u1_cell"]
            if path["u2_cell"] != cell:
                raise StageError(f"path {name}: u1 and u2 are different cells; the paths' ngspice "
                                 "run takes one cell's netlist in this edition")
            if cell not in cells():
                raise StageError(f"path {name}: cell {cell} is not in project.toml [library] cells")
            wr = _read(corner.unit(cell, view).written, f"the write result of {cell} view {view}")
            needed = pair_paths.arcs_needed(path)
            absent = [a for a in needed if a not in wr["arcs_written"]]
            if absent:
                why = [r for r in wr["left_out"] if r["kind"] == "arc" and r["name"] in absent]
                out["paths"][name] = {"timed": False, "absent_arcs": absent, "why": why}
                say(f"{view}: path {name} not timed: {', '.join(absent)} left out of the library")
                continue
            say(f"{view}: path {name}")
            lib = Path(merged["library"])
            checks, figs = pair_paths.check(corner.name, view, path, lib, corner.unit(cell, view).netlist)
            inp = figs["inputs"]
            sdf = sta_sdf.roundtrip(lib, Path(inp["verilog"]), Path(inp["spef"]), Path(inp["sdc"]),
                                    vf.path_run(name) / "sdf", top="path", from_port="in", to_port="out")
            out["paths"][name] = {"timed": True, "checks": [c.row() for c in checks], **figs,
                                  "sdf_max_diff_ns": sdf["max_diff_ns"], **pair_paths.facts(path)}
        missed = [c for p in out["paths"].values() if p["timed"] for c in p["checks"] if not c["passed"]]
        if missed:
            _write(vf.folder / "paths.missed.json", out)
            raise GateError(f"view {view}: {len(missed)} timed path check(s) miss §9.3: " + "; ".join(
                f"{c['item']}: error {c['value']:.4g} against {c['limit']:.4g}" for c in missed[:4]))
    out["run"] = run
    return _write(vf.paths, out)


# --------------------------------------------------------------------------------------------
# collect


def cell_results(corner: Corner, cell: str, runs: list[dict]) -> dict:
    """One cell's results at a corner: per view the LVS verdict, the candidate's and the written
    library's checks, what was written and left out; its rcc views, sweep and §2.1's record of
    both model files. The stage runs that made them are added to runs."""
    from .gates import kit_median
    from .model import Cell

    ex = _read(corner.extracted(cell), f"the extraction of {cell}")
    runs.append(ex.get("run", {}))
    out: dict = {"cell": cell, "corner": corner.name, "views": {},
                 "same_total_c": ex["same_total_c"], "rcc_views": {}}
    for m, rec in ex["rcc_views"].items():
        verdict = _read(corner.unit(cell, rec["view"]).lvs_verdict, f"the LVS verdict of {cell} view {rec['view']}")
        out["rcc_views"][m] = {"view": rec["view"], "lvs": "match" if verdict["match"] else "miss",
                               **{k: v for k, v in rec.items() if k != "view"}}
    chars = {}
    for v in views():
        u = corner.unit(cell, v)
        verdict = _read(u.lvs_verdict, f"the LVS verdict of {cell} view {v}")
        chk = _read(u.checked, f"the gate verdicts of {cell} view {v}")
        wr = _read(u.written, f"the write result of {cell} view {v}")
        char = Cell.from_json(_need(u.characterised(), f"the model of {cell} view {v}"))
        chars[v] = char
        runs += [char.notes.get("run", {}), chk.pop("run"), wr.pop("run")]
        out["views"][v] = {"lvs": "match" if verdict["match"] else "miss", **chk, **wr}
    out["sweep"] = {"evidence": chars["plain"].notes.get("sweep_evidence", {}) if "plain" in chars else {},
                    "by_view": {v: c.notes.get("sweep", {}) for v, c in chars.items()}}
    by_file = {chosen_model(): chars}
    for m in other_models():
        tag = model_tag(m)
        by_file[m] = {v: Cell.from_json(_need(corner.unit(cell, v).characterised(tag),
                                              f"the model of {cell} view {v} with {m}")) for v in views()}
        runs += [c.notes.get("run", {}) for c in by_file[m].values()]
    out["models"] = {"chosen": chosen_model(), "kit_median": {
        m: {v: {ch.item: ch.value for ch in kit_median.check_cell(c, corner.name)[0]} for v, c in these.items()}
        for m, these in by_file.items()}}
    return out


def collect(corner: Corner) -> Path:
    """Every stage's results of the corner's library in one file (units.Corner.results): per cell
    its results (cell_results), per view the merged library and the paths timed through it (each
    cell's view also lists the paths that use it), the wire pair, and the summed figures of the
    stage runs that made them."""
    runs: list[dict] = []
    out: dict = {"corner": corner.name, "commit": spec.commit(), "cells": {}, "views": {}}
    for cell in cells():
        out["cells"][cell] = cell_results(corner, cell, runs)
    for v in views():
        mg = _read(corner.view(v).merged, f"the merged {v} library")
        ps = _read(corner.view(v).paths, f"the paths of view {v}")
        runs += [mg.pop("run"), ps.pop("run")]
        out["views"][v] = {"merged": mg, "paths": ps["paths"]}
        for cell, cr in out["cells"].items():
            cr["views"][v]["merged"] = mg["library"]
            cr["views"][v]["paths"] = {n: p for n, p in ps["paths"].items()
                                       if cell in p.get("cells", [cell])}
    wr = _read(corner.wires, "the wires stage's result")
    runs.append(wr.pop("run"))
    out["pair"] = wr
    out["started"] = time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime(min(r["started"] for r in runs if r)))
    out["stats"] = summed(runs)
    return _write(corner.results, out)


def cell_view(results: dict, cell: str | None = None) -> dict:
    """A cell's results with the corner's (commit, stats, pair, started) beside them: what the
    report's cell sections and the tests read (the first cell of project.toml by default)."""
    cell = cell or next(iter(results["cells"]))
    return {**results["cells"][cell], **{k: results[k] for k in ("commit", "stats", "pair", "started")}}


def summed(runs: list[dict]) -> dict:
    """The figures of the stage runs that made a corner's results: ngspice processes and their
    time, decks, tools, and the wall time from the first stage's start to the last one's end."""
    runs = [r for r in runs if r]
    tools_: dict[str, dict] = {}
    for r in runs:
        for tool, s in r.get("tool_runs", {}).items():
            t = tools_.setdefault(tool, {"runs": 0, "cpu_s": 0.0, "longest_s": 0.0, "bound_s": s["bound_s"],
                                         "step": s["step"]})
            t["runs"] += s["runs"]
            t["cpu_s"] += s.get("cpu_s", 0.0)
            if s["longest_s"] > t["longest_s"]:
                t["longest_s"], t["step"] = s["longest_s"], s["step"]
    from .char import stepping
    import dataclasses

    return {"ngspice_processes": sum(r["ngspice_processes"] for r in runs),
            "decks": sum(r["decks"] for r in runs), "reused": sum(r["reused"] for r in runs),
            "ngspice_seconds": sum(r["ngspice_seconds"] for r in runs),
            "ngspice_cpu_seconds": sum(r["ngspice_cpu_seconds"] for r in runs),
            "stage_seconds": sum(r["wall_seconds"] for r in runs),
            "wall_seconds": max(r["ended"] for r in runs) - min(r["started"] for r in runs),
            "jobs": max(r["jobs"] for r in runs), "stages": len(runs),
            "make_jobs": max((r.get("make_jobs") or 0) for r in runs) or None,
            "scheme": dataclasses.asdict(stepping.scheme()),
            "per_deck_seconds": dict(kv for r in runs for kv in r.get("per_deck_seconds", [])),
            "tool_runs": tools_}
