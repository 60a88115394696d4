"""The written library judged again from its file (obtrace specification §9.5).

Pure parts on the synthetic cell (tests/cases/liberty/a21oi_synth.py), with OpenSTA's answers and
the direct runs worked out here from the library under test: §9.2 under ccs_ceff on the library as
written (OpenSTA reports at an output the largest slew over the pin pair's groups, which the stub
below does as OpenSTA 3.1.0 was measured to), what the flow leaves out after a miss there, a group
without vectors (the case that stopped the main job at ss), pin capacitances against direct runs,
max_capacitance/max_transition, and the committed samples. The last test plants a writer bug in a
copy of the project and runs the main job's stage that writes and judges a view on the main run's
candidate: the run must fail.
"""
from __future__ import annotations

import copy
import json
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from obtrace import flow, spec
from obtrace.char.decks import Setup
from obtrace.direct import Result
from obtrace.gates import ccs_ceff, core, pin_cap, playback, limits, written
from obtrace.gates import pins as pins_mod
from obtrace.gates.core import interp2
from obtrace.liberty import reader, writer
from obtrace.units import Corner
from patched import copy_with
from synth_cell import SYN

SETUP = Setup("sky130_fd_sc_hd__a21oi_1", "c", "tt", Path("unused.spice"), Path("unused.lib"))
STATES = {"A10": {"A1": 1, "A2": 0}, "A01": {"A1": 0, "A2": 1}, "A00": {"A1": 0, "A2": 0}}
WHEN_A01 = "!A1&A2"


def _cell(when_slew: float = 0.9, when_vectors: bool = True):
    """The synthetic cell (vectors on a 3x3 grid); B1's group without when stands for A10 (its
    slowest) and A01; a group with when !A1&A2 (state A01) whose delays are 0.7 and slews
    when_slew times the group without when's, with or without vectors."""
    cell = SYN.with_spots(SYN.make_cell("3x3", points=8))   # short vectors: the file stays under §6.3's bound
    for a in cell.arcs:
        a.states = ["A10", "A01"] if a.related_pin == "B1" else ["A00"]
    base = next(a for a in cell.arcs if a.related_pin == "B1")
    g = copy.deepcopy(base)
    g.when, g.states = WHEN_A01, ["A01"]
    for name, t in g.tables.items():
        f = 0.7 if name.startswith("cell_") else when_slew
        t.values = [[v * f for v in row] for row in t.values]
    if not when_vectors:
        g.ccs = {}
    cell.arcs.append(g)
    for e in ("rise", "fall"):
        cell.notes["ccs"][f"{g.label()} {e}"] = {"spots": []}
    return cell


def _group_for(lib, related_pin: str, tie: dict):
    """The group OpenSTA takes an instance's delay from: the one whose when holds for the tied
    state, else the group without when."""
    pair = [a for a in lib.arcs if a.related_pin == related_pin]
    for a in pair:
        if a.when and a.when == WHEN_A01 and tie == STATES["A01"]:
            return a, pair
    return next(a for a in pair if a.when is None), pair


def _stub(monkeypatch, tmp_path, direct_cell):
    """OpenSTA as measured: delay from the group of the tied state, slew the largest over the pin
    pair's groups; a group with vectors is timed from them (its answer does not move with the NLDM
    tables: the stub divides the scaled copy's tables back), one without from NLDM. The direct
    runs answer each state from direct_cell's group for that state (A01: the group with when)."""
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))

    def time_points(lib_path, cell_name, points, wd, name):
        lib = reader.read_cell(lib_path, cell_name, view="c", corner="tt")
        out = []
        for p in points:
            y = p.c_near_pf + p.c_far_pf
            o_edge = "fall" if p.input_edge == "rise" else "rise"
            d_name, t_name = f"cell_{o_edge}", f"{o_edge}_transition"
            g, pair = _group_for(lib, p.related_pin, dict(p.side_inputs))

            def val(a, t):
                if a.ccs.get(f"output_current_{o_edge}"):
                    # timed from the vectors: the answer of the library as characterised, whatever
                    # its NLDM tables say in this copy
                    a = next(m for m in direct_cell.arcs if m.key() == a.key())
                return interp2(a.tables[t].index_1, a.tables[t].index_2, a.tables[t].array(), p.slew_ns, y)
            out.append((val(g, d_name), max(val(a, t_name) for a in pair)))
        return out
    monkeypatch.setattr(ccs_ceff.sta_arcs, "time_points", time_points)

    def run_many(setup, groups, name):
        out = {}
        for key, pts in groups.items():
            rs = []
            for p in pts:
                y = p.pi[0] + p.pi[2] if p.pi else p.load
                a, _ = _group_for(direct_cell, p.related_pin, p.state)
                if p.related_pin == "B1" and p.state == STATES["A10"]:
                    a = next(x for x in direct_cell.arcs if x.related_pin == "B1" and x.when is None)
                d = interp2(*_idx(a, f"cell_{p.out_edge}"), p.slew, y)
                t = interp2(*_idx(a, f"{p.out_edge}_transition"), p.slew, y)
                rs.append(Result(delay=d, transition=t, charges=[]))
            out[key] = rs
        return out
    monkeypatch.setattr(ccs_ceff, "run_many", run_many)


def _idx(a, t):
    return a.tables[t].index_1, a.tables[t].index_2, a.tables[t].array()


def _as_read(cell, tmp_path, name="w.lib"):
    back = reader.read_cell(writer.write_cell(cell, tmp_path / name), cell.name, view="c", corner="tt")
    for a in back.arcs:
        a.states = next(m.states for m in cell.arcs if m.key() == a.key())
    back.notes = cell.notes
    return back


def test_as_written_passes_when_the_groups_agree(monkeypatch, tmp_path):
    """A group with when whose slew equals its sibling's: nothing overtakes it; every check passes."""
    cell = _cell(when_slew=1.0)
    _stub(monkeypatch, tmp_path, cell)
    back = _as_read(cell, tmp_path)
    cs = ccs_ceff.check_written(SETUP, back, STATES, back)
    assert cs and all(c.passed for c in cs)
    assert {c.detail["timed_as"] for c in cs} == {"the library as written"}


def test_as_written_a_when_group_overtaken_by_its_sibling_fails_alone(monkeypatch, tmp_path):
    """The group with when (slews 0.9 of its sibling's): OpenSTA reports its sibling's larger slew,
    so its slew checks miss and nothing else does; the flow leaves that group out, and the library
    written without it passes."""
    cell = _cell(when_slew=0.9)
    _stub(monkeypatch, tmp_path, cell)
    back = _as_read(cell, tmp_path)
    cs = ccs_ceff.check_written(SETUP, back, STATES, back)
    bad = [c for c in cs if not c.passed]
    assert bad and {c.detail["arc"] for c in bad} == {f"B1->Y negative_unate when {WHEN_A01}"}
    assert {c.detail["what"] for c in bad} == {"slew"}
    arcs, vectors, rows = flow.as_written_left_out(bad, back)
    g = next(a for a in back.arcs if a.when)
    assert arcs == {g.key()} and not vectors and [r["name"] for r in rows] == [g.label()]
    again = _as_read(flow.without(back, arcs, set(), vectors), tmp_path, "again.lib")
    assert all(c.passed for c in ccs_ceff.check_written(SETUP, again, STATES, back))


def test_as_written_a_sibling_without_vectors_fails_its_group_without_when(monkeypatch, tmp_path):
    """A group with when written without vectors (its slews equal the sibling's): the slew reported
    for the group without when now moves with the NLDM tables (timed from NLDM), so that group
    fails, and the flow leaves the sibling out, not the vectors of the group that was right."""
    cell = _cell(when_slew=1.0, when_vectors=False)
    _stub(monkeypatch, tmp_path, cell)
    back = _as_read(cell, tmp_path)
    cs = ccs_ceff.check_written(SETUP, back, STATES, back)
    bad = [c for c in cs if not c.passed]
    assert bad and {c.detail["arc"] for c in bad} == {"B1->Y negative_unate"}
    assert all(c.detail["timed_from"] == "NLDM" for c in bad)
    arcs, vectors, rows = flow.as_written_left_out(bad, back)
    sib = next(a for a in back.arcs if a.when)
    assert arcs == {sib.key()} and not vectors
    assert rows[0]["item"].startswith("its group without when, B1->Y negative_unate, timed with it as written")


def test_a_group_without_vectors_is_judged_not_a_crash(monkeypatch, tmp_path):
    """The case that stopped the main job at ss (B1->Y when !A1&A2 with no output_current_fall
    vectors): ccs_ceff's diagnosis and §10.2/§10.3 run on the other groups; the flow lists the
    missing vectors with the characterisation's reason."""
    cell = _cell(when_slew=1.0)
    g = next(a for a in cell.arcs if a.when)
    del g.ccs["output_current_fall"]
    cell.notes["ccs"][f"{g.label()} fall"] = {"error": "no grid within the margin (recorded case)"}
    _stub(monkeypatch, tmp_path, cell)
    rows = ccs_ceff.plan(cell, STATES)
    assert rows and not any(r["arc"] is g and r["o_edge"] == "fall" for r in rows)
    assert any(r["arc"] is g and r["o_edge"] == "rise" for r in rows)
    ccs_ceff.check_cell(SETUP, cell, STATES)                       # no GateError

    monkeypatch.setattr(playback, "run_many", lambda setup, groups, name: {
        k: [Result(delay=0.1, transition=0.05, charges=[0.001]) for _ in pts] for k, pts in groups.items()})
    got = playback.ccs_charge(SETUP, cell, cell, STATES)
    assert got and not any(c.detail["arc"] == g.label() and c.detail["table"] == "output_current_fall" for c in got)
    keys, vrows = flow.vectors_not_built(cell)
    assert keys == {g.key()}
    assert [(r["kind"], r["name"], r["not_built"]) for r in vrows] == [
        ("output_current_fall vectors of arc", g.label(), "no grid within the margin (recorded case)")]


def test_a_cell_without_any_vector_has_no_charge_check():
    cell = SYN.make_cell("none")
    for a in cell.arcs:
        a.states = ["A00"]
    assert playback.ccs_charge(SETUP, cell, cell, STATES) == []


# ---- pin capacitances ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", [1, -1])
def test_pin_cap_check_just_past_each_side(side):
    lim = spec.limits()["playback"]["ccs_charge_rel"]
    direct = 0.00231
    assert pin_cap.pin_cap_check("x", direct * (1 + side * 0.99 * lim), direct).passed
    assert not pin_cap.pin_cap_check("x", direct * (1 + side * 1.01 * lim), direct).passed
    with pytest.raises(core.GateError):
        pin_cap.pin_cap_check("x", direct, 0.0)
    with pytest.raises(core.GateError):
        pin_cap.pin_cap_check("x", float("nan"), direct)


def test_pin_cap_largest_both_orders():
    from obtrace.direct import Point
    p = Point("A1", "Y", {}, "rise", "fall", 0.1, 0.01)
    small, big = Result(0, 0, [], input_charge=0.0036), Result(0, 0, [], input_charge=-0.0045)
    rows = [("A1", "rise", p), ("A1", "rise", p)]
    assert pin_cap.largest(rows, [small, big], 1.8) == {("A1", "rise"): pytest.approx(0.0025)}
    assert pin_cap.largest(rows, [big, small], 1.8) == {("A1", "rise"): pytest.approx(0.0025)}


def _stub_pincap(monkeypatch, cell, plant=None):
    """Direct runs whose largest charge per pin edge is the written capacitance times VDD (at the
    last load of the first state), a smaller one elsewhere; plant(pin, edge) may scale it."""
    def run_many(setup, groups, name):
        out = {}
        for key, pts in groups.items():
            rs = []
            for k, p in enumerate(pts):
                c = getattr(cell.pins[p.related_pin], f"{p.in_edge}_capacitance")
                if plant:
                    c *= plant(p.related_pin, p.in_edge)
                last = p.load == pts[-1].load
                rs.append(Result(0.1, 0.05, [], input_charge=c * setup.vpwr * (1.0 if last else 0.9)))
            out[key] = rs
        return out
    monkeypatch.setattr(pin_cap, "run_many", run_many)


def test_pin_cap_all_agree(monkeypatch):
    cell = SYN.make_cell("none")
    for a in cell.arcs:
        a.states = ["A00"]
    for p in ("A1", "A2", "B1"):                  # capacitance: the mean of rise and fall
        pin = cell.pins[p]
        pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
    _stub_pincap(monkeypatch, cell)
    cs = pin_cap.check_cell(SETUP, cell, STATES)
    assert len(cs) == 9 and all(c.passed for c in cs)


@pytest.mark.parametrize("side", [1, -1])
def test_pin_cap_one_pin_edge_fails_alone(monkeypatch, side):
    """B1's falling charge moved just past the bound: fall_capacitance of B1 fails, and the mean
    (capacitance) moves by half as much and stays inside; nothing else fails."""
    lim = spec.limits()["playback"]["ccs_charge_rel"]
    cell = SYN.make_cell("none")
    for a in cell.arcs:
        a.states = ["A00"]
    for p in ("A1", "A2", "B1"):
        pin = cell.pins[p]
        pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
    f = 1 / (1 - side * 1.01 * lim)               # model = direct x (1 - side 1.01 lim)
    _stub_pincap(monkeypatch, cell, plant=lambda pin, e: f if (pin, e) == ("B1", "fall") else 1.0)
    cs = pin_cap.check_cell(SETUP, cell, STATES)
    bad = [c for c in cs if not c.passed]
    assert [(c.detail["pin_name"], c.detail["pin_attr"]) for c in bad] == [("B1", "fall_capacitance")]
    assert 1.0 < bad[0].value / bad[0].limit < 1.02


# ---- max_capacitance / max_transition, misses, samples ------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_limits_checks_take_the_least_last_index(reverse):
    """Two groups on unequal grids, in both orders: max_capacitance and max_transition must be the
    least last index of the two; the greatest fails."""
    cell = SYN.make_cell("none")
    a = cell.arcs[1]
    for t in a.tables.values():
        t.index_1 = t.index_1[:-1] + [t.index_1[-1] * 0.8]
        t.index_2 = t.index_2[:-1] + [t.index_2[-1] * 0.7]
    if reverse:
        cell.arcs.reverse()
    least_c = min(x.tables["cell_rise"].index_2[-1] for x in cell.arcs)
    least_s = min(x.tables["cell_rise"].index_1[-1] for x in cell.arcs)
    most_c = max(x.tables["cell_rise"].index_2[-1] for x in cell.arcs)
    cell.pins["Y"].max_capacitance, cell.pins["Y"].max_transition = least_c, least_s
    assert all(c.passed for c in limits.check_cell(cell))
    cell.pins["Y"].max_capacitance = most_c
    bad = [c for c in limits.check_cell(cell) if not c.passed]
    assert [c.detail["pin_attr"] for c in bad] == ["max_capacitance"]


def test_a_miss_on_the_written_file_raises_naming_it(tmp_path):
    ok = core.Check("9.2", "c B1->Y cell_rise at slew 0.1", 0.01, 0.02, True)
    bad = core.Check("9.2", "c A2->Y cell_rise at slew 0.3", 0.03, 0.02, False)
    written.misses([ok], tmp_path / "x.lib")
    with pytest.raises(written.WrittenError, match=r"x.lib: 1 written entry misses a gate: §9.2 c A2->Y cell_rise"):
        written.misses([ok, bad], tmp_path / "x.lib")


def test_an_entry_the_samples_hold_and_the_run_left_out_fails(monkeypatch, tmp_path):
    """The committed sample holds B1's receiver tables and A1's vectors; a run whose written
    library lacks them fails naming them; the same library passes."""
    monkeypatch.setattr(written, "SAMPLES", tmp_path / "samples")
    cell = SYN.make_cell("3x3")
    name = cell.name
    writer.write_cell(cell, written.sample_path("tt", "c", name))
    written.hold_samples(reader.read_cell(written.sample_path("tt", "c", name), name, view="c", corner="tt"), "tt", "c")
    less = copy.deepcopy(cell)
    less.pins["B1"].receiver = {}
    next(a for a in less.arcs if a.related_pin == "A1").ccs = {}
    back = reader.read_cell(writer.write_cell(less, tmp_path / "less.lib"), name, view="c", corner="tt")
    gone = written.against_samples(back, "tt", "c")
    assert "receiver_capacitance1_rise of pin B1" in gone
    assert "output_current_fall of A1->Y negative_unate" in gone and len(gone) == 6
    with pytest.raises(written.WrittenError, match="holds 6 entries that this run left out"):
        written.hold_samples(back, "tt", "c")


# ---- writer bugs planted in a copy: the main job's stage fails ----------------------------------

PATCHES = spec.REPO / "tests" / "patches"


def _patched(tmp_path: Path, name: str) -> Path:
    """A copy of the project with tests/patches/<name> applied."""
    return copy_with(tmp_path, PATCHES / name)


def _run(dst: Path, tmp_path: Path, corner: str, code: str) -> dict:
    """Run code in the copy with a build folder of its own in which the main run's direct and
    sense runs are linked (reused, not run again); its last output line is JSON."""
    build = tmp_path / "build"
    here = Corner.of(corner)
    for sub in ("direct", "sense"):
        for src in here.folder.glob(f"*/*/{sub}"):      # each unit's direct and sense runs
            link = build / src.relative_to(spec.build_dir())
            link.parent.mkdir(parents=True, exist_ok=True)
            os.symlink(src, link)
    head = textwrap.dedent(f"""
        import json
        from pathlib import Path
        import obtrace
        assert Path(obtrace.__file__).resolve().is_relative_to(Path({str(dst)!r}).resolve())
    """)
    env = dict(os.environ, PYTHONPATH=str(dst), OBTRACE_BUILD=str(build), OBTRACE_SPEC_DIR=str(spec.spec_dir()))
    proc = subprocess.run([sys.executable, "-c", head + textwrap.dedent(code)], env=env, text=True,
                          capture_output=True, cwd=dst)
    assert proc.returncode == 0, f"the patched copy failed to run (not a catch):\n{proc.stderr[-3000:]}"
    return json.loads(proc.stdout.strip().splitlines()[-1])


@pytest.mark.tools
@pytest.mark.slow
def test_a_writer_that_scales_cell_rise_makes_the_run_fail(main_run, tmp_path):
    """tests/patches/writer-cell-rise-scaled.patch (a deliberate test bug: cell_rise written 1.08
    times what was characterised) applied to a copy; the copy runs the main job's stage that
    writes and judges a view (flow.write_view) on the main run's candidate of the plain view, with
    the main run's direct runs: the stage must end in a WrittenError naming cell_rise and §9.2,
    not in a longer unmet list."""
    dst = _patched(tmp_path, "writer-cell-rise-scaled.patch")
    corner, cell, view = main_run["corner"], main_run["cell"], "plain"
    vr = main_run["views"][view]
    checks = tmp_path / "checks.json"
    checks.write_text(json.dumps(vr["checks"]))
    char_json = Corner.of(corner).unit(cell, view).characterised()
    netlist = Corner.of(corner).unit(cell, view).netlist
    got = _run(dst, tmp_path, corner, f"""
        from obtrace import flow
        from obtrace.model import Cell
        from obtrace.char.decks import Setup
        from obtrace.char.characterise import model_lib
        from obtrace.gates.written import WrittenError
        notes = Cell.from_json(Path({str(char_json)!r}))
        back = flow.read_back(notes, Path({vr['candidate']!r}), {corner!r})
        setup = Setup({cell!r}, {view!r}, {corner!r}, Path({str(netlist)!r}), model_lib(),
                      estimates=notes.notes.get("estimates"))
        vr = {{"checks": json.loads(Path({str(checks)!r}).read_text())}}
        try:
            flow.write_view(setup, back, back, vr, {corner!r})
            print(json.dumps({{"raised": None}}))
        except WrittenError as e:
            print(json.dumps({{"raised": str(e)}}))
    """)
    assert got["raised"], "the written library with cell_rise scaled by 1.08 passed every gate"
    assert "§9.2" in got["raised"] and "cell_rise" in got["raised"], got["raised"]


@pytest.mark.tools
@pytest.mark.slow
def test_a_writer_that_inverts_the_function_fails_the_function_check(main_run, tmp_path):
    """tests/patches/writer-function-inverted.patch (a deliberate test bug: each output's function
    written inverted, the groups' senses unchanged) applied to a copy; the main run's written
    library of the c view written again by the copy and read back: the function check against
    ngspice's truth table fails on Y, at every input combination; the sense check still passes
    (what the bug leaves alone), so only the function check catches it."""
    dst = _patched(tmp_path, "writer-function-inverted.patch")
    corner, cell, view = main_run["corner"], main_run["cell"], "c"
    lib = main_run["views"][view]["liberty"]
    netlist = Corner.of(corner).unit(cell, view).netlist
    got = _run(dst, tmp_path, corner, f"""
        from obtrace import kit
        from obtrace.char.decks import Setup
        from obtrace.char.characterise import model_lib
        from obtrace.gates import pins, sense
        from obtrace.liberty.reader import read_cell
        from obtrace.liberty.writer import write_cell
        out = write_cell(read_cell(Path({lib!r}), {cell!r}, view={view!r}, corner={corner!r}),
                         Path({str(tmp_path / "inverted.lib")!r}))
        back = read_cell(out, {cell!r}, view={view!r}, corner={corner!r})
        setup = Setup({cell!r}, {view!r}, {corner!r}, Path({str(netlist)!r}), model_lib())
        table = sense.simulated_table(setup)
        rows = [c.row() for c in pins.function_checks(back, kit.cell_pins({cell!r}).inputs, table)]
        rows += [c.row() for c in sense.check_cell(setup, back, table)]
        print(json.dumps({{"function": back.pins["Y"].function, "rows": rows}}))
    """)
    assert got["function"].startswith("!("), got["function"]
    fn = [r for r in got["rows"] if r["detail"]["table"] == "function"]
    assert len(fn) == 1 and not fn[0]["passed"] and fn[0]["value"] == 8
    assert all(r["passed"] for r in got["rows"] if r["detail"]["table"] == "timing_sense")


# ---- function and pg_pin ------------------------------------------------------------------------

def _table_of(fn: str, inputs: list[str]) -> dict:
    from itertools import product
    from obtrace.function import Function
    f = Function(fn)
    return {"Y": {v: int(bool(f(dict(zip(inputs, v))))) for v in product((0, 1), repeat=len(inputs))}}


def test_function_against_the_truth_table():
    """The written function against a truth table: equal passes; one combination flipped fails
    with that one combination; an inverted function fails at all eight."""
    cell = SYN.make_cell("none")
    inputs = ["A1", "A2", "B1"]
    table = _table_of(cell.pins["Y"].function, inputs)
    assert all(c.passed for c in pins_mod.function_checks(cell, inputs, table))
    table["Y"][(1, 1, 0)] ^= 1
    [c] = pins_mod.function_checks(cell, inputs, table)
    assert not c.passed and c.detail["disagree"] == ["A11A21B10"]
    cell.pins["Y"].function = f"!({cell.pins['Y'].function})"
    [c] = pins_mod.function_checks(cell, inputs, _table_of(SYN.make_cell("none").pins["Y"].function, inputs))
    assert not c.passed and c.value == 8
    del table["Y"][(0, 0, 0)]
    with pytest.raises(core.GateError, match="no simulated value"):
        pins_mod.function_checks(cell, inputs, table)


def _pg_netlist(tmp_path: Path, swap: bool = False) -> Path:
    """A netlist of a21oi_1's ports with one p- and one n-channel device (written by this test):
    VPWR on the p device's source, VGND on the n device's, VPB and VNB their bodies; swap puts
    VPB on the p device's source and VPWR on its body."""
    pwr, pb = ("VPB", "VPWR") if swap else ("VPWR", "VPB")
    p = tmp_path / "pg.spice"
    p.write_text(f".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y\n"
                 f"X0 Y A1 {pwr} {pb} sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                 f"X1 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    return p


def test_pg_pins_against_the_netlist_and_the_lef(tmp_path):
    cell = SYN.make_cell("none")
    [ok] = pins_mod.pg_pin_checks(cell, _pg_netlist(tmp_path))
    assert ok.passed, ok.detail
    [bad] = pins_mod.pg_pin_checks(cell, _pg_netlist(tmp_path, swap=True))
    assert not bad.passed and any(w.startswith("VPWR: primary_power") for w in bad.detail["disagree"])
    cell.pg_pins["VPB"]["pg_type"] = "pwell"
    [bad] = pins_mod.pg_pin_checks(cell, _pg_netlist(tmp_path))
    assert not bad.passed and any(w.startswith("VPB: pwell") for w in bad.detail["disagree"])
    del cell.pg_pins["VNB"]
    [bad] = pins_mod.pg_pin_checks(cell, _pg_netlist(tmp_path))
    assert any("VNB: a GROUND pin of the LEF without a pg_pin group" in w for w in bad.detail["disagree"])
