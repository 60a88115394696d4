"""What of a characterised cell goes into its Liberty: what fits the size bound, and the arcs,
vectors and receiver tables that passed the gates (obtrace specification §6.3, §9.5)."""
from __future__ import annotations

import copy

from ..model import Cell


NLDM_SCALE = 1.25      # the factor of nldm_scaled: the proof of which model OpenSTA timed from


def nldm_scaled(cell: Cell, factor: float = NLDM_SCALE) -> Cell:
    """A copy of cell with every NLDM table scaled by factor: what OpenSTA times from the
    output current vectors does not move with it, what it times from NLDM does."""
    out = copy.deepcopy(cell)
    for arc in out.arcs:
        for t in arc.tables.values():
            t.values = [[v * factor for v in row] for row in t.values]
    return out


def without_vectors(cell: Cell) -> Cell:
    """A copy of cell without any output current vectors: what OpenSTA gives from NLDM alone."""
    return without(cell, set(), set(), {a.key() for a in cell.arcs})


def alone(cell: Cell, arc) -> Cell:
    """A copy of cell whose pin pair of arc holds that group alone: OpenSTA reports at an output
    pin the largest slew over every group of the pin pair, whichever group's when holds
    (Tool behaviours, OpenSTA), and of either sense of a non-unate pair (xnor2_1: with the other
    sense's group in the copy, 39 of 178 checks of §9.2 under ccs_ceff missed in the c view, the
    positive group's slew read as the negative one's; without it none of 164, 2026-12-18), so a
    group's own slew is read only where it stands alone."""
    out = copy.deepcopy(cell)
    pair = (arc.pin, arc.related_pin)
    out.arcs = [a for a in out.arcs if (a.pin, a.related_pin) != pair or a.key() == arc.key()]
    return out


def without(cell: Cell, arcs: set[tuple], receivers: set[tuple[str, str]],
            vectors: set[tuple] = frozenset()) -> Cell:
    """A copy of cell without the arcs whose key() is in arcs, without the output current vectors
    of the arcs in vectors, and without the receiver tables of the (pin, edge) pairs in receivers."""
    out = copy.deepcopy(cell)
    out.arcs = [a for a in out.arcs if a.key() not in arcs]
    for a in out.arcs:
        if a.key() in vectors:
            a.ccs = {}
    for pin, edge in receivers:
        for n in (1, 2):
            out.pins[pin].receiver.pop(f"receiver_capacitance{n}_{edge}", None)
    return out


def ccs_change(checks: list[dict]) -> dict[tuple[str, str], dict]:
    """Per (arc label, output edge) timed under ccs_ceff from its vectors: how far the CCS answer
    lies from NLDM's own at the same points (the worst |CCS - NLDM| as a fraction of §9.2's bound)
    and the worst error NLDM alone gives there against ngspice."""
    out: dict[tuple[str, str], dict] = {}
    for c in checks:
        d = c["detail"]
        if c["gate"] != "9.2" or d.get("timed_from") != "output_current":
            continue
        key = (d["arc"], d["o_edge"])
        r = out.setdefault(key, {"change": 0.0, "nldm_error": 0.0, "nldm_item": ""})
        r["change"] = max(r["change"], abs(d["model_ns"] - d["nldm_ns"]) / c["limit"])
        e = abs(d["nldm_ns"] - d["direct_ns"]) / c["limit"]
        if e >= r["nldm_error"]:
            r.update(nldm_error=e, nldm_value=abs(d["nldm_ns"] - d["direct_ns"]), limit=c["limit"],
                     nldm_item=c["item"])
    return out


def fit_size(cell: Cell, checks: list[dict] | None = None) -> tuple[Cell, list[dict]]:
    """A copy of cell that fits §6.3's size bound. Where the full text is too large, the writer's
    forms (writer.FORMS: a table's indices left to its template, no indentation, fewer digits of
    table values) are tried first, in turn; only when the last of them is still too large does
    content go. Groups with when go in only as far as the bound allows (§3.2). While the text is
    too large, in this order: the output current vectors of the
    arc edge of a group with when whose CCS answer under ccs_ceff lies nearest NLDM's (ccs_change
    of the checks); then the group with when whose delays differ least from its group without
    when; then the vectors of an arc edge of a group without when, nearest NLDM first. Vectors
    left out stand with the error that NLDM alone gives there. Returns the copy and what was left out
    for size; a cell still too large raises LibertySizeError."""
    from .writer import FORMS, Form, check_size, render_cell
    from . import LibertySizeError

    out = copy.deepcopy(cell)
    dropped = []
    ratio = cell.notes.get("when_groups", {})
    change = ccs_change(checks or [])

    def spread(arc) -> float:
        return max((v for k, v in ratio.items() if k.startswith(f"{arc.related_pin}->{arc.pin} "
                                                                 f"{arc.timing_sense} when {arc.when} ")),
                   default=0.0)

    def vectors_out(err, whens: bool) -> bool:
        edges = [(a, name) for a in out.arcs for name in a.ccs if bool(a.when) == whens]
        if not edges:
            return False

        def least(e):
            c = change.get((e[0].label(), e[1].rsplit("_", 1)[1]))
            return (c["change"] if c else float("inf"), e[0].label(), e[1])

        arc, name = min(edges, key=least)
        del arc.ccs[name]
        c = change.get((arc.label(), name.rsplit("_", 1)[1]), {})
        nl = (f"NLDM alone there: error {c['nldm_value']:.4g} ns against {c['limit']:.4g} "
              f"({c['nldm_error']:.2f} of §9.2's bound) at {c['nldm_item']}" if c else
              "not timed under ccs_ceff")
        dropped.append({"kind": f"{name} vectors of arc", "name": arc.label(), "gate": "6.3",
                        "item": f"the file with them was {err.size} bytes", "nldm_alone": nl,
                        "value": float(err.size), "limit": float(err.limit),
                        "ratio": err.size / err.limit})
        return True

    # form first: each of writer.FORMS from the cell's own on, until the text fits
    start = next((k for k, f in enumerate(FORMS) if f == Form.of(out)), 0)
    for form in FORMS[start:]:
        out.form = form.record()
        try:
            check_size(out, render_cell(out)[1])
            return out, dropped
        except LibertySizeError:
            continue
    while True:
        try:
            check_size(out, render_cell(out)[1])
            return out, dropped
        except LibertySizeError as err:
            if vectors_out(err, whens=True):
                continue
            whens = [a for a in out.arcs if a.when]
            if whens:
                first = min(whens, key=lambda a: (spread(a), a.label()))
                out.arcs.remove(first)
                dropped.append({"kind": "state", "name": first.label(), "gate": "6.3",
                                "item": f"the file with it was {err.size} bytes",
                                "value": float(err.size), "limit": float(err.limit),
                                "ratio": err.size / err.limit, "spread": spread(first)})
                continue
            if not vectors_out(err, whens=False):
                raise
