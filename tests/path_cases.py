"""The cases of tests/cases/paths: what obtrace.paths.pair_paths writes for each path of project.toml
in each view (Verilog, SDC, SPEF and the ngspice deck), from a fixed extraction of the pair.

The extraction is the pair as Magic extracted it in each view (obtrace.wires.pair.extract_view),
stored as JSON (pair_<view>.json) so that the SPEF and the deck depend on the path's code alone.
The deck's two machine paths (the model library and the cell netlist) are written as @MODEL_LIB@
and @NETLIST@.

    python tests/path_cases.py OUT [--extract]

writes the cases into OUT (with --extract, the JSON from a fresh Magic run first, in a temporary
build folder). It uses only pair_paths.paths, write_inputs and spice_time, so it runs on the code
of any commit that has them; the README in tests/cases/paths names the commit that wrote the
committed cases.
"""
from __future__ import annotations

import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "paths"
CORNER = "tt"
NETLIST = "cell_netlist.spice"          # a stand-in: the deck only names it


def dump_parasitics(p) -> dict:
    return {"corner": p.corner, "view": p.view, "date": p.date,
            "nets": {n: {"name": w.name, "nodes": w.nodes, "ends": w.ends, "ground": w.ground,
                         "resistors": [list(r) for r in w.resistors]} for n, w in p.nets.items()},
            "coupling": [list(c) for c in p.coupling]}


def load_parasitics(path: Path):
    from obtrace.wires.parasitics import Parasitics, WireNet

    d = json.loads(Path(path).read_text())
    nets = {n: WireNet(name=w["name"], nodes=list(w["nodes"]), ends=dict(w["ends"]),
                       ground=dict(w["ground"]), resistors=[tuple(r) for r in w["resistors"]])
            for n, w in d["nets"].items()}
    return Parasitics(corner=d["corner"], view=d["view"], nets=nets,
                      coupling=[tuple(c) for c in d["coupling"]], magic={}, settings={},
                      netlist=Path(path), run_dir=Path(path).parent, runtime_s=0.0, date=d["date"],
                      reused=True)


class _Captured(Exception):
    pass


def written(cases: Path, build: Path, monkeypatch) -> dict[tuple[str, str], dict[str, str]]:
    """(path name, view) -> {file name: text} as the code on sys.path writes them, the pair read
    from cases/pair_<view>.json. monkeypatch is pytest's (or any object with setattr)."""
    from obtrace.char.characterise import model_lib
    from obtrace.paths import pair_paths
    from obtrace.settings import settings
    from obtrace.wires import pair

    monkeypatch.setattr(pair, "extract_view",
                        lambda corner, view: load_parasitics(cases / f"pair_{view}.json"))
    decks = []

    def capture(decks_, root, label=""):
        decks.extend(decks_)
        raise _Captured()

    monkeypatch.setattr(pair_paths, "run_decks", capture)
    netlist = build / NETLIST
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("* stand-in\n")
    out = {}
    for path in pair_paths.paths():
        for view in settings()["library"]["views"]:
            files = pair_paths.write_inputs(CORNER, view, path)
            got = {"path.v": files["verilog"].read_text(), "path.sdc": files["sdc"].read_text(),
                   f"{view}.spef": files["spef"].read_text()}
            decks.clear()
            try:
                pair_paths.spice_time(CORNER, view, path, netlist)
            except _Captured:
                pass
            (deck,) = decks
            got[f"{view}.sp"] = (deck.text.replace(str(model_lib()), "@MODEL_LIB@")
                                 .replace(str(netlist.resolve()), "@NETLIST@"))
            out[(path["name"], view)] = got
    return out


class _Patch:
    def setattr(self, obj, name, value):
        setattr(obj, name, value)


def main(argv: list[str]) -> int:
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        os.environ["OBTRACE_BUILD"] = tmp
        if "--extract" in argv[1:]:
            from obtrace.wires import pair
            for view in pair.views():
                p = pair.extract_view(CORNER, view)
                (out / f"pair_{view}.json").write_text(json.dumps(dump_parasitics(p), indent=1) + "\n")
        for (name, view), files in written(out, Path(tmp) / "netlist", _Patch()).items():
            (out / name).mkdir(exist_ok=True)
            for fname, text in files.items():
                (out / name / fname).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
