"""Running Magic on a filled-in template, and reading the .ext and .res.ext files it writes.

Units (Magic's ext(5) format, re-read on this machine's output): the header line
`scale rscale cscale lscale` gives capacitance in attofarads once multiplied by cscale;
`node` lines carry the node's capacitance to the substrate in field 4, `substrate` names the
substrate node, `cap` lines are coupling capacitors between two nodes. In the .res.ext written by
extresist, `rnode "name" 0 C x y 0` lines carry the capacitance extresist spread over a net's
sub-nodes, in the same unit, and `killnode` names a net that extresist replaced by sub-nodes.
"""
from __future__ import annotations

import re
import shlex
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import kit, spec, tools, units

PACKAGE = Path(__file__).resolve().parent


class ExtractError(RuntimeError):
    """An extraction failed; the message names the cell and the view."""


def script_text(view_template: str) -> str:
    """A view's Magic script before filling: load_cell.tcl, then the view's own template."""
    return tools.template(PACKAGE, "load_cell.tcl") + tools.template(PACKAGE, view_template)


def fill(view_template: str, values: dict[str, str]) -> str:
    """A view's Magic script with every @NAME@ replaced (obtrace.tools.fill)."""
    return tools.fill(script_text(view_template), values, f"load_cell.tcl + {view_template}")


@lru_cache(maxsize=1)
def version() -> str:
    """Magic's version as `magic --version` prints it (e.g. 8.3.629)."""
    proc = tools.run(["magic", "--version"], cwd=units.build_tools("magic-version"),
                     step="version", check=False)
    text = proc.stdout.strip()
    if proc.returncode != 0 or not re.match(r"^\d+\.\d+", text):
        raise tools.ToolError(f"magic --version gave {text!r}")
    return text.splitlines()[0].strip()


def run(script: str, run_dir: Path, cell: str, view: str, name: str = "extract") -> float:
    """Write script into run_dir, run Magic on it in batch there; return the wall time in s.

    Magic exits 0 after most failures, so the log is read: an OBTRACE-ERROR line (written by the
    templates), a missing OBTRACE-DONE line or a crash is an ExtractError naming cell and view.
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = tools.write_atomic(run_dir / f"{name}.tcl", script)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), tcl.name]
    start = time.monotonic()
    proc = tools.run(cmd, cwd=run_dir, step=f"{name} of {cell} view {view}", log=run_dir / f"{name}.log",
                     stdin="", check=False)
    seconds = time.monotonic() - start
    errors = [ln.split("OBTRACE-ERROR:", 1)[1].strip() for ln in proc.stdout.splitlines()
              if "OBTRACE-ERROR:" in ln]
    if errors:
        raise ExtractError(f"cell {cell} view {view}: Magic: {errors[0]} (log {run_dir / (name + '.log')})")
    if proc.returncode != 0 or "OBTRACE-DONE" not in proc.stdout:
        tail = "\n".join(proc.stdout.splitlines()[-10:])
        raise ExtractError(f"cell {cell} view {view}: Magic ended (exit {proc.returncode}) before "
                           f"finishing {tcl}:\n{tail}")
    return seconds


# --------------------------------------------------------------------------------------------
# .ext and .res.ext


@dataclass
class ExtFile:
    path: Path
    style: str
    version: str
    cscale: float                                   # attofarads per .ext capacitance unit
    substrate: str | None
    ground: dict[str, float] = field(default_factory=dict)             # F to the substrate, per node
    coupling: list[tuple[str, str, float]] = field(default_factory=list)  # F
    ports: list[str] = field(default_factory=list)
    devices: int = 0


def _tokens(line: str, path: Path, number: int) -> list[str]:
    try:
        return shlex.split(line, posix=True)
    except ValueError as err:
        raise ExtractError(f"{path}:{number}: can't read line ({err}): {line!r}") from None


def read_ext(path: Path) -> ExtFile:
    """Read the parts of a flat cell's .ext file that the views need."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"Magic output missing: {path}")
    style = ver = None
    cscale = None
    ext = ExtFile(path, "", "", 1.0, None)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        tok = _tokens(line, path, number)
        key = tok[0]
        try:
            if key == "style":
                style = tok[1]
            elif key == "version":
                ver = tok[1]
            elif key == "scale":
                cscale = float(tok[2])
            elif key in ("node", "substrate"):
                if cscale is None:
                    raise ExtractError(f"{path}:{number}: {key} line before the scale line")
                ext.ground[tok[1]] = ext.ground.get(tok[1], 0.0) + float(tok[3]) * cscale * 1e-18
                if key == "substrate":
                    ext.substrate = tok[1]
            elif key == "cap":
                if cscale is None:
                    raise ExtractError(f"{path}:{number}: cap line before the scale line")
                ext.coupling.append((tok[1], tok[2], float(tok[3]) * cscale * 1e-18))
            elif key == "port":
                if tok[1] not in ext.ports:
                    ext.ports.append(tok[1])
            elif key in ("device", "fet"):
                ext.devices += 1
            elif key in ("use", "merge", "equiv", "subcap"):
                raise ExtractError(f"{path}:{number}: '{key}' line: obtrace reads flat cells only")
        except (IndexError, ValueError) as err:
            raise ExtractError(f"{path}:{number}: can't read {key} line ({err}): {line!r}") from None
    if style is None or cscale is None:
        raise ExtractError(f"{path}: no style or scale line (not a Magic .ext file?)")
    ext.style, ext.version, ext.cscale = style, ver or "", cscale
    return ext


@dataclass
class ResExtFile:
    path: Path
    rnodes: list[tuple[str, float]]     # (sub-node name, F spread onto it), in file order
    killed: list[str]                    # nets extresist replaced by sub-nodes
    positions: dict[str, tuple[float, float]] = field(default_factory=dict)  # sub-node (x, y)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)    # (node, node, ohm)


def read_res_ext(path: Path, cscale: float | None = None) -> ResExtFile:
    """Read extresist's .res.ext: sub-nodes with their capacitance and position, resistors, and
    the nets it replaced. cscale is the .ext file's unless the file has its own scale line."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"Magic output missing: {path}")
    out = ResExtFile(path, [], [])
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        tok = _tokens(line, path, number)
        try:
            if tok[0] == "scale":
                cscale = float(tok[2])
            elif tok[0] == "rnode":
                if cscale is None:
                    raise ExtractError(f"{path}:{number}: rnode line with no capacitance scale")
                out.rnodes.append((tok[1], float(tok[3]) * cscale * 1e-18))
                out.positions[tok[1]] = (float(tok[4]), float(tok[5]))
            elif tok[0] == "resist":
                out.resistors.append((tok[1], tok[2], float(tok[3])))
            elif tok[0] == "killnode":
                out.killed.append(tok[1])
            elif tok[0] not in ("device", "fet"):       # devices are read from the netlist
                raise ExtractError(f"{path}:{number}: line not understood: {line!r}")
        except (IndexError, ValueError) as err:
            raise ExtractError(f"{path}:{number}: can't read {tok[0]} line ({err}): {line!r}") from None
    return out
