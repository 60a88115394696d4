"""The paths over the pair (obtrace specification §8): a cell u1 drives line A of the parallel met1
pair into one input of a cell u2, whose output carries the [sdc] load; line B is held quiet. Each
path's cells, inputs and side-input states are its entry of project.toml [[paths]] (paths()).

Timed in OpenSTA (obtrace.sta.path) from the view's Liberty and the pair's SPEF, and simulated in
ngspice from the view's own cell netlists and the RC of that same SPEF, read back.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit, spec, tools
from ..char import measure
from ..char.characterise import model_lib
from ..char.decks import fmt, supplies
from ..char.runner import Deck, SimError, fill, run_decks
from ..gates.core import Check, GateError, path_check
from ..liberty.reader import read_library
from ..liberty.select import nldm_scaled, without_vectors
from ..liberty.writer import write_copy, write_library
from ..settings import settings
from ..spef.spice import to_subckt
from ..spef.writer import write_spef
from ..sta import path as sta_path
from ..sta.runner import SAME_NS, StaError
from ..units import Corner
from ..wires import pair

HERE = Path(__file__).parent
WIRES = ("pair",)                # the wires a path of this module crosses
REQUIRED = ("name", "wire", "u1_cell", "u1_input", "u2_cell", "u2_input")
OPTIONAL = ("u1_state", "u2_state")
_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class PathsError(RuntimeError):
    """An entry of project.toml [[paths]] is missing, garbled or names what the kit lacks."""


def read_paths(entries) -> list[dict]:
    """Each entry of project.toml [[paths]] checked, with the side-input state of u1 and u2 filled
    in: name, wire, u1_cell, u1_input, u1_state, u2_cell, u2_input, u2_state. A state given is
    checked against the cell's function (the kit's reference Liberty); one left out is the first
    that sensitises the input (obtrace.sta.path.side_state). Raises PathsError, one line naming
    the entry and the item."""
    if not isinstance(entries, list) or not entries:
        raise PathsError("project.toml [[paths]]: no path entries")
    out, seen = [], set()
    for k, entry in enumerate(entries, 1):
        where = f"project.toml [[paths]] entry {k}"
        if not isinstance(entry, dict):
            raise PathsError(f"{where}: not a table")
        name = entry.get("name")
        if isinstance(name, str) and name:
            where += f" ({name})"
        missing = [key for key in REQUIRED if key not in entry]
        if missing:
            raise PathsError(f"{where}: {missing[0]} missing")
        stray = sorted(set(entry) - set(REQUIRED) - set(OPTIONAL))
        if stray:
            raise PathsError(f"{where}: {stray[0]} is not a path item "
                             f"(items: {', '.join(REQUIRED + OPTIONAL)})")
        for key in REQUIRED:
            if not isinstance(entry[key], str) or not entry[key]:
                raise PathsError(f"{where}: {key} must be a non-empty string, got {entry[key]!r}")
        if not _NAME.fullmatch(name):
            raise PathsError(f"{where}: name {name!r}: letters, digits and _ only, a letter first")
        if name in seen:
            raise PathsError(f"{where}: name {name!r} is given to an earlier entry too")
        seen.add(name)
        if entry["wire"] not in WIRES:
            raise PathsError(f"{where}: wire {entry['wire']!r}: a path here crosses "
                             f"{' or '.join(WIRES)}")
        path = {"name": name, "wire": entry["wire"]}
        for u in (sta_path.U1, sta_path.U2):
            cell, pin, state = entry[f"{u}_cell"], entry[f"{u}_input"], entry.get(f"{u}_state")
            try:
                inputs, _, _ = sta_path.cell_io(cell)
            except StaError as err:
                raise PathsError(f"{where}: {u}_cell {cell!r}: {err}") from None
            if pin not in inputs:
                raise PathsError(f"{where}: {u}_input {pin!r}: {cell} has no input {pin} "
                                 f"(inputs {', '.join(inputs)})")
            if state is not None:
                if not isinstance(state, dict):
                    raise PathsError(f"{where}: {u}_state must be a table of input = 0 or 1, "
                                     f"got {state!r}")
                bad = [(p, v) for p, v in state.items() if isinstance(v, bool) or v not in (0, 1)]
                if bad:
                    raise PathsError(f"{where}: {u}_state {bad[0][0]} = {bad[0][1]!r}: must be 0 or 1")
            try:
                state, _ = sta_path.side_state(cell, pin, state)
            except StaError as err:
                item = f"{u}_input {pin!r}" if state is None else f"{u}_state"
                raise PathsError(f"{where}: {item}: {err}") from None
            path.update({f"{u}_cell": cell, f"{u}_input": pin, f"{u}_state": state})
        out.append(path)
    return out


def paths() -> list[dict]:
    """The fixed list of paths (project.toml [[paths]], read_paths)."""
    return read_paths(settings().get("paths"))


def describe(path: dict) -> str:
    """One line naming the path's design: each cell, its input and the state of the others."""
    def cell(u: str) -> str:
        state = ", ".join(f"{p} = {v}" for p, v in path[f"{u}_state"].items())
        return f"{path[f'{u}_cell']} {u}, input {path[f'{u}_input']} ({state})"
    return f"{path['name']}: {cell(sta_path.U1)}, line A of the {path['wire']}, {cell(sta_path.U2)}"


def _output(path: dict, u: str) -> str:
    return sta_path.cell_io(path[f"{u}_cell"])[1]


def net_map(path: dict) -> dict:
    """The SPEF net map of the path (obtrace.wires.pair.pair_spef): line A from u1's output pin to
    u2's input, line B from port b_quiet, its far end an internal node."""
    a, b = sta_path.PAIR_NETS
    return {"A": a, "B": b,
            "A.near": (f"{sta_path.U1}:{_output(path, sta_path.U1)}", "O"),
            "A.far": (f"{sta_path.U2}:{path['u2_input']}", "I"),
            "B.near": (sta_path.QUIET, "I")}


def wire_ports(path: dict) -> list[str]:
    """The ports of the pair's subcircuit in the ngspice deck: line A's two ends, line B's near end."""
    m = net_map(path)
    return [m["A.near"][0], m["A.far"][0], m["B.near"][0]]


def arcs_needed(path: dict) -> list[str]:
    """The arcs (as obtrace.model.Arc.label gives them) the path times through: u1's and u2's."""
    out = []
    for u in (sta_path.U1, sta_path.U2):
        cell, pin = path[f"{u}_cell"], path[f"{u}_input"]
        _, sense = sta_path.side_state(cell, pin, path[f"{u}_state"])
        out.append(f"{pin}->{_output(path, u)} {sense}")
    return out


def facts(path: dict) -> dict:
    """What a path is built from, for §8.1's terms: its cells (u1 and u2), the wires it crosses,
    whether it starts at a flip-flop's clock and whether it ends at a flip-flop's data pin."""
    return {"cells": [path["u1_cell"], path["u2_cell"]], "wires": [path["wire"]],
            "from_clock": False, "to_data_pin": False}


def workdir(corner: str, view: str, name: str) -> Path:
    return Corner.of(corner).view(view).path_run(name)


def wire_view(view: str) -> str:
    """The wire view a cell view is paired with: the same, or for plain the project's choice."""
    if view in spec.limits()["views"]["extracted"]:
        return view
    return settings()["library"]["plain_wire_view"]


def write_inputs(corner: str, view: str, path: dict) -> dict[str, Path]:
    """Verilog, SDC and the path's SPEF (the pair in the view, line ends named as pins)."""
    wd = workdir(corner, view, path["name"])
    wd.mkdir(parents=True, exist_ok=True)
    verilog, sdc = sta_path.write_design(
        wd, u1_cell=path["u1_cell"], u1_input=path["u1_input"], u2_cell=path["u2_cell"],
        u2_input=path["u2_input"], u1_ties=path["u1_state"], u2_ties=path["u2_state"])
    spef = write_spef(pair.pair_spef(corner, wire_view(view), net_map(path)),
                      wd / f"{path['name']}.spef")
    return {"verilog": verilog, "sdc": sdc, "spef": spef}


def sta_time(corner: str, view: str, path: dict, liberty: Path, inputs: dict[str, Path],
             sub: str = "", calculator: str | None = None) -> dict:
    wd = workdir(corner, view, path["name"]) / sub if sub else workdir(corner, view, path["name"])
    return sta_path.time_path(liberty, inputs["verilog"], inputs["spef"], inputs["sdc"], wd,
                              calculator=calculator)


def library_copy(liberty: Path, corner: str, view: str, path: dict, what: str) -> Path:
    """A copy of the library for a second OpenSTA run of the path: "nldm_scaled", every NLDM
    table scaled (the proof of which model timed each stage, liberty.select.nldm_scaled), or
    "nldm_only", without the output current vectors (the NLDM figure)."""
    names = list(dict.fromkeys([path["u1_cell"], path["u2_cell"]]))
    lib = read_library(liberty, names, view=view, corner=corner)
    change = {"nldm_scaled": nldm_scaled, "nldm_only": without_vectors}[what]
    out = workdir(corner, view, path["name"]) / what / f"{what}.lib"
    if len(names) == 1:
        return write_copy(change(lib.cells[names[0]]), out)
    return write_library([change(lib.cells[n]) for n in names], out)


def stage_models(stages: list[dict], scaled: list[dict]) -> list[dict]:
    """Each stage with the model OpenSTA timed it from: a cell stage whose delay and slew did not
    move when every NLDM table was scaled was timed from the output_current vectors, one that
    moved from NLDM; a net stage is the wire's own (its delay from the RC and the driver's slew)."""
    if [(a["from"], a["to"], a["kind"]) for a in stages] != [(b["from"], b["to"], b["kind"]) for b in scaled]:
        raise GateError("the path's stages differ between the library and its NLDM-scaled copy")
    out = []
    for a, b in zip(stages, scaled):
        if a["kind"] != "cell":
            model = "net"
        elif abs(a["delay_ns"] - b["delay_ns"]) <= SAME_NS and abs(a["slew_ns"] - b["slew_ns"]) <= SAME_NS:
            model = "output_current"
        else:
            model = "NLDM"
        out.append({**a, "timed_from": model})
    return out


def _nodes(cell: str, switching: str, node_in: str, node_out: str, ties: dict[str, int]) -> str:
    pins = kit.cell_pins(cell)
    out = []
    for port in pins.ports:
        if port == switching:
            out.append(node_in)
        elif port in pins.outputs:
            out.append(node_out)
        elif port in ties:
            out.append("VPWR" if ties[port] else "VGND")
        elif port in pins.pg_pins:
            out.append(port)
        else:
            raise SimError(f"input {port} of {cell} is neither driven nor tied")
    return " ".join(out)


def _through(edge: str, sense: str) -> str:
    """The output edge of an arc of this sense for an input edge."""
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise SimError(f"arc sense {sense!r} is neither positive_unate nor negative_unate")


def spice_time(corner: str, view: str, path: dict, netlist: Path) -> dict:
    """ngspice delay of the path for each edge at `in`: total and per node (ns).

    The wires' RC is the extraction's own (the pair's parasitics in the view), emitted straight
    to SPICE; it does not pass through the SPEF writer and reader, so a fault in the SPEF that
    OpenSTA reads shows as a difference between the two (obtrace specification §11, F1, F4)."""
    c = spec.corner(corner)
    header = kit.ref_header(corner)
    ts, cs = header.time_scale(), header.cap_scale()
    th = header.thresholds
    vdd = float(c["vpwr"])
    sdc = spec.limits()["sdc"]
    cfg = settings()["char"]
    wire = to_subckt(pair.pair_spef(corner, wire_view(view), net_map(path)), "path_wires",
                     wire_ports(path))
    u1, u2 = sta_path.U1, sta_path.U2
    senses = {u: sta_path.side_state(path[f"{u}_cell"], path[f"{u}_input"], path[f"{u}_state"])[1]
              for u in (u1, u2)}
    copy_t = template_text("path_copy.sp")
    t0 = 2 * float(cfg["t0_ns"]) * 1e-9
    copies, vectors, ramps = [], [], {}
    for k, edge in enumerate(("rise", "fall")):
        lo, hi = th[f"slew_lower_threshold_pct_{edge}"], th[f"slew_upper_threshold_pct_{edge}"]
        tramp = sdc["input_transition_ns"] * ts * header.slew_derate / ((hi - lo) / 100.0)
        ramps[edge] = tramp
        v_from, v_to = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        copies.append(fill(copy_t, {
            "k": k, "edge": edge, "v_from": fmt(v_from), "v_to": fmt(v_to), "t0": fmt(t0),
            "tramp": fmt(tramp), "u1_cell": path["u1_cell"], "u2_cell": path["u2_cell"],
            "wire": "path_wires",
            "u1_nodes": _nodes(path["u1_cell"], path["u1_input"], f"in{k}", f"a_drv{k}", path["u1_state"]),
            "wire_nodes": f"a_drv{k} a_load{k} VGND",
            "u2_nodes": _nodes(path["u2_cell"], path["u2_input"], f"a_load{k}", f"out{k}", path["u2_state"]),
            "c_out": fmt(sdc["output_load_pf"] * cs),
        }))
        vectors += [f"v(in{k})", f"v(a_drv{k})", f"v(a_load{k})", f"v(out{k})"]
    pg_pins = {**kit.cell_pins(path["u1_cell"]).pg_pins, **kit.cell_pins(path["u2_cell"]).pg_pins}
    values = {
        "path": path["name"], "view": view, "corner": corner, "model_lib": str(model_lib()),
        "section": c["section"], "includes": f'.include "{Path(netlist).resolve()}"',
        "wires": wire, "temperature": fmt(c["temperature"]),
        "supplies": supplies(pg_pins, vdd), "copies": "\n".join(copies),
        "tstep": fmt(float(cfg["tstep_ps"]) * 1e-12),
        "tstop": fmt(t0 + max(ramps.values()) + 2 * float(cfg["settle_ns"]) * 1e-9),
        "vectors": " ".join(vectors),
    }
    text = fill(template_text("path.sp"), values)

    def reduce(folder: Path) -> dict:
        w = measure.read_wave(folder / "wave.txt", f"path {path['name']} {view}")
        t = w["time"]
        out = {}
        for k, edge in enumerate(("rise", "fall")):
            # each cell's arc keeps the edge (positive_unate) or inverts it (negative_unate)
            e_a = _through(edge, senses[u1])
            e_out = _through(e_a, senses[u2])
            try:
                t_in = measure.crossing(t, w[f"v(in{k})"], th[f"input_threshold_pct_{edge}"] / 100 * vdd, edge == "rise")
                arr = {}
                for node, e in ((f"a_drv{k}", e_a), (f"a_load{k}", e_a), (f"out{k}", e_out)):
                    level = th[f"output_threshold_pct_{e}"] / 100 * vdd
                    arr[node.rstrip("0123456789")] = (measure.crossing(t, w[f"v({node})"], level, e == "rise") - t_in) / ts
            except ValueError as err:
                raise SimError(f"path {path['name']}, view {view}, in {edge}: {err}") from None
            out[edge] = {"total_ns": arr["out"], f"{u1}/{_output(path, u1)}_ns": arr["a_drv"],
                         f"{u2}/{path['u2_input']}_ns": arr["a_load"]}
        return out

    deck = Deck(name=f"{path['name']}-{view}", text=text, includes=[Path(netlist)], reduce=reduce,
                code=[Path(__file__), Path(measure.__file__)],
                note=f"path {path['name']} in view {view}")
    res = run_decks([deck], Corner.of(corner).view(view).path_decks, label=f"path {view}")
    return {k: v for k, v in res[deck.name].items() if not k.startswith("_")}


def template_text(name: str) -> str:
    return tools.template(HERE, name)


def check(corner: str, view: str, path: dict, liberty: Path, netlist: Path) -> tuple[list[Check], dict]:
    """§9.3 on one path in one view: OpenSTA against ngspice for each edge at `in`."""
    inputs = write_inputs(corner, view, path)
    sta = sta_time(corner, view, path, liberty, inputs)
    scaled = sta_time(corner, view, path, library_copy(liberty, corner, view, path, "nldm_scaled"),
                      inputs, "nldm_scaled")
    nldm_calc = settings()["path_timing"]["nldm_calculator"]
    nldm = sta_time(corner, view, path, library_copy(liberty, corner, view, path, "nldm_only"),
                    inputs, "nldm_only", calculator=nldm_calc)
    sim = spice_time(corner, view, path, netlist)
    checks, figures = [], {}
    for edge in ("rise", "fall"):
        item = f"path {path['name']}, view {view}, in {edge}"
        checks.append(path_check(item, sta[edge]["total_ns"], sim[edge]["total_ns"]))
        figures[edge] = {"sta_ns": sta[edge]["total_ns"], "spice_ns": sim[edge]["total_ns"],
                         "nldm_ns": nldm[edge]["total_ns"], "nldm_calculator": nldm_calc,
                         "spice_nodes": sim[edge],
                         "sta_stages": stage_models(sta[edge]["stages"], scaled[edge]["stages"]),
                         "nldm_stages": nldm[edge]["stages"]}
    return checks, {"figures": figures, "inputs": {k: str(v) for k, v in inputs.items()}}
