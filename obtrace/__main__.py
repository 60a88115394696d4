"""obtrace command line.

    python -m obtrace <stage> [--corner C] [--cell X] [--view V] [--model M]
        the main job's stages (obtrace.stages): extract, lvs, characterise, check, write, merge,
        wires, paths, collect; make runs them (the Makefile and `python -m obtrace makefile`)
    python -m obtrace {report,samples,unmet,bench} [--corner C]
    python -m obtrace makefile --out F      the make fragment of the main job's units
    python -m obtrace runs [--corner C]     the stage runs of the run log: time and tools by stage

An error of the project's own (a corner, cell, kit, specification folder or tool input that is
missing or wrong; a run that fails) ends the command with one line naming it, on standard error,
and exit status 1; anything else is a bug and keeps its traceback."""
from __future__ import annotations

import argparse
import sys

STAGES = ["extract", "lvs", "characterise", "check", "write", "merge", "wires", "paths", "collect"]
# what names a stage's unit: c corner, x cell, v view
NEEDS = {"extract": "cx", "lvs": "cxv", "characterise": "cxv", "check": "cxv", "write": "cxv",
         "merge": "cv", "wires": "c", "paths": "cv", "collect": "c"}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="obtrace")
    ap.add_argument("command", choices=STAGES + ["report", "samples", "unmet", "bench", "makefile", "runs"])
    ap.add_argument("--corner", default=None, help="default: the first of project.toml [library] corners")
    ap.add_argument("--cell", default=None)
    ap.add_argument("--view", default=None)
    ap.add_argument("--model", default=None, help="characterise: a model file of limits.toml [kit] "
                    "models other than the chosen one")
    ap.add_argument("--out", default=None, help="makefile: the file to write")
    ap.add_argument("--phases", default="fixed,scheme", help="bench: fixed, scheme, check (comma-separated)")
    args = ap.parse_args(argv)
    try:
        return _run(args)
    except Exception as err:                      # noqa: BLE001 - sorted below
        if not type(err).__module__.startswith("obtrace"):
            raise
        text = " | ".join(ln.strip() for ln in str(err).splitlines() if ln.strip())
        print(f"obtrace {args.command}: {type(err).__name__}: {text}", file=sys.stderr)
        return 1


def _stage(args) -> int:
    from . import kit, spec, stages
    from .units import Corner

    corner = Corner.of(args.corner or stages.corners()[0].name)
    stages.cells()                                  # StageError names a cell OBTRACE_CELLS adds
    need = NEEDS[args.command]
    if "x" in need:
        if not args.cell:
            raise stages.StageError(f"{args.command}: --cell is required")
        kit.kit_subckt(args.cell)                   # KitError names a cell the kit lacks
    if "v" in need:
        if not args.view:
            raise stages.StageError(f"{args.command}: --view is required")
        known = stages.views() + (stages.extra_views() if args.command == "lvs" else [])
        if args.view not in known:
            raise stages.StageError(f"{args.command}: view {args.view!r} is not one of {', '.join(known)}")
    if args.model is not None:
        if args.command != "characterise":
            raise stages.StageError(f"{args.command}: --model is for characterise only")
        if args.model not in spec.limits()["kit"]["models"]:
            raise stages.StageError(f"model file {args.model!r} is not one of limits.toml [kit] models")
    cmd = args.command
    if cmd == "extract":
        stages.extract(corner, args.cell)
    elif cmd == "lvs":
        stages.lvs(corner.unit(args.cell, args.view))
    elif cmd == "characterise":
        stages.characterise(corner.unit(args.cell, args.view), args.model)
    elif cmd == "check":
        stages.check(corner.unit(args.cell, args.view))
    elif cmd == "write":
        stages.write(corner.unit(args.cell, args.view))
    elif cmd == "merge":
        stages.merge(corner, args.view)
    elif cmd == "wires":
        stages.wires(corner)
    elif cmd == "paths":
        stages.paths(corner, args.view)
    elif cmd == "collect":
        stages.collect(corner)
    return 0


def _run(args) -> int:
    if args.command in STAGES:
        return _stage(args)
    if args.command == "makefile":
        from .makefile import fragment, write

        if args.out:
            write(args.out)
        else:
            print(fragment())
        return 0
    if args.command == "runs":
        from .stages import print_runs

        return print_runs(args.corner)
    if args.command == "report":
        from .report import write_report

        print(write_report(args.corner))
        return 0
    if args.command == "samples":
        from .report import write_samples

        for path in write_samples(args.corner):
            print(path)
        return 0
    if args.command == "unmet":
        from .unmet import main as unmet_main

        return unmet_main()
    if args.command == "bench":
        from .bench import main as bench_main

        return bench_main(args.corner, tuple(p for p in args.phases.split(",") if p))
    return 2


if __name__ == "__main__":
    sys.exit(main())
