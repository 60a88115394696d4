"""The make fragment of the main job: one rule a stage and unit, with files as prerequisites.

`python -m obtrace makefile --out build/units.mk` writes it from project.toml [library] (cells,
views, corners), naming every file through obtrace.units; the Makefile includes it. Each recipe
starts its stage through $(LAUNCH) (empty by default: `make -j 64 LAUNCH="srun -n1 -c1"` runs the
same targets on a cluster) and $(OBTRACE) (the package's command line).

A stage's prerequisites are the files of the stages it reads and the package's source files it
runs (STAGE_CODE): a changed deck template reruns the characterisation and what reads its
results, never the extraction or LVS; the runs themselves are reused where their inputs are
unchanged (char.runner), so only the decks whose text changed run again.
"""
from __future__ import annotations

from pathlib import Path

from . import spec, stages

# Source files each stage runs, as make wildcards relative to the repository; every stage also
# runs COMMON.
COMMON = ["obtrace/__init__.py", "obtrace/__main__.py", "obtrace/spec.py", "obtrace/settings.py",
          "obtrace/tools.py", "obtrace/kit.py", "obtrace/model.py", "obtrace/netlist.py",
          "obtrace/units.py", "obtrace/stages.py", "obtrace/function.py", "obtrace/project.toml",
          "$(SPEC_DIR)/limits.toml"]
def _pkg(*folders: str) -> list[str]:
    """A package folder's Python files and its templates."""
    return [g for f in folders for g in (f"obtrace/{f}/*.py", f"obtrace/{f}/templates/*")]


_CHAR = _pkg("char")
_GATES = _CHAR + _pkg("gates", "liberty", "direct", "sta", "spef") + ["obtrace/flow.py"]
STAGE_CODE = {
    "extract": _pkg("extract") + ["obtrace/extract/tech_layers.toml"],
    "lvs": _pkg("lvs"),
    "characterise": _CHAR,
    "check": _GATES,
    "write": _GATES,
    "merge": _pkg("liberty", "sta"),
    "wires": _pkg("wires", "spef") + ["obtrace/extract/magic.py"],
    "paths": _GATES + _pkg("paths", "wires"),
    "collect": _pkg("gates", "char"),
}


def _rel(path: Path) -> str:
    """A build path as the fragment names it: under $(BUILD)."""
    return "$(BUILD)/" + str(Path(path).relative_to(spec.build_dir()))


def _code(stage: str) -> str:
    return f"$(CODE_{stage})"


def _byproducts(files: list[Path], result: Path) -> list[str]:
    """Files a stage writes before its result file: each is made by the result's rule (an empty
    recipe), so what reads one is remade when the stage runs again."""
    return [f"{' '.join(_rel(f) for f in files)}: {_rel(result)} ;", ""]


def fragment() -> str:
    """One rule a stage and unit. Each rule has one target, the stage's result file (written last,
    after the files it stands for), so that make and a dry run (make -n) see the same chain."""
    out = ["# The main job's units and stages (written by `python -m obtrace makefile` from",
           "# project.toml [library]; read by the Makefile; not edited).", ""]
    for stage, globs in STAGE_CODE.items():
        files = " ".join(f"$(wildcard {g})" if "*" in g else g for g in globs)
        out.append(f"CODE_{stage} := {' '.join(COMMON)} {files}")
    out.append("")
    every_corner = []
    for corner in stages.corners():
        c = corner.name
        top = corner.results
        every_corner.append(_rel(top))
        collect_deps = []
        for cell in stages.cells():
            views = stages.views()
            made = [corner.unit(cell, v) for v in views + stages.extra_views()]
            ex = corner.extracted(cell)
            out += [f"{_rel(ex)}: {_code('extract')}",
                    f"\t$(LAUNCH) $(OBTRACE) extract --corner {c} --cell {cell}", ""]
            out += _byproducts([f for u in made for f in (u.netlist, u.filter_record)], ex)
            collect_deps.append(_rel(ex))
            for u in made:
                out += [f"{_rel(u.lvs_verdict)}: {_rel(u.netlist)} {_code('lvs')}",
                        f"\t$(LAUNCH) $(OBTRACE) lvs --corner {c} --cell {cell} --view {u.view}", ""]
                collect_deps.append(_rel(u.lvs_verdict))
            plain = corner.unit(cell, "plain")
            for v in views:
                u = corner.unit(cell, v)
                for m in [stages.chosen_model()] + stages.other_models():
                    tag = stages.model_tag(m)
                    nl = corner.unit(cell, stages.netlist_view(v, m))
                    deps = [_rel(nl.lvs_verdict)]
                    if not (v == "plain" and not tag):
                        deps.append(_rel(plain.sweep_decision))
                    order = f" | {_rel(u.characterised())}" if tag and nl.view == v else ""
                    out += [f"{_rel(u.characterised(tag))}: {' '.join(deps)} {_code('characterise')}{order}",
                            f"\t$(LAUNCH) $(OBTRACE) characterise --corner {c} --cell {cell} --view {v}"
                            + (f" --model {m}" if tag else ""), ""]
                    if v == "plain" and not tag:
                        out += _byproducts([plain.sweep_decision], u.characterised())
                    if tag:
                        collect_deps.append(_rel(u.characterised(tag)))
                out += [f"{_rel(u.checked)}: {_rel(u.characterised())} {_code('check')}",
                        f"\t$(LAUNCH) $(OBTRACE) check --corner {c} --cell {cell} --view {v}", ""]
                sample = spec.REPO / "samples" / c / v / f"{cell}.lib"
                out += [f"{_rel(u.written)}: {_rel(u.checked)} {_code('write')} "
                        f"$(wildcard {sample.relative_to(spec.REPO)})",
                        f"\t$(LAUNCH) $(OBTRACE) write --corner {c} --cell {cell} --view {v}", ""]
                out += _byproducts([u.liberty], u.written)
                out += [f"unit-{c}-{cell}-{v}: {_rel(u.written)}", f".PHONY: unit-{c}-{cell}-{v}", ""]
        for v in stages.views():
            vf = corner.view(v)
            cell_files = " ".join(f"{_rel(corner.unit(x, v).written)} {_rel(corner.unit(x, v).liberty)}"
                                  for x in stages.cells())
            out += [f"{_rel(vf.merged)}: {cell_files} $(CELLS_CHOICE) {_code('merge')}",
                    f"\t$(LAUNCH) $(OBTRACE) merge --corner {c} --view {v}", ""]
            out += _byproducts([vf.library], vf.merged)
            out += [f"{_rel(vf.paths)}: {_rel(vf.merged)} {_rel(corner.wires)} {_code('paths')}",
                    f"\t$(LAUNCH) $(OBTRACE) paths --corner {c} --view {v}", ""]
            collect_deps.append(_rel(vf.paths))
        out += [f"{_rel(corner.wires)}: {_code('wires')}",
                f"\t$(LAUNCH) $(OBTRACE) wires --corner {c}", "",
                f"{_rel(top)}: {' '.join(collect_deps)} {_rel(corner.wires)} $(CELLS_CHOICE) {_code('collect')}",
                f"\t$(LAUNCH) $(OBTRACE) collect --corner {c}", "",
                f"library-{c}: {_rel(top)}", f".PHONY: library-{c}", ""]
    out += [f"LIBRARY_RESULTS := {' '.join(every_corner)}", ""]
    return "\n".join(out)


def write(path: Path) -> Path:
    from .tools import write_atomic

    return write_atomic(Path(path), fragment())
