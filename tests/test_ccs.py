"""The output current vectors of obtrace.char.ccs: the emulation of OpenSTA's interpolation, the
grid choice, the vectors' times and currents, and (with OpenSTA) the proof that a point was timed
from the vectors (gates.ccs_ceff, sta.arcs).

The sweeps here are made up by the formulas below (smooth functions of slew and load); no value
is copied from a shipped library."""
from __future__ import annotations

import copy
import math

import numpy as np
import pytest

from obtrace import spec
from obtrace.char import ccs, fit
from obtrace.gates import ccs_ceff
from obtrace.liberty import select
from obtrace.sta.runner import SAME_NS
from obtrace.liberty.writer import write_copy
from obtrace.tools import write_atomic

PCT = [0.1, 20.0, 50.0, 80.0, 90.0, 99.0]
TH = (50.0, 20.0, 80.0)
VDD = 1.8
ACC = spec.limits()["accuracy"]


def _sweep(bend: float = 1.0) -> ccs.EdgeSweep:
    """A made-up sweep over 9 slews and 10 loads: delay and transition bend in both axes."""
    slews = [0.01 * 150 ** (k / 8) for k in range(9)]
    loads = [0.00015 * 520 ** (k / 9) for k in range(10)]
    s, c = np.meshgrid(slews, loads, indexing="ij")
    delay = 0.02 + 0.25 * s + 5.0 * c + bend * 0.03 * np.sqrt(s) + 0.8 * s * c
    trans = 0.015 + 0.2 * s + 9.0 * c + bend * 0.02 * np.sqrt(c)
    # level times: an output ramp shaped like 1-(1+u)e^-u about its 50% time
    shape = np.array([-1.2, -0.5, 0.0, 0.6, 0.9, 3.0])      # per level, in units of the span
    levels = delay[:, :, None] + trans[:, :, None] * shape[None, None, :] / 1.1
    states = [["A11" for _ in loads] for _ in slews]
    return ccs.EdgeSweep(slews, loads, delay, trans, levels, states)


# ---- the emulation --------------------------------------------------------------------------


def test_emulation_is_bilinear_off_the_grid_and_in_the_last_interval():
    """On a grid whose corners all differ, the emulation at points off the grid in both axes,
    and in the last interval of each, equals the bilinear formula written out here."""
    gs, gl = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    nodes = np.array([[1.0, 2.0, 4.0], [1.5, 3.1, 5.9], [2.2, 4.4, 9.7]])

    def worked_out(x, y):
        a = 0 if x <= gs[1] else 1
        b = 0 if y <= gl[1] else 1
        fx = (x - gs[a]) / (gs[a + 1] - gs[a])
        fy = (y - gl[b]) / (gl[b + 1] - gl[b])
        return ((1 - fx) * (1 - fy) * nodes[a, b] + fx * (1 - fy) * nodes[a + 1, b]
                + (1 - fx) * fy * nodes[a, b + 1] + fx * fy * nodes[a + 1, b + 1])

    xs, ys = [0.05, 0.7], [0.004, 0.06]          # the second of each in the last interval
    got = ccs.emulate(gs, gl, nodes, xs, ys)
    for i, x in enumerate(xs):
        for j, y in enumerate(ys):
            assert got[i, j] == pytest.approx(worked_out(x, y), rel=1e-12)
    assert len({got[0, 0], got[0, 1], got[1, 0], got[1, 1]}) == 4


def test_misfit_takes_the_larger_of_delay_and_slew_error():
    sw = _sweep()
    g_s, g_l = [sw.slews[0], sw.slews[-1]], [sw.loads[0], sw.loads[-1]]
    d = sw.delay[np.ix_([0, -1], [0, -1])]
    t = sw.transition[np.ix_([0, -1], [0, -1])]
    both = ccs.misfit(sw, g_s, g_l, d, t)
    only_d = np.abs(ccs.emulate(g_s, g_l, d, sw.slews, sw.loads) - sw.delay) / ccs.bound(sw.delay)
    only_t = np.abs(ccs.emulate(g_s, g_l, t, sw.slews, sw.loads) - sw.transition) / ccs.bound(sw.transition)
    assert np.allclose(both, np.maximum(only_d, only_t))
    assert np.any(only_d > only_t) and np.any(only_t > only_d)     # both terms decide somewhere


# ---- choosing the grid ----------------------------------------------------------------------


def test_grid_chosen_meets_the_margin_and_no_smaller_grid_does():
    sw = _sweep()
    g = ccs.choose_grid(sw)
    margin = float(ccs.cfg()["margin"])
    assert g.worst <= margin
    n = len(g.slews) * len(g.loads)
    x, y = np.asarray(sw.slews), np.asarray(sw.loads)
    bd, bs = ccs.bound(sw.delay), ccs.bound(sw.transition)
    for n1 in range(2, len(sw.slews) + 1):
        for n2 in range(2, len(sw.loads) + 1):
            if n1 * n2 < n:
                smaller = ccs.fit_grid(sw, ccs._knots(x, [(sw.delay.T, bd.T), (sw.transition.T, bs.T)], n1),
                                       ccs._knots(y, [(sw.delay, bd), (sw.transition, bs)], n2))
                assert smaller.worst > margin, (n1, n2)


def test_grid_spans_the_sweep_with_the_first_slew_just_below():
    sw = _sweep()
    g = ccs.choose_grid(sw)
    assert g.slews[0] < sw.slews[0] and g.slews[0] == pytest.approx(sw.slews[0] * 0.99, rel=1e-5)
    assert g.slews[-1] == pytest.approx(sw.slews[-1]) and g.loads[0] == pytest.approx(sw.loads[0])
    assert g.loads[-1] == pytest.approx(sw.loads[-1])


def test_grid_grows_when_asked():
    sw = _sweep()
    g = ccs.choose_grid(sw)
    big = ccs.choose_grid(sw, at_least=(len(g.slews) + 1, len(g.loads) + 1))
    assert len(big.slews) > len(g.slews) and len(big.loads) > len(g.loads)


def test_emulated_worst_is_the_largest_error_and_spots_are_off_the_grid():
    """The worst is the greatest misfit over the sweep (not the least), the spots come in
    decreasing order and none lies on a node."""
    sw = _sweep()
    g = ccs.fit_grid(sw, [0, 4, 8], [0, 5, 9])
    err = ccs.misfit(sw, g.slews, g.loads, g.delay, g.transition)
    assert g.worst == pytest.approx(float(err.max()))
    assert g.worst > float(np.median(err))
    ratios = [r for *_, r in g.spots]
    assert ratios == sorted(ratios, reverse=True)
    nodes = {(sw.slews[a], sw.loads[b]) for a in [0, 4, 8] for b in [0, 5, 9]}
    assert all((x, y) not in nodes for x, y, _ in g.spots)


def test_no_grid_within_reach_raises():
    sw = _sweep(bend=40.0)
    with pytest.MonkeyPatch.context() as mp:
        mp.setitem(ccs.cfg(), "max_grid", 2)
        with pytest.raises(ccs.CcsError, match="no vector grid"):
            ccs.choose_grid(sw)


# ---- the vectors ----------------------------------------------------------------------------


def _voltages(times, currents, load):
    """OpenSTA's integration of a vector (as the module doc reads its source): trapezoid from
    0 V at the first point, into the vector's own load."""
    v = [0.0]
    for k in range(1, len(times)):
        v.append(v[-1] + (currents[k] + currents[k - 1]) / 2 * (times[k] - times[k - 1]) / load)
    return v


@pytest.mark.parametrize("times", [
    [0.00853, 0.0136, 0.0199, 0.0271, 0.0325, 0.158],
    [-0.119, -0.0367, 0.00111, 0.0596, 0.0745, 0.321],     # needs added points (measured case)
])
def test_currents_put_the_thresholds_exactly(times):
    load = 0.004
    t, i = ccs.currents(times, PCT, load, VDD, TH)
    assert all(x >= 0 for x in i)
    assert all(a + b > 0 for a, b in zip(i, i[1:])), "a segment without charge"
    v = _voltages(t, i, load)
    assert all(b > a for a, b in zip(v, v[1:]))
    for p, tk in zip(PCT, times):
        k = t.index(tk)
        if p in TH:
            assert v[k] == pytest.approx(VDD * p / 100, rel=1e-9)
    assert v[-1] == pytest.approx(VDD * PCT[-1] / 100, rel=1e-3)


def test_node_times_hold_the_fitted_delay_and_span_and_the_measured_ends():
    lv = np.array([0.010, 0.020, 0.030, 0.045, 0.052, 0.090])
    t = ccs.node_times(lv, PCT, delay=0.032, span=0.027, th=TH)
    assert t[2] == pytest.approx(0.032)
    assert t[3] - t[1] == pytest.approx(0.027)
    assert t[0] == lv[0] and t[-1] == lv[-1]
    # a shift that would put the moved levels past a measured end moves the ends too
    t = ccs.node_times(lv, PCT, delay=0.095, span=0.027, th=TH)
    assert t[2] == pytest.approx(0.095) and t[-1] > 0.095 and np.all(np.diff(t) > 0)


def test_vectors_read_back_as_the_emulation_says():
    """Each vector, integrated as OpenSTA does, crosses the delay threshold at its node's fitted
    delay (less reference_time, the input ramp's crossing: slew x 50 / 60 as rounded) and spans
    the fitted slew between the slew thresholds, within the rounding of three digits; a vector's
    time less its reference_time is the rounded time from the crossing exactly."""
    sw = _sweep()
    g = ccs.choose_grid(sw)
    vecs = ccs.vectors(sw, g, "fall", VDD, TH)
    assert len(vecs) == len(g.slews) * len(g.loads)
    for k, v in enumerate(vecs):
        a, b = divmod(k, len(g.loads))
        assert v.reference_time == ccs.round_sig(v.index_1 * 50 / 60) > 0
        assert all(c <= 0 for c in v.currents)                                  # fall: negative
        volts = _voltages(v.times, [-c for c in v.currents], v.index_2)
        rel = [t - v.reference_time for t in v.times]
        assert all(float(f"{x:.12g}") == ccs.round_sig(x, 4) or float(f"{x:.12g}") == ccs.round_sig(x)
                   for x in rel)

        def at(level):
            return float(np.interp(VDD * level / 100, volts, rel))
        assert at(50) == pytest.approx(g.delay[a, b], rel=3e-3, abs=2e-5)
        assert at(80) - at(20) == pytest.approx(g.transition[a, b], rel=1e-2, abs=5e-5)


# ---- the proof that a point was timed from the vectors (OpenSTA) -----------------------------


def test_a_result_that_moves_with_nldm_is_a_failed_check():
    """A point timed from NLDM fails whatever its error; one timed from the vectors is judged on
    its error; each side of the 'did not move' tolerance."""
    bound = max(ACC["unseen_rel"] * 0.1, ACC["unseen_abs_ns"])
    good = 0.1 + 0.5 * bound
    for moved, verdict in ((0.0, True), (SAME_NS * 0.5, True), (SAME_NS * 2, False)):
        cs = ccs_ceff.point_checks("p", (good, 0.05), (good + moved, 0.05), (0.1, 0.05), (0.2, 0.1))
        assert [c.passed for c in cs] == [verdict, verdict]
        assert all(c.detail["timed_from"] == ("output_current" if verdict else "NLDM") for c in cs)
    cs = ccs_ceff.point_checks("p", (0.1 + 1.01 * bound, 0.05), (0.1 + 1.01 * bound, 0.05),
                               (0.1, 0.05), (0.2, 0.1))
    assert [c.passed for c in cs] == [False, True]


# A test that needs OpenSTA runs it through the project's runner, which fails by name when sta is
# not on PATH: such a test fails then, never skips.
needs_sta = pytest.mark.tools


@needs_sta
def test_opensta_times_inside_the_vectors_from_them_and_outside_from_nldm(tmp_path):
    """On the synthetic a21oi_1 (vectors on loads 0.0005 to 0.075 pF), a pi whose near capacitor
    lies within the vectors' loads is timed from the vectors: scaling NLDM moves nothing, and
    stripping the vectors changes the result. A near capacitor below the first vector load is
    timed from NLDM: scaling moves it. Both in one OpenSTA run a library."""
    from tests.cases.liberty import a21oi_synth
    from obtrace.sta import arcs as sta_arcs

    cell = a21oi_synth.make_cell(ccs="3x3")
    lib = write_copy(cell, tmp_path / "a.lib")
    scaled = write_copy(select.nldm_scaled(cell), tmp_path / "s.lib")
    bare = write_copy(select.without_vectors(cell), tmp_path / "n.lib")
    side = (("A2", 1), ("B1", 0))
    inside = sta_arcs.ArcPoint("A1", "Y", side, "rise", 0.1, 500.0, 0.003, 0.007)
    below = sta_arcs.ArcPoint("A1", "Y", side, "rise", 0.1, 500.0, 0.0003, 0.007)
    pts = [inside, below]
    a = sta_arcs.time_points(lib, cell.name, pts, tmp_path / "a", "vectors")
    s = sta_arcs.time_points(scaled, cell.name, pts, tmp_path / "s", "scaled")
    n = sta_arcs.time_points(bare, cell.name, pts, tmp_path / "n", "bare")
    assert abs(a[0][0] - s[0][0]) <= SAME_NS and abs(a[0][1] - s[0][1]) <= SAME_NS
    assert abs(a[0][0] - n[0][0]) > 1e-4
    assert abs(a[1][0] - s[1][0]) > 1e-3
    assert a[1] == n[1]


@needs_sta
def test_many_points_one_run_equal_one_point_a_run(tmp_path):
    """Instances of their own in one run give the same figures as each point alone."""
    from tests.cases.liberty import a21oi_synth
    from obtrace.sta import arcs as sta_arcs

    cell = a21oi_synth.make_cell(ccs="3x3")
    lib = write_copy(cell, tmp_path / "a.lib")
    pts = [sta_arcs.ArcPoint("A1", "Y", (("A2", 1), ("B1", 0)), "rise", 0.05, 400.0, 0.004, 0.01),
           sta_arcs.ArcPoint("B1", "Y", (("A1", 0), ("A2", 1)), "fall", 0.4, 250.0, 0.02, 0.03)]
    together = sta_arcs.time_points(lib, cell.name, pts, tmp_path / "all", "all")
    for k, p in enumerate(pts):
        alone = sta_arcs.time_points(lib, cell.name, [p], tmp_path / f"p{k}", "one")
        assert alone[0] == together[k]
    assert together[0] != together[1]


@needs_sta
def test_a_garbled_report_line_fails(tmp_path, monkeypatch):
    """A line of OpenSTA's report that the parser does not know is an error, never skipped."""
    from tests.cases.liberty import a21oi_synth
    from obtrace.sta import arcs as sta_arcs, runner

    cell = a21oi_synth.make_cell(ccs="3x3")
    lib = write_copy(cell, tmp_path / "a.lib")
    real = runner.run_sta

    def garble(script, workdir, name):
        return real(script, workdir, name).replace("data arrival time", "data arival time", 1)

    monkeypatch.setattr(runner, "run_sta", garble)
    p = sta_arcs.ArcPoint("A1", "Y", (("A2", 1), ("B1", 0)), "rise", 0.05, 400.0, 0.004, 0.01)
    with pytest.raises(runner.StaError, match="not understood"):
        sta_arcs.time_points(lib, cell.name, [p], tmp_path / "g", "g")


@needs_sta
def test_a_vector_whose_first_segment_carries_no_current_aborts_opensta(tmp_path):
    """Measured on OpenSTA 3.1.0 (2026-12-17): vectors whose first two currents are 0 give a
    first voltage step of 0, a NaN time at 0 V and an abort (exit 134) under ccs_ceff once a
    region's ceff is looked up near them; the runner fails by name. So char.ccs keeps every
    segment's charge above a floor and the writer refuses a segment without current."""
    import re
    from tests.cases.liberty import a21oi_synth
    from obtrace.liberty import LibertyError
    from obtrace.liberty.writer import write_cell
    from obtrace.sta import arcs as sta_arcs, runner

    cell = a21oi_synth.make_cell(ccs="3x3")
    good = write_copy(cell, tmp_path / "a.lib")
    text = re.sub(r'(output_current_fall \(\) \{.*?)(?=\n\s*\})',
                  lambda m: re.sub(r'values \("[^,"]+,[^,"]+,', 'values ("0,0,', m.group(1)),
                  good.read_text(), flags=re.S)
    bad = write_atomic(tmp_path / "b.lib", text)
    p = sta_arcs.ArcPoint("A1", "Y", (("A2", 1), ("B1", 0)), "rise", 0.1, 500.0, 0.0006, 0.001)
    sta_arcs.time_points(good, cell.name, [p], tmp_path / "g", "good")
    with pytest.raises(runner.StaError, match="exited"):
        sta_arcs.time_points(bad, cell.name, [p], tmp_path / "b", "bad")
    for v in cell.arcs[0].ccs["output_current_fall"]:
        v.currents[0] = v.currents[1] = 0.0
    with pytest.raises(LibertyError, match="carries no current"):
        write_cell(cell, tmp_path / "c.lib")


def test_stage_models_name_the_model_each_stage_was_timed_from():
    from obtrace.gates.core import GateError
    from obtrace.paths.pair_paths import stage_models

    def st(kind, d, s, to="u1/Y"):
        return {"from": "u1/A1", "to": to, "kind": kind, "edge": "rise", "delay_ns": d, "slew_ns": s}

    a = [st("cell", 0.1, 0.05), st("net", 0.01, 0.06, "u2/B1"), st("cell", 0.2, 0.07, "u2/Y")]
    same = [dict(x) for x in a]
    moved = [dict(x) for x in a]
    moved[2]["delay_ns"] += 2 * SAME_NS
    assert [x["timed_from"] for x in stage_models(a, same)] == ["output_current", "net", "output_current"]
    assert [x["timed_from"] for x in stage_models(a, moved)] == ["output_current", "net", "NLDM"]
    slew_moved = [dict(x) for x in a]
    slew_moved[0]["slew_ns"] += 2 * SAME_NS
    assert stage_models(a, slew_moved)[0]["timed_from"] == "NLDM"
    with pytest.raises(GateError):
        stage_models(a, a[:2])


def test_alone_keeps_the_group_alone_on_its_pin_pair_and_the_rest():
    import copy as _copy
    from tests.cases.liberty import a21oi_synth

    cell = a21oi_synth.make_cell(ccs="none")
    b1 = next(a for a in cell.arcs if a.related_pin == "B1")
    w = _copy.deepcopy(b1)
    w.when = "!A1&A2"
    cell.arcs.append(w)
    alone = select.alone(cell, w)
    assert sorted(a.label() for a in alone.arcs) == ["A1->Y negative_unate", "A2->Y negative_unate",
                                                     "B1->Y negative_unate when !A1&A2"]
    assert ccs_ceff.tie_state(cell, b1, [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]) == {"A1": 1, "A2": 0}
    assert ccs_ceff.tie_state(cell, w, [{"A1": 0, "A2": 1}]) == {"A1": 0, "A2": 1}
    assert len(cell.arcs) == 4                       # the cell itself is untouched


@pytest.mark.parametrize("which", ["positive_unate", "negative_unate"])
def test_alone_keeps_one_sense_of_a_non_unate_pair(which):
    """A non-unate pin pair (a positive_unate and a negative_unate group of B1, as xnor2_1 has):
    the copy holds the asked sense alone on that pair, the other pairs untouched."""
    import copy as _copy
    from tests.cases.liberty import a21oi_synth

    cell = a21oi_synth.make_cell(ccs="none")
    b1 = next(a for a in cell.arcs if a.related_pin == "B1")
    pos = _copy.deepcopy(b1)
    pos.timing_sense = "positive_unate"
    cell.arcs.append(pos)
    keep = pos if which == "positive_unate" else b1
    got = select.alone(cell, keep)
    assert sorted(a.label() for a in got.arcs) == ["A1->Y negative_unate", "A2->Y negative_unate",
                                                   f"B1->Y {which}"]


def test_a_grid_larger_than_the_sweep_cannot_be_asked():
    sw = _sweep()
    with pytest.raises(ccs.CcsError, match="at least"):
        ccs.choose_grid(sw, at_least=(len(sw.slews) + 1, 2))


def test_growing_a_grid_adds_a_position_on_each_axis_and_records_where_it_came_from():
    from types import SimpleNamespace

    from obtrace import flow
    from obtrace.model import Arc, Cell

    sw = _sweep()
    g = ccs.choose_grid(sw)
    arc = Arc("Y", "A1", "combinational", "negative_unate", None)
    arc.ccs["output_current_fall"] = ccs.vectors(sw, g, "fall", VDD, TH)
    key = f"{arc.label()} fall"
    cell = Cell(name="x", view="c", corner="tt", area=1.0, pins={}, arcs=[arc], pg_pins={},
                notes={"ccs": {key: ccs.grid_record(g, sw)}, "ccs_sweep": {key: sw.to_json()}})
    setup = SimpleNamespace(vpwr=VDD, corner="tt")
    assert flow.grow_vectors(cell, {(arc.label(), "fall")}, setup) == [key]
    rec = cell.notes["ccs"][key]
    assert rec["grown_from"] == [len(g.slews), len(g.loads)]
    assert rec["size"][0] > len(g.slews) and rec["size"][1] > len(g.loads)
    assert len(arc.ccs["output_current_fall"]) == rec["size"][0] * rec["size"][1]
    from obtrace.gates.core import GateError
    with pytest.raises(GateError, match="no vector grid or sweep on record"):
        flow.grow_vectors(cell, {(arc.label(), "rise")}, setup)
