"""Pin capacitances against direct runs (obtrace specification §6.2, judged as §9.5 asks of every
entry written).

A pin's rise_capacitance and fall_capacitance are the charge into the pin over its full swing,
per volt, under a ramp at the middle input transition of the pin's arcs' grid, in the state and at
the load where it is largest (obtrace.char.characterise.receiver_values); capacitance is the mean
of the two. The direct runs (obtrace.direct, decks built apart from the characterisation's) drive
the pin in every state that sensitises it, at every load of its arcs' grid, both edges; the largest
charge per edge is the direct value. Each attribute must agree within limits.toml [playback]
ccs_charge_rel (§10.2's bound on a charge: a pin capacitance is a charge over a swing).
"""
from __future__ import annotations

from ..char.decks import Setup
from ..direct import Point, run_many
from ..model import Cell
from ..spec import limits
from .core import Check, GateError, _finite
from .unseen import arc_states

GATE = "6.2"


def pin_cap_check(item: str, model_pf: float, direct_pf: float) -> Check:
    """One attribute against its direct value: |model - direct| / direct within the charge bound."""
    _finite(model_pf, direct_pf, what=item)
    if direct_pf <= 0:
        raise GateError(f"{item}: the direct run put no charge into the pin")
    lim = limits()["playback"]["ccs_charge_rel"]
    rel = abs(model_pf - direct_pf) / direct_pf
    return Check(GATE, item, rel, lim, rel <= lim, {"model_pf": model_pf, "direct_pf": direct_pf,
                                                    "signed_rel": (model_pf - direct_pf) / direct_pf})


def plan(cell: Cell, states_by_tag: dict) -> dict[str, list[tuple[str, str, Point]]]:
    """Direct points per input pin: [(pin, input edge, Point)], every sensitising state (of the
    pin's groups without when) at every load of the group's grid, at its middle input transition."""
    out: dict[str, list] = {}
    for pname, pin in cell.pins.items():
        if pin.direction != "input":
            continue
        groups = [a for a in cell.arcs if a.related_pin == pname and a.when is None]
        if not groups:
            raise GateError(f"{cell.name} pin {pname}: no group without when from the pin to take "
                            "its states and grid from")
        rows = []
        for a in groups:
            if "cell_rise" not in a.tables:
                raise GateError(f"{cell.name} {a.label()}: no cell_rise table for the grid")
            tab = a.tables["cell_rise"]
            x = tab.index_1[len(tab.index_1) // 2]
            for st in arc_states(a, states_by_tag):
                for in_edge in ("rise", "fall"):
                    o_edge = in_edge if a.timing_sense == "positive_unate" else \
                        {"rise": "fall", "fall": "rise"}[in_edge]
                    for y in tab.index_2:
                        rows.append((pname, in_edge, Point(pname, a.pin, st, in_edge, o_edge, x, y)))
        out[f"pincap-{cell.name}-{pname}"] = rows
    if not out:
        raise GateError(f"{cell.name}: no input pin")
    return out


def largest(rows: list[tuple[str, str, Point]], results, vdd: float) -> dict[tuple[str, str], float]:
    """Per (pin, input edge) the largest charge per volt (pF) over the runs."""
    best: dict[tuple[str, str], float] = {}
    for (pname, in_edge, _), r in zip(rows, results):
        c = abs(r.input_charge) / vdd
        if c > best.get((pname, in_edge), -1.0):
            best[(pname, in_edge)] = c
    return best


def check_cell(setup: Setup, cell: Cell, states_by_tag: dict, runs_of: Cell | None = None) -> list[Check]:
    """rise_capacitance, fall_capacitance and capacitance of every input pin of cell (as read
    from a Liberty file) against direct runs; the states and grids come from runs_of (the
    characterised model as read back; cell itself by default), so a written library that keeps
    fewer groups is judged against the same runs."""
    groups = plan(runs_of or cell, states_by_tag)
    results = run_many(setup, {k: [r[-1] for r in rows] for k, rows in groups.items()}, f"pincap-{cell.name}")
    best: dict[tuple[str, str], float] = {}
    for k, rows in groups.items():
        best.update(largest(rows, results[k], setup.vpwr))
    checks = []
    for pname, pin in cell.pins.items():
        if pin.direction != "input":
            continue
        if (pname, "rise") not in best or (pname, "fall") not in best:
            raise GateError(f"{cell.name} pin {pname}: no direct run of the pin")
        direct = {"rise": best[(pname, "rise")], "fall": best[(pname, "fall")]}
        direct["both"] = (direct["rise"] + direct["fall"]) / 2
        for attr, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"), ("capacitance", "both")):
            model = getattr(pin, attr)
            if model is None:
                raise GateError(f"{cell.name} pin {pname}: no {attr} written")
            c = pin_cap_check(f"{cell.view} pin {pname}: {attr}", model, direct[key])
            c.detail.update({"pin_attr": attr, "pin_name": pname, "view": cell.view, "table": attr})
            checks.append(c)
    return checks
