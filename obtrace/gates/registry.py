"""Every gate behind one interface: a function of the subject under judgement (a unit's library as
read from its file, with the characterised model's records and the direct runs to reuse) that
returns its checks. The flow, the judgement of written files (§9.5) and the report take the list
from here.

A gate applies to a candidate library (before anything is left out), to a written one, or to
both. §9.2 under ccs_ceff is two entries: on a candidate each group is timed alone (a diagnosis
that decides which vector grids grow and which vectors are left out: the flow runs it itself,
with the growth); on a written library the whole file is timed as written.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from .. import kit
from ..char.decks import Setup
from ..model import Cell
from . import ccs_ceff, kit_median, limits, pin_cap, pins, playback, sense, unseen
from .core import Check


@dataclass
class Subject:
    setup: Setup                 # the unit: cell, view, corner, netlist, model file
    cell: Cell                   # the library judged, as read from its file (its groups' states attached)
    model: Cell                  # the characterised model: its records (states, receiver, vectors)
    tags: dict                   # side-input states by tag
    runs_of: Cell | None = None  # whose direct runs are reused (the candidate as read back)
    written: bool = False        # a written library (keeps only what passed) or a candidate
    done: dict = field(default_factory=dict)   # checks already made, by gate name

    def truth(self) -> dict:
        if "truth" not in self.done:
            self.done["truth"] = sense.simulated_table(self.setup)
        return self.done["truth"]


@dataclass(frozen=True)
class Gate:
    name: str                    # what it judges
    section: str                 # the specification's section
    candidate: bool              # runs on a candidate library
    written: bool                # runs on a written library
    fn: Callable[[Subject], list[Check]]
    needs_arcs: bool = True      # nothing to judge in a library without timing groups


def _function(s: Subject) -> list[Check]:
    return pins.function_checks(s.cell, kit.cell_pins(s.setup.cell).inputs, s.truth())


def _ccs_written(s: Subject) -> list[Check]:
    if "ccs_ceff as written" in s.done:
        return s.done["ccs_ceff as written"]
    return ccs_ceff.check_written(s.setup, s.cell, s.tags, s.runs_of or s.cell)


GATES: list[Gate] = [
    Gate("function", "6.1", False, True, _function, needs_arcs=False),
    Gate("pg_pin", "6.1", False, True, lambda s: pins.pg_pin_checks(s.cell, s.setup.netlist), needs_arcs=False),
    Gate("kit median", "9.1", True, True, lambda s: kit_median.check_cell(s.cell, s.setup.corner)[0]),
    Gate("timing_sense", "3.2", True, True, lambda s: sense.check_cell(s.setup, s.cell, s.truth())),
    Gate("unseen points, NLDM", "9.2", True, True,
         lambda s: unseen.check_cell(s.setup, s.cell, s.tags, runs_of=s.runs_of)),
    Gate("unseen points, ccs_ceff on the library as written", "9.2", False, True, _ccs_written),
    Gate("receiver playback", "10.1", True, True,
         lambda s: playback.receiver(s.setup, s.cell, s.model, s.tags, complete=not s.written),
         needs_arcs=False),
    Gate("CCS charge and playback", "10.2, 10.3", True, True,
         lambda s: playback.ccs_charge(s.setup, s.cell, s.model, s.tags, runs_of=s.runs_of)),
    Gate("max_capacitance and max_transition", "6.2", False, True, lambda s: limits.check_cell(s.cell)),
    Gate("pin capacitance", "6.2", False, True,
         lambda s: pin_cap.check_cell(s.setup, s.cell, s.tags, runs_of=s.runs_of), needs_arcs=False),
]


def judge(subject: Subject, only: set[str] | None = None, say: Callable[[str], None] | None = None) -> list[Check]:
    """Every gate of GATES that applies to the subject (a candidate or a written library; only
    those named in only, where given), in order; their checks together."""
    out: list[Check] = []
    for g in GATES:
        if not (g.written if subject.written else g.candidate):
            continue
        if only is not None and g.name not in only:
            continue
        if g.needs_arcs and not subject.cell.arcs:
            continue
        if say:
            say(f"{subject.cell.view}: §{g.section} {g.name}")
        got = g.fn(subject)
        subject.done[g.name] = got
        out += got
    return out
