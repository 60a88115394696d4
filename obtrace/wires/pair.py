"""The parallel met1 pair of obtrace specification §7.1: drawn, extracted in the views of §4.1,
written as SPEF (§7.2), read back (§7.3) and its coupling reported (§7.4).

Drawing: obtrace/wires/templates/pair.tcl paints the two lines in Magic at limits.toml [wires]
width, spacing and length, with labels at both ends and SEGMENTS - 1 inner points. Extraction:
templates/extract.tcl, once per view, in build/<corner>/wires/<view>/. How each view is made from
Magic's netlist, and why, is in 'Wires: the parallel met1 pair and its SPEF' (the docs):
- cc: Magic's coupled extraction as written (ground caps, one coupling cap between the lines);
- c: the same extraction with each coupling cap turned into a ground cap of the same value on both
  lines (Magic's "extract no coupling" drops coupling instead);
- rcc: the coupled extraction plus extresist. Magic writes each line's coupling twice there: as the
  coupling cap, and again as ground caps on the sub-nodes. The copy is removed; the sub-node caps
  serve only as weights to spread the line's coupling and ground caps along it.

Run as `python -m obtrace.wires.pair [--corner tt] [--samples]` to extract, check the round trip,
print the coupling report and (with --samples) write samples/<corner>/<view>/pair.spef.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import spec
from ..spef.check import check_roundtrip
from ..spef.model import Conn, CouplingCap, GroundCap, Net, Port, Resistor, Spef, check_name
from ..spef.reader import read_spef
from ..spef.writer import write_spef
from ..tools import write_atomic
from ..units import Corner
from ..extract.magic import read_ext, read_res_ext
from .magic import parse_spice, run_magic
from .parasitics import Parasitics, WireNet, WiresError

CELL = "pair"
LINES = ("A", "B")
SEGMENTS = 10            # labelled segments per line: extresist's sub-nodes ('Wires: the parallel met1 pair and its SPEF')
CTHRESH_FF = 0           # ext2spice cthresh: its default (2 fF) would drop caps
RTHRESH_OHM = 0          # ext2spice rthresh
EXTRESIST_TOLERANCE = 1  # extresist tolerance (rcc); 1, 10 and 100 measured alike
CHECK_REL = 1e-4         # agreement of Magic's own figures with one another (netlist vs .ext)
ENDS = ("near", "far")


def views() -> list[str]:
    return list(spec.limits()["views"]["extracted"])


def settings(corner: str, view: str) -> dict:
    """Everything the drawing and extraction of one view depend on (hashed for reuse)."""
    if view not in views():
        raise WiresError(f"view {view!r} is not one of {', '.join(views())}")
    w = spec.limits()["wires"]
    return {
        "cell": CELL, "lines": list(LINES), "layer": w["pair_layer"],
        "width": w["pair_width_um"], "spacing": w["pair_spacing_um"],
        "length": w["pair_min_length_um"], "segments": SEGMENTS,
        "view": view, "style": spec.corner(corner)["rc_style"],
        "cthresh": CTHRESH_FF, "rthresh": RTHRESH_OHM, "tolerance": EXTRESIST_TOLERANCE,
    }


def run_dir(corner: str, view: str) -> Path:
    return Corner.of(corner).wires_run(view)


def _check_drawing(stamp: dict, s: dict) -> None:
    geom = stamp.get("geometry_um", {})
    if sorted(geom) != sorted(s["lines"]):
        raise WiresError(f"Magic drew lines {sorted(geom)}, expected {s['lines']}")
    tol = 1e-6
    prev = None
    for name in s["lines"]:
        llx, lly, urx, ury = geom[name]
        width, length = ury - lly, urx - llx
        if abs(width - s["width"]) > tol or abs(length - s["length"]) > tol:
            raise WiresError(f"line {name} drawn {width:g} x {length:g} um, expected "
                             f"{s['width']:g} x {s['length']:g} um")
        if prev is not None and abs((lly - prev) - s["spacing"]) > tol:
            raise WiresError(f"line {name} drawn {lly - prev:g} um from the line before it, "
                             f"expected {s['spacing']:g} um")
        prev = ury
    if stamp.get("drc_count") != 0:
        raise WiresError(f"Magic's DRC of the pair found {stamp.get('drc_count')} errors "
                         f"(expected 0 at the kit's minimum width and spacing)")


def _line_of(node: str) -> str:
    line, sep, _ = node.rpartition("_")
    if not sep or line not in LINES:
        raise WiresError(f"Magic node {node!r} is not a label of the pair")
    return line


def _position(node: str) -> int:
    tail = node.rpartition("_")[2]
    if tail == "n":
        return 0
    if tail == "f":
        return SEGMENTS
    if tail.isdigit() and 0 < int(tail) < SEGMENTS:
        return int(tail)
    raise WiresError(f"Magic node {node!r} is not a label of the pair")


def _rel_ok(a: float, b: float, rel: float = CHECK_REL) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-30)


def _split(elements, ground_name):
    res, gnd, cpl = [], {}, []
    for name, n1, n2, v in elements:
        if name[0].upper() == "R":
            res.append((n1, n2, v))
        elif ground_name in (n1, n2):
            node = n2 if n1 == ground_name else n1
            gnd[node] = gnd.get(node, 0.0) + v
        else:
            cpl.append((n1, n2, v))
    return res, gnd, cpl


def _magic_figures(res, gnd, cpl) -> dict:
    """What the ext2spice netlist says per line, before any rework (F and ohm)."""
    out = {"ground_F": {l: 0.0 for l in LINES}, "r_ohm": {l: 0.0 for l in LINES},
           "coupling_F": {}}
    for node, v in gnd.items():
        out["ground_F"][_line_of(node)] += v
    for n1, n2, v in res:
        out["r_ohm"][_line_of(n1)] += v
    for n1, n2, v in cpl:
        key = "-".join(sorted((_line_of(n1), _line_of(n2))))
        out["coupling_F"][key] = out["coupling_F"].get(key, 0.0) + v
    return out


def _build_c_cc(view, s, run, ext, res, gnd, cpl) -> tuple[dict, list]:
    if res:
        raise WiresError(f"{view} view: Magic wrote resistors in {run}")
    nets = {}
    for line in LINES:
        nodes = sorted({n for n in gnd if _line_of(n) == line}
                       | {n for a, b, _ in cpl for n in (a, b) if _line_of(n) == line})
        if len(nodes) != 1:
            raise WiresError(f"{view} view: line {line} has nodes {nodes} in {run}, expected one")
        node = nodes[0]
        nets[line] = WireNet(line, [node], {"near": node, "far": node},
                             ground={node: gnd.get(node, 0.0)})
    for line, net in nets.items():
        node = net.nodes[0]
        if node in ext.ground and not _rel_ok(ext.ground[node], net.ground[node]):
            raise WiresError(f"{view} view: {node} ground cap {net.ground[node]:.6g} F in the "
                             f"netlist, {ext.ground[node]:.6g} F in the .ext file")
    coupling = []
    for a, b, v in cpl:
        if _line_of(a) == _line_of(b):
            raise WiresError(f"{view} view: coupling cap between {a} and {b} on one line")
        if view == "c":
            nets[_line_of(a)].ground[a] += v
            nets[_line_of(b)].ground[b] += v
        else:
            coupling.append((a, b, v))
    return nets, coupling


def _build_rcc(s, run, ext, resext, res, gnd, cpl) -> tuple[dict, list, dict]:
    rnodes = {n: (c, *resext.positions[n]) for n, c in resext.rnodes}
    nets = {}
    for line in LINES:
        names = {n for a, b, _ in res for n in (a, b) if _line_of(a) == line} | \
                {n for n in gnd if _line_of(n) == line}
        nodes = sorted(names, key=_position)
        if [_position(n) for n in nodes] != list(range(SEGMENTS + 1)):
            raise WiresError(f"rcc view: line {line} has nodes {nodes} in {run}; expected "
                             f"{line}_n, {line}_1 .. {line}_{SEGMENTS - 1}, {line}_f")
        missing = [n for n in nodes if n not in rnodes]
        if missing:
            raise WiresError(f"rcc view: extresist wrote no sub-node for {missing} in {run}")
        nets[line] = WireNet(line, nodes, {"near": nodes[0], "far": nodes[-1]},
                             resistors=[r for r in res if _line_of(r[0]) == line])
        for a, b, _ in nets[line].resistors:
            if _line_of(b) != line:
                raise WiresError(f"rcc view: resistor from {a} to {b} joins two lines")
    # Magic's duplicate: each sub-node's ground cap includes its share of the line's coupling.
    weights, dup = {}, {}
    for line, net in nets.items():
        coupling_total = sum(v for a, b, v in cpl if line in (_line_of(a), _line_of(b)))
        share = {n: rnodes[n][0] for n in net.nodes}
        dup[line] = sum(share.values())
        if not _rel_ok(dup[line], coupling_total):
            raise WiresError(
                f"rcc view: line {line}'s extresist sub-node caps sum to {dup[line]:.6g} F, its "
                f"coupling to {coupling_total:.6g} F; Magic no longer duplicates coupling as "
                f"measured (re-measure, see 'Wires: the parallel met1 pair and its SPEF')")
        own = {n: gnd.get(n, 0.0) - share[n] for n in net.nodes}
        if min(own.values()) < -CHECK_REL * max(dup[line], 1e-30):
            raise WiresError(f"rcc view: line {line}: Magic no longer duplicates coupling as "
                             f"measured: a sub-node's ground cap is below its extresist share "
                             f"({own}); re-measure, see 'Wires: the parallel met1 pair and its SPEF'")
        ground_total = sum(own.values())
        ext_ground = sum(v for n, v in ext.ground.items() if n != ext.substrate and _line_of(n) == line)
        if not _rel_ok(ground_total, ext_ground):
            raise WiresError(f"rcc view: line {line}: ground cap after removing the duplicate is "
                             f"{ground_total:.6g} F, the .ext file says {ext_ground:.6g} F")
        if dup[line] > 0:
            weights[line] = {n: share[n] / dup[line] for n in net.nodes}
            net.ground = {n: ground_total * weights[line][n] for n in net.nodes}
        else:                       # no coupling: keep the ground caps where Magic put them
            weights[line] = None
            net.ground = {n: max(v, 0.0) for n, v in own.items()}
    # Spread each coupling cap along its first line by that line's weights; each piece goes to
    # the nearest sub-node of the other line (by extresist's positions).
    pieces: dict[tuple[str, str], float] = {}
    for a, b, v in cpl:
        la, lb = _line_of(a), _line_of(b)
        if weights[la] is None:
            pieces[(a, b)] = pieces.get((a, b), 0.0) + v
            continue
        for n, w in weights[la].items():
            x, y = rnodes[n][1], rnodes[n][2]
            near = min(nets[lb].nodes,
                       key=lambda m: (rnodes[m][1] - x) ** 2 + (rnodes[m][2] - y) ** 2)
            pieces[(n, near)] = pieces.get((n, near), 0.0) + v * w
    coupling = [(a, b, v) for (a, b), v in pieces.items() if v > 0]
    return nets, coupling, {"ground_duplicate_F": dup}


def extract_view(corner: str, view: str) -> Parasitics:
    """Draw and extract the pair in one view (reusing an unchanged earlier run)."""
    s = settings(corner, view)
    d = run_dir(corner, view)
    stamp = run_magic(d, s, f"{corner} {view}")
    _check_drawing(stamp, s)
    netlist = d / f"{CELL}.spice"
    ext = read_ext(d / f"{CELL}.ext")
    if ext.substrate is None:
        raise WiresError(f"{d / (CELL + '.ext')}: no substrate line")
    res, gnd, cpl = _split(parse_spice(netlist), ext.substrate)
    magic = _magic_figures(res, gnd, cpl)
    if view == "rcc":
        nets, coupling, extra = _build_rcc(s, d, ext, read_res_ext(d / f"{CELL}.res.ext"),
                                           res, gnd, cpl)
        magic.update(extra)
    else:
        nets, coupling = _build_c_cc(view, s, d, ext, res, gnd, cpl)
    p = Parasitics(corner=corner, view=view, nets=nets, coupling=coupling, magic=magic,
                   settings=s, netlist=netlist, run_dir=d, runtime_s=stamp["runtime_s"],
                   date=stamp["date"], reused=stamp["reused"])
    _write_filtering(p)
    return p


def _write_filtering(p: Parasitics) -> None:
    """§4.2: the view's filtering, beside its netlist."""
    s = p.settings
    lines = [f"view {p.view} corner {p.corner} style {s['style']}",
             f"ext2spice cthresh {s['cthresh']} (fF)", f"ext2spice rthresh {s['rthresh']} (ohm)"]
    if p.view == "rcc":
        lines.append(f"extresist tolerance {s['tolerance']}")
    write_atomic(p.run_dir / "filtering.txt", "\n".join(lines) + "\n")


def same_total_c_misses(totals: dict[str, dict[str, float]], rel: float | None = None) -> list[str]:
    """§4.3: totals maps view -> net -> total C (F); a net whose views differ by more than
    limits.toml [views] same_total_c_rel (relative to the smallest) is a miss."""
    rel = spec.limits()["views"]["same_total_c_rel"] if rel is None else rel
    misses = []
    nets = sorted({n for t in totals.values() for n in t})
    for net in nets:
        per_view = {v: t.get(net) for v, t in totals.items()}
        if any(c is None for c in per_view.values()):
            misses.append(f"net {net}: missing in views "
                          f"{[v for v, c in per_view.items() if c is None]}")
            continue
        lo, hi = min(per_view.values()), max(per_view.values())
        if lo <= 0 or hi - lo > rel * lo:
            misses.append(f"net {net}: total C " + ", ".join(
                f"{v} {c * 1e15:.6g} fF" for v, c in per_view.items())
                + f" differ by more than {rel:.2%}")
    return misses


def extract_pair(corner: str) -> dict[str, Parasitics]:
    """The pair in every view of §4.1; checks §4.3 (same total C per net within 1%)."""
    out = {view: extract_view(corner, view) for view in views()}
    misses = same_total_c_misses({v: {l: p.total_c(l) for l in LINES} for v, p in out.items()})
    if misses:
        raise WiresError("the pair misses obtrace specification §4.3:\n  " + "\n  ".join(misses))
    return out


# ------------------------------------------------------------------------------------------------
# SPEF


def default_net_map() -> dict:
    """Line ends as top-level ports: A near -> a_near (I), A far -> a_far (O), likewise B."""
    out = {}
    for line in LINES:
        out[f"{line}.near"] = (f"{line.lower()}_near", "I")
        out[f"{line}.far"] = (f"{line.lower()}_far", "O")
    return out


def _parse_net_map(net_map: dict, delimiter: str) -> tuple[dict, dict]:
    keys = set(LINES) | {f"{l}.{e}" for l in LINES for e in ENDS}
    for k in net_map:
        if k not in keys:
            raise WiresError(f"net_map key {k!r} is not one of {', '.join(sorted(keys))}")
    names = {}
    for line in LINES:
        name = net_map.get(line, line)
        check_name(name, f"net of line {line}")
        names[line] = name
    if len(set(names.values())) != len(names):
        raise WiresError(f"net_map gives two lines one net name: {names}")
    pins = {}
    for line in LINES:
        for end in ENDS:
            v = net_map.get(f"{line}.{end}")
            if v is None:
                continue
            if not (isinstance(v, (tuple, list)) and len(v) == 2):
                raise WiresError(f"net_map[{line}.{end}] must be (pin, direction), got {v!r}")
            pin, direction = v
            if direction not in ("I", "O", "B"):
                raise WiresError(f"net_map[{line}.{end}]: direction {direction!r} is not I, O or B")
            pins[(line, end)] = (pin, direction, "I" if delimiter in pin else "P")
    used = [p[0] for p in pins.values()]
    if len(set(used)) != len(used):
        raise WiresError(f"net_map names one pin twice: {used}")
    return names, pins


def to_spef(p: Parasitics, net_map: dict | None = None, design: str = CELL) -> Spef:
    """A Spef of one view's parasitics; net_map names nets and line ends (see pair_spef)."""
    net_map = default_net_map() if net_map is None else net_map
    spef = Spef(design=design, date=p.date)
    names, pins = _parse_net_map(net_map, spef.delimiter)
    node_name: dict[str, str] = {}
    end_pins: dict[str, list] = {}
    for line, net in p.nets.items():
        for i, node in enumerate(net.nodes, 1):
            node_name[node] = f"{names[line]}{spef.delimiter}{i}"
        for end in ENDS:
            if (line, end) in pins:
                end_pins.setdefault(net.ends[end], []).append(pins[(line, end)])
    # Name every node first (pins replace the end nodes), then write the nets.
    joins: dict[str, list] = {}
    for line, net in p.nets.items():
        joins[line] = []
        for node in net.nodes:
            pl = end_pins.get(node, [])
            if pl:
                node_name[node] = pl[0][0]
                # Both ends on one node (no R in this view): the second pin is joined to the
                # first by a zero-ohm *RES, the view's "no resistance", so OpenSTA reaches it.
                joins[line] += [(pl[0][0], pin) for pin, _, _ in pl[1:]]
    snets = {}
    for line, net in p.nets.items():
        snet = Net(name=names[line])
        for node in net.nodes:
            for pin, direction, kind in end_pins.get(node, []):
                snet.conns.append(Conn(kind, pin, direction))
                if kind == "P":
                    spef.ports.append(Port(pin, direction))
        for node in net.nodes:
            if net.ground.get(node, 0.0) > 0:
                snet.ground.append(GroundCap(node_name[node], net.ground[node]))
        for a, b, v in p.coupling:
            if a in net.nodes:
                snet.coupling.append(CouplingCap(node_name[a], node_name[b], v))
            elif b in net.nodes:
                snet.coupling.append(CouplingCap(node_name[b], node_name[a], v))
        for a, b, v in net.resistors:
            snet.resistors.append(Resistor(node_name[a], node_name[b], v))
        for a, b in joins[line]:
            snet.resistors.append(Resistor(a, b, 0.0))
        snets[snet.name] = snet
    spef.nets = snets
    return spef


def pair_spef(corner: str, view: str, net_map: dict | None = None) -> Spef:
    """The pair's SPEF model in one view.

    net_map (optional) names things for the path builder: keys "A" / "B" give the lines' net names
    (default "A", "B"); keys "A.near", "A.far", "B.near", "B.far" give (pin, direction) for a line
    end, where pin is "inst:pin" (an *I entry, e.g. ("u1:Y", "O") for a driver, ("u2:B1", "I")
    for a load) or a port name (a *P entry, also listed in *PORTS). An end left out is an internal
    node. Without net_map every end is a port (default_net_map()).
    """
    return to_spef(extract_view(corner, view), net_map)


def spef_path(corner: str, view: str) -> Path:
    return run_dir(corner, view) / f"{CELL}.spef"


def sample_path(corner: str, view: str) -> Path:
    return spec.REPO / "samples" / corner / view / f"{CELL}.spef"


def roundtrip(corner: str, out_dir: Path | None = None) -> dict[str, Path]:
    """§7.3: write each view's SPEF (ends as ports), read it back, hold it to the extraction.

    Writes into build/<corner>/wires/<view>/pair.spef, or out_dir/<view>/pair.spef. Raises SpefError
    on any miss; returns the written paths.
    """
    paths = {}
    for view, p in extract_pair(corner).items():
        path = (Path(out_dir) / view / f"{CELL}.spef") if out_dir else spef_path(corner, view)
        write_spef(to_spef(p), path)
        check_roundtrip(p.totals(), read_spef(path), str(path))
        paths[view] = path
    return paths


def _rel_build(path: Path) -> str:
    try:
        return str(Path(path).relative_to(spec.build_dir()))
    except ValueError:
        return Path(path).name


def coupling_report(corner: str) -> dict:
    """§7.4: total coupling between the lines as Magic reported it and as each SPEF carries it.

    Values in fF. magic_fF: the coupling capacitor(s) in each view's ext2spice netlist (c is made
    from the coupled extraction, so Magic reports coupling there too). spef_fF: the coupling the
    written SPEF carries, summed over the *CAP entries of line A's net (spef_fF_B: of line B's);
    c carries none, having turned it into ground. spef_ground_fF: ground C per net in the SPEF.
    """
    paths = roundtrip(corner)
    ps = extract_pair(corner)
    key = "-".join(LINES)
    out = {"corner": corner, "magic_fF": {}, "spef_fF": {}, "spef_fF_B": {}, "spef_ground_fF": {},
           "spef_in_build_dir": {v: _rel_build(pth) for v, pth in paths.items()}}
    for view, path in paths.items():
        sp = read_spef(path)
        out["magic_fF"][view] = ps[view].magic["coupling_F"].get(key, 0.0) * 1e15
        out["spef_fF"][view] = sp.coupling_between("A", "B") * 1e15
        out["spef_fF_B"][view] = sp.coupling_between("B", "A") * 1e15
        out["spef_ground_fF"][view] = {n: net.ground_c() * 1e15 for n, net in sp.nets.items()}
    return out


def summary(corner: str) -> dict:
    """Figures per view for docs and the report: R, ground C, coupling C, total C, Magic time."""
    out = {}
    for view, p in extract_pair(corner).items():
        out[view] = {
            "r_ohm": {l: p.total_r(l) for l in LINES},
            "ground_fF": {l: p.ground_c(l) * 1e15 for l in LINES},
            "coupling_fF": p.coupling_between(*LINES) * 1e15,
            "total_fF": {l: p.total_c(l) * 1e15 for l in LINES},
            "nodes_per_line": {l: len(p.nets[l].nodes) for l in LINES},
            "magic_netlist": {"ground_fF": {l: v * 1e15 for l, v in p.magic["ground_F"].items()},
                              "coupling_fF": {k: v * 1e15 for k, v in p.magic["coupling_F"].items()},
                              "r_ohm": p.magic["r_ohm"]},
            "magic_runtime_s": p.runtime_s,
            "magic_run_date": p.date,
            "reused": p.reused,
        }
    return out


def write_samples(corner: str) -> dict[str, Path]:
    """samples/<corner>/<view>/pair.spef for every view, line ends as ports; round trip checked."""
    paths = {}
    for view, p in extract_pair(corner).items():
        path = sample_path(corner, view)
        write_spef(to_spef(p), path)
        check_roundtrip(p.totals(), read_spef(path), str(path))
        paths[view] = path
    return paths


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", action="store_true", help="write samples/<corner>/<view>/pair.spef")
    args = ap.parse_args(argv)
    report = {"summary": summary(args.corner), "coupling": coupling_report(args.corner)}
    if args.samples:
        report["samples"] = {v: str(p.relative_to(spec.REPO))
                             for v, p in write_samples(args.corner).items()}
    print(json.dumps(report, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
