"""The cell timing model that characterisation fills and the Liberty writer writes (§6).

All values are in the reference Liberty's units (§2.3): time in ns, capacitance in pF, current in
mA, voltage in V. Tables are indexed [index_1][index_2]: index_1 the input transition, index_2 the
total output net capacitance, as in the kit's del_1_7_7 template.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np


@dataclass
class Table:
    """An NLDM table (2-D) or a receiver-capacitance table (1-D when index_2 is empty)."""

    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]          # [len(index_1)][len(index_2)] or [1][len(index_1)] for 1-D

    def array(self) -> np.ndarray:
        return np.asarray(self.values, dtype=float)


@dataclass
class CcsVector:
    """One output_current vector at one (input slew, load) point (§6.1)."""

    index_1: float                      # input transition, ns
    index_2: float                      # output load, pF
    reference_time: float | None        # ns: the input's delay-threshold crossing on the times' axis
                                        # (None: a vector read from a Liberty that had none)
    times: list[float]                  # ns, index_3
    currents: list[float]               # mA; positive out of the cell's output pin into the load


@dataclass
class Arc:
    pin: str                            # output pin
    related_pin: str
    timing_type: str                    # "combinational", ...
    timing_sense: str                   # positive_unate / negative_unate / non_unate
    when: str | None                    # None: the group without when (worst state per point)
    tables: dict[str, Table] = field(default_factory=dict)             # cell_rise, ...
    ccs: dict[str, list[CcsVector]] = field(default_factory=dict)      # output_current_rise, ...
    states: list[str] = field(default_factory=list)                    # side-input states swept

    def key(self) -> tuple:
        return (self.pin, self.related_pin, self.timing_type, self.timing_sense, self.when)

    def label(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_sense}{w}"


@dataclass
class Pin:
    name: str
    direction: str                      # input / output
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    receiver: dict[str, Table] = field(default_factory=dict)  # receiver_capacitance1_rise, ...


def least_last_index(arcs: list[Arc], pin: str) -> tuple[float | None, float | None]:
    """§6.2: an output's max_capacitance and max_transition, the least last index_2 and index_1
    over the 2-D tables of its groups (None, None where it has none)."""
    tabs = [t for a in arcs if a.pin == pin for t in a.tables.values() if t.index_2]
    if not tabs:
        return None, None
    return min(t.index_2[-1] for t in tabs), min(t.index_1[-1] for t in tabs)


@dataclass
class Cell:
    name: str
    view: str
    corner: str
    area: float
    pins: dict[str, Pin]
    arcs: list[Arc]
    pg_pins: dict[str, dict]            # name -> {pg_type, voltage_name, related_bias_pin?, ...}
    comments: list[str] = field(default_factory=list)   # filter settings, model file, run
    left_out: list[dict] = field(default_factory=list)  # arcs dropped by a gate, with error
    notes: dict = field(default_factory=dict)           # provenance for the gates; not in Liberty
    form: dict = field(default_factory=dict)            # how the writer spells it (liberty.writer.Form)

    # -- serialisation ------------------------------------------------------------------------
    def to_json(self, path: Path) -> None:
        tmp = Path(str(path) + ".tmp")
        tmp.write_text(json.dumps(asdict(self), indent=1))
        tmp.replace(path)

    @staticmethod
    def from_json(path: Path) -> "Cell":
        d = json.loads(Path(path).read_text())
        pins = {}
        for k, p in d["pins"].items():
            p["receiver"] = {n: Table(**t) for n, t in p.get("receiver", {}).items()}
            pins[k] = Pin(**p)
        arcs = []
        for a in d["arcs"]:
            a["tables"] = {n: Table(**t) for n, t in a["tables"].items()}
            a["ccs"] = {n: [CcsVector(**v) for v in vs] for n, vs in a["ccs"].items()}
            arcs.append(Arc(**a))
        d["pins"], d["arcs"] = pins, arcs
        return Cell(**d)
