"""Characterisation's pure-Python parts: worst-state picks, receiver values, fitting, logic, the
reading of .measure results and waveforms, and the runner's template and log checks.

No tool runs: every waveform here is synthetic, made up in this file. Limits come from limits.toml
(obtrace.spec.limits()) and the project's own choices from obtrace/project.toml
(obtrace.settings.settings()).
"""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from obtrace.tools import TemplateError

from obtrace import spec
from obtrace.char import characterise, fit, logic, measure, runner
from obtrace.char.runner import Deck, SimError
from obtrace.gates import core
from obtrace.settings import settings

ACC = spec.limits()["accuracy"]
CHAR = settings()["char"]


# ---- worst state per point, least last index, receiver capacitances -------------------------


def test_worst_state_per_point_argmax():
    d0 = np.array([[1.0, 5.0], [3.0, 0.5]])
    d1 = np.array([[2.0, 4.0], [1.0, 0.7]])
    d2 = np.array([[0.5, 6.0], [2.0, 0.6]])
    want = np.array([[1, 2], [0, 1]])
    assert np.array_equal(characterise.worst_state([d0, d1, d2]), want)
    # the other order: the same states win, under their new indices
    perm = [2, 0, 1]                                         # new k holds old perm[k]
    got = characterise.worst_state([[d0, d1, d2][k] for k in perm])
    assert np.array_equal(np.asarray(perm)[got], want)


def test_worst_state_picks_the_largest_not_the_smallest():
    small, large = np.full((2, 3), 1.0), np.full((2, 3), 2.0)
    assert np.all(characterise.worst_state([small, large]) == 1)
    assert np.all(characterise.worst_state([large, small]) == 0)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_least_last_index(order):
    """The least last index_2 and index_1 over an output's groups, on three groups of unequal grids
    in every order (a greatest in its place fails); a group of another output does not count."""
    from obtrace.model import Arc, Table, least_last_index

    def group(last_slew, last_load, pin="Y"):
        t = Table([0.01, last_slew], [0.001, last_load], [[1.0, 2.0], [3.0, 4.0]])
        return Arc(pin, "A", "combinational", "negative_unate", None, tables={"cell_rise": t})
    groups = [group(1.5, 0.2, ), group(0.9, 0.5), group(1.2, 0.35)]
    arcs = [groups[k] for k in order] + [group(0.1, 0.01, pin="Z")]
    assert least_last_index(arcs, "Y") == (0.2, 0.9)
    assert least_last_index(arcs, "Q") == (None, None)


def _entry(tag, c1, c2, cfull):
    c1, c2, cfull = (np.asarray(a, float) for a in (c1, c2, cfull))
    n1, n2 = c1.shape
    i1 = [0.01 * (k + 1) for k in range(n1)]
    i2 = [0.001 * (k + 1) for k in range(n2)]
    # the capacitance near the threshold: made up as c1 + 0.5 and c2 + 0.25, so that it can be
    # told apart from c1 and c2 and follows the point chosen
    return ({"c1": c1, "c2": c2, "cfull": cfull, "c1_near": c1 + 0.5, "c2_near": c2 + 0.25},
            tag, i1, i2)


# two states, three input transitions, two loads; the maxima sit in different states and loads
E_A = _entry("A20B10", c1=[[1.0, 4.0], [2.0, 2.5], [7.0, 1.0]],
             c2=[[3.0, 1.0], [6.0, 0.5], [1.0, 1.5]],
             cfull=[[1.0, 1.0], [5.0, 2.0], [1.0, 1.0]])
E_B = _entry("A21B10", c1=[[3.0, 3.5], [2.6, 1.0], [6.0, 6.5]],
             c2=[[2.0, 3.5], [1.0, 5.0], [2.5, 0.1]],
             cfull=[[9.0, 9.0], [4.0, 6.0], [9.0, 9.0]])


@pytest.mark.parametrize("entries", [[E_A, E_B], [E_B, E_A]])
def test_receiver_values_from_the_point_of_most_charge(entries):
    """Per input transition, c1 and c2 both come from the (state, load) where c1 + c2 is largest;
    the full-swing capacitance is the largest at the middle transition."""
    c1, c2, cf, where = characterise.receiver_values(entries, 1e-3)
    assert c1 == [3.5, 2.0, 6.0]
    assert c2 == [3.5, 6.0, 2.5]
    assert cf == 6.0                          # the middle input transition (row 1) only
    assert where == [{"c1": ["A21B10", 1], "c2": ["A21B10", 1], "c1_near_pf": 4000.0, "c2_near_pf": 3750.0},
                     {"c1": ["A20B10", 0], "c2": ["A20B10", 0], "c1_near_pf": 2500.0, "c2_near_pf": 6250.0},
                     {"c1": ["A21B10", 0], "c2": ["A21B10", 0], "c1_near_pf": 6500.0, "c2_near_pf": 2750.0}]


# ---- bilinear weights (the fit's view of a table) ---------------------------------------------

I1 = [0.01, 0.03, 0.08, 0.2, 0.5, 1.0, 1.5]          # made-up uneven grids
I2 = [0.0005, 0.0013, 0.0035, 0.0094, 0.025, 0.068, 0.18]
OFF = [(0.02, 0.0009), (0.13, 0.005), (0.35, 0.1), (1.2, 0.1), (1.2, 0.0008), (0.015, 0.15),
       (1.45, 0.17), (2.0, 0.25), (0.005, 0.0002)]


def _bilinear_f(x, y):
    return 0.03 + 0.7 * x + 4.0 * y + 9.0 * x * y


def _curved(x, y):
    return 0.01 + 0.3 * math.sqrt(x) * (1 + 10 * y)


@pytest.mark.parametrize("x,y", OFF)
def test_bilinear_weights_reproduce_a_bilinear_function(x, y):
    table = np.array([[_bilinear_f(a, b) for b in I2] for a in I1])
    w = fit.bilinear_weights(I1, I2, x, y)
    assert w.shape == (len(I1) * len(I2),)
    assert np.count_nonzero(w) <= 4
    assert w.sum() == pytest.approx(1.0, abs=1e-12)
    assert w @ table.ravel() == pytest.approx(_bilinear_f(x, y), rel=1e-12)


@pytest.mark.parametrize("x,y", OFF)
def test_bilinear_weights_agree_with_the_gate_interpolation(x, y):
    """The fit and the §9.2 gate read a table the same way."""
    table = np.array([[_curved(a, b) for b in I2] for a in I1])
    assert fit.bilinear_weights(I1, I2, x, y) @ table.ravel() == pytest.approx(
        core.interp2(I1, I2, table, x, y), rel=1e-12)


def test_bilinear_weights_worked_out():
    # index_1 [0, 1, 3], index_2 [0, 2, 4, 5]; at (2.5, 1): tx 0.75 in [1, 3], ty 0.5 in [0, 2]
    values = np.array([[1.0, 2.0, 4.0, 7.0], [3.0, 5.0, 9.0, 8.0], [4.0, 10.0, 20.0, 30.0]])
    w = fit.bilinear_weights([0.0, 1.0, 3.0], [0.0, 2.0, 4.0, 5.0], 2.5, 1.0).reshape(3, 4)
    want = np.zeros((3, 4))
    want[1, 0], want[2, 0], want[1, 1], want[2, 1] = 0.125, 0.375, 0.125, 0.375
    assert np.allclose(w, want, atol=1e-15)
    assert (w * values).sum() == pytest.approx(6.25, rel=1e-12)
    # in the last interval of both axes: (2.5, 4.5) -> 20.875
    w = fit.bilinear_weights([0.0, 1.0, 3.0], [0.0, 2.0, 4.0, 5.0], 2.5, 4.5).reshape(3, 4)
    assert (w * values).sum() == pytest.approx(20.875, rel=1e-12)


# ---- fit_table --------------------------------------------------------------------------------


def _dense(index):
    """The grid and the geometric midpoint of each interval (the sweep's points)."""
    out = []
    for a, b in zip(index[:-1], index[1:]):
        out += [a, math.sqrt(a * b)]
    return out + [index[-1]]


XS, YS = _dense(I1), _dense(I2)


def _fit(fn):
    values = np.array([[fn(x, y) for y in YS] for x in XS])
    table, worst = fit.fit_table(I1, I2, XS, YS, values, ACC["unseen_rel"], ACC["unseen_abs_ns"])
    return values, table, worst


def _worst_normalised(table, values):
    errs = [abs(core.interp2(I1, I2, table, x, y) - values[i, j])
            / max(ACC["unseen_rel"] * abs(values[i, j]), ACC["unseen_abs_ns"])
            for i, x in enumerate(XS) for j, y in enumerate(YS)]
    return max(errs)


def test_fit_table_reproduces_a_bilinear_function():
    values, table, worst = _fit(_bilinear_f)
    assert table.shape == (len(I1), len(I2))
    assert worst == pytest.approx(0.0, abs=1e-9)
    grid = np.array([[_bilinear_f(x, y) for y in I2] for x in I1])
    assert np.allclose(table, grid, rtol=1e-9, atol=0)


def test_fit_table_beats_the_plain_grid_values_on_a_curve():
    values, table, worst = _fit(_curved)
    plain = np.array([[_curved(x, y) for y in I2] for x in I1])
    plain_worst = _worst_normalised(plain, values)
    assert worst == pytest.approx(_worst_normalised(table, values), rel=1e-6)
    assert worst < 0.75 * plain_worst
    assert plain_worst > 0                      # the grid values do err between grid points


def test_fit_table_is_deterministic():
    _, t1, w1 = _fit(_curved)
    _, t2, w2 = _fit(_curved)
    assert np.array_equal(t1, t2) and w1 == w2


# ---- logic ------------------------------------------------------------------------------------

A21OI_IN = ["A1", "A2", "B1"]


def _table(inputs, fn):
    return {bits: int(fn(*bits)) for bits in itertools.product((0, 1), repeat=len(inputs))}


A21OI = _table(A21OI_IN, lambda a1, a2, b1: not ((a1 and a2) or b1))


def _evaluate(expr: str, names: list[str], bits: tuple[int, ...]) -> int:
    """Evaluate a Liberty function (!, &, |, parentheses) by a small recursive-descent reader."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|()]|[01]", expr.replace(" ", ""))
    env = dict(zip(names, bits))
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def orr():
        v = andd()
        while peek() == "|":
            take()
            v = andd() | v
        return v

    def andd():
        v = nott()
        while peek() == "&":
            take()
            v = nott() & v
        return v

    def nott():
        t = take()
        if t == "!":
            return 1 - nott()
        if t == "(":
            v = orr()
            assert take() == ")"
            return v
        if t in ("0", "1"):
            return int(t)
        return env[t]

    out = orr()
    assert pos == len(tokens), f"unread tokens in {expr!r}"
    return out


def test_function_of_a21oi_is_its_truth_table():
    f = logic.function_of(A21OI_IN, A21OI)
    for bits, v in A21OI.items():
        assert _evaluate(f, A21OI_IN, bits) == v, (f, bits)


@pytest.mark.parametrize("fn", [lambda a, b: a and b, lambda a, b: a != b, lambda a, b: a == b,
                                lambda a, b: not (a or b), lambda a, b: 0, lambda a, b: 1])
def test_function_of_two_inputs(fn):
    table = _table(["A", "B"], fn)
    f = logic.function_of(["A", "B"], table)
    for bits, v in table.items():
        assert _evaluate(f, ["A", "B"], bits) == v, (f, bits)


def test_arcs_of_a21oi():
    arcs = logic.arcs_of(A21OI_IN, "Y", A21OI)
    assert [(a.related_pin, a.pin, a.timing_sense, len(a.states)) for a in arcs] == [
        ("A1", "Y", "negative_unate", 1), ("A2", "Y", "negative_unate", 1),
        ("B1", "Y", "negative_unate", 3)]
    assert arcs[0].states == [{"A2": 1, "B1": 0}]
    assert arcs[1].states == [{"A1": 1, "B1": 0}]
    assert sorted(tuple(sorted(s.items())) for s in arcs[2].states) == sorted(
        tuple(sorted(s.items())) for s in ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}))


def test_arcs_of_and2_is_positive_unate():
    arcs = logic.arcs_of(["A", "B"], "X", _table(["A", "B"], lambda a, b: a and b))
    assert [(a.related_pin, a.timing_sense, a.states) for a in arcs] == [
        ("A", "positive_unate", [{"B": 1}]), ("B", "positive_unate", [{"A": 1}])]


def test_arcs_of_xnor2_has_both_senses_per_pin():
    arcs = logic.arcs_of(["A", "B"], "Y", _table(["A", "B"], lambda a, b: a == b))
    assert [(a.related_pin, a.timing_sense, a.states) for a in arcs] == [
        ("A", "positive_unate", [{"B": 1}]), ("A", "negative_unate", [{"B": 0}]),
        ("B", "positive_unate", [{"A": 1}]), ("B", "negative_unate", [{"A": 0}])]


def test_when_string_and_state_tag():
    st = {"A1": 0, "A2": 1, "B1": 0}
    assert logic.when_string(st) == "!A1&A2&!B1"
    assert logic.state_tag(st) == "A10A21B10"
    assert logic.when_string({"A": 1}) == "A"
    assert logic.state_tag({}) == "none"


# ---- measure: results lines -------------------------------------------------------------------

DECK = "deck-a21oi-A1-rise"


def _results(tmp_path: Path, lines: list[str]) -> Path:
    p = tmp_path / "results.txt"
    p.write_text("\n".join(lines) + "\n")
    return p


GOOD = ["POINT 0 0 0 1.0e-10 2.0e-10", "POINT 0 0 1 1.1e-10 2.1e-10",
        "POINT 0 1 0 1.2e-10 2.2e-10", "POINT 0 1 1 1.3e-10 2.3e-10",
        "POINT 1 0 0 3.0e-10 4.0e-10"]
SHAPES = [{(0, 0), (0, 1), (1, 0), (1, 1)}, {(0, 0)}]


def test_parse_points_good(tmp_path):
    pts = measure.parse_unit_points(_results(tmp_path, GOOD + [""]), SHAPES, 2, DECK)
    assert pts == {(0, 0, 0): [1.0e-10, 2.0e-10], (0, 0, 1): [1.1e-10, 2.1e-10],
                   (0, 1, 0): [1.2e-10, 2.2e-10], (0, 1, 1): [1.3e-10, 2.3e-10],
                   (1, 0, 0): [3.0e-10, 4.0e-10]}


@pytest.mark.parametrize("lines", [
    GOOD[:3] + GOOD[4:],                                      # a point missing
    GOOD[:4],                                                 # a unit's only point missing
    GOOD[:3] + GOOD[4:] + ["POINT 0 1 1 failed 2.3e-10"],     # a failed .measure
    GOOD[:3] + GOOD[4:] + ["POINT 0 1 1 $&t_in 2.3e-10"],     # an unexpanded measurement
    GOOD[:3] + GOOD[4:] + ["POINT 0 1 1 nan 2.3e-10"],        # not finite
    GOOD[:3] + GOOD[4:] + ["POINT 0 1 1 inf 2.3e-10"],
    GOOD + ["POINT 0 1 1 1.3e-10 2.3e-10"],                   # a point reported twice
    GOOD + ["POINT 0 1 1 1.3e-10"],                           # too few columns
    GOOD + ["POINT 0 1 1 1.3e-10 2.3e-10 9"],                 # too many
    GOOD + ["Error: measure t_in failed"],                    # a stray line
    GOOD[:3] + GOOD[4:] + ["POINT 0 1.5 1 1.3e-10 2.3e-10"],  # an index not an integer
    GOOD + ["POINT 2 0 0 1.3e-10 2.3e-10"],                   # a unit the deck does not have
    GOOD + ["POINT 1 0 1 1.3e-10 2.3e-10"],                   # outside the unit's sweep
], ids=["missing", "unit-missing", "failed", "unexpanded", "nan", "inf", "twice", "short", "long",
        "stray", "index", "unit", "outside"])
def test_parse_points_bad_raises_naming_the_deck(tmp_path, lines):
    with pytest.raises(SimError, match=re.escape(DECK)):
        measure.parse_unit_points(_results(tmp_path, lines), SHAPES, 2, DECK)


def test_parse_points_no_file_raises(tmp_path):
    with pytest.raises(SimError, match=re.escape(DECK)):
        measure.parse_unit_points(tmp_path / "results.txt", SHAPES, 2, DECK)


# ---- measure: crossings and integrals on synthetic waveforms ---------------------------------


def test_crossing_rising_and_falling_ramps():
    t = np.linspace(0.0, 1.0, 11)
    assert measure.crossing(t, t, 0.35, True) == pytest.approx(0.35, rel=1e-12)
    assert measure.crossing(t, 1.0 - t, 0.35, False) == pytest.approx(0.65, rel=1e-12)
    with pytest.raises(ValueError):
        measure.crossing(t, t, 0.35, False)          # a rising wave has no falling crossing
    with pytest.raises(ValueError):
        measure.crossing(t, t, 1.5, True)            # never reached


def test_crossing_takes_the_first_of_several():
    t = np.linspace(0.0, 4.0, 401)
    v = np.sin(np.pi * t)                            # rises through 0.5 at 1/6 and 2 + 1/6
    assert measure.crossing(t, v, 0.5, True) == pytest.approx(1 / 6, abs=1e-4)
    assert measure.crossing(t, v, 0.5, False) == pytest.approx(5 / 6, abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_of_an_rc_edge(rising):
    tau = 1e-9
    t = np.linspace(0.0, 10e-9, 10001)
    up = 1.8 * (1 - np.exp(-t / tau))
    v = up if rising else 1.8 - up
    assert measure.crossing(t, v, 0.9, rising) == pytest.approx(tau * math.log(2), rel=1e-5)


def test_integrate_exact_on_a_line_between_samples():
    t = np.linspace(0.0, 1.0, 11)
    y = 2 * t + 1
    F = lambda x: x * x + x
    assert measure.integrate(t, y, 0.13, 0.87) == pytest.approx(F(0.87) - F(0.13), rel=1e-12)
    assert measure.integrate(t, y, 0.87, 0.13) == pytest.approx(F(0.87) - F(0.13), rel=1e-12)
    assert measure.integrate(t, y, 0.32, 0.38) == pytest.approx(F(0.38) - F(0.32), rel=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_integrate_a_smooth_pulse(sign):
    t = np.linspace(0.0, 1.0, 2001)
    y = sign * np.sin(np.pi * t)
    assert measure.integrate(t, y, 0.0, 1.0) == pytest.approx(sign * 2 / np.pi, rel=1e-5)
    assert measure.integrate(t, y, 0.25, 0.5) == pytest.approx(sign * (math.sqrt(0.5)) / np.pi, rel=1e-5)


# ---- runner: templates and logs ---------------------------------------------------------------


def test_fill():
    assert runner.fill("R1 {{a}} {{b}} {{a}}", {"a": "n1", "b": 5}) == "R1 n1 5 n1"


def test_fill_missing_placeholder_raises():
    with pytest.raises(TemplateError, match="no value for b"):
        runner.fill("R1 {{a}} {{b}}", {"a": 1})


def test_fill_unused_value_raises():
    with pytest.raises(TemplateError, match="no placeholder for c"):
        runner.fill("R1 {{a}}", {"a": 1, "c": 2})


DECK_OBJ = Deck(name="a21oi-A1-Y-A21B10-rise", text="* deck\n", note="a test deck")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(y)",
    "Warning: singular matrix:  check nodes y and x",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "measure t_out failed!",
    "tran simulation(s) aborted",
    "ERROR: no convergence in transient",
])
def test_check_log_error_line_raises(line):
    log = f"Circuit: a21oi\n{line}\nDone\n"
    with pytest.raises(SimError, match=re.escape(DECK_OBJ.name)):
        runner.check_log(log, DECK_OBJ, Path("run"))


def test_check_log_ignores_deck_comment_lines():
    log = ("* obtrace deck: a run that fails is an error; no convergence is never a default\n"
           "   * another comment: timestep too small is checked\n"
           "Circuit: a21oi\nNo. of Data Rows : 2001\n")
    runner.check_log(log, DECK_OBJ, Path("run"))


def test_missing_or_garbled_waveform_is_a_named_error(tmp_path):
    """A direct run's waveform that is missing, cut short, garbled or holds no numbers ends with a
    SimError naming the deck and the file, never a numpy error."""
    from obtrace.char.runner import SimError
    good = "time v(out) v(in)\n" + "".join(f"{k * 1e-12} {k * 0.1} {1.8 - k * 0.1}\n" for k in range(12))
    w = tmp_path / "wave.txt"
    w.write_text(good)
    assert set(measure.read_wave(w, "d")) == {"time", "v(out)", "v(in)"}
    with pytest.raises(SimError, match="deck d: waveform missing.txt missing"):
        measure.read_wave(tmp_path / "missing.txt", "d")
    cases = {"cut inside a line": good[: len(good) - 9],
             "garbled": good.replace("0.5", "0.5x", 1),
             "too short": "".join(good.splitlines(keepends=True)[:4]),
             "no header": "",
             "not a number": good.replace("0.5", "nan", 1)}
    for what, text in cases.items():
        w.write_text(text)
        with pytest.raises(SimError, match="deck d: waveform"):
            measure.read_wave(w, "d")


@pytest.mark.parametrize("reverse", [False, True])
def test_edge_sweep_takes_delay_transition_and_levels_from_the_same_state(reverse):
    """At each point the sweep of an arc edge holds the slowest state's delay, and that same
    state's transition, output levels and name (the states' values all differ, so a mix-up of
    state between the quantities, or min for max, fails)."""
    shape = (2, 3)
    rng = np.random.default_rng(7)
    a = {"delay": rng.uniform(1, 2, shape) * 1e-10, "transition": rng.uniform(1, 2, shape) * 1e-10,
         "levels": rng.uniform(1, 2, shape + (4,)) * 1e-10}
    b = {"delay": a["delay"] * np.array([[1.5, 0.5, 1.2], [0.7, 1.1, 0.9]]),
         "transition": a["transition"] * 0.6, "levels": a["levels"] * 1.3}
    arrays, tags = ([a, b], ["A10", "A01"]) if not reverse else ([b, a], ["A01", "A10"])
    pick = characterise.worst_state([x["delay"] for x in arrays])
    res = {"dense_1": [0.01, 0.1], "dense_2": [0.001, 0.01, 0.1]}
    sw = characterise._edge_sweep(res, arrays, tags, pick, 1e-9)
    for i in range(2):
        for j in range(3):
            slow = max((a, "A10"), (b, "A01"), key=lambda s: s[0]["delay"][i, j])
            assert sw.states[i][j] == slow[1]
            assert sw.delay[i, j] == pytest.approx(slow[0]["delay"][i, j] / 1e-9)
            assert sw.transition[i, j] == pytest.approx(slow[0]["transition"][i, j] / 1e-9)
            assert np.allclose(sw.levels[i, j], slow[0]["levels"][i, j] / 1e-9)


def test_bilinear_matrix_is_bilinear_weights_row_by_row():
    """fit.bilinear_matrix gives, bit for bit, the rows of fit.bilinear_weights, on grids of 2 to
    8 points an axis, at points inside, on and outside the grid (fixed seed)."""
    from obtrace.char import fit
    rng = np.random.default_rng(1)
    tried = 0
    for _ in range(200):
        n1, n2 = rng.integers(2, 9, 2)
        i1 = np.unique(rng.uniform(0.001, 2, n1))
        i2 = np.unique(rng.uniform(0.0001, 0.1, n2))
        if i1.size < 2 or i2.size < 2:
            continue
        pts = [(float(x), float(y)) for x, y in zip(rng.uniform(-0.5, 3, 20), rng.uniform(-0.01, 0.2, 20))]
        pts += [(float(i1[k % i1.size]), float(i2[k % i2.size])) for k in range(10)]
        rows = np.array([fit.bilinear_weights(list(i1), list(i2), x, y) for x, y in pts])
        assert np.array_equal(rows, fit.bilinear_matrix(list(i1), list(i2), pts))
        tried += 1
    assert tried > 150


@pytest.mark.parametrize("order", [1, -1])
def test_reduced_sweep_decision_takes_the_worst_error(monkeypatch, order):
    """sweep_decisions keeps the largest error over every series and edge of an arc, whichever
    comes first: the errors below (one at 1.3 of the bound, the rest under it) are answered by
    the fit in one order or the reverse; the arc keeps its full sweep with worst 1.3 either way,
    and with the 1.3 taken out it may be reduced, with the largest of the rest."""
    from types import SimpleNamespace

    errors = [0.4, 1.3, 0.2, 0.6, 0.5, 0.7, 0.1, 0.3, 0.25, 0.35, 0.45, 0.15][::order]
    calls = iter(range(10 ** 6))
    monkeypatch.setattr(characterise, "_arrays", lambda res: {q: np.ones((2, 2)) for q in ("delay", "transition")})
    monkeypatch.setattr(characterise.fit, "left_out_error",
                        lambda *a: (errors[next(calls) % len(errors)], (0.1, 0.01)))
    arc = SimpleNamespace(label=lambda: "B1->Y negative_unate")
    units = [SimpleNamespace(arc=arc, in_edge=e, tag=lambda s=s, e=e: f"{s}-{e}") for s in ("s0", "s1")
             for e in ("rise", "fall")]
    res = {f"{s}-{e}": {"state": s, "nldm_2": [0, 1], "dense_2": [0.001, 0.01], "index_1": [0.01, 0.1],
                        "index_2": [0.001, 0.01], "dense_1": [0.01, 0.1]} for s in ("s0", "s1")
           for e in ("rise", "fall")}
    out = characterise.sweep_decisions(SimpleNamespace(corner="tt"), [arc], units, res)["B1->Y negative_unate"]
    assert next(calls) == len(errors)              # every series of both edges was read once
    assert out["worst"] == pytest.approx(1.3) and out["reduced"] is False
    errors[errors.index(1.3)] = 0.05
    calls = iter(range(10 ** 6))
    out = characterise.sweep_decisions(SimpleNamespace(corner="tt"), [arc], units, res)["B1->Y negative_unate"]
    assert out["worst"] == pytest.approx(0.7) and out["reduced"] is True
