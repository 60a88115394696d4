"""The read checks of the obtrace specification, §13: OpenSTA reads a Liberty with no error or
warning, and Yosys maps a small design with it.

opensta_read runs `sta -no_init -no_splash -exit` on templates/opensta_read.tcl: read_liberty, then
a one-cell design whose outputs drive RC nets (templates/opensta_design.spef), timed from every
input to every output under dmp_ceff_elmore and ccs_ceff. ccs_ceff takes the CCS path only on an RC
net with the input slew and the loads inside the vectors' grid, so the slew and the net's
capacitance are placed inside that grid; that is where OpenSTA 3.1.0 stops with "Error: 1700 VDD
not defined in library" when the library maps no VDD (measured). sta exits 0 on warnings: the check
fails on any log line holding "warning" or "error" (any case), on a non-zero exit, and when a report
section or the end marker is missing.

yosys_map runs templates/yosys_map.ys: read_liberty -lib, synth, abc -liberty, on a design made of
the cell's function (templates/yosys_design.v), and passes only when the mapped netlist holds the
checked cell and nothing else. ABC will not map with a library of fewer than 3 cell classes
("Library with only 1 cell classes cannot be used", measured with Yosys 0.69), so three check-only
helper cells (templates/yosys_helper_cells.lib: buffer, inverter, NAND2 at area 1000 and 1 ns) are
given to abc beside the file; any helper in the result fails the check. ABC skips cells with two
outputs and a buffer's function synthesises to a wire, so such cells can't pass this check (the
error says so). Yosys runs, like every tool, through obtrace.tools.run, whose TMPDIR is the run
folder's own `tmp`: abc's Liberty cache stays private to the run, and ABC's command lines stay
short enough that Yosys 0.69 does not miss ABC's end mark (Tool behaviours, Yosys 0.69 and ABC).
"""
from __future__ import annotations

import json
import math
import re
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

from .. import spec
from ..model import Cell
from .. import tools
from ..function import Function, FunctionError
from ..tools import require, run, template, write_atomic
from . import LibertyError
from .reader import read_library

TEMPLATES = Path(__file__).resolve().parent
_BAD = re.compile(r"warning|error", re.I)


class LibertyCheckError(LibertyError):
    """A tool did not read or map the Liberty cleanly; the message holds the log lines."""


def fill(text: str, **values) -> str:
    """Fill @NAME@ placeholders (obtrace.tools.fill)."""
    return tools.fill(text, values)


@contextmanager
def _folder(workdir: Path | None, prefix: str):
    if workdir is not None:
        path = Path(workdir)
        path.mkdir(parents=True, exist_ok=True)
        yield path
    else:
        with tempfile.TemporaryDirectory(prefix=prefix) as d:
            yield Path(d)


def _one_cell(lib_path: Path, cell: str | None) -> Cell:
    lib = read_library(lib_path)
    if cell is None:
        if len(lib.cells) != 1:
            raise LibertyError(f"{lib_path}: {len(lib.cells)} cells; name the one to check")
        return next(iter(lib.cells.values()))
    if cell not in lib.cells:
        raise LibertyError(f"{lib_path}: cell {cell} not found")
    return lib.cells[cell]


def _ports(c: Cell) -> tuple[list[str], list[str]]:
    ins = [p.name for p in c.pins.values() if p.direction == "input"]
    outs = [p.name for p in c.pins.values() if p.direction == "output"]
    if not ins or not outs:
        raise LibertyError(f"cell {c.name}: needs input and output pins to check "
                           f"(inputs {ins}, outputs {outs})")
    return ins, outs


def _geo_mid(lo: float, hi: float) -> float:
    return math.sqrt(lo * hi) if lo > 0 and hi > 0 else 0.5 * (lo + hi)


def _operating_point(c: Cell) -> tuple[float, float]:
    """Input slew (ns) and net capacitance (pF) inside every grid of the cell: the CCS vectors'
    (so ccs_ceff takes the CCS path) and the NLDM tables' (so nothing is extrapolated)."""
    slews, loads = [], []
    for arc in c.arcs:
        for vecs in arc.ccs.values():
            slews.append((min(v.index_1 for v in vecs), max(v.index_1 for v in vecs)))
            loads.append((min(v.index_2 for v in vecs), max(v.index_2 for v in vecs)))
        for t in arc.tables.values():
            slews.append((t.index_1[0], t.index_1[-1]))
            loads.append((t.index_2[0], t.index_2[-1]))
    if not slews:
        raise LibertyError(f"cell {c.name}: no timing tables to check")
    s_lo, s_hi = max(a for a, _ in slews), min(b for _, b in slews)
    c_lo, c_hi = max(a for a, _ in loads), min(b for _, b in loads)
    if not (s_lo < s_hi and c_lo < c_hi):
        raise LibertyError(f"cell {c.name}: the arcs' grids share no slew/load range "
                           f"(slew {s_lo}..{s_hi}, load {c_lo}..{c_hi})")
    return _geo_mid(s_lo, s_hi), _geo_mid(c_lo, c_hi)


def opensta_read(lib_path: Path, cell: str | None = None, workdir: Path | None = None) -> str:
    """OpenSTA reads the Liberty and times the cell under dmp_ceff_elmore and ccs_ceff with no
    warning or error; returns the log. Raises LibertyCheckError with the offending lines.

    The design is built from the file as obtrace's reader reads it; when that reader fails, OpenSTA
    still reads the file alone (so its own messages are in the report) and the check fails."""
    require("sta")
    lib_path = Path(lib_path).resolve()
    try:
        c = _one_cell(lib_path, cell)
        ins, outs = _ports(c)
        reader_error = None
        if not c.arcs:
            raise LibertyCheckError(f"{lib_path.name}: cell {c.name} holds no timing arc: OpenSTA "
                                    "would time nothing (the check can't run)")
        slew, cap = _operating_point(c)
    except LibertyCheckError:
        raise
    except LibertyError as e:
        c, ins, outs, reader_error = None, [], [], str(e)
    top = "obtrace_check"
    with _folder(workdir, "obtrace-sta-") as d:
        if c is None:
            script = fill(template(TEMPLATES, "opensta_read_only.tcl"), LIB=lib_path)
        else:
            decls = "\n".join([f"  input {p};" for p in ins] + [f"  output {p};" for p in outs])
            write_atomic(d / "design.v", fill(
                template(TEMPLATES, "opensta_design.v"), TOP=top, PORTS=", ".join(ins + outs),
                DECLS=decls, CELL=c.name, CONNS=", ".join(f".{p}({p})" for p in ins + outs)))
            cap_ff = cap * 1e3                     # the check's SPEF is in fF and ohm
            dnets = "".join(fill(
                template(TEMPLATES, "opensta_dnet.spef"), NET=o, PIN=o, TOTAL=f"{cap_ff:.6g}",
                C_NEAR=f"{0.3 * cap_ff:.6g}", C_MID=f"{0.3 * cap_ff:.6g}",
                C_FAR=f"{0.4 * cap_ff:.6g}", R_HALF="250") for o in outs)
            ports = "\n".join([f"{p} I" for p in ins] + [f"{p} O" for p in outs])
            write_atomic(d / "design.spef", fill(template(TEMPLATES, "opensta_design.spef"),
                                                 TOP=top, PORTS=ports, DNETS=dnets))
            script = fill(template(TEMPLATES, "opensta_read.tcl"), LIB=lib_path,
                          VERILOG="design.v", TOP=top, SPEF="design.spef",
                          PERIOD=spec.limits()["sdc"]["clock_period_ns"], SLEW=f"{slew:.6g}",
                          INPUTS=" ".join(ins), OUTPUTS=" ".join(outs))
        write_atomic(d / "check.tcl", script)
        proc = run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=d,
                   step=f"read check of {lib_path.name}", log=d / "sta.log", check=False)
    log = proc.stdout
    bad = [ln for ln in log.splitlines() if _BAD.search(ln)]
    problems = []
    if reader_error:
        problems.append(f"obtrace's reader: {reader_error}")
    if bad:
        problems.append("lines with a warning or error:\n  " + "\n  ".join(bad[:20]))
    if proc.returncode != 0:
        problems.append(f"sta exited {proc.returncode}")
    if "obtrace: done" not in log:
        problems.append("the script did not reach its end")
    # one path report a calculator and an input-output pair the library holds an arc for (an arc
    # left out of the library by a gate leaves its pair without a path)
    pairs = {(a.related_pin, a.pin) for a in c.arcs} if c is not None else set()
    want = 2 * len(pairs)
    got = log.count("data arrival time")
    if got < want:
        problems.append(f"{got} of {want} path reports found")
    if problems:
        tail = "\n".join(log.splitlines()[-10:])
        name = c.name if c is not None else "?"
        raise LibertyCheckError(f"OpenSTA check of {lib_path.name} ({name}) failed: "
                                + "; ".join(problems) + f"\nlog tail:\n{tail}")
    return log


# --------------------------------------------------------------------------------------------
# Yosys

def function_to_verilog(func: str) -> str:
    """A Liberty function as a fully parenthesised Verilog expression (obtrace.function)."""
    try:
        return Function(func).verilog()
    except FunctionError as err:
        raise LibertyError(str(err)) from None


def _yosys_mapped(d: Path, lib_path: Path, design: str, top: str, script: str, step: str,
                  what: str, **extra) -> tuple[dict[str, int], str, str]:
    """Write the design and the map script into the run folder d, run Yosys there, and read the
    mapped module: its cells by type, the log and the log's last lines. what names the check in
    an error (the run failed, or wrote no mapped module)."""
    write_atomic(d / "design.v", design)
    shutil.copyfile(TEMPLATES / "templates" / "yosys_helper_cells.lib", d / "helpers.lib")
    write_atomic(d / "map.ys", fill(template(TEMPLATES, script), LIB=lib_path, VERILOG="design.v",
                                    TOP=top, HELPERS="helpers.lib", JSON="mapped.json", **extra))
    proc = run(["yosys", "-q", "-l", "yosys.log", "map.ys"], cwd=d, step=step, check=False)
    log = (d / "yosys.log").read_text() if (d / "yosys.log").is_file() else proc.stdout
    mapped = d / "mapped.json"
    netlist = json.loads(mapped.read_text()) if mapped.is_file() else None
    tail = "\n".join(log.splitlines()[-15:])
    if proc.returncode != 0 or netlist is None:
        raise LibertyCheckError(f"{what} failed: yosys exited {proc.returncode}\nlog tail:\n{tail}")
    mod = netlist.get("modules", {}).get(top)
    if mod is None:
        raise LibertyCheckError(f"{what}: module {top} not in the netlist")
    counts: dict[str, int] = {}
    for inst in mod.get("cells", {}).values():
        counts[inst["type"]] = counts.get(inst["type"], 0) + 1
    return counts, log, tail


def yosys_map(lib_path: Path, cell: str | None = None, workdir: Path | None = None,
              functions: dict[str, str] | None = None) -> dict:
    """Yosys maps a design made of the cell's function(s) with the Liberty; passes when the mapped
    netlist holds that cell only. Returns {'cell', 'cells': {type: count}, 'design', 'warnings'}.

    functions (output pin -> Liberty function) replaces the cell's own functions in the design;
    the verdict is the same (that cell alone), so a function the cell does not implement fails."""
    require("yosys")
    lib_path = Path(lib_path).resolve()
    c = _one_cell(lib_path, cell)
    ins, outs = _ports(c)
    funcs = dict(functions) if functions else {o: c.pins[o].function for o in outs}
    if set(funcs) != set(outs):
        raise LibertyError(f"cell {c.name}: functions given for {sorted(funcs)}, outputs are "
                           f"{outs}")
    missing = [o for o, f in funcs.items() if not f]
    if missing:
        raise LibertyError(f"cell {c.name}: output(s) {missing} have no function to map")
    if len(outs) > 1:
        raise LibertyError(f"cell {c.name}: {len(outs)} outputs; ABC skips cells with more than "
                           f"one output, so Yosys can't map it with abc -liberty")
    assigns = {o: function_to_verilog(f) for o, f in funcs.items()}
    for o, e in assigns.items():
        if e.strip("() ") in ins:
            raise LibertyError(f"cell {c.name}: {o} = {funcs[o]} is a wire after synthesis; "
                               f"there is nothing for abc to map")
    top = "obtrace_check"
    with _folder(workdir, "obtrace-yosys-") as d:
        decls = "\n".join([f"  input {p};" for p in ins] + [f"  output {p};" for p in outs])
        design = fill(template(TEMPLATES, "yosys_design.v"), TOP=top,
                      PORTS=", ".join(ins + outs), DECLS=decls,
                      ASSIGNS="\n".join(f"  assign {o} = {e};" for o, e in assigns.items()))
        counts, log, tail = _yosys_mapped(d, lib_path, design, top, "yosys_map.ys",
                                          f"map check of {lib_path.name}",
                                          f"Yosys check of {lib_path.name} ({c.name})")
    others = {t: n for t, n in counts.items() if t != c.name}
    if not counts.get(c.name) or others:
        raise LibertyCheckError(f"Yosys check of {lib_path.name}: mapped netlist holds {counts}, "
                                f"not {c.name} alone\nlog tail:\n{tail}")
    warnings = [ln for ln in log.splitlines() if "warning" in ln.lower()]
    return {"cell": c.name, "cells": counts, "design": design, "warnings": warnings}


def yosys_map_library(lib_path: Path, workdir: Path | None = None) -> dict:
    """Yosys maps a design that needs every cell of a library: one output a cell, each the cell's
    function of inputs of its own. Passes when the mapped netlist holds only the library's cells,
    every one of them, and Yosys proves it equal to the design (equiv_make, equiv_simple,
    equiv_induct, equiv_status -assert). A design chaining the cells (each output driving the
    next cell's first input) is not used: ABC restructures the chain's one cone and, with
    mux2i_1 and o311ai_2 in it, covered part of it with the check-only helper cells (the merged
    plain library, 2026-12-18). Returns {'cells': {type: count}, 'design', 'warnings'}."""
    require("yosys")
    lib_path = Path(lib_path).resolve()
    lib = read_library(lib_path)
    names = sorted(lib.cells)
    if len(names) < 2:
        raise LibertyError(f"{lib_path}: {len(names)} cell(s); the library check needs two or more "
                           "(yosys_map checks one)")
    ports, decls, assigns = [], [], []
    for k, name in enumerate(names):
        c = lib.cells[name]
        ins, outs = _ports(c)
        if len(outs) != 1 or not c.pins[outs[0]].function:
            raise LibertyError(f"cell {name}: the library check maps cells of one output with a function")
        wires = {}
        for pin in ins:
            port = f"u{k}_{pin.lower()}"
            ports.append(port)
            decls.append(f"  input {port};")
            wires[pin] = port
        out = f"y{k}"
        ports.append(out)
        decls.append(f"  output {out};")
        assigns.append(f"  assign {out} = {Function(c.pins[outs[0]].function).verilog(wires)};")
    top = "obtrace_library_check"
    with _folder(workdir, "obtrace-yosys-") as d:
        design = fill(template(TEMPLATES, "yosys_design.v"), TOP=top, PORTS=", ".join(ports),
                      DECLS="\n".join(decls), ASSIGNS="\n".join(assigns))
        # a mapped netlist that Yosys does not prove equal ends the run with an error
        counts, log, tail = _yosys_mapped(d, lib_path, design, top, "yosys_map_library.ys",
                                          f"library map check of {lib_path.name}",
                                          f"Yosys library check of {lib_path.name}", MAPPED="mapped.v")
    others = {t: n for t, n in counts.items() if t not in lib.cells}
    unused = [n for n in names if not counts.get(n)]
    if others or unused:
        raise LibertyCheckError(f"Yosys library check of {lib_path.name}: mapped netlist holds {counts}"
                                + (f", cells not of the library {sorted(others)}" if others else "")
                                + (f", none of {unused}" if unused else "") + f"\nlog tail:\n{tail}")
    if "Equivalence successfully proven" not in log:
        raise LibertyCheckError(f"Yosys library check of {lib_path.name}: no proof of equivalence in the "
                                f"log\nlog tail:\n{tail}")
    warnings = [ln for ln in log.splitlines() if "warning" in ln.lower()]
    return {"cells": counts, "design": design, "warnings": warnings}


__all__ = ["LibertyCheckError", "opensta_read", "yosys_map", "yosys_map_library", "function_to_verilog", "fill"]
