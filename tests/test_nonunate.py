"""xnor2_1's non-unate pin pairs (obtrace specification §3.2) in the committed sample of its plain
view (samples/tt/plain, written by the main job): a positive_unate and a negative_unate group per
related pin, both present and distinct; §9.2 on the NLDM tables against direct ngspice runs of the
kit's netlist holds for the sample, and fails for a copy of it whose positive groups carry the
negative groups' tables."""
from __future__ import annotations

import copy

import pytest

import plain_sample
from obtrace import spec
from obtrace.gates import unseen
from obtrace.liberty import reader, writer

CELL = "sky130_fd_sc_hd__xnor2_1"
SAMPLE = spec.REPO / "samples" / "tt" / "plain" / f"{CELL}.lib"


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    """The sample read back, each group's states from ngspice's truth table (the side-input
    states that switch the output in the group's sense), and the plain view's Setup."""
    mp = pytest.MonkeyPatch()
    mp.setenv("OBTRACE_BUILD", str(tmp_path_factory.mktemp("build")))
    setup, cell, table = plain_sample.read(CELL)
    tags = {}
    for a in cell.arcs:
        found = plain_sample.sensitising(table, ["A", "B"], a.related_pin, a.timing_sense)
        a.states = list(found)
        tags.update(found)
    yield setup, cell, tags
    mp.undo()


def _pairs(cell):
    out = {}
    for a in cell.arcs:
        if a.when is None:
            out.setdefault(a.related_pin, {})[a.timing_sense] = a
    return out


def test_the_sample_holds_both_groups_of_each_pair_and_they_differ():
    cell = reader.read_cell(SAMPLE, CELL, view="plain", corner="tt")
    pairs = _pairs(cell)
    assert set(pairs) == {"A", "B"}, sorted(pairs)
    for pin, groups in pairs.items():
        assert set(groups) == {"positive_unate", "negative_unate"}, (pin, sorted(groups))
        pos, neg = groups["positive_unate"], groups["negative_unate"]
        assert any(pos.tables[t].values != neg.tables[t].values for t in pos.tables), pin


@pytest.mark.tools
def test_unseen_points_hold_for_the_sample_and_fail_with_the_tables_swapped_in(plain, tmp_path):
    setup, cell, tags = plain
    assert all(a.states for a in cell.arcs), [a.label() for a in cell.arcs if not a.states]
    good = unseen.check_cell(setup, cell, tags)
    assert good and all(c.passed for c in good), [c.item for c in good if not c.passed][:4]
    bad = copy.deepcopy(cell)
    for groups in _pairs(bad).values():
        groups["positive_unate"].tables = copy.deepcopy(groups["negative_unate"].tables)
    back = reader.read_cell(writer.write_cell(bad, tmp_path / "swapped.lib"), CELL, view="plain", corner="tt")
    for a, b in zip(back.arcs, bad.arcs):
        a.states = list(b.states)
    got = unseen.check_cell(setup, back, tags, runs_of=cell)
    missed = {c.detail["arc"] for c in got if not c.passed}
    assert missed == {a.label() for a in back.arcs if a.timing_sense == "positive_unate"}, missed
