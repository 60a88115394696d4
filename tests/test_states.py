"""§3.2 on o311ai_2, the cell whose arcs have the most sensitising states (B1 and C1: seven each),
in the committed sample of its plain view (samples/tt/plain, written by the main job).

The group without when of B1 carries at each point the slowest state's values:
at §9.2's points off the grid (both axes, the last interval), its delay read from the sample is
held against the largest of the states' direct delays (ngspice, the kit's netlist, decks built
by obtrace.direct apart from the characterisation's), within §9.2's bound. The same direct runs
show that a group carrying the smallest instead fails: at some point the states' delays differ by
more than the bound. The states are those ngspice's truth table of the cell gives. C1's group
(seven states too) is not in the plain sample: it misses §9.1 there (fall_transition 26.8%
against 25%, `make -j8 library`, 2026-12-18) and stands on the unmet list; the views that hold it
(rcc) are not extracted in CI."""
from __future__ import annotations

import pytest

import plain_sample
from obtrace import spec
from obtrace.direct import run_many
from obtrace.gates import unseen
from obtrace.gates.core import interp2, unseen_bound

CELL = "sky130_fd_sc_hd__o311ai_2"
INPUTS = ["A1", "A2", "A3", "B1", "C1"]
SAMPLE = spec.REPO / "samples" / "tt" / "plain" / f"{CELL}.lib"


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    mp = pytest.MonkeyPatch()
    mp.setenv("OBTRACE_BUILD", str(tmp_path_factory.mktemp("build")))
    yield plain_sample.read(CELL)
    mp.undo()


@pytest.mark.tools
@pytest.mark.parametrize("pin", ["B1"])
def test_the_group_without_when_holds_the_slowest_state_at_unseen_points(plain, pin):
    setup, cell, table = plain
    group = next((a for a in cell.arcs if a.related_pin == pin and a.when is None), None)
    assert group is not None, f"{pin}->Y: no group without when in {SAMPLE.name}"
    tags = plain_sample.sensitising(table, INPUTS, pin, group.timing_sense)
    assert len(tags) == 7, sorted(tags)            # (A1|A2|A3) & C1 (or B1): seven states
    group.states = sorted(tags)
    cell.arcs = [group]
    plan = unseen.plan(cell, tags)
    results = run_many(setup, {k: [r[-1] for r in rows] for k, rows in plan.items()}, f"states-{CELL}-{pin}")
    by_point: dict[tuple, list[float]] = {}
    for name, rows in plan.items():
        for row, r in zip(rows, results[name]):
            arc, o_edge, x, y = row[:4]
            by_point.setdefault((o_edge, x, y), []).append(r.delay)
    worst_slowest, spread = 0.0, 0.0
    for (o_edge, x, y), delays in by_point.items():
        assert len(delays) == 7
        tab = group.tables[unseen.EDGES[o_edge][0]]
        model = interp2(tab.index_1, tab.index_2, tab.array(), x, y)
        hi, lo = max(delays), min(delays)
        worst_slowest = max(worst_slowest, abs(model - hi) / float(unseen_bound(hi)))
        spread = max(spread, (hi - lo) / float(unseen_bound(hi)))
    assert worst_slowest <= 1.0, f"{pin}: the group lies {worst_slowest:.2f} of §9.2's bound from the slowest state"
    # a group holding the fastest state would lie (hi - lo) from the slowest: past the bound somewhere
    assert spread > 1.0, f"{pin}: the states differ by at most {spread:.2f} of the bound: min and max not told apart"
