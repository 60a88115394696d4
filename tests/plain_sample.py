"""A committed sample of the plain view read back beside what the tests judge it with: the plain
view's Setup (the kit's netlist, written by the extraction's plain step; no Magic run), ngspice's
truth table of the cell, and the side-input states that switch its output in a group's sense."""
from __future__ import annotations

from obtrace import spec
from obtrace.char.characterise import model_lib
from obtrace.char.decks import Setup
from obtrace.char.logic import state_tag, states
from obtrace.gates import sense
from obtrace.liberty import reader


def read(cell: str) -> tuple[Setup, object, dict]:
    """(Setup, the sample samples/tt/plain/<cell>.lib read back, the truth table); the plain
    view's netlist is written under OBTRACE_BUILD."""
    from obtrace.extract import views

    got = views._plain_view(cell, "tt")
    setup = Setup(cell, "plain", "tt", got.netlist.resolve(), model_lib())
    table = sense.simulated_table(setup)
    sample = spec.REPO / "samples" / "tt" / "plain" / f"{cell}.lib"
    return setup, reader.read_cell(sample, cell, view="plain", corner="tt"), table


def sensitising(table: dict, inputs: list[str], pin: str, sense_: str) -> dict[str, dict[str, int]]:
    """The side-input states (by tag) in which output Y switches in sense_ when pin switches, from
    a simulated truth table {output: {input tuple: 0/1}}."""
    out = {}
    side = [p for p in inputs if p != pin]
    for st in states(side):
        v0 = table["Y"][tuple(dict(st, **{pin: 0})[p] for p in inputs)]
        v1 = table["Y"][tuple(dict(st, **{pin: 1})[p] for p in inputs)]
        if v0 != v1 and ("positive_unate" if v1 > v0 else "negative_unate") == sense_:
            out[state_tag(st)] = st
    return out
