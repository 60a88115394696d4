"""Planted faults (obtrace specification §11): each is a patch under tests/patches that a test
applies to a copy of the project; each must be caught by its gate, as a value outside the
tolerance on the path or arc that it moves, never by a simulator or parser error.

The copy runs in a subprocess with its own build folder; it reads the main run's netlists, model
and libraries where the fault does not touch them. A fault in the Liberty writer is planted into
the library the main run wrote: the copy reads that file and writes it again with its patched
writer (the unpatched writer gives back the same bytes: test_unpatched_rewrite_is_the_same_file).

Each test writes its fault's record (build/faults/<id>.json: caught or not, the values that moved,
the patch's checksum); the unmet list counts a fault as built only from such a record.
"""
from __future__ import annotations

import hashlib
import json
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from obtrace import spec, unmet
from obtrace.units import Corner
from patched import copy_with

pytestmark = [pytest.mark.tools, pytest.mark.slow]

PATCHES = spec.REPO / "tests" / "patches"


def patched_copy(tmp_path: Path, fault: str) -> Path:
    [patch] = PATCHES.glob(f"{fault}-*.patch")
    head = patch.read_text().splitlines()[0].lower()
    assert head.startswith(f"deliberate test bug {fault.lower()}"), "a patch's first line must say so"
    return copy_with(tmp_path, patch)


def run_copy(dst: Path, build: Path, code: str) -> object:
    env = dict(os.environ, PYTHONPATH=str(dst), OBTRACE_BUILD=str(build),
               OBTRACE_SPEC_DIR=str(spec.spec_dir()))
    prelude = textwrap.dedent(f"""
        import json, obtrace
        from pathlib import Path
        assert Path(obtrace.__file__).resolve().is_relative_to(Path({str(dst)!r}).resolve()), obtrace.__file__
    """)
    proc = subprocess.run([sys.executable, "-c", prelude + textwrap.dedent(code)], env=env, text=True,
                          capture_output=True, cwd=dst)
    assert proc.returncode == 0, f"the patched copy failed to run (not a catch):\n{proc.stderr[-3000:]}"
    return json.loads(proc.stdout.strip().splitlines()[-1])


def save_record(fault: str, caught: bool, note: str, **values) -> None:
    """The record the unmet list reads (obtrace.unmet.fault_records)."""
    [patch] = PATCHES.glob(f"{fault}-*.patch")
    rec = {"fault": fault, "caught": bool(caught), "note": note, "commit": spec.commit(),
           "patch": patch.name, "patch_sha256": hashlib.sha256(patch.read_bytes()).hexdigest(), **values}
    folder = unmet.fault_dir()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{fault}.json").write_text(json.dumps(rec, indent=1) + "\n")


# indented as the code blocks of the tests are (run_copy dedents them together)
REWRITE = """
        from obtrace.liberty.reader import read_cell
        from obtrace.liberty.writer import write_cell
        def rewritten(src, cell, view, corner, dst):
            return write_cell(read_cell(Path(src), cell, view=view, corner=corner), Path(dst))
"""


def _rewritten(main_run, view: str, out: Path) -> str:
    """Code for the copy: the main run's written library of view written again by the copy's
    (patched) writer to out and read back (back), with the characterised model's notes (notes),
    the view's Setup (setup) and the states by tag (tags)."""
    corner, cell = main_run["corner"], main_run["cell"]
    char_json = Corner.of(corner).unit(cell, view).characterised()
    netlist = Corner.of(corner).unit(cell, view).netlist
    return REWRITE + f"""
        from obtrace.model import Cell
        from obtrace.char.decks import Setup
        from obtrace.char.characterise import model_lib
        from obtrace.flow import states_by_tag
        lib = rewritten({main_run['views'][view]['liberty']!r}, {cell!r}, {view!r}, {corner!r}, {str(out)!r})
        back = read_cell(lib, {cell!r}, view={view!r}, corner={corner!r})
        notes = Cell.from_json(Path({str(char_json)!r}))
        setup = Setup({cell!r}, {view!r}, {corner!r}, Path({str(netlist)!r}), model_lib(),
                      estimates=notes.notes.get("estimates"))
        tags = states_by_tag({cell!r})
"""


def _path_run(main_run, view: str, name: str) -> dict:
    vr = main_run["views"][view]
    assert vr["paths"][name]["timed"], f"path {name} is not timed in view {view}"
    assert all(c["passed"] for c in vr["paths"][name]["checks"]), f"path {name} must pass before the fault"
    return vr


def _path_code(main_run, view: str, name: str, liberty: str) -> str:
    netlist = Corner.of(main_run["corner"]).unit(main_run["cell"], view).netlist
    return f"""
        from obtrace.paths import pair_paths
        path = next(p for p in pair_paths.paths() if p["name"] == {name!r})
        checks, figs = pair_paths.check({main_run['corner']!r}, {view!r}, path, Path({liberty}), Path({str(netlist)!r}))
        rows = [c.row() for c in checks]
"""


def _path_caught(fault: str, rows: list[dict], vr: dict, view: str, name: str) -> None:
    """Record and assert a path fault: §9.3 past its bound on both edges; ngspice's side, which
    takes the RC from the extraction and the cells from their netlists, not moved."""
    caught = bool(rows) and all(r["gate"] == "9.3" and not r["passed"] and r["value"] > r["limit"] for r in rows)
    save_record(fault, caught, f"§9.3 on path {name}, view {view}: " + ", ".join(
        f"{r['detail']['signed_rel'] * 100:+.1f}%" for r in rows), rows=rows)
    assert caught, rows
    before = {c["item"]: c for c in vr["paths"][name]["checks"]}
    for r in rows:
        assert r["detail"]["spice_ns"] == pytest.approx(before[r["item"]]["detail"]["spice_ns"], rel=1e-6)


def test_patches_apply_and_say_so(tmp_path):
    for patch in sorted(PATCHES.glob("F*-*.patch")):
        fault = patch.name.split("-", 1)[0]
        patched_copy(tmp_path / fault, fault)
    assert {p.name.split("-", 1)[0] for p in PATCHES.glob("F*-*.patch")} == set(spec.limits()["faults"]["ids"])


def test_unpatched_rewrite_is_the_same_file(main_run, tmp_path):
    """The read-and-write-again that plants a writer fault changes nothing by itself."""
    from obtrace.liberty.reader import read_cell
    from obtrace.liberty.writer import write_cell
    for view, vr in main_run["views"].items():
        src = Path(vr["liberty"])
        out = write_cell(read_cell(src, main_run["cell"], view=view, corner=main_run["corner"]), tmp_path / f"{view}.lib")
        assert out.read_bytes() == src.read_bytes(), view


def test_f1_spef_c_unit_caught_by_path_gate(main_run, tmp_path):
    """F1: *C_UNIT written as PF while the values are in fF; caught by §9.3 on the path over the
    pair (OpenSTA reads the SPEF; ngspice uses the extracted RC)."""
    # the first path timed in a coupled view (cc or rcc), over the pair
    view, name = next((v, n) for v in ("cc", "rcc") for n, p in main_run["views"][v]["paths"].items() if p["timed"])
    vr = _path_run(main_run, view, name)
    dst = patched_copy(tmp_path, "F1")
    rows = run_copy(dst, tmp_path / "build", _path_code(main_run, view, name, repr(vr["liberty"])) + """
        print(json.dumps(rows))
    """)
    _path_caught("F1", rows, vr, view, name)


def test_f2_receiver_caps_swapped_caught_on_that_pin(main_run, tmp_path):
    """F2: receiver_capacitance1 and receiver_capacitance2 swapped in every receiver table written;
    caught by §10.1 on a pin whose two tables differ, in the written library of a view that holds
    one. The pins whose tables the fault does not move (none written) are not judged."""
    view = next(v for v in ("cc", "rcc", "c", "plain")
                if "receiver_capacitance1" in Path(main_run["views"][v]["liberty"]).read_text())
    vr = main_run["views"][view]
    before = {c["item"]: c for c in vr["checks"] if c["gate"] == "10.1"}
    dst = patched_copy(tmp_path, "F2")
    rows = run_copy(dst, tmp_path / "build", _rewritten(main_run, view, tmp_path / "F2.lib") + """
        from obtrace.gates import playback
        rows = playback.receiver(setup, back, notes, tags, complete=False)
        print(json.dumps([c.row() for c in rows]))
    """)
    assert rows, "no receiver table was judged"
    written = {(r["detail"]["pin"], r["detail"]["edge"]) for r in rows}
    for r in rows:
        assert before[r["item"]]["passed"], f"{r['item']} missed before the fault"
    caught = [r for r in rows if not r["passed"] and r["value"] > r["limit"]]
    worst = max(rows, key=lambda r: r["value"] / r["limit"])
    note = (f"§10.1 in view {view} on {', '.join(f'{p} {e}' for p, e in sorted(written))}: worst "
            f"{worst['value'] / worst['limit']:.2f} of the bound ({worst['item']})")
    save_record("F2", bool(caught), note, rows=rows)
    assert caught, f"F2 not caught: {note}"


def test_f3_reference_time_dropped_caught_by_playback(main_run, tmp_path):
    """F3: reference_time dropped from every vector written; caught by §10.3 (each vector timed
    from its reference_time) on the arcs of a written library; its NLDM tables, which the fault
    does not move, still pass §9.1 as before."""
    view = "cc"
    vr = main_run["views"][view]
    corner, cell = main_run["corner"], main_run["cell"]
    before = {c["item"]: c for c in vr["checks"] if c["gate"] == "9.1"}
    dst = patched_copy(tmp_path, "F3")
    out = run_copy(dst, tmp_path / "build", _rewritten(main_run, view, tmp_path / "F3.lib") + f"""
        from obtrace.gates import playback, kit_median
        assert "reference_time" not in lib.read_text()
        medians = [c.row() for c in kit_median.check_cell(back, {corner!r})[0]]
        # one arc's vectors: the fault moves every vector alike
        back.arcs = [a for a in back.arcs if a.related_pin == "B1" and a.when is None]
        rows = [c.row() for c in playback.ccs_charge(setup, back, notes, tags)]
        print(json.dumps({{"rows": rows, "medians": medians}}))
    """)
    delays = [r for r in out["rows"] if r["gate"] == "10.3" and r["detail"]["quantity"] == "delay"]
    assert delays and all("absent" in str(r["detail"]["reference_time"]) for r in delays)
    caught = [r for r in delays if not r["passed"] and r["value"] > r["limit"]]
    note = (f"§10.3 delay on {len(caught)} of {len(delays)} vectors of B1->Y in view {view} past the bound"
            f" (worst {max(r['value'] / r['limit'] for r in delays):.1f} of it)")
    save_record("F3", len(caught) > 0, note, caught_items=[r["item"] for r in caught][:10])
    assert caught, note
    # the NLDM tables are not moved: §9.1 as before
    for r in out["medians"]:
        assert r["passed"] == before[r["item"]]["passed"] and r["value"] == pytest.approx(before[r["item"]]["value"])


def test_f4_coupling_to_ground_at_half_caught_by_path_gate(main_run, tmp_path):
    """F4: the pair's coupling capacitors written to ground at half value in the coupled SPEF;
    caught by §9.3 on a path over the pair in a coupled view. The c view, whose SPEF holds no
    coupling capacitor, is not moved: its path still passes with the same figures."""
    name = "a2_pair_b1"
    view = next(v for v in ("cc", "rcc") if main_run["views"][v]["paths"].get(name, {}).get("timed"))
    vr = _path_run(main_run, view, name)
    vc = _path_run(main_run, "c", name)
    dst = patched_copy(tmp_path, "F4")
    out = run_copy(dst, tmp_path / "build", _path_code(main_run, view, name, repr(vr["liberty"])) + """
        coupled = rows
    """ + _path_code(main_run, "c", name, repr(vc["liberty"])) + """
        print(json.dumps({"coupled": coupled, "c": rows}))
    """)
    _path_caught("F4", out["coupled"], vr, view, name)
    before = {c["item"]: c for c in vc["paths"][name]["checks"]}
    for r in out["c"]:
        assert r["passed"] and r["detail"]["sta_ns"] == pytest.approx(before[r["item"]]["detail"]["sta_ns"], rel=1e-6)


def test_f5_rise_fall_swapped_caught_on_that_arc(main_run, tmp_path):
    """F5: rise and fall swapped in the tables of the arcs from A1, where they differ by more than
    the tolerance; caught by §9.1 or §9.2 on that arc, in the written library of the plain view
    (which holds A1->Y); the other arcs are not moved."""
    view = "plain"
    corner, cell = main_run["corner"], main_run["cell"]
    vr = main_run["views"][view]
    assert any(a.startswith("A1->") for a in vr["arcs_written"]), "A1's arc must be in the written library"
    base = [c for c in vr["checks"] if c["detail"].get("arc", "").startswith("A1->") and c["gate"] in ("9.1", "9.2")]
    assert base and all(c["passed"] for c in base if c["detail"]["table"].startswith("cell_")), \
        "the arc's delay tables must pass before the fault"
    dst = patched_copy(tmp_path, "F5")
    rows = run_copy(dst, tmp_path / "build", _rewritten(main_run, view, tmp_path / "F5.lib") + f"""
        from obtrace.gates import kit_median, unseen
        for a in back.arcs:
            a.states = next(m.states for m in notes.arcs if m.key() == a.key())
        checks = kit_median.check_cell(back, {corner!r})[0] + unseen.check_cell(setup, back, tags)
        print(json.dumps([c.row() for c in checks]))
    """)
    moved = [r for r in rows if r["detail"]["arc"].startswith("A1->")]
    caught = [r for r in moved if not r["passed"] and r["value"] > r["limit"]]
    ok = bool(caught) and bool({r["detail"]["table"] for r in caught} & {"cell_rise", "cell_fall"})
    save_record("F5", ok, f"§9.1/§9.2 on A1->Y in the written {view} library: {len(caught)} of "
                f"{len(moved)} checks past the bound", caught_items=[r["item"] for r in caught][:10])
    assert ok, "F5 was not caught on the A1 arc"
    # the other arcs are not moved by the fault
    others = [r for r in rows if not r["detail"]["arc"].startswith("A1->")]
    before = {(c["gate"], c["item"]): c["passed"] for c in vr["checks"]}
    assert others and all(r["passed"] == before.get((r["gate"], r["item"]), r["passed"]) for r in others)


def test_f6_spef_r_unit_off_by_1000_caught_by_path_gate(main_run, tmp_path):
    """F6: the SPEF's *R_UNIT written as 1 KOHM while its resistances stay in ohm (a unit off by
    1000); caught by §9.3 on the path over the pair in the rcc view, whose wires carry resistance.
    ngspice's side, which takes the RC from the extraction, is not moved."""
    name = "a2_pair_b1"
    view = "rcc"
    vr = _path_run(main_run, view, name)
    dst = patched_copy(tmp_path, "F6")
    rows = run_copy(dst, tmp_path / "build", _path_code(main_run, view, name, repr(vr["liberty"])) + """
        assert "*R_UNIT 1 KOHM" in Path(figs["inputs"]["spef"]).read_text()
        print(json.dumps(rows))
    """)
    _path_caught("F6", rows, vr, view, name)


def test_f7_wrong_timing_sense_caught_by_sense_check(main_run, tmp_path):
    """F7: the groups from B1 written positive_unate (they are negative_unate), planted into a
    written library; caught by the sense check against ngspice's truth table on those groups; the
    groups of A1 and A2, which the fault does not move, pass. (On the path, OpenSTA finds no path
    through the flipped arc at all: a tool's answer, not a value, so §9.3 does not catch it.)"""
    view = "cc"
    dst = patched_copy(tmp_path, "F7")
    rows = run_copy(dst, tmp_path / "build", _rewritten(main_run, view, tmp_path / "F7.lib") + """
        from obtrace.gates import sense
        assert "positive_unate" in lib.read_text()
        print(json.dumps([c.row() for c in sense.check_cell(setup, back)]))
    """)
    moved = [r for r in rows if r["detail"]["arc"].startswith("B1->")]
    caught = bool(moved) and all(not r["passed"] and r["value"] > r["limit"] for r in moved)
    save_record("F7", caught, f"sense check on {len(moved)} groups from B1 in view {view}: "
                + ", ".join(f"{r['detail']['arc']} {int(r['value'])} states" for r in moved), rows=rows)
    assert caught, moved
    others = [r for r in rows if not r["detail"]["arc"].startswith("B1->")]
    assert others and all(r["passed"] for r in others)


def test_f8_length_doubled_caught_by_kit_median(main_run, tmp_path):
    """F8: the length of the transistor gated by B1 (n-channel) doubled in the c view's
    netlist; caught by §9.1 on the arcs through it (B1 -> Y, output falling)."""
    view, corner, cell = "c", main_run["corner"], main_run["cell"]
    before = {c["item"]: c for c in main_run["views"][view]["checks"] if c["gate"] == "9.1"}
    dst = patched_copy(tmp_path, "F8")
    # the copy extracts the c view alone (and cc, which it is built from) and characterises it
    # with the main run's reduced-sweep decision, as the main job's c unit does
    decision = Corner.of(corner).unit(cell, view).sweep_decision
    rows = run_copy(dst, tmp_path / "build", f"""
        from obtrace.extract.views import extract_views
        from obtrace.char.characterise import characterise_unit, model_lib
        from obtrace.gates import kit_median
        nets = {{v: r.netlist for v, r in extract_views({cell!r}, {corner!r}, check=False, only={{{view!r}}}).items()}}
        assert "l=0.3" in nets[{view!r}].read_text()
        decision = json.loads(Path({str(decision)!r}).read_text())
        model, _ = characterise_unit({cell!r}, {view!r}, {corner!r}, nets[{view!r}], model_lib(), decision=decision)
        print(json.dumps([c.row() for c in kit_median.check_cell(model, {corner!r})[0]]))
    """)
    through = [r for r in rows if r["detail"]["arc"].startswith("B1->") and r["detail"]["table"] == "cell_fall"]
    caught = bool(through) and all(not r["passed"] and r["value"] > r["limit"] for r in through)
    save_record("F8", caught, f"§9.1 on B1->Y cell_fall in view {view}: " + ", ".join(
        f"{r['value'] * 100:.1f}%" for r in through), rows=through)
    assert caught, through
    for r in through:
        assert before[r["item"]]["passed"], f"{r['item']} missed before the fault too"
    # the arcs from A1 and A2 do not pass through that transistor: their verdicts are as before
    others = [r for r in rows if not r["detail"]["arc"].startswith("B1->")]
    assert others and all(r["passed"] == before[r["item"]]["passed"] for r in others)
