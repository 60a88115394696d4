"""The unmet list (obtrace specification §12), computed from limits.toml and the run's results.

Every cell, view, corner, arc kind, path, wire, format, gate, fault and later-edition item of the
specification that is not built, and every measured miss with its error. Nothing here is typed in:
what is built is read from the results of the main job (build/<corner>/library.json) and from the
records the planted-fault tests write (build/faults/<id>.json, for the patch as it is now).
"""
from __future__ import annotations

import json
from pathlib import Path

from . import spec
from .settings import settings
from . import units
from .units import Corner

PATCHES = spec.REPO / "tests" / "patches"


class UnmetError(RuntimeError):
    """The unmet list can't be computed: the run's results are missing or incomplete."""


def load_results(corners: list[str]) -> dict[str, dict]:
    out = {}
    for c in corners:
        path = Corner.of(c).results
        if path.is_file():
            out[c] = json.loads(path.read_text())
    return out


def fault_dir() -> Path:
    """Where each planted fault's test writes its record (tests/test_faults.py)."""
    return units.faults()


def fault_records() -> dict[str, dict]:
    """Per fault of limits.toml [faults] ids, the record its test wrote, if the record is for the
    patch as it is now (a record of an older patch counts for nothing)."""
    import hashlib
    out = {}
    for f in spec.limits()["faults"]["ids"]:
        rec_path = fault_dir() / f"{f}.json"
        patches = sorted(PATCHES.glob(f"{f}-*.patch"))
        if not rec_path.is_file() or len(patches) != 1:
            continue
        try:
            rec = json.loads(rec_path.read_text())
        except json.JSONDecodeError:
            raise UnmetError(f"{rec_path}: not a JSON record") from None
        if rec.get("patch_sha256") == hashlib.sha256(patches[0].read_bytes()).hexdigest():
            out[f] = rec
    return out


def built_faults() -> set[str]:
    """The faults that exist as a patch and whose test ran and caught them (§11)."""
    return {f for f, rec in fault_records().items() if rec.get("caught") is True}


def rows(results: dict[str, dict] | None = None) -> list[str]:
    lim = spec.limits()
    corners = list(lim["corners"])
    results = load_results(corners) if results is None else results
    if not results:
        raise UnmetError("no run results (build/<corner>/library.json): run `make` first")
    try:
        return _rows(lim, corners, results)
    except KeyError as err:
        raise UnmetError(f"the run's results lack the key {err}: can't tell what is met") from None


def _pairs(results: dict[str, dict]) -> list[tuple[str, dict]]:
    """(corner, one cell's results) for every cell of every corner's results (units.Corner.results
    holds its cells under "cells"; a single cell's results stand for themselves)."""
    from .stages import cell_view

    out = []
    for c, full in results.items():
        if "cells" in full:
            out += [(c, cell_view(full, cell)) for cell in full["cells"]]
        else:
            out.append((c, full))
    return out


def _rows(lim: dict, corners: list[str], results: dict[str, dict]) -> list[str]:
    out: list[str] = []
    pairs = _pairs(results)
    cells_built = {r["cell"] for _, r in pairs}
    for name in lim["cells"]["names"]:
        if name not in cells_built:
            out.append(f"cell {name}: not built")
    for name in lim["ci"]["sample_cells"]:
        if name not in cells_built:
            out.append(f"CI sample cell {name} (§13, limits.toml [ci] sample_cells): not built, so CI "
                       "does not build it")
    for c in corners:
        if c not in results:
            out.append(f"corner {c}: not built")
    views = lim["views"]["extracted"] + [lim["views"]["baseline"]]
    arc_kinds_built = set()
    paths_built = 0
    path_facts: dict[str, dict] = {}
    for c, r in pairs:
        for v in views:
            if v not in r["views"]:
                out.append(f"view {v} of {r['cell']} at {c}: not built")
        for v, vr in r["views"].items():
            for row in vr["left_out"]:
                if row.get("not_built"):
                    out.append(f"{row['kind']} {row['name']} of {r['cell']}, view {v}, corner {c}: not "
                               f"built: {row['not_built']}")
                    continue
                if row["gate"] == "6.3":
                    nl = f"; {row['nldm_alone']}" if row.get("nldm_alone") else ""
                    if row.get("spread") is not None:
                        nl += f"; spread {row['spread']:.2f} of §9.2's bound from its group without when"
                    out.append(f"{row['kind']} {row['name']} of {r['cell']}, view {v}, corner {c}: left out "
                               f"for size: {row['item']} against the bound of {row['limit']:.0f} (§6.3){nl}")
                    continue
                why = f"; {row['reason']}" if row.get("reason") else ""
                out.append(f"{row['kind']} {row['name']} of {r['cell']}, view {v}, corner {c}: left out, "
                           f"§{row['gate']} error {row['value']:.4g} against limit {row['limit']:.4g} "
                           f"({row['item']}{why})")
            # every other miss of a gate, each on its own row (the rows above give the worst of
            # each thing left out)
            shown = {row["item"] for row in vr["left_out"]}
            for ch in vr["checks"] + vr["as_written_misses"]:
                if not ch["passed"] and ch["item"] not in shown:
                    out.append(f"§{ch['gate']} miss in view {v} of {r['cell']}, corner {c}: {ch['item']}: "
                               f"error {ch['value']:.4g} against limit {ch['limit']:.4g}")
            for name, pr in vr["paths"].items():
                if not pr["timed"]:
                    why = "; ".join(f"{w['name']} §{w['gate']} error {w['value']:.4g} against {w['limit']:.4g}"
                                    for w in pr["why"]) or "its arcs are not in the library"
                    out.append(f"path {name}, view {v}, corner {c}: not timed, arcs left out of the "
                               f"library ({why})")
                    continue
            if vr.get("library_without_arcs"):
                out.append(f"view {v} of {r['cell']} at {c}: every arc left out; its library holds no "
                           "timing arc (not read by OpenSTA, not mapped by Yosys)")
            if vr["arcs_written"]:
                arc_kinds_built.add("combinational")
        timed = {n for vr in r["views"].values() for n, pr in vr["paths"].items() if pr["timed"]}
        paths_built = max(paths_built, len(timed))
        for vr in r["views"].values():
            for n, pr in vr["paths"].items():
                if pr["timed"]:
                    facts = path_facts.setdefault(n, {"cells": set(), "wires": set(), "from_clock": False,
                                                      "to_data_pin": False})
                    facts["cells"] |= set(pr["cells"])
                    facts["wires"] |= set(pr["wires"])
                    facts["from_clock"] |= bool(pr["from_clock"])
                    facts["to_data_pin"] |= bool(pr["to_data_pin"])
    for kind in lim["required"]["arc_kinds"]:
        if kind not in arc_kinds_built:
            out.append(f"arc kind {kind}: not built")
    out += path_terms(lim, paths_built, path_facts)
    # the formats of limits.toml [required] formats, each as the results show it written
    formats_built = set()
    for _, r in pairs:
        for vr in r["views"].values():
            if vr.get("liberty"):
                formats_built.add("liberty")
            for pr in vr["paths"].values():
                if pr["timed"]:
                    formats_built |= {k for k in ("verilog", "spef", "sdc") if pr.get("inputs", {}).get(k)}
                    if "sdf_max_diff_ns" in pr:
                        formats_built.add("sdf")
    for f in lim["required"]["formats"]:
        if f not in formats_built:
            out.append(f"format {f}: not written by the main job")
    # a wire counts as built only where its extraction gave nets (the pair's summary)
    wires_built = {"pair"} if any((r.get("pair") or {}).get("summary") for _, r in pairs) else set()
    for w in lim["required"]["wires"]:
        if w not in wires_built:
            out.append(f"wire {w}: not built")
    # every gate of limits.toml [required] gates must have run somewhere (a check row of it)
    gates_run = {ch["gate"] for _, r in pairs for vr in r["views"].values()
                 for ch in vr["checks"] + [x for pr in vr["paths"].values() if pr["timed"]
                                           for x in pr["checks"]]}
    for g in lim["required"]["gates"]:
        if g not in gates_run:
            out.append(f"gate §{g}: no check of it ran in any view")
    records = fault_records()
    for f in lim["faults"]["ids"]:
        rec = records.get(f)
        if rec is None:
            have = list(PATCHES.glob(f"{f}-*.patch"))
            out.append(f"fault {f}: " + ("its patch exists but no record of its test catching it "
                                         "(run the tests)" if have else "not built"))
        elif rec.get("caught") is not True:
            out.append(f"fault {f}: not caught: {rec.get('note', 'no note')}")
    for f in lim["faults"].get("pending", []):
        out.append(f"fault {f}: not built (limits.toml [faults] pending: its item is not built yet)")
    for item in lim["required"]["later"]:
        out.append(f"{item} (§14): not built")
    for c, r in pairs:
        if r["cell"] in settings()["library"]["cells"] and "models" not in r:
            out.append(f"model file record (§2.1) at {c}: not built")
        # edition 2: the rcc view's resistance filter (§4.1) and the proof that ccs_ceff timed a
        # point from the vectors (§9.2)
        rec = Corner.of(c).unit(r["cell"], "rcc").filter_record
        if "rcc" in r["views"] and (not rec.is_file() or "resistance_filter" not in json.loads(rec.read_text())):
            out.append(f"view rcc of {r['cell']} at {c}: the resistance filter of §4.1 (no resistance on "
                       "diffusion or wells; licon to diffusion only where the model file gives no "
                       "source/drain resistance): not built, every layer's resistance is extracted")
        if "rcc" in r["views"]:
            out.append(f"view rcc of {r['cell']} at {c}: poly resistance to the gate centre (§4.1): "
                       "extresist's poly resistance is extracted and split by layer, but where it ends "
                       "the poly path at a transistor's gate was not measured")
        proven = any("timed_from" in ch.get("detail", {}) for vr in r["views"].values()
                     for ch in vr["checks"])
        if not proven:
            out.append(f"§9.2 under ccs_ceff for {r['cell']} at {c}: the proof that OpenSTA timed each "
                       "point from the output_current vectors: not built")
    return out


def path_terms(lim: dict, count: int, facts: dict[str, dict]) -> list[str]:
    """Each term of §8.1 that the paths built do not meet: their count (min_count to max_count),
    all the cells of §3.1 used, a path over each wire of must_cross, one from a clock, one to a
    flip-flop's data pin."""
    p = lim["paths"]
    out = []
    if count < p["min_count"]:
        out.append(f"paths: {count} of at least {p['min_count']} built and timed (§8.1)")
    if count > p["max_count"]:
        out.append(f"paths: {count} built, more than the {p['max_count']} of §8.1")
    used = set().union(*(f["cells"] for f in facts.values())) if facts else set()
    missing = [c for c in lim["cells"]["names"] if c not in used]
    if missing:
        out.append(f"paths: no path uses {len(missing)} of the cells of §3.1: {', '.join(missing)} (§8.1)")
    crossed = set().union(*(f["wires"] for f in facts.values())) if facts else set()
    for w in p["must_cross"]:
        if w not in crossed:
            out.append(f"paths: no path crosses the {w} net (§8.1)")
    if p["must_start_at_clock"] and not any(f["from_clock"] for f in facts.values()):
        out.append("paths: no path starts at a flip-flop's clock (§8.1)")
    if p["must_end_at_data_pin"] and not any(f["to_data_pin"] for f in facts.values()):
        out.append("paths: no path ends at a flip-flop's data pin (§8.1)")
    return out


def main() -> int:
    try:
        lines = rows()
    except UnmetError as e:
        print(f"unmet list: cannot be computed: {e}")
        return 2
    print(f"unmet list (obtrace specification §12): {len(lines)} rows")
    for line in lines:
        print(f"UNMET {line}")
    return 0
