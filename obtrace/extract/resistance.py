"""Which resistance the rcc view holds (obtrace specification, §4.1), and where it lies.

The rcc view holds resistance only where the model file does not: never on diffusion or wells
(the kit's extraction rules leave diffusion resistance to the device model); contacts from local
interconnect to diffusion only when the model file gives the cell's devices no source/drain
resistance; poly, contacts to poly, local interconnect, mcon, vias and metal always.

- The layers: every `resist` and `contact` line of the kit's Magic tech file (its extract
  section), named by tech_layers.toml beside this file; a line not named there stops the run.
- The model file's source/drain resistance: one ngspice operating point of each distinct device of
  the cell as Magic wrote it (templates/source_drain.sp), which prints each instance's nrs and nrd
  and its model's rsh. In BSIM4 with rgeomod = 0 the source resistance outside the channel is
  rsh x nrs and the drain's rsh x nrd; the file holds source/drain resistance when every device
  has both above zero, none when every device has both zero; a mix, or a model with rdsmod or
  rgeomod other than 0 (whose resistance this reading does not cover), stops the run.
- The tech copy: the kit's tech file with the sheet or contact resistance of every layer not to be
  extracted set to 0, written into the run folder at run time (Magic then joins the nodes that
  layer would have separated; measured on a21oi_1: no 0 ohm resistor is written).
- The inventory: each resistor of the view split by layer. Every resistance extresist computes is
  a sum of terms each proportional to one layer's sheet or contact resistance (series and parallel
  combinations keep this to first order), so a resistor's share of layer k is
  rho_k dR/d rho_k, measured by a central difference: two more Magic runs per layer with that
  layer's value scaled by 1 +- s (s near 2%, a whole number of milliohm). The shares of a
  resistor must add up to its value (checked), and
  the view must hold no share on a layer it must not extract (check_view).
"""
from __future__ import annotations

import json
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit, netlist, spec, tools
from ..netlist import Element, NetlistError
from .magic import ExtractError

PACKAGE = Path(__file__).resolve().parent

NEVER = ("well", "diffusion")              # never extracted (§4.1)
SD_CONTACT = "licon_diffusion"             # extracted only when the model file has no S/D resistance
KEPT_AS_KIT = ("resistor_device",)         # resistor devices' bodies: as the kit writes them
NOT_A_NODE = "not_a_node"                  # `resist <types> None`: no resistance to set
STEP = 0.02                                # the inventory's relative change of one layer's value
# The inventory's shares of a resistor must add up to its value within this (ohm, and relative):
# Magic prints six significant digits (a share's rounding is about 4e-4 of the value over 2%),
# and the central difference leaves the second-order term of a parallel combination (about 1e-4).
SUM_ABS_OHM = 0.05
SUM_REL = 2e-3
# A layer that must not be extracted holds resistance in the view when its share of any resistor
# is above this (ohm): a tenth of the smallest resistor Magic writes in these cells (met1, 0.16 ohm).
FORBIDDEN_OHM = 0.01


def _say(msg: str) -> None:
    print(f"[extract] {msg}", flush=True)


# --------------------------------------------------------------------------------------------
# The tech file's resistance lines


@dataclass
class TechLine:
    number: int            # line number in the tech file
    keyword: str           # resist or contact
    types: str             # as written, e.g. (*ndiff,nsd)/active
    kind: str              # the layer name of tech_layers.toml
    milliohm: float        # per square (resist) or per contact (contact)
    variants: tuple[str, ...] | None = None   # the style variants it applies to; None: all

    def applies(self, variant: str) -> bool:
        return self.variants is None or variant in self.variants


def style_variant(style: str) -> str:
    """The variant of an extraction style as the tech file's `variants` lines write it:
    ngspice() -> (), ngspice(hrhc) -> (hrhc)."""
    m = re.fullmatch(r"[^()]+(\([^()]*\))", style.strip())
    if not m:
        raise ExtractError(f"extraction style {style!r} names no variant (e.g. ngspice())")
    return m.group(1)


_LINE = re.compile(r"^(\s*)(resist|contact)(\s+)(\S+)(\s+)(\S+)(.*)$")


def layer_names(kit_name: str | None = None) -> dict[str, dict[str, str]]:
    """{keyword: {types as written: layer name}} from tech_layers.toml for the kit."""
    name = kit_name or spec.limits()["kit"]["name"]
    data = tomllib.loads((PACKAGE / "tech_layers.toml").read_text())
    if name not in data:
        raise ExtractError(f"tech_layers.toml names no layers of kit {name}")
    out: dict[str, dict[str, str]] = {}
    for keyword in ("resist", "contact"):
        out[keyword] = {t: kind for kind, types in data[name].get(keyword, {}).items() for t in types}
    return out


def _extract_section(lines: list[str], path: str) -> tuple[int, int]:
    start = next((k for k, ln in enumerate(lines) if ln.strip() == "extract"), None)
    if start is None:
        raise ExtractError(f"{path}: no extract section")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].strip() == "end"), None)
    if end is None:
        raise ExtractError(f"{path}: the extract section has no end line")
    return start, end


def tech_lines(text: str, path: str = "tech file", kit_name: str | None = None) -> list[TechLine]:
    """Every resist and contact line of the tech file's extract section, named by layer."""
    names = layer_names(kit_name)
    lines = text.splitlines()
    start, end = _extract_section(lines, path)
    out = []
    variants: tuple[str, ...] | None = None
    for k in range(start + 1, end):
        tok = lines[k].split()
        if tok and tok[0] == "style":
            variants = None
        elif tok and tok[0] == "variants":
            spec_ = "".join(tok[1:])
            variants = None if spec_ == "*" else tuple(spec_.split(","))
        m = _LINE.match(lines[k])
        if not m:
            continue
        keyword, types, value = m.group(2), m.group(4), m.group(6)
        kind = names[keyword].get(types)
        if kind is None:
            raise ExtractError(f"{path}:{k + 1}: {keyword} line of {types} is not named in "
                               f"tech_layers.toml; read it and name its layer before extracting rcc")
        if kind == NOT_A_NODE:
            continue
        try:
            milliohm = float(value)
        except ValueError:
            raise ExtractError(f"{path}:{k + 1}: can't read the value of {keyword} {types}: {value!r}") from None
        out.append(TechLine(k + 1, keyword, types, kind, milliohm, variants))
    if not out:
        raise ExtractError(f"{path}: no resist or contact line in the extract section")
    return out


def kind_step(lines: list[TechLine], kind: str, variant: str) -> float:
    """The relative change of layer kind's values in the style variant for the inventory: about
    STEP, such that every value of the layer moves by a whole number of milliohm (Magic reads
    these values as integers: measured, 127.5 and 122.5 for met1's 125 gave one result, unlike
    either) and all by the same fraction."""
    values = sorted({ln.milliohm for ln in lines if ln.kind == kind and ln.applies(variant) and ln.milliohm})
    if not values:
        raise ExtractError(f"layer {kind} has no resistance in variant {variant}")
    r = max(1, math.floor(values[0] * STEP + 0.5)) / values[0]
    for v in values:
        if abs(v * r - round(v * r)) > 1e-9 * v:
            raise ExtractError(f"layer {kind}: values {', '.join(f'{x:g}' for x in values)} milliohm can't all "
                               f"move by one whole fraction near {STEP:g}; split the layer in tech_layers.toml")
    return r


def tech_copy(text: str, zero: set[str], step: dict[str, float] | None = None, variant: str | None = None,
              path: str = "tech file", kit_name: str | None = None) -> str:
    """The tech file with every resistance line of a layer in zero set to 0 (in every variant),
    and the lines of variant of a layer in step multiplied by 1 + step[layer] (a whole number of
    milliohm, kind_step); nothing else changes."""
    step = step or {}
    if step and variant is None:
        raise ExtractError("tech_copy: a step needs the style variant")
    every = tech_lines(text, path, kit_name)
    unknown = (set(zero) | set(step)) - {ln.kind for ln in every}
    if unknown:
        raise ExtractError(f"{path}: no resistance line of layer {', '.join(sorted(unknown))}")
    lines = text.splitlines(keepends=True)
    for ln in every:
        if ln.kind in zero:
            value = 0
        elif ln.kind in step and ln.applies(variant):
            value = round(ln.milliohm * (1 + step[ln.kind]))
        else:
            continue
        m = _LINE.match(lines[ln.number - 1].rstrip("\n"))
        lines[ln.number - 1] = (f"{m.group(1)}{m.group(2)}{m.group(3)}{m.group(4)}{m.group(5)}"
                                f"{value}{m.group(7)}\n")
    return "".join(lines)


# --------------------------------------------------------------------------------------------
# The model file's source/drain resistance


@dataclass
class DeviceSD:
    device: str            # the netlist's instance name
    model: str             # the model file's subcircuit
    w: float               # metres, as ngspice read it
    l: float
    nrs: float
    nrd: float
    rsh: float             # ohm per square
    rdsmod: float
    rgeomod: float

    @property
    def rs_ohm(self) -> float:
        return self.rsh * self.nrs

    @property
    def rd_ohm(self) -> float:
        return self.rsh * self.nrd

    def to_json(self) -> dict:
        return {**asdict(self), "rs_ohm": round(self.rs_ohm, 4), "rd_ohm": round(self.rd_ohm, 4)}


def distinct_devices(devices: list[Element]) -> list[Element]:
    """One device of each distinct model and parameter set, in netlist order."""
    seen: dict[tuple, Element] = {}
    for d in devices:
        key = (d.model, tuple(sorted(d.params.items())))
        seen.setdefault(key, d)
    return list(seen.values())


def _columns(lines: list[str], keys: tuple[str, ...], where: str) -> dict[str, dict[str, float]]:
    """Read ngspice's show/showmod tables: blocks of columns, one a device, whose `model` row
    names the device's subcircuit instance (x<k>:<model>). Returns {x<k>: {key: value}}."""
    out: dict[str, dict[str, float]] = {}
    columns: list[str] = []
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0] == "model":
            columns = [t.split(":", 1)[0].lower() for t in tok[1:]]
            for c in columns:
                out.setdefault(c, {})
        elif tok[0] in keys:
            if len(tok) != len(columns) + 1:
                raise ExtractError(f"{where}: row {tok[0]} has {len(tok) - 1} values for "
                                   f"{len(columns)} devices: {ln.strip()!r}")
            for c, v in zip(columns, tok[1:]):
                try:
                    out[c][tok[0]] = float(v)
                except ValueError:
                    raise ExtractError(f"{where}: {tok[0]} of {c} is {v!r}, not a number") from None
    return out


def source_drain(devices: list[Element], model_lib: Path, corner: str, folder: Path) -> list[DeviceSD]:
    """Run templates/source_drain.sp on the cell's distinct devices; return what ngspice read."""
    c = spec.corner(corner)
    chosen = distinct_devices(devices)
    if not chosen:
        raise ExtractError("source/drain resistance: the netlist has no devices")
    lines = []
    for k, d in enumerate(chosen):
        par = "".join(f" {key}={val}" for key, val in d.params.items())
        lines.append(f"X{k} 0 0 0 0 {d.model}{par}")
    deck = tools.fill(tools.template(PACKAGE, "source_drain.sp"), {
        "model_lib": str(model_lib), "section": c["section"], "temperature": f"{float(c['temperature']):g}",
        "devices": "\n".join(lines)}, "source_drain.sp", style="braces")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(folder / "source_drain.sp", deck)
    step = f"source/drain resistance of {model_lib.parent.name}/{model_lib.name}"
    where = f"{step} (log {folder / 'source_drain.log'})"
    proc = tools.run(["ngspice", "-b", "source_drain.sp"], cwd=folder, step=step,
                     log=folder / "source_drain.log", check=False, analyses=1)
    text = proc.stdout
    if proc.returncode != 0 or "OBTRACE-DONE" not in text or "OBTRACE-SHOWMOD" not in text:
        tail = "\n".join(text.splitlines()[-8:])
        raise ExtractError(f"{where}: ngspice did not finish (exit {proc.returncode}):\n{tail}")
    show, showmod = text.split("OBTRACE-SHOW", 1)[1].split("OBTRACE-SHOWMOD", 1)
    showmod = showmod.split("OBTRACE-DONE", 1)[0]
    inst = _columns(show.splitlines(), ("w", "l", "nrs", "nrd"), where)
    mod = _columns(showmod.splitlines(), ("rsh", "rdsmod", "rgeomod"), where)
    out = []
    for k, d in enumerate(chosen):
        key = f"x{k}"
        have = {**inst.get(key, {}), **mod.get(key, {})}
        missing = [p for p in ("w", "l", "nrs", "nrd", "rsh", "rdsmod", "rgeomod") if p not in have]
        if missing:
            raise ExtractError(f"{where}: ngspice printed no {', '.join(missing)} for device {d.name} "
                               f"({d.model})")
        out.append(DeviceSD(d.name, d.model, have["w"], have["l"], have["nrs"], have["nrd"], have["rsh"],
                            have["rdsmod"], have["rgeomod"]))
    return out


def model_holds_sd(devices: list[DeviceSD], model_name: str = "the model file") -> bool:
    """True: every device has source and drain resistance in the model file; False: none has."""
    odd = [d for d in devices if d.rdsmod != 0 or d.rgeomod != 0]
    if odd:
        d = odd[0]
        raise ExtractError(f"{model_name}: device {d.device} ({d.model}) has rdsmod {d.rdsmod:g} and "
                           f"rgeomod {d.rgeomod:g}; obtrace reads source/drain resistance as rsh x "
                           f"nrs/nrd, which holds for rdsmod 0 and rgeomod 0 only")
    has = [d.rs_ohm > 0 and d.rd_ohm > 0 for d in devices]
    if all(has):
        return True
    if not any(d.rs_ohm > 0 or d.rd_ohm > 0 for d in devices):
        return False
    mixed = ", ".join(f"{d.device} ({d.model}) {d.rs_ohm:.4g}/{d.rd_ohm:.4g} ohm" for d in devices)
    raise ExtractError(f"{model_name}: some devices have source/drain resistance and some do not "
                       f"({mixed}); the rcc filter of §4.1 is decided for the whole cell")


def plan(holds_sd: bool) -> dict[str, str]:
    """Per layer (tech_layers.toml name): 'extracted' or 'not extracted', with the reason."""
    out = {}
    names = sorted((set(layer_names()["resist"].values()) | set(layer_names()["contact"].values())) - {NOT_A_NODE})
    for kind in names:
        if kind in NEVER:
            out[kind] = ("not extracted: the device model holds diffusion and well resistance "
                         "(obtrace specification, §4.1)")
        elif kind == SD_CONTACT:
            out[kind] = ("not extracted: the model file gives every device source/drain resistance "
                         "(rsh x nrs, rsh x nrd)" if holds_sd else
                         "extracted: the model file gives its devices no source/drain resistance")
        elif kind in KEPT_AS_KIT:
            out[kind] = "as the kit's tech file (resistor devices' bodies)"
        else:
            out[kind] = "extracted"
    return out


def forbidden(holds_sd: bool) -> set[str]:
    """The layers whose resistance the rcc view must not hold (§4.1), the model file holding it."""
    return set(NEVER) | ({SD_CONTACT} if holds_sd else set())


def zeroed(holds_sd: bool) -> set[str]:
    """The layers the tech copy gives no resistance (check_view checks the result)."""
    return forbidden(holds_sd)


# --------------------------------------------------------------------------------------------
# The inventory


def _resistors(path: Path, cell: str) -> tuple[dict[str, Element], dict[str, str]]:
    """A Magic netlist's resistors by name, and each node's canonical label (_labels)."""
    try:
        sub = netlist.read(path).subckt(cell)
    except NetlistError as err:
        raise ExtractError(f"cell {cell}: can't read {path}: {err}") from None
    return {r.name: r for r in sub.resistors}, _labels(sub, path)


def _labels(sub, path: Path) -> dict[str, str]:
    """A name for each node that does not depend on how Magic numbered the sub-nodes (measured:
    two runs of one layout may swap Y.t0 and Y.t1): a net's own node keeps its name; a sub-node
    on device terminals is named by them (X0.2 is device X0's third terminal); any other sub-node
    by its net and its neighbours' names."""
    labels: dict[str, str] = {}
    terminals: dict[str, list[str]] = {}
    for d in sub.devices:
        for k, node in enumerate(d.nodes):
            terminals.setdefault(node, []).append(f"{d.name}.{k}")
    nodes = {n for r in sub.resistors for n in r.nodes} | set(terminals)
    for n in nodes:
        if "." not in n:
            labels[n] = n
        elif n in terminals:
            labels[n] = n.rsplit(".", 1)[0] + "@" + ",".join(sorted(terminals[n]))
    for _ in range(3):
        for n in sorted(nodes - set(labels)):
            near = sorted(labels.get(m, "?") for r in sub.resistors if n in r.nodes for m in r.nodes if m != n)
            if "?" not in near:
                labels[n] = n.rsplit(".", 1)[0] + "~(" + ";".join(near) + ")"
    # Sub-nodes inside a chain of sub-nodes (xnor2_1's poly: A.n1 to A.n3, measured) never have
    # every neighbour named: each round names those with a named neighbour from the names of the
    # round before (so the order Magic numbered them in does not count), "?" for the others.
    while nodes - set(labels):
        known = dict(labels)
        for n in sorted(nodes - set(known)):
            near = sorted(known.get(m, "?") for r in sub.resistors if n in r.nodes for m in r.nodes if m != n)
            if any(x != "?" for x in near):
                labels[n] = n.rsplit(".", 1)[0] + "~(" + ";".join(near) + ")"
        if len(labels) == len(known):
            break
    left = nodes - set(labels)
    # Two sub-nodes may end with one name where the layout is symmetric about them (xnor2_1's
    # VPWR.n4 and VPWR.n5 in the rcc view made for the ngspice model file, measured): their
    # resistors then run between the same named nodes and are told apart by value rank, as
    # parallel resistors are (_keyed); the inventory's sum check holds each split to its value.
    if left:
        raise ExtractError(f"{path}: nodes {', '.join(sorted(left))} can't be named for the inventory")
    return labels


def _keyed(resistors: dict[str, Element], labels: dict[str, str]) -> dict[tuple, Element]:
    """Resistors by their nodes' labels, in either order (two runs of one layout may write a
    resistor's two nodes the other way round: mux2i_1 and o311ai_2, measured 2026-12-18); several
    between the same two nodes are told apart by value rank."""
    groups: dict[tuple, list[Element]] = {}
    for r in resistors.values():
        groups.setdefault(tuple(sorted(labels[n] for n in r.nodes)), []).append(r)
    return {(*nodes, k): r for nodes, rs in groups.items()
            for k, r in enumerate(sorted(rs, key=lambda e: e.value))}


def inventory(cell: str, base: Path, copy_text: str, variant: str, run_one, folder: Path, jobs: int,
              tech_path: str = "tech file") -> dict:
    """Split each resistor of the Magic netlist `base` (made with the tech copy copy_text) by layer.

    run_one(tech_text, run_dir) runs the same Magic script with that tech file in run_dir and
    returns the path of its netlist. Every layer with a value above zero in the style's variant is
    scaled by 1 + s and 1 - s (kind_step: s near STEP) in a run of each. Returns {"resistors":
    {name: {"nodes", "ohm", "layers": {layer: ohm}}}, "layers": {layer: ohm over the view},
    "variant", "steps": {layer: s}, "magic_runs"}.
    """
    base_r, base_labels = _resistors(base, cell)
    base_k = _keyed(base_r, base_labels)
    every = tech_lines(copy_text, tech_path)
    live = sorted({ln.kind for ln in every if ln.milliohm != 0 and ln.applies(variant)})
    steps = {kind: kind_step(every, kind, variant) for kind in live}
    runs = [(kind, sign) for kind in live for sign in (1, -1)]

    def one(item):
        kind, sign = item
        text = tech_copy(copy_text, set(), {kind: sign * steps[kind]}, variant, tech_path)
        where = Path(folder) / f"{kind}_{'up' if sign > 0 else 'down'}"
        return item, _keyed(*_resistors(run_one(text, where), cell))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        got = dict(pool.map(one, runs))
    shares: dict[str, dict[str, float]] = {name: {} for name in base_r}
    for kind in live:
        up, down = got[(kind, 1)], got[(kind, -1)]
        for run, label in ((up, "up"), (down, "down")):
            if set(run) != set(base_k):
                moved = sorted(" ".join(map(str, k)) for k in set(run) ^ set(base_k))
                raise ExtractError(f"cell {cell}: the inventory run with {kind} scaled {label} has other "
                                   f"resistors than the view ({', '.join(moved[:5])}): extresist's "
                                   f"network depends on the value; the layers can't be split this way")
        for key, r in base_k.items():
            share = (up[key].value - down[key].value) / (2 * steps[kind])
            if share != 0.0:
                shares[r.name][kind] = share
    resistors = {}
    for name, r in base_r.items():
        total = sum(shares[name].values())
        if abs(total - r.value) > SUM_ABS_OHM + SUM_REL * r.value:
            raise ExtractError(f"cell {cell}: resistor {name} ({' '.join(r.nodes)}) is {r.value:.6g} ohm, "
                               f"its layers' shares add up to {total:.6g} ohm "
                               f"({', '.join(f'{k} {v:.4g}' for k, v in sorted(shares[name].items()))})")
        resistors[name] = {"nodes": list(r.nodes), "ohm": r.value,
                           "layers": {k: round(v, 4) for k, v in sorted(shares[name].items())}}
    layers: dict[str, float] = {}
    for rec in resistors.values():
        for k, v in rec["layers"].items():
            layers[k] = round(layers.get(k, 0.0) + v, 4)
    return {"resistors": resistors, "layers": dict(sorted(layers.items())), "variant": variant,
            "steps": {k: round(v, 6) for k, v in steps.items()}, "magic_runs": len(runs)}


def check_view(cell: str, view_resistors: list[Element], inv: dict, holds_sd: bool,
               where: str = "view rcc") -> None:
    """§4.1 on a view: every resistor of the view is one the inventory split by layer, with the
    same nodes and value, and none holds resistance of a layer that must not be extracted."""
    known = inv["resistors"]
    for r in view_resistors:
        rec = known.get(r.name)
        if rec is None or rec["nodes"] != list(r.nodes) or abs(rec["ohm"] - r.value) > 1e-6 * max(1.0, abs(r.value)):
            raise ExtractError(f"cell {cell} {where}: resistor {r.name} ({' '.join(r.nodes)}, {r.value:.6g} ohm) "
                               f"is not one that Magic's extraction wrote and the inventory split by layer")
    missing = set(known) - {r.name for r in view_resistors}
    if missing:
        raise ExtractError(f"cell {cell} {where}: resistors {', '.join(sorted(missing))} of Magic's "
                           f"extraction are not in the view")
    for name, rec in known.items():
        for kind in sorted(forbidden(holds_sd)):
            share = rec["layers"].get(kind, 0.0)
            if abs(share) > FORBIDDEN_OHM:
                raise ExtractError(
                    f"cell {cell} {where}: resistor {name} ({' '.join(rec['nodes'])}) holds {share:.4g} ohm "
                    f"of {kind} resistance, which the model file already holds (obtrace specification, "
                    f"§4.1)")


def record(model_lib: Path, corner: str, devices: list[DeviceSD], holds_sd: bool, inv: dict,
           tech_source: str) -> dict:
    """The resistance filter's part of the view's filter record (§4.2)."""
    c = spec.corner(corner)
    return {
        "model_file": str(model_lib.relative_to(kit.kit_dir())) if model_lib.is_relative_to(kit.kit_dir())
        else model_lib.name,
        "section": c["section"],
        "devices_read": [d.to_json() for d in devices],
        "model_holds_source_drain_resistance": holds_sd,
        "layers": plan(holds_sd),
        "tech_copy": (f"generated from {tech_source} at run time: the resist and contact lines of "
                      f"{', '.join(sorted(zeroed(holds_sd)))} set to 0, nothing else changed"),
        "inventory_ohm": inv["layers"],
        "inventory_method": (f"each layer's values in the style's variant scaled by 1 + s and 1 - s "
                             f"(s near {STEP:g}, whole milliohm) in two more Magic runs; a resistor's "
                             f"share of a layer is its change over 2 s; the shares of every resistor "
                             f"add up to its value"),
    }


def save(path: Path, data: dict) -> None:
    tools.write_atomic(path, json.dumps(data, indent=1) + "\n")
