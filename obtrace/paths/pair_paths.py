"""The paths over the pair (obtrace specification §8): a21oi_1 u1 drives line A of the parallel met1 pair
into input B1 of a second a21oi_1 u2, whose output carries the [sdc] load; line B is held quiet.

Timed in OpenSTA (obtrace.sta.path) from the view's Liberty and the pair's SPEF, and simulated in
ngspice from the view's own cell netlists and the RC of that same SPEF, read back.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit, spec, tools
from ..char import measure
from ..char.characterise import model_lib
from ..char.decks import fmt, supplies
from ..char.runner import Deck, SimError, fill, run_decks
from ..gates.core import Check, GateError, path_check
from ..liberty.reader import read_cell
from ..liberty.select import nldm_scaled, without_vectors
from ..liberty.writer import write_copy
from ..settings import settings
from ..spef.spice import to_subckt
from ..spef.writer import write_spef
from ..sta import path as sta_path
from ..sta.runner import SAME_NS
from ..units import Corner
from ..wires import pair

HERE = Path(__file__).parent
CELL = sta_path.CELL
NET_MAP = {"A": "a", "B": "b", "A.near": ("u1:Y", "O"), "A.far": ("u2:B1", "I"),
           "B.near": ("b_quiet", "I")}
WIRE_PORTS = ["u1:Y", "u2:B1", "b_quiet"]


def paths() -> list[dict]:
    """The fixed list of paths (project.toml [library] paths): name, u1's input, u2's input."""
    return list(settings()["library"]["paths"])


def arcs_needed(path: dict) -> list[str]:
    """The arcs (as obtrace.model.Arc.label gives them) the path times through: u1's and u2's."""
    inputs, output, function = sta_path._cell_io(CELL)
    return [f"{pin}->{output} {sta_path.logic.sensitisation(function, inputs, pin, sta_path.A21OI_TIES[pin])}"
            for pin in (path["u1"], path["u2"])]


def facts(path: dict) -> dict:
    """What a path is built from, for §8.1's terms: its cells (u1 and u2), the wires it crosses,
    whether it starts at a flip-flop's clock and whether it ends at a flip-flop's data pin."""
    return {"cells": [CELL, CELL], "wires": ["pair"], "from_clock": False, "to_data_pin": False}


def workdir(corner: str, view: str, name: str) -> Path:
    return Corner.of(corner).view(view).path_run(name)


def wire_view(view: str) -> str:
    """The wire view a cell view is paired with: the same, or for plain the project's choice."""
    if view in spec.limits()["views"]["extracted"]:
        return view
    return settings()["library"]["plain_wire_view"]


def write_inputs(corner: str, view: str, path: dict) -> dict[str, Path]:
    """Verilog, SDC and the path's SPEF (the pair in the view, line ends named as pins)."""
    net_map = dict(NET_MAP, **{"A.far": (f"u2:{path['u2']}", "I")})
    wd = workdir(corner, view, path["name"])
    wd.mkdir(parents=True, exist_ok=True)
    verilog, sdc = sta_path.write_design(wd, u1_input=path["u1"], u2_input=path["u2"])
    spef = write_spef(pair.pair_spef(corner, wire_view(view), net_map), wd / f"{path['name']}.spef")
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
    cell = read_cell(liberty, CELL, view=view, corner=corner)
    change = {"nldm_scaled": nldm_scaled, "nldm_only": without_vectors}[what]
    return write_copy(change(cell), workdir(corner, view, path["name"]) / what / f"{what}.lib")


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
    net_map = dict(NET_MAP, **{"A.far": (f"u2:{path['u2']}", "I")})
    wire = to_subckt(pair.pair_spef(corner, wire_view(view), net_map), "path_wires",
                     ["u1:Y", f"u2:{path['u2']}", "b_quiet"])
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
            "tramp": fmt(tramp), "cell": CELL, "wire": "path_wires",
            "u1_nodes": _nodes(CELL, path["u1"], f"in{k}", f"a_drv{k}", sta_path.A21OI_TIES[path["u1"]]),
            "wire_nodes": f"a_drv{k} a_load{k} VGND",
            "u2_nodes": _nodes(CELL, path["u2"], f"a_load{k}", f"out{k}", sta_path.A21OI_TIES[path["u2"]]),
            "c_out": fmt(sdc["output_load_pf"] * cs),
        }))
        vectors += [f"v(in{k})", f"v(a_drv{k})", f"v(a_load{k})", f"v(out{k})"]
    pins = kit.cell_pins(CELL)
    values = {
        "path": path["name"], "view": view, "corner": corner, "model_lib": str(model_lib()),
        "section": c["section"], "includes": f'.include "{Path(netlist).resolve()}"',
        "wires": wire, "temperature": fmt(c["temperature"]),
        "supplies": supplies(pins.pg_pins, vdd), "copies": "\n".join(copies),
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
            # a21oi_1 inverts: in rise -> a fall -> out rise
            e_a = "fall" if edge == "rise" else "rise"
            e_out = edge
            try:
                t_in = measure.crossing(t, w[f"v(in{k})"], th[f"input_threshold_pct_{edge}"] / 100 * vdd, edge == "rise")
                arr = {}
                for node, e in ((f"a_drv{k}", e_a), (f"a_load{k}", e_a), (f"out{k}", e_out)):
                    level = th[f"output_threshold_pct_{e}"] / 100 * vdd
                    arr[node.rstrip("0123456789")] = (measure.crossing(t, w[f"v({node})"], level, e == "rise") - t_in) / ts
            except ValueError as err:
                raise SimError(f"path {path['name']}, view {view}, in {edge}: {err}") from None
            out[edge] = {"total_ns": arr["out"], "u1/Y_ns": arr["a_drv"], f"u2/{path['u2']}_ns": arr["a_load"]}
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
    nldm_calc = settings()["paths"]["nldm_calculator"]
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
