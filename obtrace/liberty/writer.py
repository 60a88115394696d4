"""The project's own Liberty writer (obtrace specification, §6).

One file per cell, view and corner (write_cell), and one merged library per view and corner
(merge_files, or write_library from cells). Values are written as the model holds them, in the
reference Liberty's units (obtrace.model: ns, pF, mA, V); the header carries the reference header's
units and thresholds (§2.3), read at run time through obtrace.kit.ref_header.

Numbers are written with DIGITS significant digits ('%.6g'): the relative rounding is below 1e-6,
far under every tolerance of §9 and §10. A value that is not finite, an index that is not strictly
increasing once written, or a table whose shape does not match its indices is an error, never
patched. A cell's text that is not under limits.toml [liberty] max_file_bytes raises
LibertySizeError; nothing is dropped to make it fit (the caller chooses what to leave out and puts
it on the unmet list, §3.2, §12).

Sign of the CCS currents. Liberty's CCS vectors hold the current positive OUT of the output pin
into the load: output_current_rise values are positive (the cell charges the net) and
output_current_fall values negative. Sources read: the Liberty User Guide's CCS example (an
output_current_fall vector whose values are all negative); an earlier session also read OpenSTA's
source on it, which this project may not use, so what counts is the probe's measurement. Probe run on 2026-12-17
(sta 3.1.0, report_checks from A1 to Y of the synthetic a21oi case of tests/test_liberty.py, input
slew 0.1 ns, output net 250+250 ohm with 4+3+3 fF): with this sign ccs_ceff gave 0.199 ns (Y
rising) and 0.109 ns (Y falling) beside dmp_ceff_elmore's 0.196 and 0.107 ns; with every vector's
sign flipped, 1.139 and 0.498 ns. obtrace.model.CcsVector holds the same sign, so values are
written as held. A vector whose charge
(the integral of its current) has the wrong sign for its edge is refused: it would be read by
OpenSTA as a waveform going the wrong way.

OpenSTA 3.1.0's ccs_ceff and prima calculators look up a supply named "VDD" in the library
(LibertyLibrary::supplyVoltage("VDD")) and stop with "VDD not defined in library" without it
(the project's measured facts, OpenSTA; re-measured 2026-12-17: "Error: 1700 VDD not defined in
library ..." from ccs_ceff on an RC net, and only there). The cell's own supplies are
VPWR/VPB/VGND/VNB; the writer adds voltage_map("VDD", vpwr) beside them for that look-up only. No
VSS map is written: OpenSTA does not look one up (a run without it gives no warning).
"""
from __future__ import annotations

import hashlib
import math
from contextvars import ContextVar
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Iterable

from .. import kit, spec
from ..model import Arc, CcsVector, Cell, Pin, Table, least_last_index
from ..tools import write_atomic
from . import LibertyError, LibertySizeError

DIGITS = 6
IND = "  "


@dataclass(frozen=True)
class Form:
    """How a cell's text is spelled, never what it holds (§6.3: where the size bound binds, the
    text spends less on form before any content is left out; liberty.select.fit_size). The
    default is the full form. table_indices False leaves out a table's index_1 and index_2, which
    are its template's (Liberty then takes the template's); indent False writes the cell group's
    lines without indentation; table_digits are the significant digits of the NLDM and receiver
    table values (indices, CCS vectors and every other number keep theirs: the vectors' times and
    currents are rounded when built, char.ccs). Four digits move a value by at most 5e-4 of itself,
    a hundredth of §9.2's 5%; what is written is judged again from the file (§9.5)."""

    table_indices: bool = True
    indent: bool = True
    table_digits: int = DIGITS

    @staticmethod
    def of(cell: Cell) -> "Form":
        return Form(**(cell.form or {}))

    def record(self) -> dict:
        return {k: v for k, v in asdict(self).items() if v != getattr(Form(), k)}


# The forms fit_size tries in turn, each spending less than the one before.
FORMS = (Form(), Form(table_indices=False), Form(table_indices=False, indent=False),
         Form(table_indices=False, indent=False, table_digits=5),
         Form(table_indices=False, indent=False, table_digits=4))
_FORM: ContextVar[Form] = ContextVar("obtrace_liberty_form", default=Form())
CCS_TEMPLATE = "ccs_current"
OPENSTA_SUPPLY = "VDD"     # the supply name OpenSTA's ccs_ceff looks up (module doc)
PG_ATTRS = {"pg_type", "voltage_name", "related_bias_pin", "physical_connection"}


# --------------------------------------------------------------------------------------------
# Numbers and strings


def num(x, what: str) -> str:
    """One number as written: DIGITS significant digits; not finite -> LibertyError."""
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise LibertyError(f"{what}: value {v} is not finite")
    s = f"{v:.{DIGITS}g}"
    return "0" if s == "-0" else s


def _nums(values, what: str, digits: int = DIGITS) -> list[str]:
    if digits == DIGITS:
        return [num(v, f"{what}[{i}]") for i, v in enumerate(values)]
    out = []
    for i, v in enumerate(values):
        num(v, f"{what}[{i}]")                 # the same refusals
        s = f"{float(v):.{digits}g}"
        out.append("0" if s == "-0" else s)
    return out


def _increasing(strs: list[str], what: str) -> None:
    vals = [float(s) for s in strs]
    for i in range(1, len(vals)):
        if not vals[i] > vals[i - 1]:
            raise LibertyError(f"{what}: values not strictly increasing as written "
                               f"({strs[i - 1]} then {strs[i]} at {i})")


def _quote(text: str, what: str) -> str:
    text = str(text)
    if '"' in text or "\n" in text or "\\" in text:
        raise LibertyError(f"{what}: {text!r} can't be written as a Liberty string")
    return f'"{text}"'


def _comment(text: str, what: str) -> str:
    text = str(text)
    if "*/" in text or "/*" in text:
        raise LibertyError(f"{what}: comment {text!r} contains a comment delimiter")
    return "/* " + " ".join(text.split()) + " */"


def _row(strs: list[str]) -> str:
    return '"' + ",".join(strs) + '"'


def _grid_name(prefix: str, *grids: list[str]) -> str:
    h = hashlib.sha1("|".join(",".join(g) for g in grids).encode()).hexdigest()[:8]
    return f"{prefix}_{'x'.join(str(len(g)) for g in grids)}_{h}"


# --------------------------------------------------------------------------------------------
# Names and paths


def library_name(corner: str, view: str, cell: str | None = None) -> str:
    """obtrace_<view>_<corner> for a merged library; ..._<corner>__<cell> for one cell's file."""
    base = f"obtrace_{view}_{corner}"
    return f"{base}__{cell}" if cell else base


def cell_lib_path(corner: str, view: str, cell: str) -> Path:
    from ..units import Corner

    return Corner.of(corner).unit(cell, view).liberty


def library_path(corner: str, view: str) -> Path:
    from ..units import Corner

    return Corner.of(corner).view(view).library


def _opcond_name(corner: str) -> str:
    ref = spec.corner(corner)["reference"]
    prefix = spec.limits()["kit"]["library"] + "__"
    return ref[len(prefix):] if ref.startswith(prefix) else ref


# --------------------------------------------------------------------------------------------
# Header


class _Templates:
    """The lu_table_templates a text uses, by name (names derived from the grids)."""

    def __init__(self):
        self.groups: dict[str, str] = {}
        self.ccs = False

    def table(self, i1: list[str], i2: list[str]) -> str:
        if i2:
            name = _grid_name("del", i1, i2)
            body = [f"{IND * 2}variable_1 : input_net_transition;",
                    f"{IND * 2}variable_2 : total_output_net_capacitance;",
                    f"{IND * 2}index_1 ({_row(i1)});", f"{IND * 2}index_2 ({_row(i2)});"]
        else:
            name = _grid_name("rcv", i1)
            body = [f"{IND * 2}variable_1 : input_net_transition;",
                    f"{IND * 2}index_1 ({_row(i1)});"]
        self.groups.setdefault(name, "\n".join(
            [f"{IND}lu_table_template ({_quote(name, 'template')}) {{", *body, f"{IND}}}"]))
        return name

    def text(self) -> list[str]:
        out = [self.groups[k] for k in sorted(self.groups)]
        if self.ccs:
            out.append("\n".join([
                f"{IND}output_current_template ({_quote(CCS_TEMPLATE, 'template')}) {{",
                f"{IND * 2}variable_1 : input_net_transition;",
                f"{IND * 2}variable_2 : total_output_net_capacitance;",
                f"{IND * 2}variable_3 : time;",
                f"{IND}}}"]))
        return out


def header_lines(corner: str, header: kit.RefHeader | None = None) -> list[str]:
    """The library attributes of §2.3 (from the reference header) and the corner's supplies."""
    h = header or kit.ref_header(corner)
    c = spec.corner(corner)
    vpwr = float(c["vpwr"])
    if not math.isclose(h.nom_voltage, vpwr, rel_tol=1e-9):
        raise LibertyError(f"corner {corner}: reference nom_voltage {h.nom_voltage} differs from "
                           f"the corner's VPWR {vpwr} (limits.toml [corners.{corner}])")
    opc = _opcond_name(corner)
    w = lambda name, value: f"{IND}{name} : {value};"  # noqa: E731
    lines = [
        w("delay_model", '"table_lookup"'),
        w("time_unit", _quote(h.time_unit, "time_unit")),
        w("voltage_unit", _quote(h.voltage_unit, "voltage_unit")),
        w("current_unit", _quote(h.current_unit, "current_unit")),
        w("pulling_resistance_unit", _quote(h.resistance_unit, "pulling_resistance_unit")),
        w("leakage_power_unit", _quote(h.leakage_power_unit, "leakage_power_unit")),
        f"{IND}capacitive_load_unit ({num(h.cap_unit[0], 'capacitive_load_unit')}, "
        f"{_quote(h.cap_unit[1], 'capacitive_load_unit')});",
    ]
    for key in sorted(h.thresholds):
        lines.append(w(key, num(h.thresholds[key], key)))
    lines += [
        w("slew_derate_from_library", num(h.slew_derate, "slew_derate_from_library")),
        w("nom_process", num(h.nom_process, "nom_process")),
        w("nom_voltage", num(h.nom_voltage, "nom_voltage")),
        w("nom_temperature", num(h.nom_temperature, "nom_temperature")),
        f"{IND}operating_conditions ({_quote(opc, 'operating_conditions')}) {{",
        f"{IND * 2}process : {num(h.nom_process, 'process')};",
        f"{IND * 2}voltage : {num(vpwr, 'voltage')};",
        f"{IND * 2}temperature : {num(c['temperature'], 'temperature')};",
        f"{IND}}}",
        w("default_operating_conditions", _quote(opc, "default_operating_conditions")),
    ]
    for name, volts in (("VPWR", vpwr), ("VPB", vpwr), ("VGND", 0.0), ("VNB", 0.0)):
        lines.append(f'{IND}voltage_map ("{name}", {num(volts, "voltage_map " + name)});')
    lines.append(f"{IND}/* {OPENSTA_SUPPLY}: the supply OpenSTA's ccs_ceff looks up; the cell's "
                 f"supply is VPWR */")
    lines.append(f'{IND}voltage_map ("{OPENSTA_SUPPLY}", {num(vpwr, "voltage_map VDD")});')
    return lines


# --------------------------------------------------------------------------------------------
# Cell


def sdf_cond(when: str, what: str) -> str:
    """The SDF condition of a when that is a conjunction of pin literals, e.g. '!A1&A2' ->
    "A1 == 1'b0 && A2 == 1'b1" (IEEE 1497 SDF, the form the Liberty User Guide's sdf_cond takes)."""
    terms = []
    for lit in when.split("&"):
        lit = lit.strip()
        neg = lit.startswith("!")
        name = lit[1:] if neg else lit
        if not name.isidentifier():
            raise LibertyError(f"{what}: when {when!r} is not a conjunction of pins")
        terms.append(f"{name} == 1'b{0 if neg else 1}")
    return " && ".join(terms)


def _table_text(name: str, table: Table, tmpl: _Templates, depth: int, what: str) -> str:
    pad = IND * depth
    i1 = _nums(table.index_1, f"{what} index_1")
    i2 = _nums(table.index_2, f"{what} index_2")
    if not i1:
        raise LibertyError(f"{what}: index_1 is empty")
    _increasing(i1, f"{what} index_1")
    _increasing(i2, f"{what} index_2")
    rows = table.values
    if i2:
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            shape = f"{len(rows)} rows of {sorted({len(r) for r in rows})}"
            raise LibertyError(f"{what}: values are {shape}, indices {len(i1)}x{len(i2)}")
    elif len(rows) != 1 or len(rows[0]) != len(i1):
        raise LibertyError(f"{what}: 1-D values must be one row of {len(i1)}, "
                           f"got {[len(r) for r in rows]}")
    form = _FORM.get()
    vals = [_row(_nums(r, f"{what} values[{k}]", form.table_digits)) for k, r in enumerate(rows)]
    tname = tmpl.table(i1, i2)
    lines = [f"{pad}{name} ({_quote(tname, what)}) {{"]
    if form.table_indices:
        lines.append(f"{pad}{IND}index_1 ({_row(i1)});")
        if i2:
            lines.append(f"{pad}{IND}index_2 ({_row(i2)});")
    sep = ", \\\n" + pad + IND * 4
    lines.append(f"{pad}{IND}values ({sep.join(vals)});")
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def _vectors_text(name: str, vectors: list[CcsVector], depth: int, what: str) -> list[str]:
    """One output_current_* group: a vector per (slew, load) point, currents in Liberty's sign."""
    if not vectors:
        raise LibertyError(f"{what}: no vectors")
    pad = IND * depth
    points, ref = set(), {}
    groups = []
    for k, v in enumerate(vectors):
        w = f"{what} vector {k}"
        s1, s2 = num(v.index_1, f"{w} index_1"), num(v.index_2, f"{w} index_2")
        if (s1, s2) in points:
            raise LibertyError(f"{w}: a second vector at index_1 {s1}, index_2 {s2}")
        points.add((s1, s2))
        rt = num(v.reference_time, f"{w} reference_time")
        if ref.setdefault(s1, rt) != rt:
            # OpenSTA keeps one reference_time per input slew (the input's crossing does not
            # depend on the load); differing values would be silently overwritten there.
            raise LibertyError(f"{w}: reference_time {rt} differs from {ref[s1]} at the same "
                               f"index_1 {s1}")
        t = _nums(v.times, f"{w} index_3")
        if len(t) < 2 or len(t) != len(v.currents):
            raise LibertyError(f"{w}: {len(t)} times and {len(v.currents)} currents")
        _increasing(t, f"{w} index_3")
        cur = _nums(v.currents, f"{w} values")      # model and Liberty share the sign
        flat = [k for k in range(len(cur) - 1) if float(cur[k]) == 0.0 == float(cur[k + 1])]
        if flat:
            # OpenSTA 3.1.0 divides by each segment's voltage step when it looks a time up; a
            # segment with no charge gives NaN and an abort (Tool behaviours, OpenSTA)
            raise LibertyError(f"{w}: segment {flat[0]} of index_3 carries no current as written")
        charge = sum((float(v.currents[i]) + float(v.currents[i + 1])) / 2
                     * (float(v.times[i + 1]) - float(v.times[i])) for i in range(len(t) - 1))
        want = 1.0 if name.endswith("_rise") else -1.0
        if not charge * want > 0:
            raise LibertyError(f"{w}: charge {charge:.4g} pC has the wrong sign for {name} "
                               f"(currents are positive out of the pin into the load)")
        # one line a vector: a21oi_1 holds some two hundred of them (§6.3's size bound)
        groups.append(f"{pad}{IND}vector ({_quote(CCS_TEMPLATE, w)}) {{ reference_time : {rt}; "
                      f"index_1 ({_row([s1])}); index_2 ({_row([s2])}); index_3 ({_row(t)}); "
                      f"values ({_row(cur)}); }}")
    slews = {p[0] for p in points}
    loads = {p[1] for p in points}
    if len(points) != len(slews) * len(loads):
        # OpenSTA builds a slew x load grid from the vectors; a hole leaves a point with no wave.
        raise LibertyError(f"{what}: {len(points)} vectors do not fill the {len(slews)}x"
                           f"{len(loads)} grid of their index_1 and index_2 values")
    return [f"{pad}{name} () {{", *groups, f"{pad}}}"]


def _arc_text(arc: Arc, cell: Cell, tmpl: _Templates, depth: int) -> tuple[str, int, int]:
    lim = spec.limits()["liberty"]
    what = f"{cell.name} {arc.label()}"
    pad = IND * depth
    if arc.related_pin not in cell.pins:
        raise LibertyError(f"{what}: related_pin {arc.related_pin} is not a pin of the cell")
    for key in arc.tables:
        if key not in lim["nldm_tables"]:
            raise LibertyError(f"{what}: table {key} is not one of {lim['nldm_tables']}")
    for key in arc.ccs:
        if key not in lim["ccs_groups"]:
            raise LibertyError(f"{what}: group {key} is not one of {lim['ccs_groups']}")
    lines = [f"{pad}timing () {{",
             f"{pad}{IND}related_pin : {_quote(arc.related_pin, what)};",
             f"{pad}{IND}timing_type : {arc.timing_type};",
             f"{pad}{IND}timing_sense : {arc.timing_sense};"]
    if arc.when:
        lines.append(f"{pad}{IND}when : {_quote(arc.when, what)};")
        # OpenSTA writes an SDF IOPATH's COND from sdf_cond, not from when: without it the groups
        # of one pin pair come out as bare IOPATHs and a read-back takes the last (Tool behaviours, OpenSTA)
        lines.append(f"{pad}{IND}sdf_cond : {_quote(sdf_cond(arc.when, what), what)};")
    for key in lim["nldm_tables"]:
        if key in arc.tables:
            lines.append(_table_text(key, arc.tables[key], tmpl, depth + 1, f"{what} {key}"))
    nvec, vbytes = 0, 0
    for key in lim["ccs_groups"]:
        if key in arc.ccs:
            tmpl.ccs = True
            group = _vectors_text(key, arc.ccs[key], depth + 1, f"{what} {key}")
            lines += group
            nvec += len(arc.ccs[key])
            vbytes += sum(len(x) + 1 for x in group)
    lines.append(f"{pad}}}")
    return "\n".join(lines), nvec, vbytes


def _limit_value(pin: Pin, given, derived, attr: str, cell: Cell) -> str | None:
    """max_capacitance / max_transition: §6.2 ties them to the last index characterised."""
    if derived is None and given is None:
        return None
    if given is not None and derived is not None and num(given, attr) != num(derived, attr):
        raise LibertyError(f"{cell.name} pin {pin.name}: {attr} {given} is not the last index "
                           f"characterised ({derived}), §6.2")
    return num(given if given is not None else derived, f"{cell.name} {pin.name} {attr}")


def _pin_text(pin: Pin, cell: Cell, tmpl: _Templates, arcs: list[Arc],
              pg_power: str | None, pg_ground: str | None) -> tuple[str, int, int]:
    lim = spec.limits()["liberty"]
    what = f"{cell.name} pin {pin.name}"
    d = IND * 2
    if pin.direction not in ("input", "output", "inout"):
        raise LibertyError(f"{what}: direction {pin.direction!r}")
    lines = [f"{d}pin ({_quote(pin.name, what)}) {{", f"{d}{IND}direction : {pin.direction};"]
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        val = getattr(pin, attr)
        if val is not None:
            lines.append(f"{d}{IND}{attr} : {num(val, f'{what} {attr}')};")
    if pg_power:
        lines.append(f"{d}{IND}related_power_pin : {_quote(pg_power, what)};")
    if pg_ground:
        lines.append(f"{d}{IND}related_ground_pin : {_quote(pg_ground, what)};")
    if pin.function:
        lines.append(f"{d}{IND}function : {_quote(pin.function, what)};")
    if pin.direction != "input":
        last2, last1 = least_last_index(arcs, pin.name)
        mc = _limit_value(pin, pin.max_capacitance, last2, "max_capacitance", cell)
        mt = _limit_value(pin, pin.max_transition, last1, "max_transition", cell)
        if mc is not None:
            lines.append(f"{d}{IND}max_capacitance : {mc};")
        if mt is not None:
            lines.append(f"{d}{IND}max_transition : {mt};")
    elif pin.max_capacitance is not None or pin.max_transition is not None:
        raise LibertyError(f"{what}: max_capacitance/max_transition on an input pin")
    if pin.receiver:
        for key in pin.receiver:
            if key not in lim["receiver_tables"]:
                raise LibertyError(f"{what}: receiver table {key} is not one of "
                                   f"{lim['receiver_tables']}")
        lines.append(f"{d}{IND}receiver_capacitance () {{")
        for key in lim["receiver_tables"]:
            if key in pin.receiver:
                tab = pin.receiver[key]
                if tab.index_2:
                    raise LibertyError(f"{what} {key}: a pin's receiver table is 1-D "
                                       f"(input transition); index_2 given")
                lines.append(_table_text(key, tab, tmpl, 4, f"{what} {key}"))
        lines.append(f"{d}{IND}}}")
    nvec = vbytes = 0
    # Per pin pair the groups with when come before the group without when: OpenSTA writes an SDF
    # cell's IOPATHs in the reverse order, and on reading one back an IOPATH without COND
    # overwrites every group of its pin pair, so it must come first (Tool behaviours, OpenSTA).
    order = {id(a): k for k, a in enumerate(arcs)}
    for arc in sorted(arcs, key=lambda a: (a.related_pin, a.timing_sense, a.when is None, order[id(a)])):
        text, n, b = _arc_text(arc, cell, tmpl, 3)
        lines.append(text)
        nvec += n
        vbytes += b
    lines.append(f"{d}}}")
    return "\n".join(lines), nvec, vbytes


def _cell_text(cell: Cell, tmpl: _Templates) -> tuple[str, int, int]:
    what = cell.name
    seen: set[tuple] = set()
    for arc in cell.arcs:
        if arc.key() in seen:
            raise LibertyError(f"{what} {arc.label()} ({arc.timing_type}): a second timing group with the "
                               "same related_pin, timing_type, timing_sense and when")
        seen.add(arc.key())
        if arc.pin not in cell.pins:
            raise LibertyError(f"{what} {arc.label()}: pin {arc.pin} is not a pin of the cell")
        if cell.pins[arc.pin].direction == "input":
            raise LibertyError(f"{what} {arc.label()}: timing group on input pin {arc.pin}")
    pg_power = next((n for n, a in cell.pg_pins.items() if a.get("pg_type") == "primary_power"), None)
    pg_ground = next((n for n, a in cell.pg_pins.items() if a.get("pg_type") == "primary_ground"),
                     None)
    lines = [f"{IND}cell ({_quote(cell.name, what)}) {{"]
    for c in cell.comments:
        lines.append(f"{IND * 2}{_comment(c, what)}")
    lines.append(f"{IND * 2}area : {num(cell.area, f'{what} area')};")
    for name, attrs in cell.pg_pins.items():
        lines.append(f"{IND * 2}pg_pin ({_quote(name, what)}) {{")
        for k, v in attrs.items():
            if k not in PG_ATTRS:
                raise LibertyError(f"{what} pg_pin {name}: attribute {k!r} is not one of "
                                   f"{sorted(PG_ATTRS)}")
            lines.append(f"{IND * 3}{k} : {_quote(v, f'{what} pg_pin {name} {k}')};")
        lines.append(f"{IND * 2}}}")
    nvec = vbytes = 0
    for pin in cell.pins.values():
        arcs = [a for a in cell.arcs if a.pin == pin.name]
        text, n, b = _pin_text(pin, cell, tmpl, arcs, pg_power, pg_ground)
        lines.append(text)
        nvec += n
        vbytes += b
    lines.append(f"{IND}}}")
    return "\n".join(lines), nvec, vbytes


def _library(name: str, corner: str, cell_texts: list[str], tmpl: _Templates,
             header: kit.RefHeader | None, banner: str) -> str:
    parts = [_comment(banner, "banner"), f"library ({_quote(name, 'library')}) {{",
             *header_lines(corner, header), *tmpl.text(), *cell_texts, "}", ""]
    return "\n".join(parts)


def _formed_cell_text(cell: Cell, tmpl: _Templates) -> tuple[str, int, int]:
    """The cell group in the cell's own Form (its header and templates keep the full form: a
    merge unites templates by their text)."""
    form = Form.of(cell)
    token = _FORM.set(form)
    try:
        text, nvec, vbytes = _cell_text(cell, tmpl)
    finally:
        _FORM.reset(token)
    if not form.indent:
        lines = [ln.lstrip(" ") for ln in text.split("\n")]
        vbytes -= sum(len(ln) - len(ln.lstrip(" ")) for ln in text.split("\n")
                      if ln.lstrip(" ").startswith(("vector (", "output_current_")))
        text = "\n".join(lines)
    return text, nvec, vbytes


def render_cell(cell: Cell, header: kit.RefHeader | None = None) -> tuple[str, dict]:
    """A cell's Liberty file as text, and its size figures (bytes, vectors, vector bytes)."""
    tmpl = _Templates()
    text, nvec, vbytes = _formed_cell_text(cell, tmpl)
    banner = (f"obtrace Liberty: cell {cell.name}, view {cell.view}, corner {cell.corner}; "
              f"written by obtrace.liberty.writer")
    lib = _library(library_name(cell.corner, cell.view, cell.name), cell.corner, [text], tmpl,
                   header, banner)
    size = len(lib.encode())
    return lib, {"bytes": size, "vectors": nvec, "vector_bytes": vbytes}


def check_size(cell: Cell, figures: dict) -> None:
    limit = int(spec.limits()["liberty"]["max_file_bytes"])
    size = figures["bytes"]
    if size < limit:
        return
    nvec, vbytes = figures["vectors"], figures["vector_bytes"]
    room = ""
    if nvec:
        per = vbytes / nvec
        fit = max(0, int((limit - 1 - (size - vbytes)) // per))
        room = (f"; {nvec} CCS vectors take {vbytes} bytes ({per:.0f} each): about {fit} "
                f"vectors fit")
    raise LibertySizeError(
        f"{cell.name} view {cell.view} corner {cell.corner}: Liberty is {size} bytes, not under "
        f"{limit} (obtrace specification, §6.3){room}", size, limit, nvec, vbytes)


def write_cell(cell: Cell, path: Path | None = None, header: kit.RefHeader | None = None) -> Path:
    """Write one cell's Liberty (one library holding the cell) atomically; return its path.

    Raises LibertyError on bad data and LibertySizeError when the text is not under the size
    bound; in both cases nothing is written."""
    text, figures = render_cell(cell, header)
    check_size(cell, figures)
    return write_atomic(path or cell_lib_path(cell.corner, cell.view, cell.name), text)


def write_copy(cell: Cell, path: Path, header: kit.RefHeader | None = None) -> Path:
    """Write a copy of a cell's Liberty for a tool to read (a candidate under the gates, a library
    changed for a proof), whatever its size: never a written library (write_cell holds those to
    §6.3's bound). Bad data raises LibertyError and nothing is written."""
    return write_atomic(path, render_cell(cell, header)[0])


def write_library(cells: Iterable[Cell], path: Path | None = None,
                  header: kit.RefHeader | None = None) -> Path:
    """One library per view and corner from cells (sorted by name). The size bound of §6.3 is
    per cell file and is not applied to the merged library."""
    cells = sorted(cells, key=lambda c: c.name)
    if not cells:
        raise LibertyError("no cells to write")
    keys = {(c.corner, c.view) for c in cells}
    if len(keys) != 1:
        raise LibertyError(f"cells of more than one corner/view: {sorted(keys)}")
    corner, view = keys.pop()
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"a cell appears twice: {names}")
    tmpl = _Templates()
    texts = [_formed_cell_text(c, tmpl)[0] for c in cells]
    banner = f"obtrace Liberty: view {view}, corner {corner}; written by obtrace.liberty.writer"
    text = _library(library_name(corner, view), corner, texts, tmpl, header, banner)
    return write_atomic(path or library_path(corner, view), text)


def merge_files(paths: Iterable[Path], out: Path | None = None, corner: str | None = None,
                view: str | None = None) -> Path:
    """Merge cell files written by write_cell into one library per view and corner.

    The cell groups are copied byte for byte; the templates are united (a name used twice must
    carry the same text); every file's header must equal the header written for its corner."""
    from .reader import top_groups   # the reader's structural scan

    paths = [Path(p) for p in paths]
    if not paths:
        raise LibertyError("no Liberty files to merge")
    cells: dict[str, str] = {}
    tmpl = _Templates()
    seen_key = None
    for p in paths:
        if not p.is_file():
            raise LibertyError(f"Liberty file not found: {p}")
        text = p.read_text()
        lib_name, groups, header_text = top_groups(text, str(p))
        base = lib_name.split("__", 1)[0]
        parts = base.split("_")
        if len(parts) < 3 or parts[0] != "obtrace":
            raise LibertyError(f"{p}: library {lib_name!r} was not written by obtrace's writer")
        key = ("_".join(parts[2:]), parts[1])     # corner, view
        if seen_key and key != seen_key:
            raise LibertyError(f"{p}: corner/view {key} differs from {seen_key}")
        seen_key = key
        expect = "\n".join(header_lines(key[0]))
        if header_text.strip() != expect.strip():
            raise LibertyError(f"{p}: header differs from the header written for corner {key[0]}")
        for g in groups:
            if g.name in ("lu_table_template", "output_current_template"):
                if g.name == "output_current_template":
                    tmpl.ccs = True
                    continue
                old = tmpl.groups.setdefault(g.arg, g.text)
                if old != g.text:
                    raise LibertyError(f"{p} line {g.line}: template {g.arg} differs from the "
                                       f"one of the same name in another file")
            elif g.name == "cell":
                if g.arg in cells:
                    raise LibertyError(f"{p} line {g.line}: cell {g.arg} is in two files")
                cells[g.arg] = g.text
            else:
                raise LibertyError(f"{p} line {g.line}: unexpected group {g.name} in library")
    corner_, view_ = seen_key
    if (corner and corner != corner_) or (view and view != view_):
        raise LibertyError(f"files are corner {corner_} view {view_}, asked {corner} {view}")
    banner = f"obtrace Liberty: view {view_}, corner {corner_}; written by obtrace.liberty.writer"
    text = _library(library_name(corner_, view_), corner_, [cells[k] for k in sorted(cells)],
                    tmpl, None, banner)
    return write_atomic(out or library_path(corner_, view_), text)
