"""The timing_sense of each group against a truth table (obtrace.gates.sense). The tables here are
written by the test from a Boolean function over a21oi_1's pins (A1, A2, B1 -> Y); the main job
runs the check on ngspice's truth table (tests/test_main_job.py reads its rows)."""
from __future__ import annotations

import itertools
from pathlib import Path

import pytest

from obtrace.char.decks import Setup
from obtrace.gates import sense
from obtrace.gates.core import GateError
from obtrace.model import Arc, Cell

CELL = "sky130_fd_sc_hd__a21oi_1"
INPUTS = ["A1", "A2", "B1"]


def _table(fn) -> dict:
    return {"Y": {bits: int(fn(dict(zip(INPUTS, bits)))) for bits in itertools.product((0, 1), repeat=3)}}


A21OI = _table(lambda v: not ((v["A1"] and v["A2"]) or v["B1"]))
XNOR = _table(lambda v: v["A1"] == v["A2"])            # B1 does not matter


def _cell(*groups) -> Cell:
    arcs = [Arc(pin="Y", related_pin=rp, timing_type="combinational", timing_sense=s, when=w)
            for rp, s, w in groups]
    return Cell(name=CELL, view="cc", corner="tt", area=0.0, pins={}, arcs=arcs, pg_pins={})


SETUP = Setup(CELL, "cc", "tt", Path("unused.spice"), Path("unused.lib"))


def test_right_senses_pass():
    cell = _cell(("A1", "negative_unate", None), ("B1", "negative_unate", None),
                 ("B1", "negative_unate", "!A1&A2"))
    cs = sense.check_cell(SETUP, cell, A21OI)
    assert [c.passed for c in cs] == [True] * 3 and all(c.value == 0 and c.gate == "3.2" for c in cs)


@pytest.mark.parametrize("written, table", [("positive_unate", A21OI), ("negative_unate",
                         _table(lambda v: (v["A1"] and v["A2"]) or v["B1"]))])
def test_a_flipped_sense_fails_either_way(written, table):
    """One group flipped, the others right: only that group fails, by the number of states."""
    cell = _cell(("A1", "negative_unate" if written == "positive_unate" else "positive_unate", None),
                 ("B1", written, None))
    cs = sense.check_cell(SETUP, cell, table)
    assert cs[0].passed and not cs[1].passed
    assert cs[1].value == 3 and len(cs[1].detail["disagree"]) == 3     # A1 A2 in 00, 01, 10


def test_a_group_with_when_in_a_state_that_does_not_switch_fails():
    cs = sense.check_cell(SETUP, _cell(("B1", "negative_unate", "A1&A2")), A21OI)
    assert not cs[0].passed and "does not move" in cs[0].detail["disagree"][0]


def test_non_unate_pin_needs_both_groups():
    both = sense.check_cell(SETUP, _cell(("A1", "positive_unate", None), ("A1", "negative_unate", None)), XNOR)
    assert all(c.passed for c in both)
    one = sense.check_cell(SETUP, _cell(("A1", "positive_unate", None)), XNOR)
    assert not one[0].passed and one[0].value == 2          # B1 either way, A2 = 0: negative
    when = sense.check_cell(SETUP, _cell(("A1", "positive_unate", "A2&!B1")), XNOR)
    assert when[0].passed
    when = sense.check_cell(SETUP, _cell(("A1", "positive_unate", "!A2&!B1")), XNOR)
    assert not when[0].passed


def test_a_pin_that_never_moves_the_output_fails():
    cs = sense.check_cell(SETUP, _cell(("B1", "positive_unate", None)), XNOR)
    assert not cs[0].passed and "no side-input state" in cs[0].detail["disagree"][0]


def test_inputs_that_cannot_be_judged_are_named():
    with pytest.raises(GateError, match="no timing group"):
        sense.check_cell(SETUP, _cell(), A21OI)
    with pytest.raises(GateError, match="related_pin C9 is not an input"):
        sense.check_cell(SETUP, _cell(("C9", "negative_unate", None)), A21OI)
    with pytest.raises(GateError, match="output Y is not in the truth table"):
        sense.check_cell(SETUP, _cell(("A1", "negative_unate", None)), {"Z": A21OI["Y"]})
    with pytest.raises(GateError, match="holds in no side-input state"):
        sense.check_cell(SETUP, _cell(("B1", "negative_unate", "A1&!A1")), A21OI)


# ---- xnor2_1: a non-unate pin pair against ngspice's truth table ---------------------------------

XNOR2 = "sky130_fd_sc_hd__xnor2_1"


@pytest.fixture(scope="module")
def xnor_truth(tmp_path_factory):
    """xnor2_1's truth table from ngspice: the kit's own netlist (its plain view, written by the
    extraction's plain step, no Magic run) through the truth deck of obtrace.char."""
    from obtrace.char.characterise import model_lib
    from obtrace.extract import views

    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OBTRACE_BUILD", str(build))
        got = views._plain_view(XNOR2, "tt")
        setup = Setup(XNOR2, "plain", "tt", got.netlist.resolve(), model_lib())
        return setup, sense.simulated_table(setup)


def _xnor_groups(swap: bool, reverse: bool) -> Cell:
    """xnor2_1's four groups without when, each with the side-input state the characterisation
    sweeps for it (Y = A xnor B: A rises Y with B = 1, falls it with B = 0), senses swapped
    within each pin pair where swap is set, in reverse order where reverse is set."""
    arcs = []
    for pin, side in (("A", "B"), ("B", "A")):
        for sense_, level in (("positive_unate", 1), ("negative_unate", 0)):
            written = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense_] if swap else sense_
            arcs.append(Arc(pin="Y", related_pin=pin, timing_type="combinational", timing_sense=written,
                            when=None, states=[f"{side}{level}"]))
    if reverse:
        arcs.reverse()
    return Cell(name=XNOR2, view="plain", corner="tt", area=0.0, pins={}, arcs=arcs, pg_pins={})


@pytest.mark.tools
@pytest.mark.parametrize("reverse", [False, True])
def test_xnor2_groups_senses_against_ngspice(xnor_truth, reverse):
    """Each group of xnor2_1's non-unate pairs in its own state agrees with ngspice, in either
    order of the groups; with the senses swapped within each pair (the tables staying with their
    states), every group fails, although both senses are still written for each pin."""
    setup, table = xnor_truth
    assert all(c.passed for c in sense.check_cell(setup, _xnor_groups(False, reverse), table))
    bad = sense.check_cell(setup, _xnor_groups(True, reverse), table)
    assert len(bad) == 4 and not any(c.passed for c in bad), [c.item for c in bad]
    # without the states attached (a bare Liberty), a swapped pair cannot be told from a right one
    bare = _xnor_groups(True, reverse)
    for a in bare.arcs:
        a.states = []
    assert all(c.passed for c in sense.check_cell(setup, bare, table))
