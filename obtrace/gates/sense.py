"""The timing_sense of every timing group against simulation (obtrace specification, §3.2).

The cell's truth table is taken from ngspice (the truth deck of obtrace.char: one DC operating
point per input state, in a run folder of the gates' own, reused when unchanged). For each group
of a Liberty as read, in each side-input state the group stands for (its when; for a group without
when the states the characterisation swept for it where they are attached, else every state), the
related pin is set low and high: the output must move, and in the
direction the group's timing_sense says (positive_unate: with the pin; negative_unate: against
it). The check's value is the number of such states that disagree; its limit is 0.
"""
from __future__ import annotations

from .. import kit
from ..char.decks import Setup, truth_deck, truth_tables
from ..char.logic import state_tag, states
from ..char.runner import run_decks
from ..function import Function, FunctionError
from ..model import Cell
from ..units import Corner
from .core import Check, GateError

GATE = "3.2"


def simulated_table(setup: Setup) -> dict[str, dict[tuple[int, ...], int]]:
    """The cell's truth table from ngspice: {output: {input values in pin order: 0 or 1}}."""
    deck = truth_deck(setup)
    root = Corner.of(setup.corner).unit(setup.cell, setup.view).sense_runs
    res = run_decks([deck], root, label=f"sense {setup.view}")[deck.name]
    return truth_tables(setup, res)


def check_cell(setup: Setup, cell: Cell, table: dict[str, dict[tuple[int, ...], int]] | None = None
               ) -> list[Check]:
    """One check a timing group: the states where its timing_sense disagrees with simulation."""
    table = table if table is not None else simulated_table(setup)
    inputs = kit.cell_pins(setup.cell).inputs
    if not cell.arcs:
        raise GateError(f"{cell.name}: no timing group to check the sense of")
    checks = []
    for arc in cell.arcs:
        if arc.pin not in table:
            raise GateError(f"{cell.name} {arc.label()}: output {arc.pin} is not in the truth table")
        if arc.related_pin not in inputs:
            raise GateError(f"{cell.name} {arc.label()}: related_pin {arc.related_pin} is not an input")
        side = [p for p in inputs if p != arc.related_pin]
        own = False
        if arc.when:
            try:
                cond = Function(arc.when)
            except FunctionError as err:
                raise GateError(f"{cell.name} {arc.label()}: {err}") from None
            chosen = [s for s in states(side) if cond(s)]
        elif arc.states:
            # the states the characterisation swept for the group (attached to a library as read
            # back): each must switch the output in the group's sense, so the groups of a
            # non-unate pin pair whose senses were swapped both fail
            by_tag = {state_tag(s): s for s in states(side)}
            unknown = [t for t in arc.states if t not in by_tag]
            if unknown:
                raise GateError(f"{cell.name} {arc.label()}: states {unknown} are not side-input states")
            chosen, own = [by_tag[t] for t in arc.states], True
        else:
            chosen = states(side)
        if not chosen:
            raise GateError(f"{cell.name} {arc.label()}: its when holds in no side-input state")
        # the senses the groups without when of this pin pair are written with
        pair = {a.timing_sense for a in cell.arcs if a.when is None
                and (a.pin, a.related_pin) == (arc.pin, arc.related_pin)}
        wrong, agree = [], 0
        for st in chosen:
            v0 = table[arc.pin][tuple(dict(st, **{arc.related_pin: 0})[p] for p in inputs)]
            v1 = table[arc.pin][tuple(dict(st, **{arc.related_pin: 1})[p] for p in inputs)]
            if v0 == v1:
                if arc.when or own:   # a state the group stands for must switch the output
                    wrong.append(f"{_tag(st)}: the output does not move")
                continue
            sim = "positive_unate" if v1 > v0 else "negative_unate"
            if arc.timing_sense == "non_unate" or sim == arc.timing_sense:
                agree += 1
            elif arc.when or own or sim not in pair:
                # a group with when has one state; a state of a group without when may belong to
                # the pin pair's group of the other sense (a non-unate pin), if there is one
                wrong.append(f"{_tag(st)}: {sim} in simulation")
        if agree == 0 and not wrong:
            wrong.append("no side-input state moves the output in the written sense")
        checks.append(Check(GATE, f"{cell.view} {arc.label()}: timing_sense against simulation",
                            len(wrong), 0, not wrong,
                            {"arc": arc.label(), "table": "timing_sense", "view": cell.view,
                             "written": arc.timing_sense, "disagree": wrong, "states": len(chosen)}))
    return checks


def _tag(state: dict[str, int]) -> str:
    return "".join(f"{p}{v}" for p, v in sorted(state.items()))
