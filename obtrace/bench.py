"""The speed benchmark (not a timed test): `make bench`.

It runs the main job (`make -j <cores> library`: every stage of every unit) from nothing in build
folders of its own: with the fixed-step scheme of d271ea7 (char.stepping.FIXED: a fixed 1 ps
step, the settle rule's stop, the full sweep, reset before each point, one arc edge a process;
phase "fixed") and with the main job's own scheme (project.toml [char]; phase "scheme"). For each
it reports the ngspice processes, their summed CPU and wall time, the share of ngspice time spent
loading models, make's wall time against the summed stage times over the job slots (the parallel
efficiency) and against the summed ngspice time over the slots, and a second `make` with nothing
changed (its stage runs and tool runs, from the run log: none are expected); and the ratio of the
two schemes' ngspice CPU.

Model loading is measured by decks that only load the models and stop (one per model file, run
three times each); the share is (processes x load time) / summed ngspice time. Phase "check" runs
the step-rule check of char.accuracy and reports its worst difference of each kind.
"""
from __future__ import annotations

import json
import os
import shutil
import statistics
import subprocess
import time

from pathlib import Path

from . import spec, stages, tools
from .char import accuracy, stepping
from .char.characterise import model_lib
from .char.runner import SPICEINIT, jobs
from .settings import settings
from .units import Corner


def load_seconds(model: str, corner: str, repeats: int = 3) -> float:
    folder = Corner.of(corner).bench_run("load", model.replace("/", "_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    section = spec.corner(corner)["section"]
    (folder / "load.sp").write_text(tools.template(spec.REPO / "obtrace", "bench_load.sp")
                                    .replace("{{model_lib}}", str(model_lib(model)))
                                    .replace("{{section}}", section))
    times = []
    for _ in range(repeats):
        done = tools.run(["ngspice", "-b", "load.sp"], cwd=folder, step=f"benchmark model load {model}",
                         log=folder / "ngspice.log")
        times.append(done.seconds)
    return statistics.median(times)


def load_share(stats: dict, loads: dict[str, float]) -> float:
    """(processes x their model file's load time) / summed ngspice wall time. A deck's model file
    is told by its run root: characterisation roots of the other model file end in -<its folder>."""
    chosen = settings()["models"]["file"]
    tags = {Path(m).parent.name: m for m in loads if m != chosen}
    total = 0.0
    for key in stats["per_deck_seconds"]:
        root = key.split("/", 1)[0]
        tag = root.rsplit("-", 1)[1] if "-" in root else ""
        total += loads[tags.get(tag, chosen)]
    return total / stats["ngspice_seconds"]


def _make(root: Path, jobs_n: int, env_extra: dict[str, str]) -> float:
    """`make -j jobs_n library` with the build folder root; returns its wall time (s)."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env.update(OBTRACE_BUILD=str(root), **env_extra)
    t0 = time.monotonic()
    proc = subprocess.run(["make", f"-j{jobs_n}", "library"], cwd=spec.REPO, env=env, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"bench: make -j{jobs_n} library in {root} exited {proc.returncode}")
    return time.monotonic() - t0


def _phase(name: str, scheme_env: str, root: Path, corner: str, loads: dict, jobs_n: int) -> dict:
    """The main job from nothing under `make -j jobs_n` in a build folder of its own, then again
    with nothing changed (which must run no tool)."""
    print(f"bench: the main job with the {name} scheme, from nothing, make -j{jobs_n}, in {root}", flush=True)
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    env = {"OBTRACE_SCHEME": scheme_env}
    wall = _make(root, jobs_n, env)
    here = Corner.of(corner)
    old = os.environ.get("OBTRACE_BUILD")
    os.environ["OBTRACE_BUILD"] = str(root)
    try:
        st = json.loads(here.results.read_text())["stats"]
        logged = len(stages.run_log(here))
        again = _make(root, jobs_n, env)
        rerun = stages.run_log(here)[logged:]
    finally:
        if old is None:
            os.environ.pop("OBTRACE_BUILD", None)
        else:
            os.environ["OBTRACE_BUILD"] = old
    # the folder was empty at the start: a deck reused here is one a later stage of the same run
    # asked for again (the written library judged against the candidate's direct runs)
    ideal = st["ngspice_seconds"] / jobs_n
    return {"scheme": name, "settings": st["scheme"], "ngspice_processes": st["ngspice_processes"],
            "ngspice_cpu_seconds": round(st["ngspice_cpu_seconds"], 1),
            "ngspice_seconds": round(st["ngspice_seconds"], 1), "decks_reused_within_the_run": st["reused"],
            "model_load_share": round(load_share(st, loads), 4),
            "make_jobs": jobs_n, "job_wall_seconds": round(wall, 1),
            "stage_seconds": round(st["stage_seconds"], 1), "stages": st["stages"],
            "parallel_efficiency": round(st["stage_seconds"] / (wall * jobs_n), 3),
            "ngspice_seconds_over_processes": round(ideal, 1),
            "wall_over_ngspice_per_process": round(wall / ideal, 3),
            "rerun": {"wall_seconds": round(again, 1), "stage_runs": len(rerun),
                      "tool_runs": sum(len(r.get("runs", [])) for r in rerun)}}


def main(corner: str | None = None, phases: tuple[str, ...] = ("fixed", "scheme")) -> int:
    corner = corner or settings()["library"]["corners"][0]
    here = Corner.of(corner)
    if not here.results.is_file():
        print(f"bench: no results in {here.folder}; run `make` first")
        return 2
    jobs_n = len(os.sched_getaffinity(0)) or 1     # the cores this process may use
    loads = {m: load_seconds(m, corner) for m in spec.limits()["kit"]["models"]}
    runs = []
    if "fixed" in phases:
        runs.append(_phase("fixed-step scheme (d271ea7)", "fixed", here.bench_run("fixed"), corner, loads, jobs_n))
    if "scheme" in phases:
        runs.append(_phase("main job's", "", here.bench_run("scheme"), corner, loads, jobs_n))
    out = {"date": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()), "commit": spec.commit(),
           "cores": jobs_n, "jobs": jobs_n, "phases": list(phases),
           "model_load_seconds": {m: round(v, 2) for m, v in loads.items()}, "runs": runs}
    if len(runs) == 2:
        fixed, current = runs
        out["cpu_ratio"] = round(current["ngspice_cpu_seconds"] / fixed["ngspice_cpu_seconds"], 4)
        out["ngspice_time_ratio"] = round(current["ngspice_seconds"] / fixed["ngspice_seconds"], 4)
    if "check" in phases:
        print("bench: the step-rule check against runs at 0.1 ps", flush=True)
        rows = accuracy.differences(accuracy.pairs(corner, list(settings()["library"]["views"])))
        worst = {k: {**r, "value": float(r["value"]), "reference": float(r["reference"])}
                 for k, r in accuracy.worst_by_kind(rows).items()}
        out["step_rule_check"] = {"points": len({(r['view'], r['unit'], r['point']) for r in rows}),
                                  "misses": sum(r["ratio"] > 1 for r in rows if not r["quantity"].startswith("end_")),
                                  "worst": worst}
    print(json.dumps(out, indent=1))
    tools.write_atomic(here.bench, json.dumps(out, indent=1))
    return 0
