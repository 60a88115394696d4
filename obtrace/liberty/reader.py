"""Read a Liberty file (one written by obtrace.liberty.writer, or the kit's) back into the model.

The text is parsed by liberty-parser; a structural scan of the same text (groups, their lines,
comments) runs beside it, so every error names the group and its line. Every group holding values
is checked against its index lengths (a table cut short, a row too long, a number that does not
parse), whatever the group; text that does not parse raises LibertyError with the parser's line.

CCS currents keep their sign: Liberty and obtrace.model both hold them positive out of the output
pin into the load (see obtrace.liberty.writer). What the model does not hold is not read: power
groups are shape-checked only; Arc.states, Cell.left_out and Cell.notes are not carried by Liberty.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, spec
from ..model import Arc, CcsVector, Cell, Pin, Table
from . import LibertyError

# --------------------------------------------------------------------------------------------
# Structural scan: groups with their lines and text spans, and comments


@dataclass
class Node:
    name: str
    arg: str
    line: int
    start: int                  # offset of the start of the line holding the group's name
    end: int = -1               # offset just past the closing brace
    children: list["Node"] = field(default_factory=list)
    comments: list[tuple[int, str]] = field(default_factory=list)   # (line, text) directly inside
    text: str = ""

    def path(self) -> str:
        return f"{self.name}({self.arg})" if self.arg else f"{self.name}()"


_SPECIAL = re.compile(r'/\*|"|[{}();]')
_NAME_BEFORE = re.compile(r"([A-Za-z_][\w.\[\]]*)\s*$")


def scan(text: str, source: str = "<text>") -> Node:
    """Groups of a Liberty text as a tree under a root node (name ''), in document order."""
    root = Node("", "", 0, 0)
    stack = [root]
    head = None             # [name, line, name_start, paren_start, paren_end]
    depth = 0
    pos = 0
    line = 1
    n = len(text)
    while True:
        m = _SPECIAL.search(text, pos)
        if not m:
            break
        line += text.count("\n", pos, m.start())
        tok = m.group(0)
        at = m.start()
        if tok == "/*":
            end = text.find("*/", at + 2)
            if end < 0:
                raise LibertyError(f"{source} line {line}: comment not closed")
            body = text[at + 2:end]
            stack[-1].comments.append((line, " ".join(body.split())))
            line += body.count("\n")
            pos = end + 2
            continue
        if tok == '"':
            end = text.find('"', at + 1)
            if end < 0:
                raise LibertyError(f"{source} line {line}: string not closed")
            line += text.count("\n", at, end)
            pos = end + 1
            continue
        pos = at + 1
        if tok == "(":
            if depth == 0:
                nm = _NAME_BEFORE.search(text, max(0, at - 200), at)
                if nm:
                    name_start = nm.start(1)
                    head = [nm.group(1), line - text.count("\n", name_start, at), name_start, at,
                            None]
                else:
                    head = None
            depth += 1
        elif tok == ")":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{source} line {line}: ')' without '('")
            if depth == 0 and head is not None:
                head[4] = at
        elif tok == ";":
            if depth == 0:
                head = None
        elif tok == "{":
            if depth != 0:
                raise LibertyError(f"{source} line {line}: '{{' inside parentheses")
            if head is None or head[4] is None or text[head[4] + 1:at].strip():
                raise LibertyError(f"{source} line {line}: '{{' without a group name and "
                                   f"arguments before it")
            name, gline, name_start, p0, p1 = head
            arg = text[p0 + 1:p1].split(",")[0].strip().strip('"').strip()
            node = Node(name, arg, gline, text.rfind("\n", 0, name_start) + 1)
            stack[-1].children.append(node)
            stack.append(node)
            head = None
        elif tok == "}":
            if depth != 0:
                raise LibertyError(f"{source} line {line}: '}}' inside parentheses")
            if len(stack) == 1:
                raise LibertyError(f"{source} line {line}: '}}' closes no group")
            node = stack.pop()
            node.end = at + 1
            node.text = text[node.start:node.end]
            head = None
    if depth != 0:
        raise LibertyError(f"{source} line {line}: parentheses not closed at end of file")
    if len(stack) > 1:
        g = stack[-1]
        raise LibertyError(f"{source} line {g.line}: group {g.path()} not closed at end of file")
    return root


def top_groups(text: str, source: str = "<text>") -> tuple[str, list[Node], str]:
    """The library's name, its template and cell groups, and the rest of its body (the header)."""
    root = scan(text, source)
    if len(root.children) != 1 or root.children[0].name != "library":
        raise LibertyError(f"{source}: not one library group")
    lib = root.children[0]
    body_start = text.index("{", text.index("(", lib.start)) + 1
    body_start = text.index("\n", body_start) + 1
    body_end = text.rindex("}", lib.start, lib.end)
    keep = ("lu_table_template", "output_current_template", "cell")
    groups = [g for g in lib.children if g.name in keep]
    pieces, at = [], body_start
    for g in groups:
        pieces.append(text[at:g.start])
        at = g.end
        if text.startswith("\n", at):
            at += 1
    pieces.append(text[at:body_end])
    return lib.arg, groups, "".join(pieces)


# --------------------------------------------------------------------------------------------
# Values


def _floats(value, where: str) -> list[float]:
    """A Liberty list string ("1, 2, 3") or a number into floats; anything else is an error."""
    if isinstance(value, (int, float)):
        return [float(value)]
    s = str(getattr(value, "value", value)).replace("\\\n", " ")
    out = []
    for tok in s.split(","):
        tok = tok.strip()
        try:
            out.append(float(tok))
        except ValueError:
            raise LibertyError(f"{where}: {tok!r} is not a number") from None
    return out


def _index(group, name: str, templates: dict, where: str) -> list[float] | None:
    if name in group:
        args = group[name]
        if len(args) != 1:
            raise LibertyError(f"{where}: {name} has {len(args)} strings, expected one")
        return _floats(args[0], f"{where} {name}")
    tname = _s(group.args[0]) if group.args else ""
    tmpl = templates.get(tname)
    if tmpl is not None and name in tmpl:
        return _floats(tmpl[name][0], f"{where} {name} (template {tname})")
    return None


def _table_values(group, templates: dict, where: str) -> tuple[list[list[float]], list]:
    """Rows of a group's values, checked against its index lengths (any number of indices)."""
    idx = []
    for k in (1, 2, 3, 4):
        v = _index(group, f"index_{k}", templates, where)
        if v is None:
            break
        idx.append(v)
    rows = [_floats(a, f"{where} values") for a in group["values"]]
    if not idx:
        want_rows, want_len = 1, 1
    else:
        want_len = len(idx[-1])
        want_rows = 1
        for v in idx[:-1]:
            want_rows *= len(v)
    lens = [len(r) for r in rows]
    if len(rows) != want_rows or any(x != want_len for x in lens):
        dims = "x".join(str(len(v)) for v in idx) or "scalar"
        raise LibertyError(f"{where}: values are {len(rows)} row(s) of {lens}, indices "
                           f"{dims} need {want_rows} row(s) of {want_len}")
    return rows, idx


def _s(v) -> str:
    return str(getattr(v, "value", v)).strip().strip('"')


def _f(group, name: str, where: str) -> float | None:
    if name not in group:
        return None
    v = group[name]
    try:
        return float(v)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {name} {v!r} is not a number") from None


# --------------------------------------------------------------------------------------------
# Library


@dataclass
class Library:
    name: str
    header: kit.RefHeader | None
    voltage_map: dict[str, float]
    attributes: dict[str, str]
    cells: dict[str, Cell]


def _label(group, node: Node | None) -> str:
    if group.group_name == "timing" and "related_pin" in group:
        sense = f" {_s(group['timing_sense'])}" if "timing_sense" in group else ""
        when = f" when {_s(group['when'])}" if "when" in group else ""
        return f"timing(related_pin {_s(group['related_pin'])}{sense}{when})"
    if node is not None:
        return node.path()
    arg = _s(group.args[0]) if group.args else ""
    return f"{group.group_name}({arg})"


# What obtrace's writer writes, per group: (attributes, subgroups). A library written by obtrace
# is read strictly: any other name (a garbled attribute, a misspelt group) is an error.
_TABLE = ({"index_1", "index_2", "values"}, set())
VOCABULARY = {
    "library": ({"delay_model", "time_unit", "voltage_unit", "current_unit",
                 "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
                 "input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
                 "default_operating_conditions", "voltage_map"},
                {"operating_conditions", "lu_table_template", "output_current_template", "cell"}),
    "operating_conditions": ({"process", "voltage", "temperature"}, set()),
    "lu_table_template": ({"variable_1", "variable_2", "index_1", "index_2"}, set()),
    "output_current_template": ({"variable_1", "variable_2", "variable_3"}, set()),
    "cell": ({"area"}, {"pg_pin", "pin"}),
    "pg_pin": ({"pg_type", "voltage_name", "related_bias_pin", "physical_connection"}, set()),
    "pin": ({"direction", "capacitance", "rise_capacitance", "fall_capacitance",
             "related_power_pin", "related_ground_pin", "function", "max_capacitance",
             "max_transition"}, {"receiver_capacitance", "timing"}),
    "receiver_capacitance": (set(), {"receiver_capacitance1_rise", "receiver_capacitance1_fall",
                                     "receiver_capacitance2_rise", "receiver_capacitance2_fall"}),
    "timing": ({"related_pin", "timing_type", "timing_sense", "when", "sdf_cond"},
               {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "output_current_rise", "output_current_fall"}),
    "output_current_rise": (set(), {"vector"}),
    "output_current_fall": (set(), {"vector"}),
    "vector": ({"reference_time", "index_1", "index_2", "index_3", "values"}, set()),
}
for _t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
           "receiver_capacitance1_rise", "receiver_capacitance1_fall",
           "receiver_capacitance2_rise", "receiver_capacitance2_fall"):
    VOCABULARY[_t] = _TABLE


def _vocabulary(group, where: str) -> None:
    attrs, groups = VOCABULARY.get(group.group_name, (None, None))
    if attrs is None:
        raise LibertyError(f"{where}: group {group.group_name} is not one obtrace writes")
    for a in group.attributes:
        if a.name not in attrs:
            raise LibertyError(f"{where}: attribute {a.name!r} is not one obtrace writes in "
                               f"{group.group_name}")
    for sub in group.groups:
        if sub.group_name not in groups:
            raise LibertyError(f"{where}: group {sub.group_name!r} is not one obtrace writes in "
                               f"{group.group_name}")
    if group.defines:
        raise LibertyError(f"{where}: define statements are not written by obtrace")


def _pair(group, node: Node | None, source: str, chain: tuple = ()):
    """Yield (group, node, where) for a group and all its subgroups, paired with the scan;
    where names the file, the group's line and its chain of groups below the library."""
    if group.group_name != "library":
        chain = chain + (_label(group, node),)
    at = f" line {node.line}" if node is not None else ""
    where = f"{source}{at}: {' > '.join(chain) or 'library'}"
    yield group, node, where
    kids = node.children if node is not None else []
    if node is not None and len(kids) != len(group.groups):
        raise LibertyError(f"{where}: structure scan found {len(kids)} subgroups, the parser "
                           f"{len(group.groups)}")
    for i, sub in enumerate(group.groups):
        kid = kids[i] if node is not None else None
        if kid is not None and kid.name != sub.group_name:
            raise LibertyError(f"{source} line {kid.line}: structure scan found {kid.name}, the "
                               f"parser {sub.group_name}")
        yield from _pair(sub, kid, source, chain)


def parse_library(text: str, source: str = "<text>", cells: list[str] | None = None,
                  view: str | None = None, corner: str | None = None,
                  strict: bool | None = None) -> Library:
    """Parse Liberty text; cells limits which cell groups are read (all when None).

    strict (default: when the library's name is one obtrace's writer gives) also rejects any
    attribute or group the writer does not write, so a garbled name is an error, not a gap."""
    from liberty.parser import LibertyParser

    root = scan(text, source)
    if len(root.children) != 1 or root.children[0].name != "library":
        raise LibertyError(f"{source}: not one library group")
    lib_node = root.children[0]
    want = set(cells) if cells is not None else None
    if want is not None:
        lib_node.children = [c for c in lib_node.children if c.name != "cell" or c.arg in want]
    parser = LibertyParser()
    if want is not None:
        parser.set_cell_name_filter(lambda nm: _s(nm) in want)
    try:
        lib = parser.parse_liberty(text)
    except Exception as e:       # liberty-parser raises its own types, with a 0-based line
        line = getattr(e, "line_num", None)
        inner = getattr(e, "e", e)
        at = f" line {line + 1}" if line is not None else ""
        raise LibertyError(f"{source}{at}: unparsable Liberty text ({inner!r})") from None

    templates = {_s(g.args[0]): g for g in lib.groups
                 if g.group_name.endswith("_template") and g.args}
    # Every group holding values is checked against its indices, wherever it is.
    name = _s(lib.args[0]) if lib.args else ""
    m = re.fullmatch(r"obtrace_([A-Za-z0-9]+)_([A-Za-z0-9]+)(?:__.+)?", name)
    if strict is None:
        strict = m is not None
    wheres: dict[int, str] = {}
    for group, node, where in _pair(lib, lib_node, source):
        wheres[id(group)] = where
        if strict:
            _vocabulary(group, where)
        for k in (1, 2, 3, 4):                 # every index, templates' too
            if f"index_{k}" in group:
                idx = _index(group, f"index_{k}", templates, where)
                if any(b <= a for a, b in zip(idx, idx[1:])):
                    raise LibertyError(f"{where}: index_{k} is not strictly increasing")
        if "values" in group and group.group_name != "library":
            _table_values(group, templates, where)

    if m:
        view = view or m.group(1)
        corner = corner or m.group(2)
    vmap = {}
    for attr in lib.attributes:
        if attr.name == "voltage_map":
            vmap[_s(attr.value[0])] = float(attr.value[1])
    attributes = {a.name: _s(a.value) for a in lib.attributes
                  if not isinstance(a.value, list)}
    out = Library(name, _header(lib, source), vmap, attributes, {})
    cell_nodes = {c.arg: c for c in lib_node.children if c.name == "cell"}
    for g in lib.get_groups("cell"):
        cname = _s(g.args[0])
        if cname in out.cells:
            raise LibertyError(f"{source}: cell {cname} appears twice")
        out.cells[cname] = _cell(g, cell_nodes.get(cname), templates, wheres, view or "",
                                 corner or "")
    if want is not None:
        missing = want - set(out.cells)
        if missing:
            raise LibertyError(f"{source}: cell(s) {sorted(missing)} not found")
    return out


def read_library(path: Path, cells: list[str] | None = None, view: str | None = None,
                 corner: str | None = None, strict: bool | None = None) -> Library:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file not found: {path}")
    return parse_library(path.read_text(), str(path), cells, view, corner, strict)


def read_cell(path: Path, cell: str | None = None, view: str | None = None,
              corner: str | None = None, strict: bool | None = None) -> Cell:
    """The one cell of a file (or the named cell)."""
    lib = read_library(path, [cell] if cell else None, view, corner, strict)
    if cell is None and len(lib.cells) != 1:
        raise LibertyError(f"{path}: {len(lib.cells)} cells; name the one to read")
    return lib.cells[cell] if cell else next(iter(lib.cells.values()))


def _header(lib, source: str) -> kit.RefHeader | None:
    """The §2.3 header values, as obtrace.kit reads the reference's (None if any is missing)."""
    need = ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
            "capacitive_load_unit", "slew_derate_from_library", "nom_process", "nom_voltage",
            "nom_temperature"]
    kinds = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
             "slew_upper_threshold_pct")
    need += [f"{k}_{e}" for k in kinds for e in ("rise", "fall")]
    if any(n not in lib for n in need):
        return None
    cap = lib["capacitive_load_unit"]
    try:
        return kit.RefHeader(
            time_unit=_s(lib["time_unit"]), voltage_unit=_s(lib["voltage_unit"]),
            current_unit=_s(lib["current_unit"]),
            resistance_unit=_s(lib["pulling_resistance_unit"]),
            cap_unit=(float(cap[0]), _s(cap[1])),
            thresholds={f"{k}_{e}": float(lib[f"{k}_{e}"]) for k in kinds for e in ("rise", "fall")},
            slew_derate=float(lib["slew_derate_from_library"]),
            nom_process=float(lib["nom_process"]), nom_voltage=float(lib["nom_voltage"]),
            nom_temperature=float(lib["nom_temperature"]),
            leakage_power_unit=_s(lib["leakage_power_unit"]) if "leakage_power_unit" in lib
            else "1nW")
    except (TypeError, ValueError, IndexError) as e:
        raise LibertyError(f"{source}: library header value not understood ({e})") from None


def _cell(g, node: Node | None, templates: dict, wheres: dict, view: str, corner: str) -> Cell:
    cname = _s(g.args[0])

    def where(grp) -> str:
        return wheres.get(id(grp), f"cell {cname} {grp.group_name}")

    def table(grp, one_d: bool) -> Table:
        w = where(grp)
        rows, idx = _table_values(grp, templates, w)
        if one_d:
            if len(idx) != 1:
                raise LibertyError(f"{w}: expected a 1-D table, found {len(idx)} indices")
            return Table(idx[0], [], rows)
        if len(idx) != 2:
            raise LibertyError(f"{w}: expected a 2-D table, found {len(idx)} indices")
        return Table(idx[0], idx[1], rows)

    lim = spec.limits()["liberty"]
    area = _f(g, "area", where(g))
    if area is None:
        raise LibertyError(f"{where(g)}: no area")
    pg_pins = {_s(p.args[0]): {a.name: _s(a.value) for a in p.attributes}
               for p in g.get_groups("pg_pin")}
    pins: dict[str, Pin] = {}
    arcs: list[Arc] = []
    for p in g.get_groups("pin"):
        w = where(p)
        name = _s(p.args[0])
        if "direction" not in p:
            raise LibertyError(f"{w}: no direction")
        pin = Pin(name=name, direction=_s(p["direction"]),
                  capacitance=_f(p, "capacitance", w), rise_capacitance=_f(p, "rise_capacitance", w),
                  fall_capacitance=_f(p, "fall_capacitance", w),
                  function=_s(p["function"]) if "function" in p else None,
                  max_capacitance=_f(p, "max_capacitance", w),
                  max_transition=_f(p, "max_transition", w))
        for rc in p.get_groups("receiver_capacitance"):
            for sub in rc.groups:
                if sub.group_name in lim["receiver_tables"]:
                    pin.receiver[sub.group_name] = table(sub, one_d=True)
        pins[name] = pin
        for t in p.get_groups("timing"):
            wt = where(t)
            if "related_pin" not in t:
                raise LibertyError(f"{wt}: timing group without related_pin")
            arc = Arc(pin=name, related_pin=_s(t["related_pin"]),
                      timing_type=_s(t["timing_type"]) if "timing_type" in t else "combinational",
                      timing_sense=_s(t["timing_sense"]) if "timing_sense" in t else "",
                      when=_s(t["when"]) if "when" in t else None)
            for sub in t.groups:
                if sub.group_name in lim["nldm_tables"]:
                    arc.tables[sub.group_name] = table(sub, one_d=False)
                elif sub.group_name in lim["ccs_groups"]:
                    arc.ccs[sub.group_name] = [_vector(v, templates, where(v))
                                               for v in sub.get_groups("vector")]
            if any(a.key() == arc.key() for a in arcs):
                raise LibertyError(f"{wt}: a second timing group {arc.label()} ({arc.timing_type}) with "
                                   "the same related_pin, timing_type, timing_sense and when")
            arcs.append(arc)
    comments = [c for _, c in node.comments] if node is not None else []
    return Cell(name=cname, view=view, corner=corner, area=area,
                pins=pins, arcs=arcs, pg_pins=pg_pins, comments=comments)


def _vector(v, templates: dict, where: str) -> CcsVector:
    rows, idx = _table_values(v, templates, where)
    if len(idx) != 3 or len(idx[0]) != 1 or len(idx[1]) != 1:
        raise LibertyError(f"{where}: a vector needs one index_1, one index_2 value and index_3")
    # A vector without reference_time is read with none (OpenSTA warns and times the arc from
    # NLDM); the CCS playback of §10.3 then has no time origin but the axis's own and says so.
    rt = _f(v, "reference_time", where) if "reference_time" in v else None
    return CcsVector(index_1=idx[0][0], index_2=idx[1][0], reference_time=rt, times=idx[2],
                     currents=list(rows[0]))     # model and Liberty share the sign
