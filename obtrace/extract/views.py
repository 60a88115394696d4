"""The parasitic views of a cell (obtrace specification, §4), extracted with Magic.

For one cell and corner this writes build/<corner>/<view>/<cell>.spice and <cell>.filter.json for
the views c, cc and rcc (§4.1) and the plain baseline, from run folders
build/<corner>/extract/<cell>/<view>/ (one Magic run each for cc and rcc; c is made from the cc
run's output, since Magic's `extract no coupling` drops coupling rather than lumping it).

What each view's netlist holds:
- Devices (and, in rcc, resistors): as Magic's ext2spice wrote them, ports in the kit's order.
- Capacitors, in all three views: the values of the .ext file of the cc run (Magic's extraction
  without extresist), at full precision. ext2spice prints a capacitor below 1 aF as 0 and rounds
  the rest to 0.01 aF; the cc run checks that its printed capacitors agree with the .ext values
  within that rounding, so both are Magic's numbers. (Measured on a21oi_1, o311ai_2 and fa_1:
  with `extract do resistance` Magic prepares the substrate differently and some nets' substrate
  capacitance changes, by up to 17 aF on o311ai_2's a_55_47#; the coupling capacitors are the
  same. The rcc view keeps the cc run's capacitance so that resistance is its only difference;
  the shift is recorded in the rcc view's filter record.)
- cc: each net's capacitance to Magic's substrate node (VNB in these cells, a port) and the
  coupling capacitors between nets.
- c: every capacitor of cc between nets a and b becomes a capacitor of the same value from a to
  ground (node 0) and one from b to ground. The substrate node is a port net like any other here.
- rcc: Magic's extresist output writes each net's coupling capacitance twice: as the coupling
  capacitors, and again spread to the substrate over the net's sub-nodes (extresist's ResReadExt
  adds every coupling capacitor to both nets' node capacitance "moving the capacitance to the
  substrate"); ext2spice then adds the net's own substrate capacitance on its main node, and drops
  both the substrate capacitance and the coupling capacitors of a net whose main node extresist
  replaced (killnode). Each run checks that Magic's output has exactly this form against its own
  .ext, net by net, and raises if it does not. The correction keeps Magic's devices and resistors
  and writes the capacitors once: each net's substrate capacitance spread over its sub-nodes in
  the proportions extresist used (its rnode capacitances), and each coupling capacitor between one
  node of each net: the net's main node where Magic kept it, else the sub-node with the largest
  share.
So every net's total capacitance (ground plus coupling) is the same in c, cc and rcc (§4.3),
checked by check_same_total_c().
"""
from __future__ import annotations

import hashlib
import json
import os
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .. import kit, netlist, spec, tools
from ..netlist import Element, NetlistError, Subckt
from ..settings import settings
from ..units import Corner
from . import magic, resistance
from .magic import ExtractError

PACKAGE = Path(__file__).resolve().parent

# The filtering settings of §4.2, recorded beside each view: everything kept.
CTHRESH_FF = 0            # ext2spice cthresh (fF)
RTHRESH_OHM = 0           # ext2spice rthresh (ohm)
EXTRESIST_TOLERANCE = 1   # extresist tolerance (rcc)

TEMPLATES = {"cc": "extract_cc.tcl", "rcc": "extract_rcc.tcl"}
_AF = 1e-18
# ext2spice prints capacitance in fF with 5 decimals (0.005 aF) from a float, and 0 below 1 aF.
_PRINT_ABS = 0.006 * _AF
_PRINT_REL = 1e-5


class SameTotalCError(ExtractError):
    """A net's total capacitance differs between views by more than §4.3 allows."""


@dataclass
class ViewResult:
    view: str
    netlist: Path
    filter: Path
    magic_seconds: float | None      # None: no Magic run of its own (c, plain)
    reused: bool


def extracted_views() -> list[str]:
    return list(spec.limits()["views"]["extracted"])


def baseline_view() -> str:
    return spec.limits()["views"]["baseline"]


def _say(msg: str) -> None:
    print(f"[extract] {msg}", flush=True)


def _sha(data: bytes | str) -> str:
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()


def _file_sha(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def _code_sha() -> str:
    here = Path(__file__).resolve()
    files = [here, here.parent / "magic.py", here.parent / "resistance.py", here.parent / "tech_layers.toml",
             Path(netlist.__file__).resolve()]
    return _sha("".join(p.read_text() for p in files))


def model_files() -> list[tuple[str, str]]:
    """The model files of §2.1 as (path under the kit, tag): the chosen one first, tag ''; each other
    tagged by its folder (as obtrace.char.characterise names its runs)."""
    chosen = settings()["models"]["file"]
    every = list(spec.limits()["kit"]["models"])
    if chosen not in every:
        raise ExtractError(f"project.toml [models] file {chosen} is not one of limits.toml [kit] models")
    return [(chosen, "")] + [(m, Path(m).parent.name) for m in every if m != chosen]


def rcc_name(tag: str = "") -> str:
    """The name of the rcc view made for a model file: rcc for the chosen file, rcc-<tag> else."""
    return "rcc" + (f"-{tag}" if tag else "")


def portable(path: Path) -> str:
    """A path for a record: $PDK_ROOT or $OBTRACE_BUILD instead of this machine's folders."""
    text = str(Path(path).resolve())
    for var, root in (("PDK_ROOT", kit.pdk_root()), ("OBTRACE_BUILD", spec.build_dir())):
        root = str(Path(root).resolve())
        if text == root or text.startswith(root + os.sep):
            return "$" + var + text[len(root):]
    return Path(path).name


def run_dir(cell: str, corner: str, view: str) -> Path:
    """A view's Magic run folder (view: c, cc, or an rcc view's name, rcc_name())."""
    return Corner.of(corner).unit(cell, view).extract_run


def view_paths(cell: str, corner: str, view: str) -> tuple[Path, Path]:
    unit = Corner.of(corner).unit(cell, view)
    return unit.netlist, unit.filter_record


def _reusable(folder: Path, digest: str, outputs: list[Path]) -> dict | None:
    state = folder / "inputs.json"
    if not state.is_file() or not all(p.is_file() for p in outputs):
        return None
    try:
        data = json.loads(state.read_text())
    except json.JSONDecodeError:
        return None
    return data if data.get("sha256") == digest else None


def _record(folder: Path, digest: str, parts: dict, **extra) -> None:
    tools.write_atomic(folder / "inputs.json",
                       json.dumps({"sha256": digest, "inputs": parts, **extra}, indent=1) + "\n")


# --------------------------------------------------------------------------------------------
# Building the views' netlists


def _norm(a: str, b: str) -> tuple[str, str]:
    return (a, b) if a <= b else (b, a)


def _check_printed(raw: Subckt, expected: dict[tuple[str, str], float], cell: str, view: str) -> None:
    """Magic's printed capacitors (raw) agree with the .ext values (expected) within rounding."""
    printed: dict[tuple[str, str], float] = defaultdict(float)
    for c in raw.capacitors:
        printed[_norm(*c.nodes)] += c.value
    for pair in sorted(set(printed) | set(expected)):
        p, e = printed.get(pair, 0.0), expected.get(pair, 0.0)
        if p == 0.0 and e < 1 * _AF:
            continue
        if abs(p - e) > _PRINT_ABS + _PRINT_REL * abs(e):
            raise ExtractError(f"cell {cell} view {view}: capacitor {pair[0]}-{pair[1]}: ext2spice "
                               f"wrote {p / _AF:.4f} aF, the .ext has {e / _AF:.4f} aF")


def _cc_caps(ext: magic.ExtFile) -> list[tuple[str, str, float]]:
    """The capacitors of a .ext: (net, substrate, ground C) then coupling pairs, sorted."""
    if ext.substrate is None:
        raise ExtractError(f"{ext.path}: no substrate line")
    caps = [(n, ext.substrate, g) for n, g in sorted(ext.ground.items())
            if n != ext.substrate and g != 0.0]
    caps += sorted((*_norm(a, b), v) for a, b, v in ext.coupling)
    return caps


def _cap_elements(caps) -> list[Element]:
    return [Element(f"C{i}", [a, b], value=v) for i, (a, b, v) in enumerate(caps)]


def _check_ports(sub: Subckt, cell: str, view: str) -> None:
    want = kit.kit_ports(cell)
    if sub.ports != want:
        raise ExtractError(f"cell {cell} view {view}: ports {' '.join(sub.ports)} are not the kit's "
                           f"{' '.join(want)}")
    if not sub.devices:
        raise ExtractError(f"cell {cell} view {view}: Magic's netlist has no devices")


def build_cc(raw: Subckt, ext: magic.ExtFile, cell: str) -> Subckt:
    _check_ports(raw, cell, "cc")
    if raw.resistors:
        raise ExtractError(f"cell {cell} view cc: Magic's netlist has resistors")
    caps = _cc_caps(ext)
    expected: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, v in caps:
        expected[_norm(a, b)] += v
    _check_printed(raw, expected, cell, "cc")
    return Subckt(raw.name, list(raw.ports), raw.devices + _cap_elements(caps))


def build_c(cc: Subckt) -> Subckt:
    """Every capacitor between nets a and b -> one from a to ground and one from b to ground."""
    mapping = netlist.node_nets(cc)
    caps = []
    for c in cc.capacitors:
        for node in c.nodes:
            if mapping[node] != netlist.GROUND:
                caps.append((node, netlist.GROUND, c.value))
    devices = [e for e in cc.elements if e.kind != "C"]
    return Subckt(cc.name, list(cc.ports), devices + _cap_elements(caps))


def _coupling_totals(ext: magic.ExtFile) -> dict[str, float]:
    out: dict[str, float] = defaultdict(float)
    for a, b, v in ext.coupling:
        out[a] += v
        out[b] += v
    return out


def build_rcc(raw: Subckt, ext: magic.ExtFile, res: magic.ResExtFile, cell: str,
              caps_ext: magic.ExtFile | None = None) -> tuple[Subckt, dict]:
    """Magic's rcc netlist with its capacitors written once (see the module docstring).

    raw, ext and res are Magic's netlist, .ext and .res.ext of the rcc run; the capacitors
    written are those of caps_ext (the cc run's .ext; ext when None). Returns the corrected
    subckt and, per net, what Magic wrote against what the rcc run's .ext holds (fF).
    """
    _check_ports(raw, cell, "rcc")
    caps_ext = ext if caps_ext is None else caps_ext
    if set(caps_ext.ground) != set(ext.ground) or caps_ext.substrate != ext.substrate:
        diff = sorted(set(caps_ext.ground) ^ set(ext.ground))
        raise ExtractError(f"cell {cell} view rcc: the cc and rcc extractions have different nets: "
                           f"{', '.join(diff) or 'substrate ' + str(caps_ext.substrate)}")
    sub = ext.substrate
    if sub is None:
        raise ExtractError(f"cell {cell} view rcc: {ext.path} has no substrate line")
    try:
        mapping = netlist.node_nets(raw)
    except NetlistError as err:
        raise ExtractError(f"cell {cell} view rcc: {err}") from None
    killed = set(res.killed)
    weights: dict[str, dict[str, float]] = defaultdict(lambda: defaultdict(float))
    for name, c in res.rnodes:
        if name not in mapping:
            if c == 0.0:
                continue
            raise ExtractError(f"cell {cell} view rcc: extresist sub-node {name} is not in Magic's netlist")
        net = mapping[name]
        if net not in ext.ground:
            raise ExtractError(f"cell {cell} view rcc: sub-node {name} maps to {net}, not a net of the .ext")
        weights[net][name] += c
    for net in ext.ground:
        if net not in killed and net not in mapping:
            raise ExtractError(f"cell {cell} view rcc: net {net} of the .ext is not in Magic's netlist")

    # What Magic wrote, net by net, against the form measured on this machine.
    coupling = _coupling_totals(ext)
    raw_totals = netlist.total_capacitance(raw)
    report: dict[str, dict] = {}
    for net, g in sorted(ext.ground.items()):
        if net == sub:
            continue
        spread = sum(weights[net].values())
        kept_coupling = sum(v for a, b, v in ext.coupling if net in (a, b)
                            and a not in killed and b not in killed)
        # ext2spice's printing: 0.005 aF per capacitor, and 0 for one below 1 aF.
        small = [v for a, b, v in ext.coupling if net in (a, b)] + list(weights[net].values()) + [g]
        tol = sum(v for v in small if v < 1 * _AF) + _PRINT_ABS * len(small) + 1e-4 * (g + coupling[net])
        expected_raw = (0.0 if net in killed else g) + spread + kept_coupling
        got = raw_totals.get(net, 0.0)
        if abs(spread - coupling[net]) > 1e-3 * coupling[net] + 0.02 * _AF or abs(got - expected_raw) > tol:
            raise ExtractError(
                f"cell {cell} view rcc: on net {net} Magic wrote {got / 1e-15:.5f} fF with "
                f"{spread / 1e-15:.5f} fF spread over sub-nodes; the measured double count predicts "
                f"{expected_raw / 1e-15:.5f} fF with {coupling[net] / 1e-15:.5f} fF spread. The "
                f"correction does not apply to this output: re-measure extresist's output.")
        report[net] = {k: round(v / 1e-15, 7) for k, v in {
            "magic_total_fF": got,
            "ext_total_fF": g + coupling[net],
            "excess_fF": got - g - coupling[net],
            "coupling_fF": coupling[net],
            "spread_to_substrate_fF": spread,
            "coupling_written_as_coupling_fF": kept_coupling,
            "ground_fF": g}.items()}
        report[net].update({
            "main_node_replaced_ground_dropped": net in killed,
        })

    def anchor(net: str) -> str:
        if net in mapping and mapping[net] == net:
            return net
        w = weights.get(net)
        if w:
            best = max(w.values())
            return sorted(k for k, v in w.items() if v == best)[0]
        return net

    ground = anchor(sub)
    caps: list[tuple[str, str, float]] = []
    for net, g in sorted(caps_ext.ground.items()):
        if net == sub or g == 0.0:
            continue
        w = {k: v for k, v in weights.get(net, {}).items() if v > 0}
        total = sum(w.values())
        if total > 0:
            caps += [(k, ground, g * w[k] / total) for k in sorted(w)]
        else:
            caps.append((anchor(net), ground, g))
    caps += sorted((*_norm(anchor(a), anchor(b)), v) for a, b, v in caps_ext.coupling)
    body = [e for e in raw.elements if e.kind != "C"]
    return Subckt(raw.name, list(raw.ports), body + _cap_elements(caps)), report


# --------------------------------------------------------------------------------------------
# Running the views


def _settings(corner: str) -> dict:
    return {"extraction_style": spec.corner(corner)["rc_style"], "cthresh_fF": CTHRESH_FF,
            "rthresh_ohm": RTHRESH_OHM, "extresist_tolerance": EXTRESIST_TOLERANCE}


def _header(cell: str, corner: str, view: str, lines: list[str]) -> list[str]:
    return [f"obtrace view {view} of {cell}, corner {corner} (obtrace specification, §4.1)",
            *lines, f"filtering settings: {cell}.filter.json"]


def _script(cell: str, corner: str, view: str, gds: Path, out: str, tech: Path | None) -> str:
    """The Magic script of a cc or rcc run; with tech, load that tech file first."""
    values = {"GDS": str(gds), "CELL": cell, "PORTS_SPICE": "kit_ports.spice",
              "STYLE": _settings(corner)["extraction_style"], "CTHRESH": CTHRESH_FF,
              "RTHRESH": RTHRESH_OHM, "OUT": out}
    if view == "rcc":
        values["TOLERANCE"] = EXTRESIST_TOLERANCE
    head = ""
    if tech is not None:
        head = tools.fill(tools.template(PACKAGE, "tech_load.tcl"),
                          {"TECH": str(tech), "TECH_NAME": spec.limits()["kit"]["name"]}, "tech_load.tcl")
    return head + magic.fill(TEMPLATES[view], values)


def _magic_run(cell: str, corner: str, view: str, gds: Path, force: bool, tech_text: str | None = None,
               name: str | None = None) -> tuple[dict, bool]:
    """Run (or reuse) Magic for view cc or rcc; return the run's record and whether reused.

    tech_text: the tech file the run loads (an rcc view's generated copy), written into the run
    folder; None: the kit's. name: the run folder's view name (an rcc view's, rcc_name())."""
    name = name or view
    folder = run_dir(cell, corner, name)
    settings_ = _settings(corner)
    ports_spice = kit.kit_subckt(cell)
    template_text = magic.script_text(TEMPLATES[view]) + (
        tools.template(PACKAGE, "tech_load.tcl") if tech_text is not None else "")
    parts = {"cell": cell, "corner": corner, "view": name, "gds": portable(gds),
             "gds_sha256": _file_sha(gds), "template_sha256": _sha(template_text),
             "ports_spice_sha256": _sha(ports_spice), "settings": settings_,
             "tech_sha256": _sha(tech_text) if tech_text is not None else None,
             "magic": magic.version()}
    digest = _sha(json.dumps(parts, sort_keys=True))
    outputs = [folder / f"{cell}.magic.spice", folder / f"{cell}.ext"]
    if view == "rcc":
        outputs.append(folder / f"{cell}.res.ext")
    state = None if force else _reusable(folder, digest, outputs)
    if state is not None:
        return state, True
    for p in outputs + [folder / "inputs.json"]:
        p.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(folder / "kit_ports.spice", ports_spice)
    tech = None
    if tech_text is not None:
        tech = tools.write_atomic(folder / kit.magic_tech().name, tech_text)
    script = _script(cell, corner, view, gds, outputs[0].name, tech)
    _say(f"{cell} {name}: running Magic in {portable(folder)}")
    seconds = magic.run(script, folder, cell, name)
    for p in outputs:
        if not p.is_file():
            raise ExtractError(f"cell {cell} view {name}: Magic output missing: {p}")
    _say(f"{cell} {name}: Magic took {seconds:.2f} s")
    _record(folder, digest, parts, magic_seconds=seconds)
    return {"sha256": digest, "inputs": parts, "magic_seconds": seconds}, False


def _read_raw(path: Path, cell: str, view: str) -> Subckt:
    try:
        return netlist.read(path).subckt(cell)
    except NetlistError as err:
        raise ExtractError(f"cell {cell} view {view}: can't read Magic's netlist: {err}") from None


def _built(cell: str, corner: str, view: str, digest: str, force: bool) -> bool:
    """The view's netlist and filter record exist and were built from these inputs."""
    spice_path, filter_path = view_paths(cell, corner, view)
    if force or not spice_path.is_file() or not filter_path.is_file():
        return False
    try:
        return json.loads(filter_path.read_text()).get("inputs_sha256") == digest
    except json.JSONDecodeError:
        return False


def _write_view(cell: str, corner: str, view: str, sub: Subckt, header: list[str], filt: dict) -> None:
    spice_path, filter_path = view_paths(cell, corner, view)
    filter_path.unlink(missing_ok=True)          # the record goes last: it marks a finished view
    tools.write_atomic(spice_path, sub.text(_header(cell, corner, view, header)))
    tools.write_atomic(filter_path, json.dumps(filt, indent=1) + "\n")


def _filter_record(cell: str, corner: str, view: str, gds: Path, digest: str, **fields) -> dict:
    s = _settings(corner)
    rec = {"cell": cell, "corner": corner, "view": view,
           "source": f"Magic extraction of {portable(gds)}",
           "magic_version": magic.version(),
           "extraction_style": s["extraction_style"],
           "ext2spice_cthresh_fF": s["cthresh_fF"],
           "ext2spice_rthresh_ohm": s["rthresh_ohm"],
           "extresist_tolerance": s["extresist_tolerance"] if view.startswith("rcc") else None,
           "capacitors": "the .ext values of the cc run (Magic extraction without extresist), "
                         "full precision, every capacitor kept",
           **fields}
    rec["comment"] = _comment(rec)
    rec["inputs_sha256"] = digest
    return rec


def _comment(f: dict) -> str:
    if f["view"] == baseline_view():
        return f"view {f['view']}: {f['source']}; no parasitics"
    tol = f" extresist tolerance {f['extresist_tolerance']};" if f.get("extresist_tolerance") is not None else ""
    rf = f.get("resistance_filter")
    res = ""
    if rf:
        left = [k for k, v in rf["layers"].items() if v.startswith("not extracted")]
        held = ", ".join(f"{k} {v:.1f}" for k, v in rf["inventory_ohm"].items())
        res = (f"; no resistance extracted on {', '.join(left)} (the model file {rf['model_file']} "
               f"{'gives' if rf['model_holds_source_drain_resistance'] else 'gives no'} its devices "
               f"source/drain resistance); resistance by layer in this cell: {held} ohm")
    return (f"view {f['view']}: Magic {f['magic_version']} extraction style {f['extraction_style']}; "
            f"ext2spice cthresh {f['ext2spice_cthresh_fF']} fF rthresh {f['ext2spice_rthresh_ohm']} ohm;"
            f"{tol} {f['coupling']}{res}")


def extract_views(cell: str, corner: str = "tt", gds: Path | None = None, force: bool = False,
                  check: bool = True, models: bool = True, only: set[str] | None = None) -> dict[str, ViewResult]:
    """Extract every view of cell for corner (see the module docstring); reuse unchanged work.

    gds defaults to the kit's library GDS. The rcc view is made for the chosen model file (rcc)
    and, with models, for each other model file of §2.1 too (rcc-<tag>, for the record of §2.1).
    With check, §4.3 is checked on every extracted view (SameTotalCError names the net). only
    names the views to make (cc is always made: c is built from it).
    """
    kit.kit_subckt(cell)                        # KitError names a cell the kit's netlist lacks
    gds = Path(gds) if gds is not None else kit.gds()
    if not gds.is_file():
        raise ExtractError(f"cell {cell}: GDS not found: {gds}")
    wanted = [v for v in extracted_views() if only is None or v in only]
    code = _code_sha()
    results: dict[str, ViewResult] = {}

    cc_run, cc_reused = _magic_run(cell, corner, "cc", gds, force)
    cc_dir = run_dir(cell, corner, "cc")
    cc_ext_path = cc_dir / f"{cell}.ext"
    digest = _sha(json.dumps({"run": cc_run["sha256"], "code": code}))
    path, filt_path = view_paths(cell, corner, "cc")
    reused = _built(cell, corner, "cc", digest, force)
    if not reused:
        raw = _read_raw(cc_dir / f"{cell}.magic.spice", cell, "cc")
        ext = magic.read_ext(cc_ext_path)
        _check_style(ext, corner, cell, "cc")
        cc = build_cc(raw, ext, cell)
        _write_view(cell, corner, "cc", cc, [
            f"Magic {magic.version()} ext2spice devices, extraction style {ext.style}; capacitors "
            f"from the .ext; ground capacitors to the substrate node {ext.substrate}"],
            _filter_record(cell, corner, "cc", gds, digest, ground_node=ext.substrate,
                           coupling="coupling capacitors kept between nets", resistance="none"))
    results["cc"] = ViewResult("cc", path, filt_path, cc_run.get("magic_seconds"), reused and cc_reused)

    if "c" in wanted:
        results["c"] = _c_view(cell, corner, gds, force, code)
    if "rcc" in wanted:
        for model_rel, tag in model_files() if models else model_files()[:1]:
            name = rcc_name(tag)
            results[name] = rcc_view(cell, corner, model_rel, tag, gds=gds, force=force, code=code)
    if only is None or baseline_view() in only:
        results[baseline_view()] = _plain_view(cell, corner)
    if check:
        check_same_total_c({v: r.netlist for v, r in results.items() if v != baseline_view()})
    return results


def _check_style(ext: magic.ExtFile, corner: str, cell: str, view: str) -> None:
    want = spec.corner(corner)["rc_style"]
    if ext.style != want:
        raise ExtractError(f"cell {cell} view {view}: Magic extracted with style {ext.style}, not {want}")


def _c_view(cell: str, corner: str, gds: Path, force: bool, code: str) -> ViewResult:
    cc_path, _ = view_paths(cell, corner, "cc")
    path, filt_path = view_paths(cell, corner, "c")
    digest = _sha(json.dumps({"cc": _file_sha(cc_path), "code": code}))
    if _built(cell, corner, "c", digest, force):
        return ViewResult("c", path, filt_path, None, True)
    try:
        cc = netlist.read(cc_path).subckt(cell)
    except NetlistError as err:
        raise ExtractError(f"cell {cell} view c: can't read the cc view: {err}") from None
    _write_view(cell, corner, "c", build_c(cc), [
        "made from the cc view: each capacitor between nets a and b written as a capacitor of the "
        "same value from a to ground (node 0) and one from b to ground"],
        _filter_record(cell, corner, "c", gds, digest, ground_node=netlist.GROUND, resistance="none",
                       coupling="decoupled: each coupling capacitor between nets a and b written as "
                                "a ground capacitor of the same value on a and one on b",
                       made_from="the cc view's netlist (Magic's `extract no coupling` drops coupling)"))
    return ViewResult("c", path, filt_path, None, False)


def _inventory(cell: str, corner: str, name: str, gds: Path, base: Path, copy_text: str,
               digest: str, force: bool) -> dict:
    """The rcc run's resistors split by layer (obtrace.extract.resistance.inventory), reused when
    the run and the code are unchanged."""
    folder = run_dir(cell, corner, name) / "inventory"
    saved = folder / "inventory.json"
    if not force and saved.is_file():
        try:
            data = json.loads(saved.read_text())
            if data.get("sha256") == digest:
                return data["inventory"]
        except json.JSONDecodeError:
            pass
    saved.unlink(missing_ok=True)
    ports_spice = kit.kit_subckt(cell)

    def run_one(tech_text: str, where: Path) -> Path:
        where.mkdir(parents=True, exist_ok=True)
        tools.write_atomic(where / "kit_ports.spice", ports_spice)
        tech = tools.write_atomic(where / kit.magic_tech().name, tech_text)
        out = f"{cell}.magic.spice"
        (where / out).unlink(missing_ok=True)
        magic.run(_script(cell, corner, "rcc", gds, out, tech), where, cell, f"{name} inventory")
        return where / out

    variant = resistance.style_variant(spec.corner(corner)["rc_style"])
    inv = resistance.inventory(cell, base, copy_text, variant, run_one, folder, tools.jobs(),
                               tech_path=portable(kit.magic_tech()))
    _say(f"{cell} {name}: resistance by layer from {inv['magic_runs']} Magic runs: "
         + ", ".join(f"{k} {v:.1f}" for k, v in inv["layers"].items()) + " ohm")
    tools.write_atomic(saved, json.dumps({"sha256": digest, "inventory": inv}, indent=1) + "\n")
    return inv


def rcc_view(cell: str, corner: str, model_rel: str, tag: str = "", gds: Path | None = None,
             force: bool = False, code: str | None = None) -> ViewResult:
    """The rcc view of cell for one model file (§4.1): resistance only where that file does not
    hold it. Named rcc for the chosen model file, rcc-<tag> for another; needs the cc view."""
    gds = Path(gds) if gds is not None else kit.gds()
    code = code or _code_sha()
    name = rcc_name(tag)
    cc_path, _ = view_paths(cell, corner, "cc")
    cc_ext_path = run_dir(cell, corner, "cc") / f"{cell}.ext"
    if not cc_path.is_file() or not cc_ext_path.is_file():
        raise ExtractError(f"cell {cell} view {name}: the cc view is not extracted ({cc_path})")
    model_lib = kit.kit_dir() / model_rel
    if not model_lib.is_file():
        raise ExtractError(f"cell {cell} view {name}: model file not found: {model_lib}")
    try:
        devices = netlist.read(cc_path).subckt(cell).devices
    except NetlistError as err:
        raise ExtractError(f"cell {cell} view {name}: can't read the cc view: {err}") from None
    folder = run_dir(cell, corner, name)
    sd = resistance.source_drain(devices, model_lib, corner, folder / "model")
    holds = resistance.model_holds_sd(sd, model_rel)
    tech_text = kit.magic_tech().read_text()
    copy_text = resistance.tech_copy(tech_text, resistance.zeroed(holds), path=portable(kit.magic_tech()))
    run, run_reused = _magic_run(cell, corner, "rcc", gds, force, tech_text=copy_text, name=name)
    path, filt_path = view_paths(cell, corner, name)
    digest = _sha(json.dumps({"run": run["sha256"], "cc_ext": _file_sha(cc_ext_path), "code": code,
                              "model": model_rel, "devices": [d.to_json() for d in sd]}))
    if _built(cell, corner, name, digest, force):
        return ViewResult(name, path, filt_path, run.get("magic_seconds"), run_reused)
    raw_path = folder / f"{cell}.magic.spice"
    raw = _read_raw(raw_path, cell, name)
    inv = _inventory(cell, corner, name, gds, raw_path, copy_text, digest, force)
    ext = magic.read_ext(folder / f"{cell}.ext")
    _check_style(ext, corner, cell, name)
    res = magic.read_res_ext(folder / f"{cell}.res.ext", ext.cscale)
    cc_ext = magic.read_ext(cc_ext_path)
    rcc, report = build_rcc(raw, ext, res, cell, caps_ext=cc_ext)
    resistance.check_view(cell, rcc.resistors, inv, holds, where=f"view {name}")
    tools.write_atomic(folder / "capacitance_correction.json", json.dumps(report, indent=1) + "\n")
    ground_shift = {n: round((ext.ground[n] - cc_ext.ground[n]) / 1e-15, 6)
                    for n in sorted(ext.ground) if n != ext.substrate}
    filt = _filter_record(
        cell, corner, name, gds, digest, ground_node=ext.substrate,
        coupling="coupling capacitors kept between nets",
        resistance=("Magic extract do resistance, extresist all, ext2spice extresist on, with a copy "
                    "of the kit's tech file in which the layers the model file holds have no "
                    "resistance (resistance_filter)"),
        resistance_filter=resistance.record(model_lib, corner, sd, holds, inv, portable(kit.magic_tech())),
        rcc_correction=("Magic's extresist output counts each net's coupling capacitance twice "
                        "(as coupling capacitors and spread to the substrate over the net's "
                        "sub-nodes); obtrace keeps Magic's devices and resistors and writes each "
                        "capacitor of the cc run's .ext once: substrate capacitance spread over "
                        "the net's sub-nodes in extresist's proportions, coupling capacitors between "
                        "the nets' main nodes (or largest sub-node)"),
        magic_excess_fF={n: round(r["excess_fF"], 6) for n, r in report.items()},
        extresist_run_ground_shift_fF=ground_shift)
    resistance.save(folder / "resistance.json", {"resistance_filter": filt["resistance_filter"],
                                                   "inventory": inv})
    kept = ", ".join(k for k, v in filt["resistance_filter"]["layers"].items() if v.startswith("extracted"))
    _write_view(cell, corner, name, rcc, [
        f"Magic {magic.version()} ext2spice devices and extresist resistors, extraction style "
        f"{ext.style}; resistance extracted on {kept} only (the model file {model_rel} holds the "
        f"rest; resistance.json in the run folder splits each resistor by layer); capacitors from "
        f"the cc run's .ext written once (Magic's extresist output counts coupling twice; see "
        f"capacitance_correction.json in the run folder)"], filt)
    return ViewResult(name, path, filt_path, run.get("magic_seconds"), False)


def _plain_view(cell: str, corner: str) -> ViewResult:
    view = baseline_view()
    text = kit.kit_subckt(cell)
    sub = netlist.parse(text, f"kit spice netlist ({cell})").subckt(cell)
    if sub.ports != kit.kit_ports(cell) or not sub.devices:
        raise ExtractError(f"cell {cell} view {view}: the kit's netlist has no devices or other ports")
    path, filt_path = view_paths(cell, corner, view)
    filt = {"cell": cell, "corner": corner, "view": view,
            "source": f"the kit's spice netlist {portable(kit.spice())}",
            "parasitics": "none", "extraction_style": None, "ext2spice_cthresh_fF": None,
            "ext2spice_rthresh_ohm": None, "extresist_tolerance": None}
    filt["comment"] = _comment(filt)
    filt["inputs_sha256"] = _sha(text)
    head = "".join(f"* {line}\n" for line in _header(cell, corner, view, [
        "the kit's own transistor netlist (sky130_fd_sc_hd spice view), no parasitics"]))
    filt_path.unlink(missing_ok=True)
    tools.write_atomic(path, head + text)
    tools.write_atomic(filt_path, json.dumps(filt, indent=1) + "\n")
    return ViewResult(view, path, filt_path, None, False)


def extract_cell(cell: str, corner: str = "tt", gds: Path | None = None, force: bool = False) -> dict[str, Path]:
    """Extract the views of cell (c, cc, rcc, plain, and rcc-<tag> for each other model file);
    return each view's netlist path."""
    return {v: r.netlist for v, r in extract_views(cell, corner, gds=gds, force=force).items()}


# --------------------------------------------------------------------------------------------
# §4.3


def net_totals(path: Path, cell: str | None = None) -> dict[str, float]:
    """Per net, the total capacitance (ground plus coupling) in fF of a view's netlist (§4.3).

    Sub-nodes joined by resistors count as their net; ground (node 0) is not a net.
    """
    try:
        net = netlist.read(path)
        if cell is None:
            if len(net.subckts) != 1:
                raise NetlistError(f"{path} holds {len(net.subckts)} subckts; name the cell")
            sub = next(iter(net.subckts.values()))
        else:
            sub = net.subckt(cell)
        totals = netlist.total_capacitance(sub)
    except NetlistError as err:
        raise ExtractError(f"§4.3: {err}") from None
    return {n: v / 1e-15 for n, v in totals.items()}


def check_same_total_c(paths: dict[str, Path], reference: str = "cc", rel: float | None = None) -> dict:
    """§4.3: every net's total C in each view within rel of the reference view (cc).

    The limit is limits.toml [views] same_total_c_rel unless rel is given. Raises SameTotalCError
    naming the net, the views and their totals; returns {net: {view: fF}} when all hold.
    """
    limit = spec.limits()["views"]["same_total_c_rel"] if rel is None else rel
    if reference not in paths:
        raise ExtractError(f"§4.3: reference view {reference} not among {', '.join(paths)}")
    totals = {v: net_totals(p) for v, p in paths.items()}
    ref = totals[reference]
    table: dict[str, dict[str, float]] = {}
    for view, tot in totals.items():
        if set(tot) != set(ref):
            extra = sorted(set(tot) ^ set(ref))
            raise SameTotalCError(f"§4.3: view {view} and view {reference} have different nets: "
                                  f"{', '.join(extra)}")
    for net in ref:
        table[net] = {v: totals[v][net] for v in totals}
        r = ref[net]
        for view, value in table[net].items():
            diff = abs(value - r)
            if diff > limit * abs(r) or (r == 0 and diff > 0):
                raise SameTotalCError(
                    f"§4.3: net {net}: total capacitance {value:.5f} fF in view {view} and "
                    f"{r:.5f} fF in view {reference} differ by {diff / abs(r) * 100 if r else float('inf'):.3f}% "
                    f"(limit {limit * 100:g}%)")
    return table
