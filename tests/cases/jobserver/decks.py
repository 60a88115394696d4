"""One process of the job server test (tests/test_jobserver.py): runs --decks small ngspice decks
(an RC transient of some 50 000 time points each) through obtrace.char.runner.run_decks in the
run root --root, then writes this process's tool runs (obtrace.tools.runs_record) to --out as
JSON, also when a deck failed. With --fail every deck ends ngspice with exit status 3 after its
transient (a planted failure); the process then exits 1.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from obtrace import tools
from obtrace.char.runner import Deck, SimError, run_decks

DECK = """* job server test deck {name}: an RC transient of many time points
v1 in 0 pulse(0 1 0 10n 10n 1u 2u)
r1 in out {ohm}
c1 out 0 1n
.control
tran 1n 50u 0 1n
quit {status}
.endc
.end
"""


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--name", required=True)
    ap.add_argument("--decks", type=int, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--root", type=Path, default=None, help="run root (default: NAME.runs)")
    ap.add_argument("--fail", action="store_true")
    args = ap.parse_args()
    root = args.root or Path(f"{args.name}.runs")
    decks = [Deck(name=f"{args.name}-{k}", note="job server test",
                  text=DECK.format(name=f"{args.name}-{k}", ohm=1000 + k,
                                   status=3 if args.fail else 0))
             for k in range(args.decks)]
    code = 0
    try:
        run_decks(decks, root, label=args.name)
    except SimError as exc:
        print(f"{args.name}: {exc}", file=sys.stderr)
        code = 1
    finally:
        tools.write_atomic(args.out, json.dumps(tools.runs_record()))
    return code


if __name__ == "__main__":
    sys.exit(main())
