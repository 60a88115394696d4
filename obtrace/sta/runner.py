"""Running OpenSTA (sta 3.1.0) on a filled Tcl template and reading its log strictly.

A run is `sta -no_init -no_splash -exit script.tcl` in the caller's work folder. OpenSTA exits 0
on warnings and writes warnings and errors to stdout, so the log is read here: any Warning or
Error line fails the run, and so does any line outside the sections that the templates mark with
`==obtrace== <name>` lines, or a section that is missing. Nothing is ever read as zero.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import tools

MARK = "==obtrace=="
# Two OpenSTA results agree to the report's 6 decimals (ns) within this: the same timing.
SAME_NS = 1.5e-6
_BAD_LINE = re.compile(r"^\s*(warning|error)\b|\b(Warning|Error)\s*:?\s*\d+\s*:|\bError:", re.I)
_NUM = r"-?\d+\.\d+(?:e[-+]?\d+)?"


class StaError(RuntimeError):
    """OpenSTA could not time the design, warned, or wrote a report that could not be read."""


# --------------------------------------------------------------------------------------------
# Templates


def template(name: str) -> str:
    return tools.template(Path(__file__).parent, name)


def fill(text: str, values: dict[str, str], name: str = "template") -> str:
    """Fill @NAME@ placeholders (obtrace.tools.fill)."""
    return tools.fill(text, values, name)


def tcl_word(value: str | Path) -> str:
    """A file name or name as one braced Tcl word."""
    s = str(value)
    if any(c in s for c in "{}\\\n\r"):
        raise StaError(f"name not usable in a Tcl script: {s!r}")
    return "{" + s + "}"


def number(value: float) -> str:
    """A number for a Verilog/SDC/SPEF file, written exactly as Python reads it back."""
    v = float(value)
    if v != v or v in (float("inf"), float("-inf")):
        raise StaError(f"not a finite number: {value!r}")
    return repr(v)


def need_file(path: Path, what: str) -> Path:
    path = Path(path)
    if not path.is_file():
        raise StaError(f"{what} not found: {path}")
    return path


# --------------------------------------------------------------------------------------------
# Running


def run_sta(script: str, workdir: Path, name: str) -> str:
    """Write script to workdir/name.tcl, run sta there, keep the log in workdir/name.log, and
    return the log. A non-zero exit (a crash included) or any Warning or Error line raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = tools.write_atomic(workdir / f"{name}.tcl", script)
    log = workdir / f"{name}.log"
    try:
        proc = tools.run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], cwd=workdir,
                         step=f"script {name}", log=log)
    except tools.ToolError as exc:
        raise StaError(f"OpenSTA failed on {tcl} (log {log}): {exc}") from exc
    bad = [line for line in proc.stdout.splitlines() if _BAD_LINE.search(line)]
    if bad:
        raise StaError(f"OpenSTA warned or failed on {tcl} (log {log}):\n" + "\n".join(bad[:20]))
    return proc.stdout


def sections(log: str, required: list[str]) -> dict[str, list[str]]:
    """Split a log at its `==obtrace== name` lines. Every name in required must be present,
    once; the log must end with an `end` section mark; no line may stand before the first mark."""
    out: dict[str, list[str]] = {}
    current: str | None = None
    for line in log.splitlines():
        if line.startswith(MARK):
            current = line[len(MARK):].strip()
            if not current:
                raise StaError("section mark without a name in OpenSTA log")
            if current in out:
                raise StaError(f"section {current!r} twice in OpenSTA log")
            out[current] = []
        elif current is None:
            if line.strip():
                raise StaError(f"unexpected OpenSTA output before the first section: {line!r}")
        else:
            out[current].append(line)
    if "end" not in out:
        raise StaError("OpenSTA log has no end mark: the script stopped early")
    if any(line.strip() for line in out.pop("end")):
        raise StaError("unexpected OpenSTA output after the end mark")
    missing = [r for r in required if r not in out]
    if missing:
        raise StaError(f"OpenSTA log lacks section(s) {', '.join(missing)}")
    extra = [s for s in out if s not in required]
    if extra:
        raise StaError(f"OpenSTA log has unexpected section(s) {', '.join(extra)}")
    return out


# --------------------------------------------------------------------------------------------
# Report parsers. Each reads every line of its section; a line it does not know is an error.


def parse_units(lines: list[str]) -> dict[str, str]:
    units = {}
    for line in lines:
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\w+)\s+(\S+)\s*", line)
        if not m:
            raise StaError(f"report_units: line not understood: {line!r}")
        units[m.group(1)] = m.group(2)
    for key, want in (("time", "1ns"), ("capacitance", "1pF")):
        if units.get(key) != want:
            raise StaError(f"report_units: {key} unit is {units.get(key)!r}, expected {want} "
                           "(the SDC is written in the reference Liberty's units)")
    return units


def parse_annotation(lines: list[str]) -> dict[str, list[str]]:
    """report_parasitic_annotation -report_unannotated: the unannotated and the partially
    annotated driver pins."""
    out: dict[str, list[str]] = {}
    current = None
    count = None
    for line in lines:
        if not line.strip():
            continue
        m = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if m:
            if current is not None and len(out[current]) != count:
                raise StaError(f"report_parasitic_annotation: {current} count mismatch")
            current, count = m.group(2), int(m.group(1))
            if current in out:
                raise StaError(f"report_parasitic_annotation: {current} listed twice")
            out[current] = []
            continue
        m = re.fullmatch(r" (\S+)", line)
        if m and current is not None:
            out[current].append(m.group(1))
            continue
        raise StaError(f"report_parasitic_annotation: line not understood: {line!r}")
    if current is not None and len(out[current]) != count:
        raise StaError(f"report_parasitic_annotation: {current} count mismatch")
    for key in ("unannotated", "partially unannotated"):
        if key not in out:
            raise StaError(f"report_parasitic_annotation: no '{key}' line")
    return out


def parse_annotated_delay(lines: list[str]) -> dict[str, tuple[int, int, int]]:
    """report_annotated_delay -report_unannotated: per delay type (total, annotated, not)."""
    rows: dict[str, tuple[int, int, int]] = {}
    dashes = 0
    unannotated: list[str] = []
    in_list = False
    for line in lines:
        s = line.strip()
        if not s:
            continue
        if re.fullmatch(r"-+", s):
            dashes += 1
            continue
        if in_list:
            unannotated.append(s)
            continue
        if s == "Not" or re.fullmatch(r"Delay type\s+Total\s+Annotated\s+Annotated", s):
            continue
        if s == "Unannotated Arcs":
            in_list = True
            continue
        m = re.fullmatch(r"([a-z][a-z ]*?)\s+(\d+)\s+(\d+)\s+(\d+)", s)
        if m and dashes == 1:
            rows[m.group(1)] = (int(m.group(2)), int(m.group(3)), int(m.group(4)))
            continue
        m = re.fullmatch(r"(\d+)\s+(\d+)\s+(\d+)", s)
        if m and dashes == 2:
            rows["total"] = (int(m.group(1)), int(m.group(2)), int(m.group(3)))
            continue
        raise StaError(f"report_annotated_delay: line not understood: {line!r}")
    if "total" not in rows or len(rows) < 2:
        raise StaError("report_annotated_delay: table not found")
    if unannotated:
        raise StaError("SDF left arcs unannotated: " + "; ".join(unannotated[:10]))
    return rows


_POINT = re.compile(
    rf"\s*(?:(?P<cap>{_NUM})\s+)?(?P<slew>{_NUM})\s+(?P<incr>{_NUM})\s+(?P<time>{_NUM})\s+"
    rf"(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^()\s]+)\)\s*")
_CLOCK_LINES = [
    re.compile(rf"\s*{_NUM}\s+{_NUM}\s+{_NUM}\s+clock (?P<clock>\S+) \((rise|fall) edge\)\s*"),
    re.compile(rf"\s*{_NUM}\s+{_NUM}\s+clock network delay \(ideal\)\s*"),
    re.compile(rf"\s*{_NUM}\s+{_NUM}\s+clock reconvergence pessimism\s*"),
    re.compile(rf"\s*(?P<incr>{_NUM})\s+{_NUM}\s+output external delay\s*"),
]
_INPUT_DELAY = re.compile(rf"\s*(?P<incr>{_NUM})\s+(?P<time>{_NUM})\s+[v^]\s+input external delay\s*")
_TOTAL = re.compile(rf"\s*(?P<time>{_NUM})\s+(?P<what>data arrival time|data required time)\s*")
_SLACK = re.compile(rf"\s*{_NUM}\s+slack \((MET|VIOLATED)\)\s*")
_EDGE = {"^": "rise", "v": "fall"}


def parse_path(lines: list[str], from_port: str, to_port: str, input_edge: str) -> dict:
    """One `report_checks -format full -fields {capacitance slew input_pin} -digits N` report.

    Returns {'points': [{pin, cell, edge, cap_pf, slew_ns, incr_ns, arrival_ns}], 'total_ns',
    'stages': [{from, to, kind, edge, delay_ns, slew_ns}]}. Values are in the units that
    parse_units checked (ns, pF)."""
    head = {}
    points: list[dict] = []
    arrival_total = None
    phase = "head"            # head -> columns -> launch -> required
    input_delay = None
    for line in lines:
        s = line.strip()
        if not s:
            continue
        if s == "No paths found.":
            raise StaError(f"no path from {from_port} ({input_edge}) to {to_port}: "
                           "is the arc sensitised by the tied inputs?")
        if phase == "head":
            m = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", s)
            if m:
                head[m.group(1)] = m.group(2)
                continue
            if re.fullmatch(r"Cap\s+Slew\s+Delay\s+Time\s+Description", s):
                phase = "columns"
                continue
            raise StaError(f"path report: line not understood: {line!r}")
        if re.fullmatch(r"-+", s):
            if phase == "columns":
                phase = "launch"
            continue
        if phase == "launch":
            m = _POINT.fullmatch(line)
            if m:
                points.append({
                    "pin": m.group("pin"),
                    "cell": m.group("cell"),
                    "edge": _EDGE[m.group("edge")],
                    "cap_pf": float(m.group("cap")) if m.group("cap") else None,
                    "slew_ns": float(m.group("slew")),
                    "incr_ns": float(m.group("incr")),
                    "arrival_ns": float(m.group("time")),
                })
                continue
            m = _INPUT_DELAY.fullmatch(line)
            if m and not points:
                input_delay = float(m.group("time"))
                continue
            m = _TOTAL.fullmatch(line)
            if m and m.group("what") == "data arrival time":
                arrival_total = float(m.group("time"))
                phase = "required"
                continue
            if any(p.fullmatch(line) for p in _CLOCK_LINES[:2]) and not points:
                continue
            raise StaError(f"path report: line not understood: {line!r}")
        if phase == "required":
            if (any(p.fullmatch(line) for p in _CLOCK_LINES) or _TOTAL.fullmatch(line)
                    or _SLACK.fullmatch(line)):
                continue
            raise StaError(f"path report: line not understood: {line!r}")
        raise StaError(f"path report: line not understood: {line!r}")
    if phase != "required" or arrival_total is None:
        raise StaError(f"path report from {from_port} to {to_port} is incomplete")
    for key in ("Startpoint", "Endpoint", "Path Type"):
        if key not in head:
            raise StaError(f"path report has no {key} line")
    if head["Startpoint"].split()[0] != from_port or head["Endpoint"].split()[0] != to_port:
        raise StaError(f"path report runs {head['Startpoint']} -> {head['Endpoint']}, "
                       f"expected {from_port} -> {to_port}")
    if head["Path Type"] != "max":
        raise StaError(f"path report is of type {head['Path Type']}, expected max")
    if input_delay is None:
        raise StaError("path report has no input external delay line")
    if len(points) < 2:
        raise StaError("path report has fewer than two points")
    if points[0]["pin"] != from_port or points[-1]["pin"] != to_port:
        raise StaError(f"path report points run {points[0]['pin']} -> {points[-1]['pin']}")
    if points[0]["edge"] != input_edge:
        raise StaError(f"path report starts with a {points[0]['edge']} edge, expected {input_edge}")
    # The digits printed and OpenSTA's single-precision arithmetic (a relative 2**-23 a value)
    # bound the rounding; anything beyond it is a report misread here.
    step = max(_decimals(line) for line in lines if _POINT.fullmatch(line))

    def tol(value: float) -> float:
        return 1.5 * 10.0 ** (-step) + 4 * 2.0 ** -23 * abs(value)

    prev = input_delay
    for p in points:
        if abs(prev + p["incr_ns"] - p["arrival_ns"]) > tol(p["arrival_ns"]):
            raise StaError(f"path report: arrival at {p['pin']} is not the sum of its increments")
        prev = p["arrival_ns"]
    if abs(points[-1]["arrival_ns"] - arrival_total) > tol(arrival_total):
        raise StaError("path report: data arrival time differs from the last point")
    stages = []
    for a, b in zip(points, points[1:]):
        same_inst = "/" in a["pin"] and "/" in b["pin"] and \
            a["pin"].rsplit("/", 1)[0] == b["pin"].rsplit("/", 1)[0]
        stages.append({"from": a["pin"], "to": b["pin"], "kind": "cell" if same_inst else "net",
                       "edge": b["edge"], "delay_ns": b["incr_ns"],
                       "slew_ns": b["slew_ns"]})
    return {"points": points, "total_ns": points[-1]["arrival_ns"] - points[0]["arrival_ns"],
            "stages": stages}


def _decimals(line: str) -> int:
    return max(len(x.split(".")[1].split("e")[0]) for x in re.findall(_NUM, line))


def parse_net(lines: list[str], net: str) -> dict:
    """report_net -digits N of one net: pin, wire and total capacitance (min, max) in pF, and
    its driver and load pins."""
    out: dict = {"drivers": [], "loads": []}
    group = None
    patterns = [
        ("name", re.compile(r"Net (\S+)")),
        ("pin_cap", re.compile(rf"Pin capacitance: ({_NUM})(?:-({_NUM}))?")),
        ("wire_cap", re.compile(rf"Wire capacitance: ({_NUM})(?:-({_NUM}))?")),
        ("total_cap", re.compile(rf"Total capacitance: ({_NUM})(?:-({_NUM}))?")),
        ("count", re.compile(r"Number of (drivers|loads|pins): (\d+)")),
        ("group", re.compile(r"(Driver|Load) pins")),
        ("pin", re.compile(rf"(\S+) (input|output|bidirect|tristate|internal)"
                           rf"(?: \(\S+\)| port pin| port)(?: ({_NUM})(?:-({_NUM}))?)?")),
    ]
    for line in lines:
        s = line.strip()
        if not s:
            continue
        for kind, pat in patterns:
            m = pat.fullmatch(s)
            if m:
                break
        else:
            raise StaError(f"report_net {net}: line not understood: {line!r}")
        if kind == "name":
            if "reported_as" in out:
                raise StaError(f"report_net {net}: two Net lines")
            out["reported_as"] = m.group(1)
        elif kind in ("pin_cap", "wire_cap", "total_cap"):
            out[kind + "_pf"] = (float(m.group(1)), float(m.group(2) or m.group(1)))
        elif kind == "count":
            out["n_" + m.group(1)] = int(m.group(2))
        elif kind == "group":
            group = "drivers" if m.group(1) == "Driver" else "loads"
        elif kind == "pin":
            if group is None:
                raise StaError(f"report_net {net}: pin line before a pin group: {line!r}")
            out[group].append(m.group(1))
    # A net joined to a port by a Verilog assign is reported under the port's name.
    if "reported_as" not in out:
        raise StaError(f"report_net {net}: no Net line")
    out["net"] = net
    for key in ("pin_cap_pf", "wire_cap_pf", "total_cap_pf", "n_drivers", "n_loads"):
        if key not in out:
            raise StaError(f"report_net {net}: no {key} line")
    if len(out["drivers"]) != out["n_drivers"] or len(out["loads"]) != out["n_loads"]:
        raise StaError(f"report_net {net}: pin lists do not match their counts")
    return out
