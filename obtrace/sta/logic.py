"""Liberty function strings (obtrace.function), evaluated to check that tied side inputs
sensitise an arc; and a cell's group and pins in a Liberty file."""
from __future__ import annotations

import itertools
import re
from functools import lru_cache
from pathlib import Path

from ..function import Function
from .runner import StaError


def sensitisation(function: str, inputs: list[str], pin: str, ties: dict[str, int]) -> str:
    """Check that ties (every input but pin, each 0 or 1) sensitise pin to the output. Returns
    'positive_unate' (output follows pin) or 'negative_unate' (output inverts pin)."""
    f = Function(function)
    if pin not in inputs:
        raise StaError(f"{pin} is not an input of the cell (inputs {', '.join(inputs)})")
    others = sorted(set(inputs) - {pin})
    if sorted(ties) != others:
        raise StaError(f"side inputs {sorted(ties)} must be exactly the other inputs {others}")
    for name, value in ties.items():
        if value not in (0, 1):
            raise StaError(f"side input {name} tied to {value!r}: must be 0 or 1")
    lo = f({**ties, pin: 0})
    hi = f({**ties, pin: 1})
    if lo == hi:
        raise StaError(f"ties {ties} do not sensitise {pin} in {function!r}: output stays {lo}")
    return "positive_unate" if hi > lo else "negative_unate"


def sensitising_states(function: str, inputs: list[str], pin: str) -> list[dict[str, int]]:
    """Every tie state of the other inputs that sensitises pin, in a fixed order: the other
    inputs sorted by name, the states counted as binary numbers with the first name the most
    significant bit, from all 0 upwards (for Y = !((A1&A2)|B1) and pin B1: A1=0 A2=0, then
    A1=0 A2=1, then A1=1 A2=0). A path cell whose state project.toml leaves out takes the
    first of these (obtrace.sta.path.side_state)."""
    others = sorted(set(inputs) - {pin})
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        ties = dict(zip(others, bits))
        try:
            sensitisation(function, inputs, pin, ties)
        except StaError:
            continue
        states.append(ties)
    return states


# --------------------------------------------------------------------------------------------
# A cell's group in a Liberty file


def cell_text(liberty: Path, cell: str) -> str:
    """The text of `cell (name) { ... }` in a Liberty file."""
    from .. import kit

    text = _read(str(liberty))
    for m in kit.CELL_START.finditer(text):
        if m.group(1) == cell:
            try:
                return text[m.start():kit.group_end(text, m.end() - 1, f"cell {cell} in {liberty}")]
            except kit.KitError as err:
                raise StaError(str(err)) from None
    raise StaError(f"cell {cell} not found in Liberty {liberty}")


@lru_cache(maxsize=4)
def _read(path: str) -> str:
    p = Path(path)
    if not p.is_file():
        raise StaError(f"Liberty not found: {p}")
    return p.read_text()


def cell_group(liberty: Path, cell: str):
    """The cell's group, parsed with liberty-parser."""
    from liberty.parser import parse_liberty

    try:
        lib = parse_liberty("library (obtrace_cell) {\n" + cell_text(liberty, cell) + "\n}\n")
    except Exception as exc:           # liberty-parser raises its own error kinds
        raise StaError(f"cell {cell} in Liberty {liberty} does not parse: {exc}") from exc
    return lib.get_group("cell", cell)


def _strip(value) -> str:
    return str(value).strip().strip('"')


def cell_pins(group) -> dict[str, dict]:
    """name -> {'direction', 'function'} for every pin of a parsed cell group."""
    pins = {}
    for pin in group.get_groups("pin"):
        name = _strip(pin.args[0])
        pins[name] = {"direction": _strip(pin["direction"]) if "direction" in pin else "",
                      "function": _strip(pin["function"]) if "function" in pin else None,
                      "group": pin}
    return pins
