"""Worst, least and greatest picks, each on unequal inputs in both orders: a min-for-max swap (or
max-for-min) fails a test here. The picks: the pin capacitance that sets §10.1's second drive, the
SDF round trip's largest difference, the report's measured-worst column, the grid knots of the
output current vectors (minimax over segments and curves), the unmet list's count of paths built,
and §6.3's size bound just past its limit."""
from __future__ import annotations

import numpy as np
import pytest

from obtrace import report, spec, unmet
from obtrace.char import ccs
from obtrace.gates import playback
from obtrace.gates.core import GateError
from obtrace.liberty import LibertySizeError, writer
from obtrace.model import Cell, Pin
from obtrace.sta import sdf
from obtrace.sta.runner import StaError
from synth_cell import SYN


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_receiver_drive_takes_the_larger_pin_capacitance(rise, fall):
    cell = Cell(name="x", view="c", corner="tt", area=1.0,
                pins={"A": Pin("A", "input", rise_capacitance=rise, fall_capacitance=fall)}, arcs=[], pg_pins={})
    assert playback._pin_cap(cell, "A") == 0.003
    with pytest.raises(GateError, match="no measured pin capacitance"):
        playback._pin_cap(cell, "B")


def _timing(arrivals):
    return {e: {"points": [{"pin": f"p{k}", "edge": "r", "arrival_ns": a} for k, a in enumerate(arrivals)]}
            for e in ("rise", "fall")}


@pytest.mark.parametrize("order", [1, -1])
def test_sdf_round_trip_reports_the_largest_difference(order):
    a = [0.1, 0.2, 0.3][::order]
    b = [0.1 + 2e-7, 0.2 + 9e-7, 0.3 + 4e-7][::order]
    assert sdf.compare_arrivals(_timing(a), _timing(b), 6) == pytest.approx(9e-7, abs=1e-12)


@pytest.mark.parametrize("side", [0.99, 1.01])
def test_sdf_round_trip_just_past_its_tolerance(side):
    """At the third pin (k = 2) the tolerance is 2 x 1e-6 + 1e-6 ns: 0.99 of it passes, 1.01 fails."""
    tol = sdf.tolerance(2, 6)
    assert tol == pytest.approx(3e-6)
    a, b = [0.1, 0.2, 0.3], [0.1, 0.2, 0.3 + side * tol]
    if side < 1:
        assert sdf.compare_arrivals(_timing(a), _timing(b), 6) == pytest.approx(side * tol)
    else:
        with pytest.raises(StaError, match="arrival at p2"):
            sdf.compare_arrivals(_timing(a), _timing(b), 6)


@pytest.mark.parametrize("order", [1, -1])
def test_report_measured_worst_is_the_largest(order):
    cs = [{"value": 0.001, "limit": 0.002}, {"value": 0.004, "limit": 0.005}, {"value": 0.0, "limit": 0.002}][::order]
    assert report.measured_worst(cs) == pytest.approx(0.8)


def _kinked(m: int, at: int) -> np.ndarray:
    """One row along an axis of m points, linear but for a kink at position at."""
    x = np.arange(m, dtype=float)
    return np.where(x <= at, x, at + 3.0 * (x - at))[None, :]


@pytest.mark.parametrize("first", [2, 4])
def test_vector_grid_knots_go_where_the_error_is(first):
    """One curve with its kink at position 2 or 4 of 7: three knots (the ends and one) put the
    inner one at the kink (zero error), in both mirror cases."""
    axis = np.arange(7, dtype=float)
    bound = np.ones((1, 7))
    assert ccs._knots(axis, [(_kinked(7, first), bound)], 3) == [0, first, 6]


@pytest.mark.parametrize("order", [1, -1])
def test_vector_grid_knots_serve_every_curve(order):
    """Two curves, kinks at 2 and at 4: four knots must sit at both kinks (the worst over the
    curves is minimised, not the best), whichever curve comes first."""
    axis = np.arange(7, dtype=float)
    bound = np.ones((1, 7))
    curves = [(_kinked(7, 2), bound), (_kinked(7, 4), bound)][::order]
    assert ccs._knots(axis, curves, 4) == [0, 2, 4, 6]


def _result(paths: int) -> dict:
    timed = {f"p{k}": {"timed": True, "checks": [], "cells": [], "wires": [], "from_clock": False,
                       "to_data_pin": False} for k in range(paths)}
    views = {v: {"left_out": [], "arcs_written": [], "paths": timed, "checks": [], "as_written_misses": []}
             for v in ("plain", "c", "cc", "rcc")}
    return {"cell": "sky130_fd_sc_hd__a21oi_1", "views": views, "pair": {"summary": {}}, "models": {}}


@pytest.mark.parametrize("order", [1, -1])
def test_unmet_counts_the_most_paths_built_over_corners(order):
    counts = [2, 4][::order]
    res = {c: _result(n) for c, n in zip(("tt", "ss"), counts)}
    rows = unmet.rows(res)
    assert any(r.startswith("paths: 4 of at least 5 built") for r in rows), [r for r in rows if "paths" in r]


@pytest.mark.parametrize("size, fits", [(49_999, True), (50_000, False)])
def test_size_bound_just_past(size, fits):
    """§6.3: a file under 50,000 bytes: 49,999 fits, 50,000 does not."""
    assert spec.limits()["liberty"]["max_file_bytes"] == 50_000
    cell = SYN.make_cell("none")
    figures = {"bytes": size, "vectors": 0, "vector_bytes": 0}
    if fits:
        writer.check_size(cell, figures)
    else:
        with pytest.raises(LibertySizeError, match="50000 bytes, not under 50000"):
            writer.check_size(cell, figures)


@pytest.mark.parametrize("what", [0, 1])
@pytest.mark.parametrize("moved, from_vectors", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_nldm_scaling_proof_just_past_each_side(what, moved, from_vectors):
    """The proof that a point was timed from the vectors: its delay or slew may move by at most
    SAME_NS (OpenSTA's report's 6 decimals) when the NLDM tables are scaled; 0.99 x SAME_NS up or
    down counts as not moved, 1.01 x SAME_NS up or down as moved (timed from NLDM, a failed
    check)."""
    from obtrace.gates.ccs_ceff import point_checks
    from obtrace.sta.runner import SAME_NS
    timed = (0.1, 0.05)
    scaled = list(timed)
    scaled[what] += moved * SAME_NS
    cs = point_checks("p", timed, tuple(scaled), timed, (0.11, 0.055))
    assert all(c.detail["timed_from"] == ("output_current" if from_vectors else "NLDM") for c in cs)
    assert all(c.passed == from_vectors for c in cs)
