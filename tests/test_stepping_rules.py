"""The step rule, the stop time, the pilot's estimates, the sweep and the packing of arc edges
into decks (obtrace.char.stepping, obtrace.char.decks), without running a tool. Every value here
is made up in this file; the rule's constants come from obtrace/project.toml."""
from __future__ import annotations

import numpy as np
import pytest

from obtrace.char import decks, fit, measure, stepping
from obtrace.char.logic import ArcSpec
from obtrace.char.runner import SimError
from obtrace.settings import settings

C = settings()["char"]
PER = float(C["per_time_scale"])
RAMP_PER = float(C["ramp_per_time_scale"])
FLOOR = float(C["tstep_ps"]) * 1e-12
SCALED = stepping.Scheme(step="scaled", stop="expected", reset=False, points_per_deck=1000,
                         ramp_runs=True)


# ---- the step rule -------------------------------------------------------------------------

def test_step_follows_the_shorter_time_scale_above_the_floor():
    # the input slew is the shorter: it sets the step, whichever order the two come in
    assert stepping.max_step(SCALED, 200e-12, 900e-12) == pytest.approx(200e-12 / PER)
    assert stepping.max_step(SCALED, 900e-12, 200e-12) == pytest.approx(200e-12 / PER)
    # below the floor the floor holds
    assert stepping.max_step(SCALED, 10e-12, 900e-12) == pytest.approx(FLOOR)
    assert stepping.max_step(SCALED, 900e-12, 10e-12) == pytest.approx(FLOOR)


def test_fixed_step_ignores_the_time_scales():
    fixed = stepping.Scheme(step="fixed", stop="settle", reset=True, points_per_deck=0)
    assert stepping.max_step(fixed, 1e-9, 1e-9) == pytest.approx(FLOOR)
    assert stepping.max_step(stepping.REFERENCE, 1e-9, 1e-9) == pytest.approx(0.1e-12)


def test_scaled_step_without_an_expected_transition_is_an_error():
    for bad in (None, 0.0, -1e-12):
        with pytest.raises(ValueError):
            stepping.max_step(SCALED, 100e-12, bad)
    with pytest.raises(ValueError):
        stepping.max_step(stepping.Scheme("nothing", "settle", False, 0), 1e-10, 1e-10)


# ---- the stop time ---------------------------------------------------------------------------

def test_stop_is_the_earlier_of_the_settle_rule_and_the_expected_end():
    ramp_end, load = 1e-9, 0.01e-12
    settle = stepping.settle_stop(ramp_end, load)
    assert settle == pytest.approx(ramp_end + (C["settle_ns"] + C["settle_ns_per_pf"] * 0.01) * 1e-9)
    d, tr = 100e-12, 50e-12
    early = ramp_end + d + C["stop_transitions"] * tr + C["stop_margin_ps"] * 1e-12
    assert early < settle
    assert stepping.stop_time(SCALED, ramp_end, load, d, tr) == pytest.approx(early)
    # a transition so long that the settle rule ends first
    assert stepping.stop_time(SCALED, ramp_end, load, d, 10e-9) == pytest.approx(settle)
    # a negative expected delay (output moving before the input's crossing) counts as none
    assert stepping.stop_time(SCALED, ramp_end, load, -30e-12, tr) == pytest.approx(early - d)
    settle_scheme = stepping.Scheme("fixed", "settle", False, 0)
    assert stepping.stop_time(settle_scheme, ramp_end, load, d, tr) == pytest.approx(settle)
    with pytest.raises(ValueError):
        stepping.stop_time(SCALED, ramp_end, load, None, tr)


# ---- the ramp run ----------------------------------------------------------------------------

def test_ramp_run_only_where_the_transient_resolves_the_ramp_coarsely():
    tramp = 17e-12
    run = stepping.ramp_run(SCALED, 67e-12, tramp, 1e-12, 30e-12, 27e-12)
    assert run is not None
    step, stop = run
    assert step == pytest.approx(tramp / RAMP_PER)
    assert stop == pytest.approx(67e-12 + 30e-12 + 2 * 27e-12)
    # capped at ramp_run_steps fine steps after the ramp
    step, stop = stepping.ramp_run(SCALED, 67e-12, tramp, 1e-12, 1e-9, 1e-9)
    assert stop == pytest.approx(67e-12 + C["ramp_run_steps"] * step)
    # a transient already fine enough over the ramp, or a scheme without ramp runs: none
    assert stepping.ramp_run(SCALED, 67e-12, tramp, tramp / RAMP_PER, 30e-12, 27e-12) is None
    assert stepping.ramp_run(stepping.FIXED, 67e-12, tramp, 1e-12, 30e-12, 27e-12) is None


def test_splice_takes_the_early_run_up_to_its_end_then_the_late_one():
    early = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 0.5, 1.0])}
    late = {"time": np.array([0.0, 2.0, 3.0, 4.0]), "v(a)": np.array([9.0, 9.0, 1.5, 2.0])}
    w = measure.splice(early, late)
    assert w["time"].tolist() == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert w["v(a)"].tolist() == [0.0, 0.5, 1.0, 1.5, 2.0]
    with pytest.raises(SimError):
        measure.splice(early, {"time": np.array([0.0, 3.0]), "v(b)": np.array([0.0, 1.0])})
    with pytest.raises(SimError):
        measure.splice(early, {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 1.0])})


# ---- the pilot's estimate --------------------------------------------------------------------

def _estimate() -> stepping.Estimate:
    # corners all differ: [slew lo/hi][load lo/hi]
    return stepping.Estimate((0.01, 1.5), (0.0005, 0.07), np.array([[10.0, 200.0], [40.0, 260.0]]),
                             np.array([[5.0, 300.0], [20.0, 330.0]]))


def test_estimate_is_bilinear_off_the_corners_in_both_axes():
    e = _estimate()
    assert e.delay_at(0.01, 0.0005) == 10.0 and e.delay_at(1.5, 0.07) == 260.0
    assert e.delay_at(1.5, 0.0005) == 40.0 and e.delay_at(0.01, 0.07) == 200.0
    fx, fy = (0.4 - 0.01) / 1.49, (0.02 - 0.0005) / 0.0695
    want = (1 - fx) * (1 - fy) * 10 + fx * (1 - fy) * 40 + (1 - fx) * fy * 200 + fx * fy * 260
    assert e.delay_at(0.4, 0.02) == pytest.approx(want)
    # swapped axes give another value: slew and load are not taken for each other
    assert e.delay_at(0.02, 0.4) != pytest.approx(want)
    # outside the corners the estimate holds at the edge
    assert e.transition_at(3.0, 1.0) == 330.0 and e.transition_at(0.001, 0.0001) == 5.0
    assert e.step_transition_at(0.4, 0.02) == pytest.approx(e.transition_at(0.4, 0.02) / C["estimate_under"])


# ---- the sweep -------------------------------------------------------------------------------

GRID = [0.01, 0.023, 0.053, 0.122, 0.281, 0.648, 1.5]


def test_full_and_reduced_sweep_axes():
    full = decks.sweep_axis(GRID)
    assert len(full) == 13 and full[0] == GRID[0] and full[-1] == GRID[-1]
    assert full[1] == pytest.approx(np.sqrt(GRID[0] * GRID[1]))
    red = decks.sweep_axis(GRID, 2)
    assert len(red) == 9
    assert red[:5] == GRID[:5]
    assert red[5] == pytest.approx(np.sqrt(GRID[4] * GRID[5]))
    assert red[7] == pytest.approx(np.sqrt(GRID[5] * GRID[6]))
    assert red[6] == GRID[5] and red[8] == GRID[6]
    assert decks.grid_positions(full, GRID) == [0, 2, 4, 6, 8, 10, 12]
    assert decks.grid_positions(red, GRID) == [0, 1, 2, 3, 4, 6, 8]


def test_unit_runs_its_sweep_or_the_grid_points_asked():
    arc = ArcSpec("Y", "A", "negative_unate", [{}])
    u = decks.Unit(arc, {}, "rise", GRID, GRID)
    assert u.npoints() == 13 * 16        # the table's loads and midpoints, and three for the vectors
    u.reduced = True
    assert u.npoints() == 9 * 16
    u.only = ((0, 0), (6, 6))
    assert u.positions() == [(0, 2), (8, 14)]
    loads = u.axes()[1]
    lo, mid, hi = decks.ccs_loads(GRID)
    assert loads[:2] == [lo, mid] and loads[-1] == hi and loads[2:-1] == decks.sweep_axis(GRID)
    assert lo < GRID[0] and GRID[-1] < hi
    assert decks.nldm_columns(loads, GRID) == list(range(2, 15))


def test_left_out_error_finds_a_curve_the_reduced_sweep_misses():
    xs, ys = decks.sweep_axis(GRID), decks.sweep_axis(GRID)
    rx = decks.sweep_axis(GRID, 2)
    flat = np.array([[1.0 + x + 2 * y for y in ys] for x in xs])          # bilinear: no error
    ratio, _ = fit.left_out_error(GRID, GRID, xs, ys, rx, ys, flat, 0.05, 1e-3)
    assert ratio < 1e-6
    bent = np.array([[0.05 + 2 * np.sqrt(x) + y for y in ys] for x in xs])   # bends in slew
    ratio, at = fit.left_out_error(GRID, GRID, xs, ys, rx, ys, bent, 0.005, 1e-4)
    assert ratio > 1.0
    assert at[0] not in rx and at[0] < GRID[4]                            # a slew left out
    with pytest.raises(ValueError):
        fit.left_out_error(GRID, GRID, xs, ys, xs, ys, flat, 0.05, 1e-3)


# ---- packing ---------------------------------------------------------------------------------

class _U:
    def __init__(self, n):
        self.n = n

    def npoints(self):
        return self.n


@pytest.mark.parametrize("sizes,limit,want", [
    ([169] * 10, 1200, [845, 845]),
    ([117] * 10, 1200, [1170]),
    ([117] * 4 + [169] * 6, 1200, [637, 845]),
    ([2000, 10], 1200, [2000, 10]),
    ([5] * 4, 0, [5, 5, 5, 5]),
])
def test_pack_fills_as_few_decks_as_the_limit_allows(sizes, limit, want):
    units = [_U(n) for n in sizes]
    groups = decks.pack(units, limit)
    assert [sum(u.n for u in g) for g in groups] == want
    assert [u for g in groups for u in g] == units          # every unit once, in order
