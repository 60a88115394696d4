"""§6.2: each output's max_capacitance and max_transition, as written, equal the least last index_2
and index_1 over the pin's groups' tables (model.least_last_index, which the characterisation and
the writer take them from too)."""
from __future__ import annotations

from ..model import Cell, least_last_index
from .core import Check, GateError


def check_cell(cell: Cell) -> list[Check]:
    checks = []
    for pin in cell.pins.values():
        if pin.direction != "output":
            continue
        last_load, last_slew = least_last_index(cell.arcs, pin.name)
        if last_load is None:
            continue
        for attr, want in (("max_capacitance", last_load), ("max_transition", last_slew)):
            got = getattr(pin, attr)
            if got is None:
                raise GateError(f"{cell.name} pin {pin.name}: no {attr} written")
            off = abs(got - want) / want
            checks.append(Check("6.2", f"{cell.view} pin {pin.name}: {attr} {got:g} against the least "
                                       f"last index {want:g}", off, 1e-6, off <= 1e-6,
                                {"pin_attr": attr, "pin_name": pin.name, "view": cell.view, "table": attr}))
    return checks
