"""The speed benchmark (not a timed test): `make bench`.

In one run it times the main job (a21oi_1, four views, both model files, every gate
and path) twice from nothing, each in a build folder of its own: once with the fixed-step scheme of
d271ea7 (char.stepping.FIXED: a fixed 1 ps step, the settle rule's stop, the full sweep, reset
before each point, one arc edge a process) and once with the main job's own scheme (project.toml
[char]). For each it reports the ngspice processes, their summed CPU and wall time, the share of
ngspice time spent loading models, and the job's wall time against the summed ngspice time
divided by the parallel processes; and the ratio of the two schemes' ngspice CPU.

Model loading is measured by decks that only load the models and stop (one per model file, run
three times each); the share is (processes x load time) / summed ngspice time. The benchmark also
runs the step-rule check of char.accuracy and reports its worst difference of each kind.
"""
from __future__ import annotations

import json
import os
import shutil
import statistics
import time
from contextlib import contextmanager
from pathlib import Path

from . import spec, tools
from .char import accuracy, stepping
from .char.characterise import model_lib
from .char.runner import SPICEINIT, jobs
from .settings import settings


def load_seconds(model: str, corner: str, repeats: int = 3) -> float:
    folder = spec.corner_dir(corner) / "bench" / "load" / model.replace("/", "_")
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


@contextmanager
def _build(folder: Path):
    """Run with OBTRACE_BUILD set to a fresh folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    old = os.environ.get("OBTRACE_BUILD")
    os.environ["OBTRACE_BUILD"] = str(folder)
    try:
        yield folder
    finally:
        if old is None:
            os.environ.pop("OBTRACE_BUILD", None)
        else:
            os.environ["OBTRACE_BUILD"] = old


def _phase(name: str, sch: stepping.Scheme, root: Path, corner: str, loads: dict) -> dict:
    from .flow import run_library

    print(f"bench: the main job with the {name} scheme, from nothing, in {root}", flush=True)
    t0 = time.monotonic()
    with _build(root), stepping.using(sch):
        st = run_library(corner)["stats"]
    if st["reused"]:
        raise RuntimeError(f"bench: {st['reused']} decks of the {name} run were reused: not a fresh run")
    ideal = st["ngspice_seconds"] / max(1, st["jobs"])
    return {"scheme": name, "settings": st["scheme"], "ngspice_processes": st["ngspice_processes"],
            "ngspice_cpu_seconds": round(st["ngspice_cpu_seconds"], 1),
            "ngspice_seconds": round(st["ngspice_seconds"], 1),
            "model_load_share": round(load_share(st, loads), 4),
            "job_wall_seconds": round(st["wall_seconds"], 1), "parallel_processes": st["jobs"],
            "ngspice_seconds_over_processes": round(ideal, 1),
            "wall_over_ngspice_per_process": round(st["wall_seconds"] / ideal, 3),
            "phase_wall_seconds": round(time.monotonic() - t0, 1)}


def main(corner: str | None = None) -> int:
    corner = corner or settings()["library"]["corner"]
    here = spec.corner_dir(corner)
    if not (spec.view_dir(corner, "plain") / f"{accuracy.CELL}.spice").is_file():
        print(f"bench: no views of {accuracy.CELL} in {here}; run `make` first")
        return 2
    loads = {m: load_seconds(m, corner) for m in spec.limits()["kit"]["models"]}
    bench_root = here / "bench"
    fixed = _phase("fixed-step scheme (d271ea7)", stepping.FIXED, bench_root / "fixed", corner, loads)
    current = _phase("main job's", stepping.scheme(), bench_root / "scheme", corner, loads)
    print("bench: the step-rule check against runs at 0.1 ps", flush=True)
    rows = accuracy.differences(accuracy.pairs(corner, list(settings()["library"]["views"])))
    worst = {k: {**r, "value": float(r["value"]), "reference": float(r["reference"])}
             for k, r in accuracy.worst_by_kind(rows).items()}
    out = {"date": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()), "commit": spec.commit(),
           "cores": os.cpu_count(),
           "jobs": jobs(), "model_load_seconds": {m: round(v, 2) for m, v in loads.items()},
           "runs": [fixed, current],
           "cpu_ratio": round(current["ngspice_cpu_seconds"] / fixed["ngspice_cpu_seconds"], 4),
           "ngspice_time_ratio": round(current["ngspice_seconds"] / fixed["ngspice_seconds"], 4),
           "step_rule_check": {"points": len({(r['view'], r['unit'], r['point']) for r in rows}),
                               "misses": sum(r["ratio"] > 1 for r in rows if not r["quantity"].startswith("end_")),
                               "worst": worst}}
    print(json.dumps(out, indent=1))
    tools.write_atomic(here / "bench.json", json.dumps(out, indent=1))
    return 0
