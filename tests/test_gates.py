"""The accuracy gates' verdicts (obtrace specification, §9 and §10) as plain functions of numbers.

Pure Python: no tool runs. Every limit is read from limits.toml through obtrace.spec.limits(); the
cases are built from it ("just past" = limit x (1 + 1e-3), "just inside" = limit x (1 - 1e-3)), on
each side (model too fast: below the reference or direct value; too slow: above it) and, where a
gate has two terms, for each kind (relative and absolute). The §9.1 check over a whole cell reads
the kit's reference Liberty (tt) for sky130_fd_sc_hd__a21oi_1, so $PDK_ROOT must hold the kit; its
tables, scaled inside the tests, are test inputs only and no library is written.
"""
from __future__ import annotations

import copy
import math

import numpy as np
import pytest

from obtrace import flow, kit, spec
from obtrace.char import measure
from obtrace.gates import core, kit_median, playback, unseen
from obtrace.gates.core import Check, GateError
from obtrace.model import Arc, Cell, Table

LIM = spec.limits()
ACC = LIM["accuracy"]
PB = LIM["playback"]
VIEWS = LIM["views"]
ALL_VIEWS = list(VIEWS["extracted"]) + [VIEWS["baseline"]]

PAST = 1 + 1e-3          # a case just past its limit
INSIDE = 1 - 1e-3        # a case just inside it
SIDES = {"too_fast": -1.0, "too_slow": +1.0}
VERDICTS = {"past": (PAST, False), "inside": (INSIDE, True)}

CELL = "sky130_fd_sc_hd__a21oi_1"
CORNER = "tt"
TABLES = kit_median.TABLES


def _median_limit(view: str) -> float:
    return ACC["kit_median_plain"] if view == VIEWS["baseline"] else ACC["kit_median_extracted"]


def _ref_table() -> np.ndarray:
    """A 7x7 table of positive values, all different (made up here)."""
    x = np.linspace(0.0, 1.0, 7) ** 1.3
    y = np.linspace(0.0, 2.0, 7)
    return 0.02 + 0.3 * np.add.outer(x, y) + 0.05 * np.outer(x, y)


# ---- §9.1 kit median: one table --------------------------------------------------------------


@pytest.mark.parametrize("view", ALL_VIEWS)
def test_kit_median_limit_per_view_kind(view):
    assert core.kit_median_limit(view) == _median_limit(view)


def test_kit_median_limit_unknown_view_raises():
    with pytest.raises(GateError, match="nokind"):
        core.kit_median_limit("nokind")


@pytest.mark.parametrize("verdict", VERDICTS)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("view", ALL_VIEWS)
def test_kit_median_uniform_factor(view, side, verdict):
    """Every point of the table off by the same factor."""
    factor, passes = VERDICTS[verdict]
    lim = _median_limit(view)
    ref = _ref_table()
    model = ref * (1 + SIDES[side] * lim * factor)
    c = core.kit_median_check(view, f"{view} table", model, ref)
    assert c.gate == "9.1"
    assert c.limit == lim
    assert c.value == pytest.approx(lim * factor, rel=1e-9)
    assert c.passed is passes


def _median_only(lim: float, mid_factor: float, signs: np.ndarray) -> np.ndarray:
    """Relative errors on a 7x7 table: 24 far inside, 24 far past, the median alone near the limit."""
    errs = np.concatenate([np.full(24, 0.1 * lim), [mid_factor * lim], np.full(24, 5.0 * lim)])
    rng = np.random.default_rng(7)           # fixed seed: the positions of the errors
    return (rng.permutation(errs) * signs).reshape(7, 7)


@pytest.mark.parametrize("verdict", VERDICTS)
@pytest.mark.parametrize("side", list(SIDES) + ["mixed"])
@pytest.mark.parametrize("view", ALL_VIEWS)
def test_kit_median_only_the_median_crosses(view, side, verdict):
    """The verdict is the median's: the mean and the worst point are far past the limit either way."""
    factor, passes = VERDICTS[verdict]
    lim = _median_limit(view)
    ref = _ref_table()
    if side == "mixed":
        signs = np.where(np.arange(49) % 2 == 0, 1.0, -1.0)
    else:
        signs = np.full(49, SIDES[side])
    err = _median_only(lim, factor, signs)
    model = ref * (1 + err)
    assert np.mean(np.abs(err)) > lim and np.max(np.abs(err)) > lim   # the case is what it claims
    c = core.kit_median_check(view, "median only", model, ref)
    assert c.value == pytest.approx(lim * factor, rel=1e-9)
    assert c.passed is passes


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("where", ["model", "ref"])
def test_kit_median_not_finite_raises(where, bad):
    ref = _ref_table()
    model = ref.copy()
    (model if where == "model" else ref)[3, 4] = float(bad)
    with pytest.raises(GateError, match="item x"):
        core.kit_median_check("c", "item x", model, ref)


def test_kit_median_missing_value_raises():
    ref = _ref_table()
    model = ref.tolist()
    model[2][5] = None                        # a value not read
    with pytest.raises(GateError, match="item x"):
        core.kit_median_check("c", "item x", model, ref)


@pytest.mark.parametrize("ours_shape", ["row_short", "col_short", "flat", "empty", "transposed_3x4"])
def test_kit_median_shape_mismatch_raises(ours_shape):
    ref = _ref_table()
    model = {"row_short": ref[:-1], "col_short": ref[:, :-1], "flat": ref.ravel(),
            "empty": np.zeros((0, 0)), "transposed_3x4": ref[:3, :4].T}[ours_shape]
    if ours_shape == "transposed_3x4":
        ref = ref[:3, :4]
    if ours_shape == "empty":
        ref = np.zeros((0, 0))
    with pytest.raises(GateError, match="item x"):
        core.kit_median_check("rcc", "item x", model, ref)


def test_kit_median_ragged_table_does_not_pass():
    """A garbled table with rows of different lengths never passes (numpy refuses it; see report)."""
    ref = _ref_table()
    model = ref.tolist()
    model[4] = model[4][:-1]
    with pytest.raises((GateError, ValueError)):
        core.kit_median_check("cc", "item x", model, ref)


def test_kit_median_zero_reference_entry_raises():
    ref = _ref_table()
    ref[0, 0] = 0.0
    with pytest.raises(GateError, match="zero"):
        core.kit_median_check("c", "item x", _ref_table(), ref)


# ---- §9.1 over a cell: sky130_fd_sc_hd__a21oi_1 against the kit's reference ------------------


def _ref():
    return kit.ref_cell(CORNER, CELL)


def _inside_factor(k: int, m: int, lim: float) -> float:
    """Just inside the limit, alternating sides over arcs and tables."""
    return 1 + (-1) ** (k + m) * lim * INSIDE


def _cell(view: str, override: dict | None = None) -> Cell:
    """The project's groups, one per reference group, tables = reference x factor (just inside by default);
    override maps (related_pin, table) to another factor."""
    override = override or {}
    lim = _median_limit(view)
    ref = _ref()
    arcs = []
    for k, r in enumerate(ref.arcs):
        tables = {}
        for m, t in enumerate(TABLES):
            rt = r.tables[t]
            f = override.get((r.related_pin, t), _inside_factor(k, m, lim))
            tables[t] = Table(list(rt.index_1), list(rt.index_2), (np.asarray(rt.values) * f).tolist())
        arcs.append(Arc(r.pin, r.related_pin, r.timing_type, r.timing_sense, r.when, tables=tables))
    return Cell(name=CELL, view=view, corner=CORNER, area=ref.area, pins={}, arcs=arcs,
                pg_pins=dict(ref.pg_pins))


def test_reference_a21oi_has_the_expected_groups():
    """The cases below assume the reference's three groups without when, with all four tables."""
    ref = _ref()
    assert sorted(a.related_pin for a in ref.arcs) == ["A1", "A2", "B1"]
    assert all(a.when is None and set(TABLES) <= set(a.tables) for a in ref.arcs)


@pytest.mark.parametrize("view", [VIEWS["extracted"][0], VIEWS["baseline"]])
def test_check_cell_all_inside_passes(view):
    checks, unmatched = kit_median.check_cell(_cell(view), CORNER)
    assert unmatched == []
    assert len(checks) == len(_ref().arcs) * len(TABLES)
    lim = _median_limit(view)
    for c in checks:
        assert c.gate == "9.1" and c.limit == lim
        assert c.value == pytest.approx(lim * INSIDE, rel=1e-6)
        assert c.passed is True, c.item
    assert {(c.detail["arc"], c.detail["table"]) for c in checks} == {
        (a.label(), t) for a in _cell(view).arcs for t in TABLES}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("which", [("A2", "rise_transition"), ("B1", "cell_fall"), ("A1", "cell_rise")])
@pytest.mark.parametrize("view", [VIEWS["extracted"][-1], VIEWS["baseline"]])
def test_check_cell_one_table_past_fails_alone(view, which, side):
    lim = _median_limit(view)
    cell = _cell(view, {which: 1 + SIDES[side] * lim * PAST})
    checks, unmatched = kit_median.check_cell(cell, CORNER)
    assert unmatched == []
    failed = [c for c in checks if not c.passed]
    assert len(failed) == 1
    bad = failed[0]
    arc = next(a for a in cell.arcs if a.related_pin == which[0])
    assert (bad.detail["arc"], bad.detail["table"], bad.detail["view"]) == (arc.label(), which[1], view)
    assert bad.value == pytest.approx(lim * PAST, rel=1e-6)
    assert len(checks) == len(_ref().arcs) * len(TABLES)


def test_check_cell_when_group_without_reference_is_unmatched_not_judged():
    cell = _cell("c")
    a1 = next(a for a in cell.arcs if a.related_pin == "A1")
    far = {t: Table(list(tab.index_1), list(tab.index_2), (tab.array() * 3.0).tolist())
           for t, tab in a1.tables.items()}                 # far off: it must not be judged
    extra = Arc(a1.pin, a1.related_pin, a1.timing_type, a1.timing_sense, "A2&!B1", tables=far)
    cell.arcs.append(extra)
    checks, unmatched = kit_median.check_cell(cell, CORNER)
    assert unmatched == [extra.label()]
    assert len(checks) == len(_ref().arcs) * len(TABLES)
    assert all(c.passed for c in checks)
    assert all(c.detail["arc"] != extra.label() for c in checks)


def test_check_cell_group_without_when_without_reference_raises():
    cell = _cell("c")
    a1 = next(a for a in cell.arcs if a.related_pin == "A1")
    cell.arcs.append(Arc(a1.pin, a1.related_pin, a1.timing_type, "positive_unate", None,
                         tables=dict(a1.tables)))
    with pytest.raises(GateError, match="without when"):
        kit_median.check_cell(cell, CORNER)


@pytest.mark.parametrize("table", TABLES)
def test_check_cell_missing_table_raises(table):
    cell = _cell("cc")
    del cell.arcs[1].tables[table]
    with pytest.raises(GateError, match=table):
        kit_median.check_cell(cell, CORNER)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_check_cell_grid_differs_raises(axis):
    cell = _cell("rcc")
    tab = cell.arcs[0].tables["cell_fall"]
    setattr(tab, axis, [v * 1.01 for v in getattr(tab, axis)])
    with pytest.raises(GateError, match="grid"):
        kit_median.check_cell(cell, CORNER)


@pytest.mark.parametrize("bad", ["nan", "inf"])
def test_check_cell_not_finite_value_raises(bad):
    cell = _cell("plain")
    cell.arcs[2].tables["fall_transition"].values[3][3] = float(bad)
    with pytest.raises(GateError, match="fall_transition"):
        kit_median.check_cell(cell, CORNER)


def test_check_cell_shape_mismatch_raises():
    cell = _cell("c")
    tab = cell.arcs[0].tables["cell_rise"]
    tab.values = tab.values[:-1]              # a row lost; the indices still say 7x7
    with pytest.raises(GateError, match="cell_rise"):
        kit_median.check_cell(cell, CORNER)


# ---- §9.2 and §10.1: max(rel x |direct|, abs) ------------------------------------------------


def _terms(gate: str) -> tuple[float, float]:
    if gate == "10.1":
        return PB["receiver_rel"], PB["receiver_abs_ns"]
    return ACC["unseen_rel"], ACC["unseen_abs_ns"]


def _direct_for(gate: str, kind: str) -> float:
    """A direct value where the named term is the larger one (1 ns and 0.01 ns with edition 1's
    values, derived here from limits.toml)."""
    rel, abs_ns = _terms(gate)
    return 25 * abs_ns / rel if kind == "rel" else abs_ns / rel / 4


@pytest.mark.parametrize("verdict", VERDICTS)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", ["rel", "abs"])
@pytest.mark.parametrize("gate", ["9.2", "10.1"])
def test_unseen_check_each_side_and_term(gate, kind, side, verdict):
    factor, passes = VERDICTS[verdict]
    rel, abs_ns = _terms(gate)
    direct = _direct_for(gate, kind)
    bound = rel * direct if kind == "rel" else abs_ns
    other = abs_ns if kind == "rel" else rel * direct
    assert bound > other                      # the case exercises the term it names
    model = direct + SIDES[side] * bound * factor
    c = core.unseen_check("point", model, direct, gate=gate)
    assert c.gate == gate
    assert c.limit == pytest.approx(bound, rel=1e-12)
    assert c.value == pytest.approx(bound * factor, rel=1e-9)
    assert c.passed is passes
    assert math.copysign(1.0, c.detail["rel_error"]) == SIDES[side]


def test_unseen_check_10_1_reads_the_playback_section(monkeypatch):
    """§10.1 takes its terms from [playback], §9.2 from [accuracy] (equal in edition 1: the wiring
    is shown here with a copy of the limits where they differ)."""
    changed = copy.deepcopy(spec.limits())
    changed["playback"]["receiver_rel"] = 2 * changed["accuracy"]["unseen_rel"]
    changed["playback"]["receiver_abs_ns"] = 2 * changed["accuracy"]["unseen_abs_ns"]
    monkeypatch.setattr(core.spec, "limits", lambda: changed)
    for kind in ("rel", "abs"):
        direct = _direct_for("9.2", kind)
        b92 = core.unseen_check("p", direct, direct).limit
        b101 = core.unseen_check("p", direct, direct, gate="10.1").limit
        assert b101 == pytest.approx(2 * b92)


@pytest.mark.parametrize("gate", ["9.2", "10.1"])
@pytest.mark.parametrize("model,direct", [(float("nan"), 1.0), (1.0, float("nan")), (float("inf"), 1.0),
                                          (1.0, -float("inf")), (None, 1.0), (1.0, None), ("1.0", 1.0)])
def test_unseen_check_not_finite_raises(gate, model, direct):
    with pytest.raises(GateError, match="point q"):
        core.unseen_check("point q", model, direct, gate=gate)


# ---- §9.3 timed paths ------------------------------------------------------------------------


@pytest.mark.parametrize("verdict", VERDICTS)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("spice_ns", [0.05, 1.7])
def test_path_check_each_side(spice_ns, side, verdict):
    factor, passes = VERDICTS[verdict]
    lim = ACC["path_rel"]
    sta_ns = spice_ns * (1 + SIDES[side] * lim * factor)
    c = core.path_check("path p", sta_ns, spice_ns)
    assert c.gate == "9.3" and c.limit == lim
    assert c.value == pytest.approx(lim * factor, rel=1e-9)
    assert c.passed is passes
    assert math.copysign(1.0, c.detail["signed_rel"]) == SIDES[side]


@pytest.mark.parametrize("spice_ns", [0.0, -0.5])
def test_path_check_non_positive_spice_delay_raises(spice_ns):
    with pytest.raises(GateError, match="path p"):
        core.path_check("path p", 0.1, spice_ns)


@pytest.mark.parametrize("sta_ns,spice_ns", [(float("nan"), 1.0), (1.0, float("nan")),
                                             (float("inf"), 1.0), (None, 1.0)])
def test_path_check_not_finite_raises(sta_ns, spice_ns):
    with pytest.raises(GateError, match="path p"):
        core.path_check("path p", sta_ns, spice_ns)


# ---- §10.2 CCS charge ------------------------------------------------------------------------


@pytest.mark.parametrize("verdict", VERDICTS)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("q_direct", [0.012, -0.012])    # pC: a rise (into the load) and a fall
def test_ccs_charge_check_each_side(q_direct, side, verdict):
    factor, passes = VERDICTS[verdict]
    lim = PB["ccs_charge_rel"]
    q_vector = q_direct * (1 + SIDES[side] * lim * factor)
    c = core.ccs_charge_check("vector v", q_vector, q_direct)
    assert c.gate == "10.2" and c.limit == lim
    assert c.value == pytest.approx(lim * factor, rel=1e-9)
    assert c.passed is passes


def test_ccs_charge_check_no_direct_charge_raises():
    with pytest.raises(GateError, match="vector v"):
        core.ccs_charge_check("vector v", 0.01, 0.0)


@pytest.mark.parametrize("q_vector,q_direct", [(float("nan"), 0.01), (0.01, float("inf")), (None, 0.01)])
def test_ccs_charge_check_not_finite_raises(q_vector, q_direct):
    with pytest.raises(GateError, match="vector v"):
        core.ccs_charge_check("vector v", q_vector, q_direct)


def test_vector_charge_is_the_trapezoid_of_the_vector():
    # a triangle 0 -> 2 mA -> 0 over 0.1 ns .. 0.5 ns: 0.4 ns x 2 mA / 2 = 0.4 pC
    assert playback.vector_charge([0.1, 0.2, 0.5], [0.0, 2.0, 0.0]) == pytest.approx(0.4, rel=1e-12)


@pytest.mark.parametrize("times,currents", [([0.1, 0.2, 0.3], [0.0, 1.0]), ([0.1], [1.0]), ([], [])])
def test_vector_charge_garbled_vector_raises(times, currents):
    with pytest.raises(GateError):
        playback.vector_charge(times, currents)


def test_vector_charge_nan_current_fails_the_charge_gate():
    q = playback.vector_charge([0.1, 0.2, 0.3], [0.0, float("nan"), 0.0])
    with pytest.raises(GateError):
        core.ccs_charge_check("vector v", q, 0.01)


# ---- §9.2 direct results: the state with the largest delay -----------------------------------


def test_worst_of_no_results_raises():
    with pytest.raises(GateError):
        unseen.worst_of([])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0), (2, 0, 1)])
def test_worst_of_keeps_the_largest_delay_with_its_transition(order):
    rs = [(0.10, 0.30), (0.25, 0.05), (0.18, 0.40)]       # the largest transition is not the worst
    assert unseen.worst_of([rs[k] for k in order]) == (0.25, 0.05)


def test_in_edge_for_each_sense():
    pos = Arc("X", "A", "combinational", "positive_unate", None)
    neg = Arc("Y", "A", "combinational", "negative_unate", None)
    non = Arc("Y", "A", "combinational", "non_unate", None)
    assert [unseen.in_edge_for(pos, e) for e in ("rise", "fall")] == ["rise", "fall"]
    assert [unseen.in_edge_for(neg, e) for e in ("rise", "fall")] == ["fall", "rise"]
    with pytest.raises(GateError):
        unseen.in_edge_for(non, "rise")


def test_arc_states():
    tags = {"A21B10": {"A2": 1, "B1": 0}, "A20B10": {"A2": 0, "B1": 0}, "A21B11": {"A2": 1, "B1": 1}}
    group = Arc("Y", "A1", "combinational", "negative_unate", None, states=["A21B10", "A20B10"])
    assert unseen.arc_states(group, tags) == [tags["A21B10"], tags["A20B10"]]
    one = Arc("Y", "A1", "combinational", "negative_unate", "!A2&!B1")
    assert unseen.arc_states(one, tags) == [tags["A20B10"]]
    with pytest.raises(GateError):
        unseen.arc_states(Arc("Y", "A1", "combinational", "negative_unate", "A2&B1&C1"), tags)
    with pytest.raises(GateError):
        unseen.arc_states(Arc("Y", "A1", "combinational", "negative_unate", None), tags)


# ---- flow.left_out: the worst ratio per arc --------------------------------------------------


def _two_arc_cell() -> Cell:
    arcs = [Arc("Y", "A1", "combinational", "negative_unate", None),
            Arc("Y", "B1", "combinational", "negative_unate", None)]
    return Cell(name=CELL, view="c", corner=CORNER, area=1.0, pins={}, arcs=arcs, pg_pins={})


def _failed(gate, item, value, limit, **detail) -> dict:
    return Check(gate, item, value, limit, value <= limit, dict(detail)).row()


@pytest.mark.parametrize("reverse", [False, True])
def test_left_out_keeps_the_worst_ratio_per_arc(reverse):
    cell = _two_arc_cell()
    a1, b1 = (a.label() for a in cell.arcs)
    rows = [
        _failed("9.1", "a1 small", 0.15, 0.10, arc=a1),            # ratio 1.5
        _failed("9.2", "a1 big", 0.009, 0.003, arc=a1),            # ratio 3.0: the worst of A1
        _failed("9.2", "a1 passed", 0.001, 0.003, arc=a1),         # passed: not counted
        _failed("9.1", "b1 big", 0.5, 0.10, arc=b1),               # ratio 5.0
        _failed("9.2", "b1 small", 0.0021, 0.002, arc=b1),         # ratio 1.05
        _failed("10.1", "pin a1 rise big", 0.02, 0.002, pin="A1", edge="rise"),
        _failed("10.1", "pin a1 rise small", 0.003, 0.002, pin="A1", edge="rise"),
    ]
    if reverse:
        rows = rows[::-1]
    arcs, vectors, receivers, out = flow.left_out({"checks": rows}, cell)
    assert arcs == {a.key() for a in cell.arcs}
    assert vectors == set()
    assert receivers == {("A1", "rise")}
    by = {(r["kind"], r["name"]): r for r in out}
    assert len(out) == 3
    assert by[("arc", a1)]["item"] == "a1 big" and by[("arc", a1)]["ratio"] == pytest.approx(3.0)
    assert by[("arc", b1)]["item"] == "b1 big" and by[("arc", b1)]["ratio"] == pytest.approx(5.0)
    assert by[("receiver", "A1 rise")]["item"] == "pin a1 rise big"


def test_left_out_all_passed_is_empty():
    cell = _two_arc_cell()
    rows = [_failed("9.1", "ok", 0.05, 0.10, arc=cell.arcs[0].label())]
    assert flow.left_out({"checks": rows}, cell) == (set(), set(), set(), [])


@pytest.mark.parametrize("reverse", [False, True])
def test_left_out_vectors_only_where_the_ccs_checks_miss(reverse):
    """A miss under ccs_ceff or of the CCS charge leaves out the arc's vectors, not the arc; an
    arc left out whole takes its vector row with it."""
    cell = _two_arc_cell()
    a1, b1 = (a.label() for a in cell.arcs)
    rows = [
        _failed("9.2", "a1 ccs", 0.009, 0.003, arc=a1, table="ccs_ceff delay rise"),
        _failed("10.2", "a1 charge", 0.05, 0.02, arc=a1, table="output_current_rise"),
        _failed("9.2", "b1 ccs", 0.009, 0.003, arc=b1, table="ccs_ceff delay fall"),
        _failed("9.1", "b1 nldm", 0.2, 0.1, arc=b1, table="cell_rise"),
    ]
    if reverse:
        rows = rows[::-1]
    arcs, vectors, receivers, out = flow.left_out({"checks": rows}, cell)
    assert arcs == {cell.arcs[1].key()}
    assert vectors == {cell.arcs[0].key()}
    by = {(r["kind"], r["name"]): r for r in out}
    assert set(by) == {("output_current vectors of arc", a1), ("arc", b1)}
    assert by[("output_current vectors of arc", a1)]["item"] == "a1 ccs"


@pytest.mark.parametrize("reverse", [False, True])
def test_left_out_playback_and_sense_misses(reverse):
    """A §10.3 miss leaves out the arc's vectors (like §10.2); a sense miss (§3.2) the arc."""
    cell = _two_arc_cell()
    a1, b1 = (a.label() for a in cell.arcs)
    rows = [_failed("10.3", "a1 playback delay", 0.009, 0.003, arc=a1, table="output_current_fall"),
            _failed("3.2", "b1 sense", 1.0, 0.0, arc=b1, table="timing_sense")]
    if reverse:
        rows = rows[::-1]
    arcs, vectors, _, out = flow.left_out({"checks": rows}, cell)
    assert arcs == {cell.arcs[1].key()} and vectors == {cell.arcs[0].key()}
    assert {(r["kind"], r["name"]) for r in out} == {("output_current vectors of arc", a1), ("arc", b1)}


def test_left_out_failed_check_naming_nothing_raises():
    with pytest.raises(GateError, match="lost"):
        flow.left_out({"checks": [_failed("9.2", "lost", 1.0, 0.5)]}, _two_arc_cell())


# ---- interpolation as OpenSTA reads a table --------------------------------------------------

I1 = [0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 1.5]          # made-up grids, uneven, all intervals differ
I2 = [0.0005, 0.0013, 0.0035, 0.0094, 0.025, 0.068, 0.18]


def _bilinear_f(x, y):
    return 0.03 + 0.7 * x + 4.0 * y + 9.0 * x * y


# off the grid in both axes: first, middle and last intervals, and past both ends
OFF = [(0.02, 0.0009), (0.13, 0.005), (0.35, 0.1), (1.4, 0.1), (1.4, 0.0008), (0.015, 0.15),
       (1.45, 0.17), (2.0, 0.25), (0.005, 0.0002), (2.0, 0.0002)]


@pytest.mark.parametrize("x,y", OFF)
def test_interp2_reproduces_a_bilinear_function(x, y):
    table = [[_bilinear_f(a, b) for b in I2] for a in I1]
    assert core.interp2(I1, I2, table, x, y) == pytest.approx(_bilinear_f(x, y), rel=1e-12)


# a table whose values are worked out below: index_1 [0, 1, 3], index_2 [0, 2, 4, 5]
H1, H2 = [0.0, 1.0, 3.0], [0.0, 2.0, 4.0, 5.0]
HV = [[1.0, 2.0, 4.0, 7.0],
      [3.0, 5.0, 9.0, 8.0],
      [4.0, 10.0, 20.0, 30.0]]
WORKED = [
    (0.5, 1.0, (1 + 3 + 2 + 5) / 4),                                  # first cell, centre
    (2.0, 3.0, (5 + 10 + 9 + 20) / 4),                                # middle cell, centre
    (2.5, 1.0, 0.25 * 0.5 * 3 + 0.75 * 0.5 * 4 + 0.25 * 0.5 * 5 + 0.75 * 0.5 * 10),   # 6.25
    (2.5, 4.5, 0.25 * 0.5 * 9 + 0.75 * 0.5 * 20 + 0.25 * 0.5 * 8 + 0.75 * 0.5 * 30),  # last cell
    (4.0, 5.0, 30 + 0.5 * (30 - 8)),                                  # past index_1's end: 41
    (3.0, 6.0, 30 + 1.0 * (30 - 20)),                                 # past index_2's end: 40
]


@pytest.mark.parametrize("x,y,want", WORKED)
def test_interp2_worked_out_values(x, y, want):
    assert core.interp2(H1, H2, HV, x, y) == pytest.approx(want, rel=1e-12)
    # the same table with its axes swapped gives the same value: no axis mix-up
    assert core.interp2(H2, H1, np.asarray(HV).T, y, x) == pytest.approx(want, rel=1e-12)


def test_interp2_at_grid_points_gives_the_grid_values():
    for a, x in enumerate(H1):
        for b, y in enumerate(H2):
            assert core.interp2(H1, H2, HV, x, y) == pytest.approx(HV[a][b], rel=1e-12)


def test_interp2_shape_mismatch_raises():
    with pytest.raises(GateError):
        core.interp2(H1, H2, np.asarray(HV).T, 1.0, 1.0)
    with pytest.raises(GateError):
        core.interp2([1.0], [1.0], [[1.0]], 1.0, 1.0)


@pytest.mark.parametrize("x", [0.15, 0.3, 0.5, 1.0, 1.49, 2.2, 0.05])
def test_interp1_reproduces_a_line(x):
    idx = [0.1, 0.3, 0.7, 1.5]
    assert core.interp1(idx, [2.0 - 3.0 * v for v in idx], x) == pytest.approx(2.0 - 3.0 * x, rel=1e-12)


@pytest.mark.parametrize("x,want", [(0.5, 3.0), (2.0, 7.0), (3.0, 10.0), (4.0, 13.0), (-1.0, 0.0)])
def test_interp1_worked_out(x, want):
    # index [0, 1, 3], values [2, 4, 10]: slopes 2 and 3; 4.0 extrapolates the last interval
    assert core.interp1([0.0, 1.0, 3.0], [2.0, 4.0, 10.0], x) == pytest.approx(want, rel=1e-12)


def test_interp1_garbled_raises():
    with pytest.raises(GateError):
        core.interp1([0.0, 1.0, 3.0], [2.0, 4.0], 1.0)
    with pytest.raises(GateError):
        core.interp1([0.0], [2.0], 1.0)


@pytest.mark.parametrize("n1,n2", [(7, 7), (7, 3), (3, 7), (2, 2), (4, 5)])
def test_unseen_points_off_grid_and_last_interval(n1, n2):
    i1 = list(np.geomspace(0.01, 1.5, n1))
    i2 = list(np.geomspace(0.0005, 0.18, n2))
    pts = core.unseen_points(i1, i2)
    assert pts and len({(x, y) for x, y, _ in pts}) == len(pts)

    def interval(index, v):
        k = [a for a in range(len(index) - 1) if index[a] < v < index[a + 1]]
        assert len(k) == 1, f"{v} is not strictly inside an interval of {index}"
        return k[0]

    got1, got2 = set(), set()
    for x, y, where in pts:
        got1.add(interval(i1, x))
        got2.add(interval(i2, y))
        assert "interval" in where
    assert n1 - 2 in got1 and n2 - 2 in got2          # the last interval of each axis


def test_unseen_points_one_point_axis_raises():
    with pytest.raises(GateError):
        core.unseen_points([0.1], [0.1, 0.2])


# ---- §10.1: the model's pin waveform ---------------------------------------------------------

R_DRIVE = 1e4            # ohm
C_PIN = 1e-13            # F: R x C = 1 ns
VDD = 1.8


def _pin_delay(c1, c2, rising=True, tramp=None, t0=0.1e-9, steps=40000):
    """The pin's 50% crossing after the source's own 50% point, on one fixed time grid (40 ns in
    1 ps steps: over 12 RC for every capacitance used here)."""
    tramp = R_DRIVE * min(c1, c2) / 1000 if tramp is None else tramp
    v_from, v_to = (0.0, VDD) if rising else (VDD, 0.0)
    t, v = playback.model_pin_wave(t0, tramp, v_from, v_to, R_DRIVE, c1, c2, VDD / 2,
                                   40 * R_DRIVE * C_PIN, steps)
    return measure.crossing(t, v, VDD / 2, rising) - (t0 + tramp / 2), (t, v)


@pytest.mark.parametrize("rising", [True, False])
def test_model_pin_wave_rc_delay(rising):
    d, (t, v) = _pin_delay(C_PIN, C_PIN, rising)
    rc = R_DRIVE * C_PIN
    assert d == pytest.approx(rc * math.log(2), rel=2e-3)
    assert v[0] == (0.0 if rising else VDD)
    assert abs(v[-1] - (VDD if rising else 0.0)) < 1e-3 * VDD      # settled at the far rail


def test_model_pin_wave_matches_the_exact_ramp_response():
    """A ramp of duration T into RC crosses 50% at RC ln(2 (RC/T)(e^(T/RC) - 1)) after it starts."""
    rc = R_DRIVE * C_PIN
    tramp = 0.3 * rc
    d, _ = _pin_delay(C_PIN, C_PIN, tramp=tramp)
    exact = rc * math.log(2 * (rc / tramp) * math.expm1(tramp / rc)) - tramp / 2
    assert d == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_model_pin_wave_doubling_caps_doubles_the_delay(rising):
    d1, _ = _pin_delay(C_PIN, C_PIN, rising, tramp=1e-12)
    d2, _ = _pin_delay(2 * C_PIN, 2 * C_PIN, rising, tramp=1e-12)
    assert d2 / d1 == pytest.approx(2.0, rel=5e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_model_pin_wave_swapped_caps_move_the_crossing(rising):
    """receiver_capacitance1 and 2 swapped where they differ (fault F2) moves the pin's 50% crossing
    by more than §10.1's bound."""
    lo, hi = C_PIN, 3 * C_PIN
    d_right, _ = _pin_delay(lo, hi, rising, tramp=1e-12)
    d_swapped, _ = _pin_delay(hi, lo, rising, tramp=1e-12)
    assert d_swapped > 2 * d_right
    ns = 1e-9
    assert core.unseen_check("swap", d_right / ns, d_right / ns, gate="10.1").passed
    assert not core.unseen_check("swap", d_swapped / ns, d_right / ns, gate="10.1").passed
    # up to the threshold only c1 matters: c2 changes the tail, not the 50% crossing
    d_c2_equal, _ = _pin_delay(lo, lo, rising, tramp=1e-12)
    assert d_right == pytest.approx(d_c2_equal, rel=1e-6)


# ---- Check.passed stays a Python bool when a verdict gets numpy floats (saved as JSON) ---------


def test_check_passed_is_a_python_bool_for_numpy_inputs():
    import json

    c = core.unseen_check("p", np.float64(1.2), np.float64(1.0))
    assert c.passed is False
    row = json.loads(json.dumps(c.row(), default=str))
    assert row["passed"] is False


def test_a_group_with_when_goes_out_with_its_group_without_when():
    """A group without when that misses takes the groups with when of its pin pair with it (a
    state without a group of its own would be left with no arc); a group with when that misses
    goes alone."""
    arcs = [Arc("Y", "B1", "combinational", "negative_unate", None),
            Arc("Y", "B1", "combinational", "negative_unate", "!A1&A2"),
            Arc("Y", "A1", "combinational", "negative_unate", None),
            Arc("Y", "A1", "combinational", "negative_unate", "A2&!B1")]
    cell = Cell(name=CELL, view="c", corner=CORNER, area=1.0, pins={}, arcs=arcs, pg_pins={})
    rows = [_failed("9.1", "b1 nldm", 0.2, 0.1, arc=arcs[0].label(), table="cell_rise"),
            _failed("9.2", "a1 when", 0.009, 0.003, arc=arcs[3].label(), table="cell_fall")]
    out_arcs, vectors, _, out = flow.left_out({"checks": rows}, cell)
    assert out_arcs == {arcs[0].key(), arcs[1].key(), arcs[3].key()}
    by = {(r["kind"], r["name"]): r for r in out}
    assert by[("arc", arcs[1].label())]["item"] == "its group without when left out: b1 nldm"
    assert by[("arc", arcs[1].label())]["value"] == pytest.approx(0.2)
    assert ("arc", arcs[2].label()) not in by


def test_receiver_drives_are_the_fixed_one_and_one_near_the_slew():
    """§10.1 plays back at two drives (project.toml [gates]): the fixed resistor, and one whose
    time constant into the pin's capacitance is receiver_tau_per_slew times the source slew; the
    second follows the slew, the first does not."""
    from obtrace.settings import settings

    g = settings()["gates"]
    for slew, cap in ((1e-11, 2e-15), (2.8e-10, 1.8e-15)):
        (n1, r1), (n2, r2) = playback.drives(slew, cap)
        assert (n1, r1) == ("fixed", float(g["receiver_r_ohm"]))
        assert n2 == "tau" and r2 * cap == pytest.approx(float(g["receiver_tau_per_slew"]) * slew)
    assert playback.drives(2.8e-10, 2e-15)[1][1] > playback.drives(1e-11, 2e-15)[1][1]


def test_a_receiver_row_says_what_the_pin_measured_near_the_threshold():
    from obtrace.model import Pin, Table

    pin = Pin("A2", "input", receiver={
        "receiver_capacitance1_rise": Table([0.01, 0.05, 0.28], [], [[0.0018, 0.0019, 0.00214]]),
        "receiver_capacitance2_rise": Table([0.01, 0.05, 0.28], [], [[0.0019, 0.0020, 0.00220]])})
    cell = Cell(name=CELL, view="plain", corner=CORNER, area=1.0, pins={"A2": pin}, arcs=[], pg_pins={},
                notes={"receiver": {"A2 rise": [{}, {}, {"c1_near_pf": 0.0026, "c2_near_pf": 0.0023}]}})
    why = flow.receiver_reason(cell, {"pin": "A2", "edge": "rise", "slew_index": 2, "drive": "fixed",
                                      "r_ohm": 10000.0, "c1_drive_pf": 0.00251, "c2_drive_pf": 0.00233,
                                      "pin_slew_ns": 0.2831, "c1_pf": 0.00214, "c2_pf": 0.0022})
    assert "2.6 fF" in why and "2.14 fF (20-50%)" in why and "2.2 fF (50-80%)" in why and "0.28 ns" in why
    assert "the pin took 2.51 fF (20-50%) and 2.33 fF (50-80%)" in why and "0.2831 ns" in why
    assert "no record" in flow.receiver_reason(cell, {"pin": "A2", "edge": "fall", "slew_index": 2})


def test_ratio_of_a_count_that_must_be_zero():
    from obtrace.gates.core import ratio
    assert ratio(0.003, 0.002) == pytest.approx(1.5) and ratio(0.0, 0.0) == 0.0
    assert ratio(1.0, 0.0) == float("inf")


@pytest.mark.parametrize("how", ["cut in the header", "cut inside the cell", "garbled header", "no cell"])
def test_reference_liberty_cut_short_or_garbled_is_named(tmp_path, monkeypatch, how):
    """The kit's reference Liberty, cut short or garbled, gives a KitError naming the file: never
    a parser's own exception, a silent default or a partly read table."""
    from obtrace import kit
    text = kit.ref_liberty_path("tt").read_text()
    start = text.index("cell (\"sky130_fd_sc_hd__a21oi_1\")")
    bad = {"cut in the header": text[: text.index("time_unit") + 20],
           "cut inside the cell": text[: start + 3000],
           "garbled header": text.replace('time_unit : "1ns";', 'time_unit : "1ns"; {{{', 1),
           "no cell": text[: text.index("cell (")]}[how]
    path = tmp_path / "ref.lib"
    path.write_text(bad)
    monkeypatch.setattr(kit, "ref_liberty_path", lambda corner, kit_name=None: path)
    for fn in (kit.ref_header, kit.ref_cell, kit._liberty_split):
        fn.cache_clear()
    try:
        with pytest.raises(kit.KitError, match=str(path).replace(".", r"\.")):
            kit.ref_header("tt")
            kit.ref_cell("tt", "sky130_fd_sc_hd__a21oi_1")
    finally:
        for fn in (kit.ref_header, kit.ref_cell, kit._liberty_split):
            fn.cache_clear()


def test_missing_receiver_table_or_records_are_named():
    """§10.1 and §10.2/§10.3 stop with a GateError naming the pin or arc when a receiver table has
    no twin, when the pin's measured capacitance is missing, or when the states a group stands for
    are not recorded (never a default state)."""
    from pathlib import Path
    from obtrace.char.decks import Setup
    from obtrace.model import Pin
    setup = Setup(CELL, "c", CORNER, Path("unused.spice"), Path("unused.lib"))
    t = Table([0.01, 0.1], [], np.array([[0.002, 0.0021]]))
    cell = _two_arc_cell()
    notes = _two_arc_cell()
    notes.pins = {"A1": Pin("A1", "input", rise_capacitance=0.002, fall_capacitance=0.0021)}
    cell.pins = {"A1": Pin("A1", "input", receiver={"receiver_capacitance1_rise": t})}
    with pytest.raises(GateError, match="pin A1: no receiver_capacitance tables for rise"):
        playback.receiver(setup, cell, notes, {})
    cell.pins["A1"].receiver["receiver_capacitance2_rise"] = t
    cell.pins["A1"].receiver.update({"receiver_capacitance1_fall": t, "receiver_capacitance2_fall": t})
    # the direct runs choose the state and load themselves: a pin whose arcs name no states
    with pytest.raises(GateError, match="A1->Y negative_unate: no states recorded"):
        playback.receiver(setup, cell, notes, {})
    notes.pins = {}
    with pytest.raises(GateError, match="pin A1: no measured pin capacitance"):
        playback.receiver(setup, cell, notes, {})
    # a written library that left A1 rise out entirely is judged on what it holds
    notes.pins = {"A1": Pin("A1", "input", rise_capacitance=0.002, fall_capacitance=0.0021)}
    for k in ("receiver_capacitance1_rise", "receiver_capacitance2_rise"):
        del cell.pins["A1"].receiver[k]
    with pytest.raises(GateError, match="A1->Y negative_unate: no states recorded"):
        playback.receiver(setup, cell, notes, {}, complete=False)
    # a group whose states the characterised model does not name
    vcell = _two_arc_cell()
    vcell.arcs[0].ccs["output_current_rise"] = [object()]
    with pytest.raises(GateError, match="no states recorded"):
        playback.ccs_charge(setup, vcell, notes, {})


@pytest.mark.parametrize("reverse", [False, True])
def test_report_gate_table_shows_the_worst_of_each_gate(reverse):
    """The report's worst error per gate is the largest fraction of the limit, path checks
    included, whichever order the checks come in; a count that must be 0 shows 0 or infinity."""
    from obtrace import report
    rows = [_failed("9.2", "a", 0.001, 0.002), _failed("9.2", "b", 0.003, 0.002),
            _failed("9.2", "c", 0.0021, 0.002), _failed("3.2", "s", 0.0, 0.0),
            _failed("10.3", "p", 0.004, 0.005)]
    path = [_failed("9.3", "path rise", 0.05, 0.1), _failed("9.3", "path fall", 0.02, 0.1)]
    if reverse:
        rows, path = rows[::-1], path[::-1]
    views = {"c": {"checks": rows, "paths": {"a1_pair_b1": {"checks": path}}}}
    got = {g: (n, missed, worst) for _, g, n, missed, worst in report.gate_rows(views)}
    assert list(got) == ["3.2", "9.2", "9.3", "10.3"]
    assert got["9.2"] == (3, 2, pytest.approx(1.5)) and got["9.3"] == (2, 0, pytest.approx(0.5))
    assert got["3.2"] == (1, 0, 0.0) and got["10.3"][2] == pytest.approx(0.8)
