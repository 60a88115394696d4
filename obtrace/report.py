"""The report of the main job's results (build/<corner>/library.json).

Histograms of the kit-median errors go to the build folder as PNG, never into the repository.
"""
from __future__ import annotations

import json
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import kit, spec, tools
from .gates import kit_median
from .gates.core import kit_median_limit, ratio
from .liberty import budget
from .liberty.reader import read_cell
from .liberty.select import NLDM_SCALE
from .settings import settings
from . import units
from .units import Corner
from .stages import cell_view


def _errors(lib: Path, cell: str, view: str, corner: str) -> list[float]:
    model = read_cell(lib, cell, view=view, corner=corner)
    ref = kit.ref_cell(corner, cell)
    errs = []
    for arc in model.arcs:
        r = kit_median.match(model, ref, arc)
        if r is None:
            continue
        for t in kit_median.TABLES:
            a, b = arc.tables[t].array(), r.tables[t].values
            errs += list(((a - b) / b).ravel())
    return errs


def histogram(errors: list[float], view: str, path: Path, cell: str) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.2))
    e = np.clip(np.asarray(errors) * 100, -50, 50)
    ax.hist(e, bins=np.arange(-50, 51, 2.5), color="#4a7", edgecolor="black")
    ax.set_xlabel("(model - kit) / kit, % (clipped to +-50)")
    ax.set_ylabel("table points")
    ax.set_title(f"{cell}, view {view}: {len(errors)} points, all arcs and tables")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def path_plot(view: str, rows: list[tuple[str, float, float, float]], path: Path) -> Path:
    """The view's timed paths as bars: ngspice, OpenSTA from the vectors (ccs_ceff) and OpenSTA
    from NLDM, per path and edge at in. rows: (label, ngspice, ccs, nldm) in ns."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    x = np.arange(len(rows))
    for k, (name, colour) in enumerate((("ngspice", "#444"), ("OpenSTA, written library (ccs_ceff)", "#4a7"),
                                        ("OpenSTA, without vectors (NLDM)", "#d84"))):
        ax.bar(x + (k - 1) * 0.27, [r[k + 1] for r in rows], 0.27, label=name, color=colour)
    ax.set_xticks(x, [r[0] for r in rows], fontsize=8)
    ax.set_ylabel("path delay (ns)")
    ax.set_title(f"paths, view {view}" + ("" if rows else ": no path timed"))
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def write_report(corner: str | None = None, out: Path | None = None) -> Path:
    corner = corner or settings()["library"]["corners"][0]
    spec.corner(corner)                          # SpecError names a corner of no table
    res_path = Corner.of(corner).results
    if not res_path.is_file():
        raise ReportError(f"no results at {res_path}: run `make` first")
    full = json.loads(res_path.read_text())
    r = full
    names = list(full["cells"])
    L = [f"# The library: {', '.join(names)}, corner {corner}", "",
         f"Made by `make` (the stages of obtrace.stages, one a unit, then python -m obtrace report) "
         f"at commit {r.get('commit', 'unknown (not recorded by the run)')}; "
         f"first stage started {r['started']} UTC. Figures are the stage runs' own; nothing here is copied "
         "from a shipped library (the kit's Liberty is the reference of §9.1 only).", ""]
    st = r["stats"]
    sch = st.get("scheme", {})
    L += ["## Run", "",
          f"- stage runs that made these results: {st['stages']}, {st['stage_seconds']:.0f} s summed; "
          f"{st['wall_seconds']:.0f} s from the first one's start to the last one's end"
          + (f" under make -j{st['make_jobs']}" if st.get("make_jobs") else ""),
          f"- ngspice processes: {st['ngspice_processes']} ({st['decks']} decks, {st['reused']} reused: "
          f"asked for again by a later stage, or made by an earlier run)",
          f"- summed ngspice time: {st['ngspice_seconds']:.0f} s wall, "
          f"{st.get('ngspice_cpu_seconds', 0):.0f} s CPU; at most {st['jobs']} ngspice processes a stage "
          "(OBTRACE_JOBS or one a core), and under make no more in all than its job slots",
          f"- scheme (obtrace.char.stepping, project.toml [char]): step rule {sch.get('step')}, "
          f"stop {sch.get('stop')}, sweep {sch.get('sweep')}, up to {sch.get('points_per_deck')} "
          f"points a process, ramp runs {'on' if sch.get('ramp_runs') else 'off'}", ""]
    ci = units.ci_record()
    if ci.is_file():
        c = json.loads(ci.read_text())
        over = int(c["total_s"]) > 60 * int(c["max_minutes"]) if str(c["max_minutes"]).isdigit() else None
        L += [f"The last CI run recorded in the build folder (build/ci.json; .ci/run at commit {c['commit']}, {c['date']}): "
              f"{c['cores']} cores, OBTRACE_JOBS {c['jobs'] or 'unset (one per core)'}; set-up "
              f"{c['setup_s']} s, main job {c['main_s']} s, tests {c['tests_s']} s, unmet list "
              f"{c['unmet_s']} s; whole run {c['total_s']} s against §13's {c['max_minutes']} minutes"
              + (" (OVER)" if over else " (within)" if over is False else "")
              + f"; ended with status {c['status']}.", ""]
    else:
        L += ["No CI run recorded in this build folder (build/ci.json, written by .ci/run).", ""]
    if st.get("tool_runs"):
        L += ["Tool runs of this job (each bounded by project.toml [runner.bounds]; a run past its "
              "bound fails by name):", "",
              "| tool | runs | CPU (s) | longest (s) | its bound (s) | longest run |",
              "|---|---|---|---|---|---|"]
        for tool, s in sorted(st["tool_runs"].items()):
            L.append(f"| {tool} | {s['runs']} | {s.get('cpu_s', 0):.1f} | {s['longest_s']:.1f} | "
                     f"{s['bound_s']:.0f} | {s['step']} |")
        L.append("")
    bench = Corner.of(corner).bench
    if bench.is_file():
        b = json.loads(bench.read_text())
        loads = ", ".join(f"`{m}` {v:.1f} s" for m, v in b["model_load_seconds"].items())
        L += [f"### Benchmark (`make bench` at commit {b.get('commit', 'unknown')}, {b['date']}, "
              f"make -j{b['jobs']} on {b['cores']} cores; phases {', '.join(b.get('phases', []))})", "",
              "The main job run from nothing under `make -j` in a build folder of its own, then `make` "
              "again with nothing changed; with the fixed-step scheme of d271ea7 (phase fixed) and "
              "with this job's scheme (phase scheme). Model load: " + loads + ".", "",
              "| scheme | ngspice processes | ngspice CPU (s) | ngspice wall (s) | model-load share "
              "| make wall (s) | summed stage time (s) | parallel efficiency | wall / (ngspice wall / slots) "
              "| rerun: wall (s), stage runs, tool runs |", "|---|---|---|---|---|---|---|---|---|---|"]
        for run in b["runs"]:
            rr = run["rerun"]
            L.append(f"| {run['scheme']} | {run['ngspice_processes']} | {run['ngspice_cpu_seconds']:.0f} | "
                     f"{run['ngspice_seconds']:.0f} | {run['model_load_share'] * 100:.1f}% | "
                     f"{run['job_wall_seconds']:.0f} | {run['stage_seconds']:.0f} | "
                     f"{run['parallel_efficiency']:.2f} | {run['wall_over_ngspice_per_process']:.2f} | "
                     f"{rr['wall_seconds']:.0f}, {rr['stage_runs']}, {rr['tool_runs']} |")
        L += ["", "Parallel efficiency: the summed stage times over (make's wall time x its job slots).", ""]
        if "cpu_ratio" in b:
            L += [f"ngspice CPU of this job's scheme against the fixed-step scheme's: {b['cpu_ratio']:.3f} "
                  f"(wall-time sum {b['ngspice_time_ratio']:.3f}).", ""]
        else:
            L += ["The fixed-step scheme was not run in this benchmark (phase fixed not asked): no ratio "
                  "against it.", ""]
        chk = b.get("step_rule_check")
        if chk is None:
            L += ["The step-rule check was not run in this benchmark (phase check not asked).", ""]
        else:
            L += [f"Step-rule check (obtrace.char.accuracy, same run): {chk['points']} points against "
                  f"runs at a 0.1 ps step, {chk['misses']} values past 0.2% or 0.2 ps (the vectors' first "
                  "and last level not counted: ill-conditioned on the flat ends, reported here, not "
                  "judged; obtrace.char.accuracy). Worst of each kind, as a fraction of what is allowed:", ""]
            for kind, w in sorted(chk["worst"].items()):
                L.append(f"- {kind}: {w['ratio']:.2f} ({w['view']} {w['unit']} point {w['point']}, "
                         f"{w['quantity']})")
            L.append("")
    for cell in names:
        L += cell_sections(cell_view(full, cell), corner)
    L += faults_section()
    hist_dir = Corner.of(corner).report_plots
    r = {"views": full["views"], "pair": full["pair"]}
    L += ["## The paths (§9.3)", "",
          "Each path of project.toml [[paths]]: u1 takes port in on one input and drives line A of "
          "the pair into one input of u2, whose output carries the [sdc] load; line B is held quiet. "
          "ngspice uses the "
          "view's cell netlists and the pair's extracted RC; OpenSTA (ccs_ceff) the view's written "
          "Liberty and the pair's SPEF. The plain view uses the "
          f"{settings()['library']['plain_wire_view']} wire. A path whose arcs were left out of a view's "
          "library is not timed there.", ""]
    from .paths import pair_paths
    L += [f"- {pair_paths.describe(p)}" for p in pair_paths.paths()] + [""]
    L += ["The last column names the model OpenSTA timed each cell stage from: output_current where "
          "the stage's delay and slew did not move when every NLDM table of the library was scaled "
          f"by {NLDM_SCALE:g} (a second OpenSTA run), NLDM where they moved. OpenSTA's ccs_ceff uses the vectors "
          "only on an RC net with a resistor: u2 drives the port with the [sdc] load set by set_load "
          "(a lumped load), and the pair's line has no resistor in the c and cc views, so those "
          "stages come out NLDM there.", "",
          f"The CCS columns time the written library with ccs_ceff (§8.2, held to §9.3's limit); "
          f"the NLDM columns the same library without its output current vectors, with "
          f"{settings()['path_timing']['nldm_calculator']} (reported beside it, not gated).", "",
          "| path | view | edge at in | ngspice (ns) | CCS (ns) | CCS error | NLDM (ns) | NLDM error | "
          "limit | stages timed from (CCS run) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    plots = []
    for v, vr in r["views"].items():
        bars = []
        for name, p in vr.get("paths", {}).items():
            if not p["timed"]:
                why = "; ".join(f"{w['name']}: §{w['gate']} error {w['value']:.4g} against {w['limit']:.4g}"
                                for w in p.get("why", [])) or "its arcs are not in the library"
                L.append(f"| {name} | {v} | - | not timed: {', '.join(p['absent_arcs'])} left out ({why}) "
                         "| | | | | | |")
                continue
            for c in p["checks"]:
                d = c["detail"]
                edge = c["item"].rsplit(" ", 1)[1]
                fig = p.get("figures", {}).get(edge, {})
                stages = fig.get("sta_stages", [])
                models = "; ".join(f"{st['to']}: {st.get('timed_from', 'not recorded')}"
                                   for st in stages if st["kind"] == "cell")
                nl = fig.get("nldm_ns")
                nl_cols = (f"{nl:.4f} | {(nl - d['spice_ns']) / d['spice_ns'] * 100:+.2f}%" if nl is not None
                           else "not timed | ")
                L.append(f"| {name} | {v} | {edge} | {d['spice_ns']:.4f} | {d['sta_ns']:.4f} | "
                         f"{d['signed_rel'] * 100:+.2f}% | {nl_cols} | {c['limit'] * 100:.0f}% | "
                         f"{models or 'none recorded'} |")
                if nl is not None:
                    bars.append((f"{name}\nin {edge}", d["spice_ns"], d["sta_ns"], nl))
        plots.append(path_plot(v, bars, hist_dir / f"paths_{v}.png"))
    L += ["", "Plots of the table, one a view (ngspice, CCS and NLDM per path and edge), in the build "
          "folder: " + ", ".join(f"`{p.relative_to(spec.build_dir())}`" for p in plots) + ".", ""]
    cr = r["pair"]["coupling"]
    sm = r["pair"]["summary"]
    L += ["## The parallel met1 pair (§7.4)", "",
          "Two met1 lines at the kit's minimum width and spacing, drawn by the project ('Wires: the parallel met1 pair and its SPEF'). "
          "Total coupling capacitance between them, as Magic reported it and as each SPEF carries it "
          "(the c view turns coupling into ground capacitance by definition):", "",
          "| view | Magic (fF) | SPEF, net A (fF) | SPEF, net B (fF) | R a line (ohm) | ground C a line (fF) |",
          "|---|---|---|---|---|---|"]
    for v in cr["magic_fF"]:
        L.append(f"| {v} | {cr['magic_fF'][v]:.4f} | {cr['spef_fF'][v]:.4f} | {cr['spef_fF_B'][v]:.4f} | "
                 f"{sm[v]['r_ohm']['A']:.2f} | {sm[v]['ground_fF']['A']:.4f} |")
    L.append("")
    path = out or spec.REPO / "reports" / "library.md"
    tools.write_atomic(path, "\n".join(L) + "\n")
    return path


def cell_sections(r: dict, corner: str) -> list[str]:
    """The sections of one cell: its sweep, model files, rcc views, kit medians, gates, the libraries
    as written (with their sizes), its CCS vectors and what was left out."""
    cell = r["cell"]
    L: list[str] = [f"# Cell {cell}", ""]
    sw = r.get("sweep")
    if sw:
        L += ["## Sweep", "",
              "Each arc is swept on its grid and the midpoints of its intervals (full), or on every "
              "load of that but only the grid slews and the midpoints of the last slew intervals "
              "(reduced) where the full sweep of the plain view shows that tables fitted to the "
              "reduced sweep pass §9.2 at every midpoint left out (project.toml [char] sweep). "
              "Worst error at the midpoints left out, as a fraction of §9.2's bound:", "",
              "| arc | worst | where | sweep of the other views |", "|---|---|---|---|"]
        for arc, e in sorted(sw["evidence"].items()):
            L.append(f"| {arc} | {e['worst']:.2f} | {e['where']} | "
                     f"{'reduced' if e['reduced'] else 'full'} |")
        if not sw["evidence"]:
            L.append("| (no evidence: every arc swept in full) | | | |")
        L.append("")
    files = list(r["models"]["kit_median"])
    L += ["## Model file (§2.1)", "",
          f"Chosen: `{r['models']['chosen']}`. Arc tables of {cell} within §9.1's limit, with each file:", ""]
    for m in files:
        per_view = [f"{v} {sum(x <= kit_median_limit(v) for x in meds.values())} of {len(meds)}"
                    for v, meds in r["models"]["kit_median"][m].items()]
        L.append(f"- `{m}`: " + ", ".join(per_view))
    L += ["", "The kit median of every arc table with each file:", "",
          "| table | " + " | ".join(f"`{m}`" for m in files) + " |", "|---|" + "---|" * len(files)]
    items = sorted({i for m in files for v in r["models"]["kit_median"][m].values() for i in v})
    for item in items:
        vals = []
        for m in files:
            found = [v[item] for v in r["models"]["kit_median"][m].values() if item in v]
            vals.append(f"{found[0] * 100:.1f}%" if found else "-")
        L.append(f"| {item} | " + " | ".join(vals) + " |")
    L.append("")
    L += rcc_section(r)
    L += ["## Kit median per arc table (§9.1)", "",
          "Limit: 10% for c, cc and rcc, 25% for plain (obtrace specification, §9.1).", ""]
    L += side_by_side(r)
    hist_dir = Corner.of(corner).report_plots
    for v, vr in r["views"].items():
        rows = [c for c in vr["checks"] if c["gate"] == "9.1"]
        L += [f"### View {v}", "", "| arc | table | median | limit | verdict |", "|---|---|---|---|---|"]
        for c in rows:
            d = c["detail"]
            L.append(f"| {d['arc']} | {d['table']} | {c['value'] * 100:.2f}% | {c['limit'] * 100:.0f}% | "
                     f"{'met' if c['passed'] else 'MISSED'} |")
        for label in vr.get("unmatched", []):
            L.append(f"| {label} | all | no reference group: held to §9.2 alone | | |")
        png = histogram(_errors(Path(vr["candidate"]), cell, v, corner), v, hist_dir / f"hist_{cell}_{v}.png", cell)
        L += ["", f"Histogram of the pooled errors: `{png.relative_to(spec.build_dir())}` in the build folder.", ""]
    L += ["## Gates per view", "", "| view | gate | checks | missed | worst error / limit |", "|---|---|---|---|---|"]
    for v, g, n, missed, worst in gate_rows(r["views"]):
        L.append(f"| {v} | §{g} | {n} | {missed} | {worst:.2f} |")
    L.append("")
    L += ["### The libraries as written (§9.5)", "",
          "Each written library read back from its file and judged again by every gate of the entry "
          "types it holds, against the direct runs made for the candidate (§9.2 under ccs_ceff: the "
          "whole file in one OpenSTA run, each instance tied to its group's state; §6.2: pin "
          "capacitances against direct runs, max_capacitance and max_transition against the least "
          "last index). A miss here ends the main job with an error; the rows below are of a run "
          "that ended.", "",
          "| view | gate | checks | missed | worst (of limit) |", "|---|---|---|---|---|"]
    for v, g, n, missed, worst in gate_rows({v: {"checks": vr.get("written_checks", [])}
                                             for v, vr in r["views"].items()}):
        L.append(f"| {v} | §{g} | {n} | {missed} | {worst:.2f} |")
    for v, vr in r["views"].items():
        n = len(vr.get("as_written_misses", []))
        if n:
            L.append(f"- view {v}: {n} checks of §9.2 under ccs_ceff missed on a library as first "
                     "written, and what they judged was left out (listed below)")
    L.append("")
    L += ccs_section(r, corner)
    L += ["## Files written (§6.3)", "",
          "Each file's bytes by what they hold (obtrace.liberty.budget, read from the file as written): "
          "NLDM tables, CCS vectors, receiver tables, templates, comments, whitespace (indentation and "
          "line breaks) and the rest (header, pins, timing group heads). The form is how the writer "
          "spelled the file (obtrace.liberty.writer.Form): full, or what it gave up on form where the "
          "full text did not fit the bound (a table's indices left to its template, no indentation, "
          "fewer digits of table values), before any content was left out.", "",
          "| view | bytes | NLDM | vectors | receiver | templates | comments | whitespace | other | form "
          "| arcs written | vectors written |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for v, vr in r["views"].items():
        b = vr.get("budget")
        if b is None:
            raise ValueError(f"{cell} view {v}: no byte budget in the write stage's result")
        form = ", ".join(f"{k} {val}" for k, val in sorted((vr.get("form") or {}).items())) or "full"
        L.append(f"| {v} | {vr['bytes']} | " + " | ".join(str(b[k]) for k in budget.KINDS)
                 + f" | {form} | {len(vr['arcs_written'])} | {len(vr['vectors_written'])} |")
    L += ["", "## Left out of the written libraries (§9.5)", ""]
    any_out = False
    for v, vr in r["views"].items():
        for row in vr.get("left_out", []):
            any_out = True
            if row.get("not_built"):
                L.append(f"- view {v}: {row['kind']} {row['name']}: not built: {row['not_built']}")
                continue
            if row["gate"] == "6.3":
                nl = f"; {row['nldm_alone']}" if row.get("nldm_alone") else ""
                if row.get("spread") is not None:
                    nl += (f"; its delays differ from its group without when by up to "
                           f"{row['spread']:.2f} of §9.2's bound on the grid")
                L.append(f"- view {v}: {row['kind']} {row['name']}: left out for size (§6.3): "
                         f"{row['item']} against the bound of {row['limit']:.0f}{nl}")
                continue
            why = f"; {row['reason']}" if row.get("reason") else ""
            L.append(f"- view {v}: {row['kind']} {row['name']}: §{row['gate']} error {row['value']:.4g} "
                     f"against {row['limit']:.4g} ({row['item']}{why})")
    if not any_out:
        L.append("- none")
    L.append("")
    return L


def measured_worst(checks: list[dict]) -> float:
    """The largest error of checks as a fraction of its limit."""
    return max(ratio(c["value"], c["limit"]) for c in checks)


def gate_rows(views: dict) -> list[tuple[str, str, int, int, float]]:
    """Per view and gate (in section order): the checks, the misses, and the worst error as a
    fraction of its limit (the largest, path checks included)."""
    out = []
    for v, vr in views.items():
        by = defaultdict(list)
        path_checks = [c for p in vr.get("paths", {}).values() for c in p.get("checks", [])]
        for c in vr["checks"] + path_checks:
            by[c["gate"]].append(c)
        for g in sorted(by, key=lambda g: [int(x) for x in g.split(".")]):
            cs = by[g]
            out.append((v, g, len(cs), sum(not c["passed"] for c in cs),
                        max(ratio(c["value"], c["limit"]) for c in cs)))
    return out


class ReportError(RuntimeError):
    """The report can't be made: the run's results are missing."""


def faults_section() -> list[str]:
    """The planted faults of §11 as their tests last recorded them (build/faults/, written by
    tests/test_faults.py; a record of an older patch is not shown)."""
    from . import unmet
    recs = unmet.fault_records()
    L = ["## Planted faults (§11)", ""]
    if not recs:
        return L + ["No record: the faults' tests (tests/test_faults.py, run by `make test`) had not "
                    "run on this build when this report was made.", ""]
    L += ["As recorded by each fault's test in this build folder (the tests run after the main "
          "job; a fault without a record is not counted):", "", "| fault | caught | by | commit |",
          "|---|---|---|---|"]
    for f in spec.limits()["faults"]["ids"]:
        rec = recs.get(f)
        if rec is None:
            L.append(f"| {f} | no record | | |")
        else:
            L.append(f"| {f} | {'yes' if rec['caught'] else 'no'} | {rec['note']} | {rec.get('commit', '')} |")
    return L + [""]


def rcc_section(r: dict) -> list[str]:
    """Per model file, its rcc view (§4.1): the source/drain resistance the file gives the cell's
    devices, the layers not extracted, and the resistance by layer (obtrace.extract.resistance)."""
    rv = r.get("rcc_views") or {}
    if not rv:
        return []
    files = list(rv)
    L = ["## The rcc view of each model file (§4.1)", "",
         "Resistance is extracted only where the model file does not hold it. Each file's devices "
         "were read by ngspice (one operating point of each distinct device as Magic wrote it; "
         "source/drain resistance rsh x nrs and rsh x nrd); the rcc view of that file was extracted "
         "with a copy of the kit's tech file in which the layers the file holds have no "
         "resistance, and each resistor was split by layer by two more Magic runs a layer (its "
         "value scaled up and down). Both views passed LVS and §4.3.", "",
         "| | " + " | ".join(f"`{m}` (view {rv[m]['view']})" for m in files) + " |",
         "|---|" + "---|" * len(files)]
    def devices(m: str) -> str:
        seen = {}
        for d in rv[m]["devices_read"]:
            seen.setdefault((d["model"], d["w"]), d)
        return "; ".join(f"{d['model'].replace('sky130_fd_pr__', '')} w {d['w'] * 1e6:g} um: rsh "
                         f"{d['rsh']:.4g}, nrs {d['nrs']:.4g}, Rs {d['rs_ohm']:.4g} ohm"
                         for d in seen.values())
    L.append("| devices read | " + " | ".join(devices(m) for m in files) + " |")
    L.append("| source/drain resistance in the model | " + " | ".join(
        "yes" if rv[m]["model_holds_source_drain_resistance"] else "none" for m in files) + " |")
    L.append("| not extracted | " + " | ".join(", ".join(k for k, v in rv[m]["layers"].items()
                                                      if v.startswith("not extracted")) for m in files) + " |")
    from .extract.resistance import NEVER, SD_CONTACT     # the layers held by the model: shown at 0 too
    kinds = sorted({k for m in files for k in rv[m]["inventory_ohm"]} | set(NEVER) | {SD_CONTACT})
    for k in kinds:
        L.append(f"| {k} (ohm) | " + " | ".join(f"{rv[m]['inventory_ohm'].get(k, 0.0):.1f}" for m in files) + " |")
    L.append("| all resistors (ohm) | " + " | ".join(
        f"{sum(rv[m]['inventory_ohm'].values()):.1f}" for m in files) + " |")
    L.append("")
    return L


def side_by_side(r: dict) -> list[str]:
    """The kit median of every arc table in each view, one column a view."""
    views = list(r["views"])
    meds: dict[tuple, dict[str, float]] = {}
    for v in views:
        for c in r["views"][v]["checks"]:
            if c["gate"] == "9.1":
                meds.setdefault((c["detail"]["arc"], c["detail"]["table"]), {})[v] = c["value"]
    if not meds:
        return []
    L = ["Every arc table, one column a view (a median past its view's limit in bold):", "",
         "| arc | table | " + " | ".join(views) + " |", "|---|---|" + "---|" * len(views)]
    for (arc, table), by in sorted(meds.items()):
        cells = []
        for v in views:
            x = by.get(v)
            cells.append("-" if x is None else (f"**{x * 100:.1f}%**" if x > kit_median_limit(v) else f"{x * 100:.1f}%"))
        L.append(f"| {arc} | {table} | " + " | ".join(cells) + " |")
    L.append("")
    return L


def ccs_section(r: dict, corner: str) -> list[str]:
    """The vector grid of each arc edge per view, with the emulated and the measured worst error."""
    L = ["## Output current vectors (§6.1, §9.2 under ccs_ceff)", "",
         "Each arc edge's vectors sit on a grid of their own, chosen smallest first so that an "
         "emulation of OpenSTA's interpolation (obtrace.char.ccs) misses the characterisation sweep "
         f"by at most the margin below, as a fraction of §9.2's bound. Measured: OpenSTA (ccs_ceff) "
         "against ngspice on a pi load at §9.2's fixed points, points of the vector grid's own "
         "intervals (its last ones included) and the emulation's worst spots; a point counts only "
         "where its delay and slew did not move when every NLDM table was scaled (timed from the "
         "vectors).", "",
         "| view | arc edge | grid | slews (ns) | loads (pF) | margin | emulated worst | measured worst | "
         "points (from vectors) | in the library |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for v, vr in r["views"].items():
        recs = vr.get("ccs", {})
        written = set(vr.get("vectors_written", []))
        for key, rec in sorted(recs.items()):
            if "error" in rec:
                L.append(f"| {v} | {key} | none: {rec['error']} | | | | | | | no |")
                continue
            label, o_edge = key.rsplit(" ", 1)
            mine = [c for c in vr["checks"] if c["gate"] == "9.2" and c["detail"].get("arc") == label
                    and c["detail"].get("o_edge") == o_edge]
            meas = f"{measured_worst(mine):.2f}" if mine else "not timed"
            n_vec = sum(c["detail"]["timed_from"] == "output_current" for c in mine) // 2
            grid = f"{rec['size'][0]}x{rec['size'][1]}" + (f" (grown from {rec['grown_from'][0]}x"
                                                           f"{rec['grown_from'][1]})" if "grown_from" in rec else "")
            L.append(f"| {v} | {key} | {grid} | {rec['index_1'][0]:.4g} to {rec['index_1'][-1]:.4g} | "
                     f"{rec['index_2'][0]:.4g} to {rec['index_2'][-1]:.4g} | {rec['margin']:.2f} | "
                     f"{rec['emulated_worst']:.2f} | {meas} | {len(mine) // 2} ({n_vec}) | "
                     f"{'yes' if key in written else 'no'} |")
    L.append("")
    return L


def write_samples(corner: str | None = None) -> list[Path]:
    """Copy each cell's written Liberty and the merged library of every view, and the pair's SPEF
    of each wire view, to samples/<corner>/<view>/."""
    import shutil

    from .wires import pair

    corner = corner or settings()["library"]["corners"][0]
    full = json.loads(Corner.of(corner).results.read_text())
    out = []
    files = [(v, Path(vr["liberty"])) for cr in full["cells"].values() for v, vr in cr["views"].items()]
    files += [(v, Path(vr["merged"]["library"])) for v, vr in full["views"].items()]
    for v, src in files:
        dst = spec.REPO / "samples" / corner / v / src.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
        out.append(dst)
    out += list(pair.write_samples(corner).values())
    return out
