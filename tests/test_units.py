"""Units of work and the stages make drives (obtrace.units, obtrace.stages, obtrace.makefile).

The tests that read the main job's build run in this file's order: the dry runs and the rerun that
must run no tool first, the units rebuilt alone last (their results are written again)."""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from obtrace import makefile, spec, stages, tools
from obtrace.settings import settings
from obtrace.units import Corner

from conftest import make_library

REPO = spec.REPO
CASES = Path(__file__).parent / "cases" / "launch"


def _env(build: Path | None = None, **extra) -> dict:
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    if build is not None:
        env["OBTRACE_BUILD"] = str(build)
    env.update(extra)
    return env


# ---- where units write ----------------------------------------------------------------------


def test_a_unit_writes_under_its_kit_corner_cell_and_view(monkeypatch, tmp_path):
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))
    u = Corner.of("tt").unit("sky130_fd_sc_hd__a21oi_1", "cc")
    top = tmp_path / spec.limits()["kit"]["name"] / "tt" / "sky130_fd_sc_hd__a21oi_1" / "cc"
    for p in (u.netlist, u.filter_record, u.lvs_verdict, u.characterised(), u.characterised("ngspice"),
              u.candidate, u.candidate_model, u.checked, u.liberty, u.written, u.direct_runs,
              u.char_runs(), u.extract_run, u.lvs_run):
        assert Path(p).is_relative_to(top), p
    assert u.sweep_decision.parent == top.parent / "plain"
    vf = Corner.of("tt").view("cc")
    for p in (vf.library, vf.merged, vf.paths, vf.path_run("a1_pair_b1"), vf.path_decks):
        assert Path(p).is_relative_to(tmp_path / spec.limits()["kit"]["name"] / "tt" / "cc"), p


def test_a_corner_of_no_table_is_refused():
    with pytest.raises(spec.SpecError, match="nocorner"):
        Corner.of("nocorner")


def test_only_units_names_the_build_folder():
    """No module but obtrace.units (and spec, which reads $OBTRACE_BUILD) builds a path in the
    build folder: the others ask units for theirs."""
    hits = []
    for py in (REPO / "obtrace").rglob("*.py"):
        if py.name in ("units.py", "spec.py"):
            continue
        text = py.read_text()
        if re.search(r"build_dir\(\)\s*/|corner_dir|view_dir", text):
            hits.append(str(py.relative_to(REPO)))
    assert not hits, f"modules that build output paths of their own: {hits}"


# ---- the make fragment ------------------------------------------------------------------------


def _recipes(text: str) -> list[str]:
    return [ln[1:] for ln in text.splitlines() if ln.startswith("\t")]


def test_every_stage_recipe_starts_through_launch():
    recipes = _recipes(makefile.fragment())
    assert recipes
    for r in recipes:
        assert r.startswith("$(LAUNCH) $(OBTRACE) "), r
    seen = {r.split()[2] for r in recipes}
    assert seen == set(__import__("obtrace.__main__", fromlist=["STAGES"]).STAGES), seen


def test_the_fragment_has_one_rule_a_stage_and_unit():
    text = makefile.fragment()
    n_cells, n_views = len(stages.cells()), len(stages.views())
    n_models = len(spec.limits()["kit"]["models"])
    extra = len(stages.extra_views())
    counts = {s: sum(1 for r in _recipes(text) if r.split()[2] == s) for s in makefile.STAGE_CODE}
    per_corner = {"extract": n_cells, "lvs": n_cells * (n_views + extra),
                  "characterise": n_cells * n_views * n_models, "check": n_cells * n_views,
                  "write": n_cells * n_views, "merge": n_views, "wires": 1, "paths": n_views, "collect": 1}
    n_corners = len(stages.corners())
    assert counts == {s: n * n_corners for s, n in per_corner.items()}


def test_launch_starts_every_stage(tmp_path):
    """make with LAUNCH set to a stand-in that records each call (and runs nothing): every stage of
    every unit goes through it, and no stage ran outside it (the build folder's run log stays
    empty)."""
    record = tmp_path / "calls.txt"
    build = tmp_path / "build"
    proc = subprocess.run(["make", "-j4", "-o", ".venv/bin/python", f"LAUNCH={CASES / 'record.sh'}", "library"],
                          cwd=REPO, env=_env(build, LAUNCH_RECORD=str(record)), text=True, capture_output=True)
    assert proc.returncode == 0, proc.stderr[-2000:]
    calls = record.read_text().splitlines()
    want = _recipes(makefile.fragment())
    assert len(calls) == len(want)
    got = sorted(c.split(" -m obtrace ", 1)[1] for c in calls)
    assert got == sorted(r.split("$(OBTRACE) ", 1)[1] for r in want)
    assert not list(build.rglob("runs.jsonl")), "a stage ran outside LAUNCH"


def test_a_stage_names_a_missing_input(tmp_path):
    """A stage whose input file is missing fails with one line naming it, and writes nothing."""
    env = _env(tmp_path / "build")
    proc = subprocess.run([str(REPO / ".venv/bin/python"), "-m", "obtrace", "check", "--corner", "tt",
                           "--cell", stages.cells()[0], "--view", "c"], cwd=REPO, env=env, text=True,
                          capture_output=True)
    assert proc.returncode == 1
    lines = proc.stderr.strip().splitlines()
    assert len(lines) >= 1 and "StageError" in lines[-1] and ".char.json" in lines[-1], proc.stderr
    assert not (tmp_path / "build" / spec.limits()["kit"]["name"] / "tt" / stages.cells()[0] / "c" / "check.json").exists()


def test_merge_names_a_missing_cell_file(tmp_path, monkeypatch):
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))
    with pytest.raises(stages.StageError, match="nocell"):
        stages.merge(Corner.of("tt"), "c", ["nocell"])


@pytest.mark.parametrize("args,word", [
    (["lvs", "--corner", "tt", "--view", "c"], "--cell"),
    (["lvs", "--corner", "tt", "--cell", "sky130_fd_sc_hd__a21oi_1"], "--view"),
    (["lvs", "--corner", "tt", "--cell", "sky130_fd_sc_hd__a21oi_1", "--view", "noview"], "noview"),
    (["characterise", "--corner", "tt", "--cell", "sky130_fd_sc_hd__a21oi_1", "--view", "c",
      "--model", "nomodel.lib"], "nomodel.lib"),
    (["extract", "--corner", "nocorner", "--cell", "sky130_fd_sc_hd__a21oi_1"], "nocorner"),
])
def test_a_stage_command_refuses_a_bad_unit(args, word, tmp_path):
    proc = subprocess.run([str(REPO / ".venv/bin/python"), "-m", "obtrace", *args], cwd=REPO,
                          env=_env(tmp_path), text=True, capture_output=True)
    assert proc.returncode == 1 and word in proc.stderr and len(proc.stderr.strip().splitlines()) == 1, proc.stderr


# ---- the main job's build -------------------------------------------------------------------


def _dry_run(*args: str) -> list[str]:
    proc = subprocess.run(["make", "-n", "-o", ".venv/bin/python", *args, "library"], cwd=REPO,
                          env=_env(), text=True, capture_output=True)
    assert proc.returncode == 0, proc.stderr[-2000:]
    return [ln for ln in proc.stdout.splitlines() if " -m obtrace " in ln]


@pytest.mark.tools
def test_nothing_to_run_once_built(main_run):
    """After the main job, make runs no stage (a dry run lists none)."""
    assert _dry_run() == []


@pytest.mark.tools
def test_a_changed_deck_template_reruns_what_reads_it_only(main_run):
    """A characterisation deck template newer than the build: make would rerun every view's
    characterisation and what reads it (check, write, merge, paths, collect), never the
    extraction, LVS or the wires; the decks themselves are reused where their text is unchanged
    (char.runner)."""
    ran = {ln.split(" -m obtrace ", 1)[1].split()[0] for ln in _dry_run("-W", "obtrace/char/templates/cell.sp")}
    assert ran == {"characterise", "check", "write", "merge", "paths", "collect"}, ran
    ran = {ln.split(" -m obtrace ", 1)[1].split()[0] for ln in _dry_run("-W", "obtrace/lvs/templates/lvs.tcl")}
    assert "extract" not in ran and "wires" not in ran and "lvs" in ran, ran


@pytest.mark.tools
def test_a_changed_cell_file_remakes_its_view_library(main_run):
    """A cell's written Liberty newer than the merged library: make would merge that view again
    and time its paths, nothing else (no other view, no characterisation or gate)."""
    cell = main_run["cell"]
    lib = Corner.of(main_run["corner"]).unit(cell, "cc").liberty
    ran = [ln.split(" -m obtrace ", 1)[1] for ln in _dry_run("-W", str(lib))]
    assert sorted(r.split()[0] for r in ran) == ["collect", "merge", "paths"], ran
    assert all("--view cc" in r for r in ran if not r.startswith("collect")), ran


@pytest.mark.tools
def test_a_rerun_with_nothing_changed_runs_no_tool(main_run):
    """`make library` again: the corner's run log (every stage run and its tool runs) gains
    nothing."""
    corner = Corner.of(main_run["corner"])
    before = corner.run_log.read_text()
    make_library()
    assert corner.run_log.read_text() == before


@pytest.mark.tools
def test_ngspice_within_make_jobs(main_run):
    """Over the main job's stage runs (the run log), ngspice never ran more processes at once
    than make's job slots where make ran them with a job server, or than OBTRACE_JOBS for a
    stage run alone."""
    log = stages.run_log(Corner.of(main_run["corner"]))
    assert log, "no stage run recorded"
    assert any(r["tool"] == "ngspice" for rec in log for r in rec["runs"])
    by_make: dict[str, list[dict]] = {}
    for rec in log:
        if rec.get("jobserver"):
            by_make.setdefault(rec["jobserver"], []).append(rec)
        else:                                   # a stage run alone, or make without a job server
            assert tools.peak_overlap(rec["runs"], "ngspice") <= rec["jobs"], rec["unit"]
    for server, recs in by_make.items():
        slots = {rec["make_jobs"] for rec in recs}
        assert len(slots) == 1, (server, slots)
        runs = [r for rec in recs for r in rec["runs"]]
        assert tools.peak_overlap(runs, "ngspice") <= slots.pop(), server


@pytest.mark.tools
@pytest.mark.slow
def test_each_unit_rebuilt_alone_gives_the_same_library(main_run):
    """Every (corner, cell, view) of the build rebuilt alone: its characterisation, candidate
    gates and written library removed and made again by make, one stage process a unit (the
    plain view's sweep decision remade first). The written Liberty is byte-identical to the full
    run's and to the committed sample (the bytes before units existed, at f4bc96c), and the gate
    verdicts are the same. Deck results are reused by content (the runner's key holds the deck's
    text): a unit that made any deck differently would run it anew and differ."""
    corner = Corner.of(main_run["corner"])
    cell = main_run["cell"]
    before = {}
    for v in main_run["views"]:
        u = corner.unit(cell, v)
        chk = json.loads(u.checked.read_text())
        wr = json.loads(u.written.read_text())
        before[v] = (u.liberty.read_bytes(), chk["checks"], wr["written_checks"])
        for p in (u.characterised(), u.checked, u.written, u.liberty, u.candidate, u.candidate_model):
            p.unlink()
    corner.unit(cell, "plain").sweep_decision.unlink()
    for v in main_run["views"]:
        u = corner.unit(cell, v)
        make_library(extra=[str(u.written)])
        chk = json.loads(u.checked.read_text())
        wr = json.loads(u.written.read_text())
        lib, checks, written_checks = before[v]
        assert u.liberty.read_bytes() == lib, f"view {v}: the unit alone wrote other Liberty bytes"
        assert chk["checks"] == checks and wr["written_checks"] == written_checks, v
        committed = subprocess.run(["git", "show", f"HEAD:samples/{corner.name}/{v}/{cell}.lib"], cwd=REPO,
                                   capture_output=True, check=True).stdout
        assert u.liberty.read_bytes() == committed, f"view {v}: Liberty differs from the committed sample"
