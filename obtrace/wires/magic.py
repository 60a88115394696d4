"""Magic runs of the wires stage and the reading of what they write (obtrace spec §4.1, §7.2).

A run is one folder: the templates copied in, run.tcl setting the array obt and sourcing them,
Magic's outputs (<cell>.mag, .ext, .res.ext for rcc, .spice) and magic.log. stamp.json, written
last, holds the hash of the inputs (template texts, settings, the kit's magicrc and tech file);
a run whose stamp matches is reused, not rerun.

Read here: the ext2spice netlist (elements with SI suffixes, R in ohm), the .ext file (substrate
name, per-node ground capacitance, coupling capacitance) and the .res.ext file (extresist's
sub-nodes with their capacitance and position, and its resistors).
"""
from __future__ import annotations

import hashlib
import json
import re
import shutil
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from .. import kit
from ..tools import run, template, write_atomic
from ..netlist import NetlistError, parse_value
from .parasitics import WiresError

PACKAGE = Path(__file__).resolve().parent
TEMPLATES = ("pair.tcl", "extract.tcl")

def _tcl_array(settings: dict) -> str:
    items = []
    for key, value in settings.items():
        if isinstance(value, (list, tuple)):
            value = "{" + " ".join(str(v) for v in value) + "}"
        items.append(f"{key} {value}")
    return "array set obt {\n    " + "\n    ".join(items) + "\n}\n"


def run_magic(run_dir: Path, settings: dict, label: str) -> dict:
    """Run the wires templates with settings in run_dir, or reuse a matching earlier run.

    Returns the stamp: key, runtime_s, date, magic (version line), geometry, drc, reused.
    """
    run_dir = Path(run_dir)
    texts = {name: template(PACKAGE, name) for name in TEMPLATES}
    script = ("# written by obtrace.wires: drawing and extraction of one view\n"
              + _tcl_array(settings)
              + "".join(f"source {name}\n" for name in TEMPLATES)
              + "quit -noprompt\n")
    h = hashlib.sha256()
    for name in TEMPLATES:
        h.update(texts[name].encode())
    h.update(script.encode())
    h.update(json.dumps(settings, sort_keys=True).encode())
    for path in (kit.magicrc(), kit.magic_tech()):
        h.update(path.read_bytes())
    key = h.hexdigest()
    cell = settings["cell"]
    outputs = [f"{cell}.ext", f"{cell}.spice"] + ([f"{cell}.res.ext"] if settings["view"] == "rcc" else [])
    stamp_path = run_dir / "stamp.json"
    if stamp_path.is_file():
        try:
            stamp = json.loads(stamp_path.read_text())
        except json.JSONDecodeError:
            stamp = {}
        if stamp.get("key") == key and all((run_dir / o).is_file() for o in outputs):
            stamp["reused"] = True
            print(f"wires {label}: reusing Magic run in {run_dir} (inputs unchanged)",
                  file=sys.stderr, flush=True)
            return stamp
    # A fresh run: clear what an earlier run left, then write the inputs.
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    for name, text in texts.items():
        write_atomic(run_dir / name, text)
    write_atomic(run_dir / "run.tcl", script)
    print(f"wires {label}: running Magic in {run_dir}", file=sys.stderr, flush=True)
    t0 = time.monotonic()
    proc = run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "run.tcl"],
               cwd=run_dir, step=f"wires {label}", log=run_dir / "magic.log", stdin="")
    runtime = time.monotonic() - t0
    log = proc.stdout
    if "OBTRACE done" not in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise WiresError(f"Magic did not finish the wires script in {run_dir} "
                         f"(no 'OBTRACE done'):\n{tail}")
    for o in outputs:
        if not (run_dir / o).is_file():
            raise WiresError(f"Magic wrote no {o} in {run_dir}")
    geometry = {}
    for m in re.finditer(r"^OBTRACE line (\S+) (\S+) (\S+) (\S+) (\S+)$", log, re.M):
        geometry[m.group(1)] = [float(m.group(i)) for i in range(2, 6)]
    drc = re.search(r"^OBTRACE drc (\S+)$", log, re.M)
    version = re.search(r"^Magic .*revision \S+", log, re.M)
    stamp = {
        "key": key,
        "runtime_s": round(runtime, 3),
        "date": datetime.now(timezone.utc).strftime("%a %b %d %H:%M:%S %Y"),
        "magic": version.group(0) if version else "unknown",
        "geometry_um": geometry,
        "drc_count": int(drc.group(1)) if drc and drc.group(1).isdigit() else None,
        "settings": settings,
    }
    write_atomic(stamp_path, json.dumps(stamp, indent=1) + "\n")
    stamp["reused"] = False
    print(f"wires {label}: Magic took {runtime:.2f} s", file=sys.stderr, flush=True)
    return stamp


def parse_spice(path: Path) -> list[tuple[str, str, str, float]]:
    """R and C elements of an ext2spice netlist: (name, node, node, value in ohm or F)."""
    elements = []
    for lineno, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        kind = tokens[0][0].upper()
        if kind in "RC" and len(tokens) >= 4:
            try:
                elements.append((tokens[0], tokens[1], tokens[2], parse_value(tokens[3])))
            except NetlistError as err:
                raise WiresError(f"{path}:{lineno}: {err}") from None
        elif tokens[0].lower() in (".end", ".ends") or tokens[0].lower().startswith(".subckt"):
            continue
        else:
            raise WiresError(f"{path}:{lineno}: wire netlist line not understood: {raw.strip()!r}")
    return elements
