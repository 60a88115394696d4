"""obtrace command line: python -m obtrace {library,report,samples,unmet,bench} [--corner tt]
[--cell sky130_fd_sc_hd__a21oi_1].

An error of the project's own (a corner, cell, kit, specification folder or tool input that is
missing or wrong; a run that fails) ends the command with one line naming it, on standard error,
and exit status 1; anything else is a bug and keeps its traceback."""
from __future__ import annotations

import argparse
import sys


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="obtrace")
    ap.add_argument("command", choices=["library", "report", "samples", "unmet", "bench"])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--cell", default=None, help="library: the cell (default: project.toml [library] cell)")
    args = ap.parse_args(argv)
    try:
        return _run(args)
    except Exception as err:                      # noqa: BLE001 - sorted below
        if not type(err).__module__.startswith("obtrace"):
            raise
        text = " | ".join(ln.strip() for ln in str(err).splitlines() if ln.strip())
        print(f"obtrace {args.command}: {type(err).__name__}: {text}", file=sys.stderr)
        return 1


def _run(args) -> int:
    if args.command == "library":
        from .flow import run_library

        run_library(args.corner, cell=args.cell)
        return 0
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

        return bench_main(args.corner)
    return 2


if __name__ == "__main__":
    sys.exit(main())
