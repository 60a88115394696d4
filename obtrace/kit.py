"""The process kit: paths under $PDK_ROOT, and the reference Liberty's header and grids (§2).

Only the header values of §2.3 and, per arc, the index grids are taken from the shipped Liberty for
characterisation; its tables are read here solely as the reference of §9.1.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import spec


class KitError(RuntimeError):
    """The kit, a kit file, a cell or a pin is missing."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(name: str | None = None) -> Path:
    name = name or spec.limits()["kit"]["name"]
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name!r} not found under $PDK_ROOT ({path})")
    return path


def _need(path: Path, what: str) -> Path:
    if not path.exists():
        raise KitError(f"{what} not found: {path}")
    return path


def lib_dir(kit: str | None = None) -> Path:
    library = spec.limits()["kit"]["library"]
    return _need(kit_dir(kit) / "libs.ref" / library, f"library {library}")


def gds(kit: str | None = None) -> Path:
    library = spec.limits()["kit"]["library"]
    return _need(lib_dir(kit) / "gds" / f"{library}.gds", "library GDS")


def cdl(kit: str | None = None) -> Path:
    library = spec.limits()["kit"]["library"]
    return _need(lib_dir(kit) / "cdl" / f"{library}.cdl", "library CDL")


def spice(kit: str | None = None) -> Path:
    library = spec.limits()["kit"]["library"]
    return _need(lib_dir(kit) / "spice" / f"{library}.spice", "library spice netlist")


def magic_tech(kit: str | None = None) -> Path:
    name = spec.limits()["kit"]["name"] if kit is None else kit
    return _need(kit_dir(kit) / "libs.tech" / "magic" / f"{name}.tech", "Magic technology file")


def magicrc(kit: str | None = None) -> Path:
    name = spec.limits()["kit"]["name"] if kit is None else kit
    return _need(kit_dir(kit) / "libs.tech" / "magic" / f"{name}.magicrc", "Magic start-up file")


def netgen_setup(kit: str | None = None) -> Path:
    name = spec.limits()["kit"]["name"] if kit is None else kit
    return _need(kit_dir(kit) / "libs.tech" / "netgen" / f"{name}_setup.tcl", "netgen set-up")


def model_files(kit: str | None = None) -> list[Path]:
    """The two model libraries of §2.1, in limits.toml order."""
    return [_need(kit_dir(kit) / rel, "model library") for rel in spec.limits()["kit"]["models"]]


def model_file(which: int = 0, kit: str | None = None) -> Path:
    return model_files(kit)[which]


def ref_liberty_path(corner: str, kit: str | None = None) -> Path:
    ref = spec.corner(corner)["reference"]
    return _need(lib_dir(kit) / "lib" / f"{ref}.lib", f"reference Liberty {ref}")


def kit_subckt(cell: str, kit: str | None = None) -> str:
    """The kit's transistor netlist of one cell (the plain view), as text."""
    text = spice(kit).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"cell {cell} not found in the kit's spice netlist")
    return m.group(0) + "\n"


def kit_ports(cell: str, kit: str | None = None) -> list[str]:
    first = kit_subckt(cell, kit).splitlines()[0].split()
    return first[2:]


# --------------------------------------------------------------------------------------------
# Reference Liberty


@dataclass
class RefHeader:
    time_unit: str
    voltage_unit: str
    current_unit: str
    resistance_unit: str
    cap_unit: tuple[float, str]
    thresholds: dict[str, float]          # input/output threshold and slew thresholds, percent
    slew_derate: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    leakage_power_unit: str = "1nW"

    def time_scale(self) -> float:
        """Seconds per Liberty time unit."""
        return _unit_value(self.time_unit, "s")

    def cap_scale(self) -> float:
        """Farads per Liberty capacitance unit."""
        return self.cap_unit[0] * _unit_value("1" + self.cap_unit[1], "f")


@dataclass
class RefTable:
    index_1: list[float]
    index_2: list[float]
    values: np.ndarray


@dataclass
class RefArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    tables: dict[str, RefTable] = field(default_factory=dict)

    def key(self) -> tuple:
        return (self.pin, self.related_pin, self.timing_type, self.timing_sense, self.when)


@dataclass
class RefPin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None


@dataclass
class RefCell:
    name: str
    area: float
    pins: dict[str, RefPin]
    arcs: list[RefArc]
    pg_pins: dict[str, dict]

    def arcs_for(self, related_pin: str, pin: str | None = None) -> list[RefArc]:
        return [a for a in self.arcs if a.related_pin == related_pin and (pin is None or a.pin == pin)]


_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _unit_value(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]*)\s*", text)
    if not m:
        raise KitError(f"unit {text!r} not understood")
    num, unit = float(m.group(1)), m.group(2).lower()
    for suffix in ("ohm", "s", "v", "a", "f", "w"):
        if unit.endswith(suffix) and suffix == base.lower():
            unit = unit[: -len(suffix)]
            break
    else:
        raise KitError(f"unit {text!r} is not a unit of {base}")
    if unit not in _UNITS:
        raise KitError(f"unit prefix of {text!r} not understood")
    return num * _UNITS[unit]


def _strip(value) -> str:
    return str(value).strip().strip('"')


def group_end(text: str, open_brace: int, what: str) -> int:
    """The index just past the brace that closes the group opened at text[open_brace]."""
    depth = 0
    for i in range(open_brace, len(text)):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise KitError(f"{what}: unbalanced braces")


CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)


def _split_groups(text: str) -> tuple[str, dict[str, str]]:
    """Split a Liberty file into its header (library attributes and templates) and cell texts."""
    starts = list(CELL_START.finditer(text))
    if not starts:
        raise KitError("no cell group in Liberty file")
    header = text[: starts[0].start()] + "\n}\n"
    cells = {m.group(1): text[m.start(): group_end(text, m.end() - 1, f"cell {m.group(1)}")]
             for m in starts}
    return header, cells


@lru_cache(maxsize=4)
def _liberty_split(path: str) -> tuple[str, dict[str, str]]:
    try:
        return _split_groups(Path(path).read_text())
    except KitError as err:
        raise KitError(f"reference Liberty {path}: {err}") from None


def _parse(text: str, where: str = "reference Liberty"):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as err:            # the parser's own errors name no file
        first = str(err).strip().splitlines()[0] if str(err).strip() else type(err).__name__
        raise KitError(f"{where}: can't be read: {first}") from None


@lru_cache(maxsize=4)
def ref_header(corner: str) -> RefHeader:
    path = ref_liberty_path(corner)
    header_text, _ = _liberty_split(str(path))
    lib = _parse(header_text, f"reference Liberty {path} (header)")

    def get(name):
        if name not in lib:
            raise KitError(f"reference Liberty header has no {name}")
        return lib[name]

    cap = get("capacitive_load_unit")
    thresholds = {}
    for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            thresholds[f"{kind}_{edge}"] = float(get(f"{kind}_{edge}"))
    return RefHeader(
        time_unit=_strip(get("time_unit")),
        voltage_unit=_strip(get("voltage_unit")),
        current_unit=_strip(get("current_unit")),
        resistance_unit=_strip(get("pulling_resistance_unit")),
        cap_unit=(float(cap[0]), _strip(cap[1])),
        thresholds=thresholds,
        slew_derate=float(get("slew_derate_from_library")),
        nom_process=float(get("nom_process")),
        nom_voltage=float(get("nom_voltage")),
        nom_temperature=float(get("nom_temperature")),
        leakage_power_unit=_strip(lib["leakage_power_unit"]) if "leakage_power_unit" in lib else "1nW",
    )


def _table(group) -> RefTable:
    def floats(name):
        if name not in group:
            return []
        raw = group.get_array(name)
        return [float(x) for x in np.asarray(raw).ravel()]

    i1, i2 = floats("index_1"), floats("index_2")
    vals = np.asarray(group.get_array("values"), dtype=float)
    if vals.ndim == 1:
        vals = vals.reshape(1, -1)
    if i2 and vals.shape != (len(i1), len(i2)):
        raise KitError(f"table {group.group_name} has shape {vals.shape}, grids {len(i1)}x{len(i2)}")
    return RefTable(i1, i2, vals)


@lru_cache(maxsize=32)
def ref_cell(corner: str, cell: str) -> RefCell:
    path = ref_liberty_path(corner)
    _, cells = _liberty_split(str(path))
    if cell not in cells:
        raise KitError(f"cell {cell} not found in reference Liberty {path.name}")
    group = _parse("library (x) {\n" + cells[cell] + "\n}\n",
                   f"reference Liberty {path} (cell {cell})").get_group("cell", cell)
    pins: dict[str, RefPin] = {}
    arcs: list[RefArc] = []
    pg_pins = {_strip(pg.args[0]): {a.name: _strip(a.value) for a in pg.attributes}
               for pg in group.get_groups("pg_pin")}
    for pin in group.get_groups("pin"):
        name = _strip(pin.args[0])

        def num(attr):
            return float(pin[attr]) if attr in pin else None

        pins[name] = RefPin(
            name=name,
            direction=_strip(pin["direction"]),
            capacitance=num("capacitance"),
            rise_capacitance=num("rise_capacitance"),
            fall_capacitance=num("fall_capacitance"),
            function=_strip(pin["function"]) if "function" in pin else None,
            max_capacitance=num("max_capacitance"),
            max_transition=num("max_transition"),
        )
        for timing in pin.get_groups("timing"):
            arc = RefArc(
                pin=name,
                related_pin=_strip(timing["related_pin"]),
                timing_type=_strip(timing["timing_type"]) if "timing_type" in timing else "combinational",
                timing_sense=_strip(timing["timing_sense"]) if "timing_sense" in timing else "",
                when=_strip(timing["when"]) if "when" in timing else None,
            )
            for sub in timing.groups:
                arc.tables[sub.group_name] = _table(sub)
            arcs.append(arc)
    return RefCell(name=cell, area=float(group["area"]), pins=pins, arcs=arcs, pg_pins=pg_pins)


def ref_grid(corner: str, cell: str, related_pin: str, pin: str, table: str = "cell_rise") -> tuple[list[float], list[float]]:
    """index_1 (input transition) and index_2 (output load) of an arc's table, in Liberty units."""
    arcs = ref_cell(corner, cell).arcs_for(related_pin, pin)
    for arc in arcs:
        if table in arc.tables:
            t = arc.tables[table]
            return t.index_1, t.index_2
    raise KitError(f"reference Liberty has no {table} table for {cell} {related_pin}->{pin}")


# --------------------------------------------------------------------------------------------
# Physical view (LEF) and the kit netlist: pins, directions, power pins and area of a cell


@dataclass
class CellPins:
    name: str
    area: float                          # um^2, from the LEF SIZE
    inputs: list[str]
    outputs: list[str]
    pg_pins: dict[str, dict]             # name -> Liberty pg_pin attributes
    ports: list[str]                     # the kit netlist's port order


def lef(kit: str | None = None) -> Path:
    library = spec.limits()["kit"]["library"]
    return _need(lib_dir(kit) / "lef" / f"{library}.lef", "library LEF")


@lru_cache(maxsize=32)
def cell_pins(cell: str, kit: str | None = None) -> CellPins:
    text = lef(kit).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"cell {cell} not found in the kit's LEF")
    body = m.group(1)
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", body)
    if not size:
        raise KitError(f"cell {cell} has no SIZE in the kit's LEF")
    area = round(float(size.group(1)) * float(size.group(2)), 6)
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        d = re.search(r"DIRECTION (\w+)", pm.group(2))
        u = re.search(r"USE (\w+)", pm.group(2))
        pins[pm.group(1)] = (d.group(1) if d else "", u.group(1) if u else "SIGNAL")
    ports = kit_ports(cell, kit)
    missing = set(ports) ^ set(pins)
    if missing:
        raise KitError(f"cell {cell}: LEF and netlist pins differ: {sorted(missing)}")
    # A power pin that is only ever a transistor body terminal is a well or substrate tie.
    body_only = _body_only_nets(kit_subckt(cell, kit))
    pg: dict[str, dict] = {}
    for name, (_, use) in pins.items():
        if use not in ("POWER", "GROUND"):
            continue
        if name in body_only:
            pg[name] = {"pg_type": "nwell" if use == "POWER" else "pwell",
                        "physical_connection": "device_layer", "voltage_name": name}
        else:
            pg[name] = {"pg_type": "primary_power" if use == "POWER" else "primary_ground",
                        "voltage_name": name}
    for name, attrs in pg.items():
        if attrs["pg_type"].startswith("primary"):
            want = "nwell" if attrs["pg_type"] == "primary_power" else "pwell"
            bias = [n for n, a in pg.items() if a["pg_type"] == want]
            if len(bias) == 1:
                attrs["related_bias_pin"] = bias[0]
    inputs = [p for p in ports if pins[p][1] in ("SIGNAL", "CLOCK") and pins[p][0] == "INPUT"]
    outputs = [p for p in ports if pins[p][1] == "SIGNAL" and pins[p][0] == "OUTPUT"]
    return CellPins(cell, area, inputs, outputs, pg, ports)


def _body_only_nets(subckt: str) -> set[str]:
    """Nets that appear only as the fourth (body) terminal of X transistor lines."""
    body, other = set(), set()
    for line in subckt.splitlines():
        parts = line.split()
        if not parts or not parts[0][0] in "XxMm":
            continue
        nodes = parts[1:5]
        other.update(nodes[:3])
        body.add(nodes[3])
    return body - other
