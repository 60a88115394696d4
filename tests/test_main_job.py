"""The main job's gates in CI (obtrace specification §9, §10, §13): a21oi_1 in plain, c, cc and rcc,
the parallel met1 pair, one path, corner tt.

An accuracy gate that misses on the path fails CI. An arc or receiver table that misses is left
out of the written library and stands on the unmet list with its error; CI fails if a written
library holds one, or if any gate could not run.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from obtrace import kit, spec
from obtrace.char.decks import Setup
from obtrace.char.characterise import model_lib
from obtrace.direct import Point, run as direct_run
from obtrace.gates import kit_median
from obtrace.gates.unseen import in_edge_for
from obtrace.liberty.reader import read_cell
from obtrace.units import Corner

pytestmark = [pytest.mark.tools, pytest.mark.slow]

GATES = ("9.1", "9.2", "10.1", "10.2", "10.3")


def _views(main_run):
    return list(main_run["views"])


def test_every_view_was_built(main_run, library_cfg):
    assert _views(main_run) == list(library_cfg["views"])
    for v, vr in main_run["views"].items():
        assert vr["lvs"] == "match"
        assert Path(vr["liberty"]).is_file()


def test_every_gate_ran_in_every_view(main_run):
    for v, vr in main_run["views"].items():
        for g in GATES:
            assert any(c["gate"] == g for c in vr["checks"]), f"gate §{g} did not run in view {v}"
        for name, p in vr["paths"].items():
            if p["timed"]:
                assert len(p["checks"]) == 2, f"path {name} not timed on both edges in view {v}"
            else:
                assert p["absent_arcs"] and p["why"], f"path {name} in view {v}: not timed, and no reason"
                assert not set(p["absent_arcs"]) & set(vr["arcs_written"])
        for c in vr["checks"] + [c for p in vr["paths"].values() for c in p.get("checks", [])]:
            assert np.isfinite(c["value"]) and np.isfinite(c["limit"]), c["item"]


def test_path_gate_holds_in_every_view(main_run):
    """§9.3 is an accuracy gate: a miss fails CI. A path is timed wherever the written library
    holds its arcs; where it does not, it stands on the unmet list."""
    timed = [p for v in main_run["views"].values() for p in v["paths"].values() if p["timed"]]
    assert timed, "no path was timed in any view"
    misses = [c for p in timed for c in p["checks"] if not c["passed"]]
    assert not misses, "; ".join(f"{c['item']}: {c['value']:.4g} > {c['limit']:.4g}" for c in misses)


def test_written_libraries_hold_no_arc_that_missed(main_run):
    for v, vr in main_run["views"].items():
        written = read_cell(Path(vr["liberty"]), main_run["cell"], view=v, corner=main_run["corner"])
        held = {a.label(): a for a in written.arcs}
        assert set(held) == set(vr["arcs_written"])
        rows = {(r["kind"], r["name"]) for r in vr["left_out"]}
        for c in vr["checks"]:
            if c["passed"]:
                continue
            d = c["detail"]
            if "pin" in d:
                assert ("receiver", f"{d['pin']} {d['edge']}") in rows, c["item"]
                assert f"receiver_capacitance1_{d['edge']}" not in written.pins[d["pin"]].receiver
            elif c["gate"] in ("10.2", "10.3") or d["table"].startswith("ccs_ceff"):
                assert d["arc"] not in held or not held[d["arc"]].ccs, \
                    f"view {v}: {d['arc']} is written with the vectors that missed {c['item']}"
            else:
                assert d["arc"] not in held, f"view {v}: {d['arc']} is written but missed {c['item']}"
                assert ("arc", d["arc"]) in rows
        # §9.1 judged again on the values as written
        checks, _ = kit_median.check_cell(written, main_run["corner"])
        assert all(c.passed for c in checks), [c.item for c in checks if not c.passed]


def test_left_out_rows_name_their_error(main_run):
    """Each row left out names an error past its limit, or says why it missed inside it (timed
    from NLDM under ccs_ceff: a failed check whatever its error), or says why it was not built."""
    for v, vr in main_run["views"].items():
        for row in vr["left_out"]:
            if row.get("not_built"):
                assert row["item"] == "not built" and row["not_built"].strip(), row
            elif row.get("timed_from") == "NLDM":
                assert "timed from NLDM" in row["item"] and row["ratio"] >= 1.0, row
            else:
                assert row["value"] > row["limit"], row


def test_liberty_size_and_samples(main_run, limits):
    for v, vr in main_run["views"].items():
        assert 0 < vr["bytes"] < limits["liberty"]["max_file_bytes"]
    for v in limits["views"]["extracted"]:
        sample = spec.REPO / "samples" / main_run["corner"] / v / f"{main_run['cell']}.lib"
        assert sample.is_file(), f"committed sample missing: {sample}"
        fresh = read_cell(Path(main_run["views"][v]["liberty"]), main_run["cell"], view=v, corner=main_run["corner"])
        kept = read_cell(sample, main_run["cell"], view=v, corner=main_run["corner"])
        assert {a.label() for a in fresh.arcs} == {a.label() for a in kept.arcs}, \
            f"sample {sample} holds other arcs than this run wrote: regenerate it"
        for a in fresh.arcs:
            b = next(x for x in kept.arcs if x.key() == a.key())
            for t in a.tables:
                assert np.allclose(a.tables[t].array(), b.tables[t].array(), rtol=1e-3), (v, a.label(), t)


def test_samples_carry_the_vectors_written(main_run, limits):
    """The committed samples hold the same output_current groups as this run wrote."""
    for v in limits["views"]["extracted"]:
        sample = spec.REPO / "samples" / main_run["corner"] / v / f"{main_run['cell']}.lib"
        kept = read_cell(sample, main_run["cell"], view=v, corner=main_run["corner"])
        held = sorted(f"{a.label()} {n.rsplit('_', 1)[1]}" for a in kept.arcs for n in a.ccs)
        assert held == main_run["views"][v]["vectors_written"], f"sample {sample}: regenerate it"


def _ccs_checks(vr, label, o_edge):
    return [c for c in vr["checks"] if c["gate"] == "9.2"
            and str(c["detail"].get("table", "")).startswith("ccs_ceff")
            and c["detail"]["arc"] == label and c["detail"]["o_edge"] == o_edge]


def test_every_vector_written_was_timed_from_the_vectors_and_passed(main_run):
    """§9.2 under ccs_ceff: each arc edge whose vectors are in a written library was timed by
    OpenSTA from them at every point (scaling the NLDM tables moved nothing) and passed, at points
    that include the last interval of both axes of its own vector grid; §10.2 and §10.3 (delay
    and slew, from a reference_time above 0) held on every vector of its grid."""
    for v, vr in main_run["views"].items():
        for key in vr["vectors_written"]:
            label, o_edge = key.rsplit(" ", 1)
            mine = _ccs_checks(vr, label, o_edge)
            assert mine, f"{v} {key}: written but not timed under ccs_ceff"
            bad = [c["item"] for c in mine if not (c["passed"] and c["detail"]["timed_from"] == "output_current")]
            assert not bad, bad
            rec = vr["ccs"][key]
            s, y = rec["index_1"], rec["index_2"]
            assert any(s[-2] < c["detail"]["slew_ns"] < s[-1] and y[-2] < c["detail"]["load_pf"] < y[-1]
                       for c in mine), f"{v} {key}: no point in the last interval of both axes"
            charge = [c for c in vr["checks"] if c["gate"] == "10.2" and c["detail"]["arc"] == label
                      and c["detail"]["table"] == f"output_current_{o_edge}"]
            assert len(charge) == rec["size"][0] * rec["size"][1], f"{v} {key}: not every vector charged"
            assert all(c["passed"] for c in charge)
            played = [c for c in vr["checks"] if c["gate"] == "10.3" and c["detail"]["arc"] == label
                      and c["detail"]["table"] == f"output_current_{o_edge}"]
            assert len(played) == 2 * len(charge), f"{v} {key}: not every vector played back"
            assert sum(c["detail"]["quantity"] == "delay" for c in played) == len(charge)
            assert all(c["passed"] and c["detail"]["reference_time"] > 0 for c in played)


def test_every_arc_edge_has_its_vectors_or_a_row_that_says_why(main_run):
    """No vector group goes missing silently: an arc edge of a written arc either has its
    vectors in the library or stands among the rows left out (§9.5, §6.3), by arc."""
    for v, vr in main_run["views"].items():
        named = {r["name"] for r in vr["left_out"] if "vectors" in r["kind"]}
        for label in vr["arcs_written"]:
            for o_edge in ("rise", "fall"):
                assert f"{label} {o_edge}" in vr["vectors_written"] or label in named, (v, label, o_edge)


def test_path_stages_say_which_model_timed_them(main_run):
    """Each cell stage of a timed path records whether OpenSTA timed it from the vectors or from
    NLDM (by the NLDM-scaling proof); a stage of a cell whose arc edge has no vectors in the
    library is NLDM."""
    for v, vr in main_run["views"].items():
        for p in vr["paths"].values():
            if not p["timed"]:
                continue
            for edge, fig in p["figures"].items():
                cells = [st for st in fig["sta_stages"] if st["kind"] == "cell"]
                assert len(cells) == 2
                assert all(st["timed_from"] in ("output_current", "NLDM") for st in cells)


def test_receiver_playback_ran_at_both_drives_and_misses_say_why(main_run):
    """§10.1 ran for every input pin edge at the fixed drive and at one whose time constant is
    near the slew; every receiver left out names its error and what the pin measured."""
    for v, vr in main_run["views"].items():
        seen = {(c["detail"]["pin"], c["detail"]["edge"], c["detail"]["drive"])
                for c in vr["checks"] if c["gate"] == "10.1"}
        pins = {(p, e) for p, e, _ in seen}
        assert len(pins) == 6, (v, pins)
        assert seen == {(p, e, d) for p, e in pins for d in ("fixed", "tau")}
        for r in vr["left_out"]:
            if r["kind"] == "receiver":
                assert r["value"] > r["limit"] and "under this drive the pin took" in r["reason"], r


def test_the_ccs_column_comes_from_the_vectors(main_run):
    """Stripping the vectors changes the ccs_ceff figure of a path one of whose stages OpenSTA
    timed from them; where every stage was timed from NLDM the two runs agree (ccs_ceff's
    fallback is the NLDM calculator). At least one path has a stage timed from the vectors."""
    from_vectors = 0
    for v, vr in main_run["views"].items():
        for name, p in vr["paths"].items():
            if not p["timed"]:
                continue
            for edge, fig in p["figures"].items():
                models = {st["timed_from"] for st in fig["sta_stages"] if st["kind"] == "cell"}
                if "output_current" in models:
                    from_vectors += 1
                    assert abs(fig["sta_ns"] - fig["nldm_ns"]) > 1e-6, (v, name, edge)
                else:
                    assert fig["sta_ns"] == pytest.approx(fig["nldm_ns"], abs=2e-6), (v, name, edge)
    assert from_vectors, "no path stage was timed from the vectors"


def test_yosys_mapped_every_library_to_the_cell_alone(main_run):
    for v, vr in main_run["views"].items():
        assert vr["yosys"] and set(vr["yosys"]) == {main_run["cell"]}, vr["yosys"]


def test_sdf_read_back(main_run):
    for v, vr in main_run["views"].items():
        for p in vr["paths"].values():
            if p["timed"]:
                assert p["sdf_max_diff_ns"] <= 1e-5


def test_same_total_c(main_run, limits):
    rel = limits["views"]["same_total_c_rel"]
    for net, by_view in main_run["same_total_c"].items():
        ref = by_view["cc"]
        for view, value in by_view.items():
            assert abs(value - ref) <= rel * abs(ref), (net, view)


def test_pair_coupling_reported_as_magic_and_spef(main_run):
    cr = main_run["pair"]["coupling"]
    for view in ("cc", "rcc"):
        assert cr["spef_fF"][view] == pytest.approx(cr["magic_fF"][view], rel=1e-3)
    assert cr["spef_fF"]["c"] == 0.0
    assert cr["magic_fF"]["cc"] > 0


def test_model_files_recorded(main_run, limits):
    m = main_run["models"]
    assert m["chosen"] in limits["kit"]["models"]
    assert set(m["kit_median"]) == set(limits["kit"]["models"])


# ---- independent simulations of Liberty entries not covered by a gate -------------------------


def _setup(main_run, view):
    cell = main_run["cell"]
    net = Corner.of(main_run["corner"]).unit(cell, view).netlist
    return Setup(cell, view, main_run["corner"], net.resolve(), model_lib())


def _sensitising(function: str, inputs: list[str], pin: str) -> list[dict]:
    from obtrace.sta.logic import sensitising_states

    return sensitising_states(function, inputs, pin)


@pytest.mark.parametrize("view", ["plain", "c"])
def test_timing_sense_and_function_against_direct_runs(main_run, view):
    """Each written arc's function and sense against direct runs: driving its related pin in every
    side-input state that the written function says sensitises it moves the output the way the
    written timing_sense says (a wrong sense or function finds no crossing and fails), and the
    largest delay over those states is the written table's at a grid point, within §9.2's bound."""
    from obtrace.gates.core import unseen_check

    cell = read_cell(Path(main_run["views"][view]["liberty"]), main_run["cell"], view=view, corner=main_run["corner"])
    assert cell.arcs, f"view {view} holds no arc to check"
    s = _setup(main_run, view)
    pins = kit.cell_pins(main_run["cell"])
    points, keys = [], []
    for arc in cell.arcs:
        if arc.when:
            continue
        func = cell.pins[arc.pin].function
        states = _sensitising(func, pins.inputs, arc.related_pin)
        assert states, f"{arc.label()}: the written function sensitises no state"
        for o_edge in ("rise", "fall"):
            t = arc.tables[f"cell_{o_edge}"]
            for st in states:
                points.append(Point(arc.related_pin, arc.pin, st, in_edge_for(arc, o_edge), o_edge,
                                    t.index_1[2], t.index_2[2]))
                keys.append((arc, o_edge))
    res = direct_run(s, points, f"sense-{view}")
    worst = {}
    for (arc, o_edge), r in zip(keys, res):
        k = (arc.label(), o_edge)
        worst[k] = max(worst.get(k, 0.0), r.delay)
    for arc in cell.arcs:
        if arc.when:
            continue
        for o_edge in ("rise", "fall"):
            model = arc.tables[f"cell_{o_edge}"].values[2][2]
            c = unseen_check(f"{view} {arc.label()} cell_{o_edge} at grid point (2, 2)", model,
                             worst[(arc.label(), o_edge)])
            assert c.passed, (c.item, c.detail)


def test_pin_capacitance_judged_against_direct_runs_in_every_view(main_run):
    """The main job judges rise_capacitance, fall_capacitance and capacitance of every input pin of
    each written library against direct runs (gates.pin_cap: every sensitising state and load,
    both edges, decks built apart from the characterisation's; planted cases in
    tests/test_written.py): each view holds all nine checks, each passed, within 2%."""
    pins = kit.cell_pins(main_run["cell"]).inputs
    want = {(p, a) for p in pins for a in ("rise_capacitance", "fall_capacitance", "capacitance")}
    for v, vr in main_run["views"].items():
        got = [c for c in vr["written_checks"] if c["gate"] == "6.2" and "pin_name" in c["detail"]
               and c["detail"]["pin_attr"] in ("rise_capacitance", "fall_capacitance", "capacitance")]
        assert {(c["detail"]["pin_name"], c["detail"]["pin_attr"]) for c in got} == want, v
        assert all(c["passed"] and c["value"] <= 0.02 and c["detail"]["direct_pf"] > 0 for c in got), v


def test_max_capacitance_and_transition_are_the_last_indices(main_run):
    """§6.2: each output's max_capacitance and max_transition are the last index_2 and index_1
    characterised: the reference grids' last values (the least over the output's arcs)."""
    for v, vr in main_run["views"].items():
        cell = read_cell(Path(vr["liberty"]), main_run["cell"], view=v, corner=main_run["corner"])
        pins = kit.cell_pins(main_run["cell"])
        for pin in cell.pins.values():
            if pin.direction != "output":
                continue
            grids = [kit.ref_grid(main_run["corner"], main_run["cell"], p, pin.name, t)
                     for p in pins.inputs for t in ("cell_rise", "cell_fall")]
            assert pin.max_capacitance == pytest.approx(min(g[1][-1] for g in grids))
            assert pin.max_transition == pytest.approx(min(g[0][-1] for g in grids))
            for a in cell.arcs:
                if a.pin == pin.name:
                    assert pin.max_capacitance == pytest.approx(a.tables["cell_rise"].index_2[-1])


def test_report_holds_no_machine_path(main_run, tmp_path):
    """The report written from this run names no folder of this machine (the repository, the
    build folder, the temporary folder, the kit's root)."""
    import os
    import tempfile
    from obtrace import report, spec
    text = report.write_report(main_run["corner"], out=tmp_path / "report.md").read_text()
    for root in (str(spec.REPO), str(spec.build_dir()), tempfile.gettempdir(), os.environ["PDK_ROOT"]):
        assert root not in text, root
