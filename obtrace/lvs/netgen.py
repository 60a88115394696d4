"""netgen LVS of a cell view against the kit's CDL (obtrace specification, §4.4).

Each run has its own folder (build/<corner>/lvs/<cell>/<view>/) holding:
- <cell>.stripped.spice: the view's netlist with parasitics stripped (capacitors dropped, nodes
  joined by resistors merged into their net; obtrace.netlist.strip_parasitics);
- <cell>.cdl.spice: a mapped copy of the cell's subckt from the kit's CDL, each
  `M... nfet_01v8 ...` primitive written as `X... sky130_fd_pr__nfet_01v8 w= l= [m=]` (the
  subcircuit names Magic and the kit's spice view use); the CDL-only parameters (mult, sa, sb,
  sd, topography, area, perim) are dropped;
- lvs.tcl, netgen.log, netgen.txt (netgen's report) and netgen.json (its JSON output).
netgen exits 0 when circuits do not match, so the verdict is read from the JSON: any bad net, bad
element, property error, unmatched pin, or different device or net count is a mismatch; the text
report must also say "Circuits match uniquely." with no property errors. The verdict is written to
build/<corner>/<view>/<cell>.lvs.json (beside the netlist when one is given) and a mismatch raises
LvsError naming cell, view and what differs.
"""
from __future__ import annotations

import hashlib
import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import kit, spec, tools
from .. import netlist as nl
from ..netlist import Element, NetlistError, Subckt
from ..units import Corner

PACKAGE = Path(__file__).resolve().parent
PRIMITIVE_PREFIX = "sky130_fd_pr__"
KEEP_PARAMS = ("w", "l", "m")


class LvsError(RuntimeError):
    """LVS could not run, or the view does not match the kit's CDL; names the cell and view."""


@dataclass
class LvsResult:
    cell: str
    corner: str
    view: str
    match: bool
    netlist: str                     # the netlist compared (portable path)
    netlist_sha256: str
    devices: list                    # [[(class, count)...] layout, [..] reference]
    nets: list                       # [layout, reference]
    problems: list[str] = field(default_factory=list)
    run_dir: str = ""
    verdict_line: str = ""

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1) + "\n"


def _say(msg: str) -> None:
    print(f"[lvs] {msg}", flush=True)


def _portable(path: Path) -> str:
    from ..extract.views import portable
    return portable(path)


def cdl_subckt_text(cell: str) -> str:
    """The cell's .SUBCKT ... .ENDS block from the kit's CDL."""
    text = kit.cdl().read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise LvsError(f"cell {cell}: not found in the kit's CDL {kit.cdl().name}")
    return m.group(0) + "\n"


def mapped_cdl(cell: str) -> Subckt:
    """The cell's CDL subckt with M primitives mapped to the sky130_fd_pr__ subcircuits."""
    try:
        sub = nl.parse(cdl_subckt_text(cell), f"kit CDL ({cell})").subckt(cell)
    except NetlistError as err:
        raise LvsError(f"cell {cell}: can't read the kit's CDL: {err}") from None
    out = []
    for e in sub.elements:
        if e.kind != "M":
            raise LvsError(f"cell {cell}: kit CDL element {e.name} is not a MOSFET; not mapped")
        model = e.model if e.model.startswith(PRIMITIVE_PREFIX) else PRIMITIVE_PREFIX + e.model
        params = {k: v for k, v in e.params.items() if k.lower() in KEEP_PARAMS}
        for need in ("w", "l"):
            if need not in params:
                raise LvsError(f"cell {cell}: kit CDL device {e.name} has no {need}")
        out.append(Element("X" + e.name, list(e.nodes), model=model, params=params))
    return Subckt(cell, list(sub.ports), out)


def _fill(values: dict[str, str]) -> str:
    return tools.fill(tools.template(PACKAGE, "lvs.tcl"), values, "lvs.tcl")


def _problems(data, cell: str) -> tuple[list[str], list, list]:
    """What differs, read from netgen's JSON; also the device and net counts."""
    if not isinstance(data, list):
        raise LvsError("netgen JSON is not a list of comparisons")
    entries = [d for d in data if isinstance(d, dict) and "name" in d]
    top = [d for d in entries if list(d["name"]) == [cell, cell]]
    if not top:
        names = [d.get("name") for d in entries]
        raise LvsError(f"netgen JSON has no comparison of {cell} (has {names})")
    problems: list[str] = []
    for d in entries:
        label = "" if d in top else f" in {d['name'][0]}"
        for key in ("badnets", "badelements"):
            if key not in d:
                problems.append(f"netgen JSON lacks {key}{label}")
            elif d[key]:
                names = _names(d[key])
                problems.append(f"{len(d[key])} group(s) of {key[3:]}{label}: {', '.join(names[:12])}")
        props = d.get("properties") or []
        if props:
            problems.append(f"property errors{label}: {_props(props)}")
        pins = d.get("pins")
        if not pins or len(pins) != 2:
            problems.append(f"netgen JSON lacks the pin lists{label}")
        else:
            unmatched = [p for side in pins for p in side if "no matching pin" in str(p)]
            if unmatched or sorted(pins[0]) != sorted(pins[1]):
                problems.append(f"pin mismatch{label}: layout {pins[0]} reference {pins[1]}")
        dev = d.get("devices")
        if dev and len(dev) == 2 and sorted(map(tuple, dev[0])) != sorted(map(tuple, dev[1])):
            problems.append(f"device counts differ{label}: layout {dev[0]} reference {dev[1]}")
        nets = d.get("nets")
        if nets and len(nets) == 2 and nets[0] != nets[1]:
            problems.append(f"net counts differ{label}: layout {nets[0]} reference {nets[1]}")
    return problems, top[0].get("devices", []), top[0].get("nets", [])


def _names(groups) -> list[str]:
    """Net or instance names found in netgen's nested badnets/badelements lists."""
    out: list[str] = []

    def walk(x):
        if isinstance(x, list):
            if len(x) == 2 and isinstance(x[0], str) and isinstance(x[1], list):
                out.append(x[0])
            for y in x:
                walk(y)

    walk(groups)
    return list(dict.fromkeys(out))


def _props(props) -> str:
    parts = []
    for group in props:
        for item in group if isinstance(group, list) else [group]:
            if isinstance(item, list) and len(item) == 2 and isinstance(item[0], str):
                vals = " ".join(f"{k}={v}" for k, v in item[1]) if isinstance(item[1], list) else item[1]
                parts.append(f"{item[0]} [{vals}]")
    return "; ".join(parts) or json.dumps(props)


def run_lvs(cell: str, corner: str, view: str, netlist: Path | None = None) -> LvsResult:
    """Compare one view of cell with the kit's CDL; write the verdict; raise LvsError on a miss.

    netlist defaults to the unit's netlist (obtrace.units), and the verdict and run folder then
    go to the unit's; a netlist given elsewhere gets its verdict and run folder beside it
    (<stem>.lvs.json, <stem>.lvs_run/).
    """
    spec.corner(corner)
    default = netlist is None
    unit = Corner.of(corner).unit(cell, view)
    path = unit.netlist if default else Path(netlist)
    where = f"cell {cell} view {view}"
    if not path.is_file():
        raise LvsError(f"{where}: netlist not found: {path}" + (" (extract the views first)" if default else ""))
    try:
        sub = nl.read(path).subckt(cell)
        stripped = nl.strip_parasitics(sub)
    except NetlistError as err:
        raise LvsError(f"{where}: can't read the netlist: {err}") from None
    if not stripped.devices:
        raise LvsError(f"{where}: the netlist has no devices: {path}")
    reference = mapped_cdl(cell)
    known = sorted({d.model for d in reference.devices})
    for d in stripped.devices:
        if d.model not in known:
            raise LvsError(f"{where}: device {d.name} (line {d.line}) has model {d.model}, not one of "
                           f"the kit CDL's {', '.join(known)}")

    if default:
        folder = unit.lvs_run
        verdict_path = unit.lvs_verdict
    else:
        folder = path.parent / f"{path.stem}.lvs_run"
        verdict_path = path.parent / f"{path.stem}.lvs.json"
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("netgen.json", "netgen.txt", "netgen.log"):
        (folder / old).unlink(missing_ok=True)
    layout = tools.write_atomic(folder / f"{cell}.stripped.spice", stripped.text([
        f"obtrace: {view} view of {cell} with parasitics stripped for LVS (from {path.name})"]))
    ref = tools.write_atomic(folder / f"{cell}.cdl.spice", reference.text([
        f"obtrace: mapped copy of {cell} from the kit's CDL {kit.cdl().name}: M <model> -> "
        f"X {PRIMITIVE_PREFIX}<model>, parameters kept: {', '.join(KEEP_PARAMS)}"]))
    script = tools.write_atomic(folder / "lvs.tcl", _fill({
        "NETLIST": layout.name, "REFERENCE": ref.name, "CELL": cell,
        "SETUP": str(kit.netgen_setup()), "REPORT": "netgen.txt"}))
    _say(f"{cell} {view}: netgen in {_portable(folder)}")
    proc = tools.run(["netgen", "-batch", "source", script.name], cwd=folder, step=f"LVS of {where}",
                     log=folder / "netgen.log", stdin="", check=False)
    errors = [ln.split("OBTRACE-ERROR:", 1)[1].strip() for ln in proc.stdout.splitlines()
              if "OBTRACE-ERROR:" in ln]
    if errors or "OBTRACE-DONE" not in proc.stdout:
        tail = "\n".join(proc.stdout.splitlines()[-8:])
        raise LvsError(f"{where}: netgen failed ({errors[0] if errors else 'no result'}):\n{tail}")
    json_path, text_path = folder / "netgen.json", folder / "netgen.txt"
    if not json_path.is_file() or not text_path.is_file():
        raise LvsError(f"{where}: netgen wrote no report ({json_path.name}, {text_path.name}) in {folder}")
    try:
        data = json.loads(json_path.read_text())
        problems, devices, nets = _problems(data, cell)
    except (json.JSONDecodeError, LvsError) as err:
        raise LvsError(f"{where}: can't read netgen's JSON {json_path}: {err}") from None
    report = text_path.read_text()
    finals = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    verdict = finals[-1].strip() if finals else ""
    if verdict != "Circuits match uniquely.":
        problems.append(f"netgen's final result: {verdict or 'none'}")
    if re.search(r"property errors", report, re.I) and not any(p.startswith("property") for p in problems):
        problems.append("netgen's report lists property errors")
    result = LvsResult(cell=cell, corner=corner, view=view, match=not problems,
                       netlist=_portable(path),
                       netlist_sha256=hashlib.sha256(path.read_bytes()).hexdigest(),
                       devices=devices, nets=nets, problems=problems, run_dir=_portable(folder),
                       verdict_line=verdict)
    tools.write_atomic(verdict_path, result.to_json())
    if problems:
        raise LvsError(f"{where}: LVS against the kit's CDL failed: " + "; ".join(problems))
    _say(f"{cell} {view}: {verdict}")
    return result
