"""A cell's function and pg_pin groups against simulation and the netlist (obtrace specification
§6.1, judged as §9.5 asks of every entry written).

function: each output's Liberty function, evaluated at every input combination, against the
truth table ngspice gives for the view's netlist (gates.sense.simulated_table: one DC operating
point per input state). The check's value is the number of combinations that disagree; its limit
is 0.

pg_pin: each pg_pin group against the netlist the view simulates and the kit's LEF, read here on
their own: the name is a port of the subckt; primary_power a port on a p-channel device's source
or drain, primary_ground one on an n-channel device's; nwell a port that only p-channel bodies
take, pwell one that only n-channel bodies take; the LEF's USE is POWER for primary_power and
nwell, GROUND for primary_ground and pwell; and every power or ground port of the LEF has a
group. The value is the number of disagreements; its limit is 0.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from .. import kit
from ..function import Function, FunctionError
from ..model import Cell
from ..netlist import node_nets, read_subckt
from .core import Check, GateError


def function_checks(cell: Cell, inputs: list[str], table: dict[str, dict[tuple[int, ...], int]]) -> list[Check]:
    """One check an output with a function: the input combinations where function and the
    simulated truth table (values in the order of inputs) disagree."""
    checks = []
    for pin in cell.pins.values():
        if pin.direction != "output":
            continue
        if not pin.function:
            raise GateError(f"{cell.name} pin {pin.name}: no function written")
        if pin.name not in table:
            raise GateError(f"{cell.name} pin {pin.name}: not in the simulated truth table")
        try:
            f = Function(pin.function)
        except FunctionError as e:
            raise GateError(f"{cell.name} pin {pin.name}: {e}") from None
        wrong = []
        for values in itertools.product((0, 1), repeat=len(inputs)):
            if values not in table[pin.name]:
                raise GateError(f"{cell.name} pin {pin.name}: no simulated value at {values}")
            try:
                got = int(bool(f(dict(zip(inputs, values)))))
            except FunctionError as e:
                raise GateError(f"{cell.name} pin {pin.name}: {e}") from None
            if got != table[pin.name][values]:
                wrong.append("".join(f"{p}{v}" for p, v in zip(inputs, values)))
        checks.append(Check("6.1", f"{cell.view} pin {pin.name}: function {pin.function!r} against "
                                   "ngspice's truth table", len(wrong), 0, not wrong,
                            {"pin_name": pin.name, "pin_attr": "function", "view": cell.view,
                             "table": "function", "disagree": wrong}))
    return checks


_P = re.compile(r"pfet|pmos|phighvt|plowvt", re.I)
_N = re.compile(r"nfet|nmos|nhighvt|nlowvt", re.I)


def _terminals(netlist: Path, cell: str) -> dict[str, set[str]]:
    """Per net of the subckt: which terminals it takes ('p_sd', 'n_sd', 'p_body', 'n_body')."""
    sub = read_subckt(netlist, cell)
    net = node_nets(sub)
    out: dict[str, set[str]] = {}
    for d in sub.devices:
        model = d.model or ""
        ch = "p" if _P.search(model) else "n" if _N.search(model) else None
        if ch is None or len(d.nodes) < 4:
            raise GateError(f"{netlist}: device {d.name} ({model}) is not a transistor this check reads")
        drain, _, source, body = d.nodes[:4]
        for node, term in ((drain, "sd"), (source, "sd"), (body, "body")):
            out.setdefault(net.get(node, node), set()).add(f"{ch}_{term}")
    return out


def _lef_use(cell: str) -> dict[str, str]:
    text = kit.lef().read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise GateError(f"cell {cell} not found in the kit's LEF")
    out = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(1), re.M | re.S):
        u = re.search(r"USE (\w+)", pm.group(2))
        out[pm.group(1)] = u.group(1) if u else "SIGNAL"
    return out


WANT = {"primary_power": ("p_sd", "POWER"), "primary_ground": ("n_sd", "GROUND"),
        "nwell": ("p_body", "POWER"), "pwell": ("n_body", "GROUND")}


def pg_pin_checks(cell: Cell, netlist: Path) -> list[Check]:
    """One check of the cell's pg_pin groups against the view's netlist and the kit's LEF."""
    terms = _terminals(netlist, cell.name)
    ports = read_subckt(netlist, cell.name).ports
    use = _lef_use(cell.name)
    wrong = []
    for name, attrs in cell.pg_pins.items():
        kind = attrs.get("pg_type")
        if kind not in WANT:
            wrong.append(f"{name}: pg_type {kind!r}")
            continue
        term, lef_use = WANT[kind]
        if name not in ports:
            wrong.append(f"{name}: not a port of the netlist")
            continue
        got = terms.get(name, set())
        if term.endswith("body"):
            if got != {term}:
                wrong.append(f"{name}: {kind} but the netlist puts it on {sorted(got)}")
        elif term not in got:
            wrong.append(f"{name}: {kind} but no {term[0]}-channel source or drain takes it ({sorted(got)})")
        if use.get(name) != lef_use:
            wrong.append(f"{name}: {kind} but the LEF's USE is {use.get(name)}")
    for name, u in use.items():
        if u in ("POWER", "GROUND") and name not in cell.pg_pins:
            wrong.append(f"{name}: a {u} pin of the LEF without a pg_pin group")
    return [Check("6.1", f"{cell.view} pg_pin groups against the netlist and the LEF", len(wrong), 0,
                  not wrong, {"pin_attr": "pg_pin", "view": cell.view, "table": "pg_pin",
                              "disagree": wrong})]
