"""The speed benchmark (not a timed test): ngspice processes, the share of ngspice time spent
loading models, and wall time against summed ngspice time divided by the parallel processes.

Model loading is measured by decks that only load the models and stop (one per model file), run
three times each; the share is (decks run x load time) / summed ngspice time of the main job.
"""
from __future__ import annotations

import json
import statistics
import time
from pathlib import Path

from . import kit, spec, tools
from .char.characterise import model_lib
from .char.runner import SPICEINIT
from .settings import settings


def load_seconds(model: str, corner: str, repeats: int = 3) -> float:
    folder = spec.corner_dir(corner) / "bench" / model.replace("/", "_")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    section = spec.corner(corner)["section"]
    (folder / "load.sp").write_text(tools.template(spec.REPO / "obtrace", "bench_load.sp")
                                    .replace("{{model_lib}}", str(model_lib(model)))
                                    .replace("{{section}}", section))
    times = []
    for _ in range(repeats):
        t = time.monotonic()
        tools.run(["ngspice", "-b", "load.sp"], cwd=folder, step=f"benchmark model load {model}",
                  log=folder / "ngspice.log")
        times.append(time.monotonic() - t)
    return statistics.median(times)


def main(corner: str | None = None) -> int:
    corner = corner or settings()["spine"]["corner"]
    res = spec.corner_dir(corner) / "spine.json"
    if not res.is_file():
        print(f"bench: no results at {res}; run `make` first")
        return 2
    st = json.loads(res.read_text())["stats"]
    if not st.get("ngspice_processes"):
        print("bench: the last run reused every deck; run `make clean` then `make` to measure")
        return 2
    chosen = settings()["models"]["file"]
    loads = {m: load_seconds(m, corner) for m in spec.limits()["kit"]["models"]}
    # characterisation decks of the other model file run in roots named <view>-<its folder>
    tags = {Path(m).parent.name: m for m in loads if m != chosen}
    load_total = 0.0
    for key in st["per_deck_seconds"]:
        root = key.split("/", 1)[0]
        tag = root.rsplit("-", 1)[1] if "-" in root else ""
        load_total += loads[tags.get(tag, chosen)]
    procs = st["ngspice_processes"]
    ideal = st["ngspice_seconds"] / max(1, st["jobs"])
    out = {"ngspice_processes": procs, "ngspice_seconds": round(st["ngspice_seconds"], 1),
           "model_load_seconds": {m: round(v, 2) for m, v in loads.items()},
           "model_load_share": round(load_total / st["ngspice_seconds"], 4),
           "wall_seconds": round(st["wall_seconds"], 1), "parallel_processes": st["jobs"],
           "ngspice_seconds_over_processes": round(ideal, 1),
           "wall_over_ngspice_per_process": round(st["wall_seconds"] / ideal, 3)}
    print(json.dumps(out, indent=1))
    tools.write_atomic(spec.corner_dir(corner) / "bench.json", json.dumps(out, indent=1))
    return 0
