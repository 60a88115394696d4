"""A unit's candidate library judged by every gate, and its library written and judged again.

check (obtrace.stages.check): the candidate Liberty is written, read back and judged by every gate
(gate_view), growing the output current vector grids where §9.2 under ccs_ceff misses.
write (obtrace.stages.write): an arc, a receiver table or vectors whose model missed a gate are
left out of the written library and recorded with their measured error (§9.5); the library as
written is then judged again from its file by every gate (gates.written), and a written entry that
misses, or an entry the committed samples hold and the run left out, ends the stage with an
error; a gate that cannot run raises.
"""
from __future__ import annotations

import copy
import json
import sys
from pathlib import Path

from . import kit
from .char import ccs, logic
from .char.decks import Setup
from .gates import ccs_ceff, kit_median, registry
from .gates.core import Check, GateError
from .gates.core import ratio as check_ratio
from .liberty.reader import read_cell
from .liberty.select import fit_size, without
from .liberty.writer import write_cell, write_copy
from .model import Cell
from .settings import settings
from .units import Corner


def say(msg: str) -> None:
    print(f"[obtrace] {msg}", file=sys.stderr, flush=True)


def states_by_tag(cell: str) -> dict[str, dict[str, int]]:
    pins = kit.cell_pins(cell)
    out = {}
    for p in pins.inputs:
        for st in logic.states([q for q in pins.inputs if q != p]):
            out[logic.state_tag(st)] = st
    return out


def filter_comments(netlist: Path) -> list[str]:
    """The view's filtering settings (§4.2), from the record the extraction wrote beside it."""
    rec = netlist.with_suffix(".filter.json")
    if not rec.is_file():
        raise GateError(f"no filter record beside {netlist}")
    data = json.loads(rec.read_text())
    if not data.get("comment"):
        raise GateError(f"the filter record {rec} has no comment line")
    return [f"filtering (obtrace specification, 4.2): {data['comment']}"]


def read_back(cand: Cell, path: Path, corner: str) -> Cell:
    """A library as the project's reader reads it, with the candidate's records (the states each
    group stands for, the characterisation's notes) attached."""
    back = read_cell(path, cand.name, view=cand.view, corner=corner)
    for arc in back.arcs:                        # the states swept are provenance, not Liberty
        twin = next((a for a in cand.arcs if a.key() == arc.key()), None)
        if twin is None:
            raise GateError(f"{cand.name} {arc.label()}: read back but not characterised")
        arc.states = list(twin.states)
    back.notes = cand.notes
    return back


def _write_candidate(cand: Cell, corner: str) -> Path:
    """The candidate Liberty, whatever its size: it is read by the gates only; the written
    library is fitted to §6.3's bound afterwards (fit_size)."""
    return write_copy(cand, Corner.of(corner).unit(cand.name, cand.view).candidate)


def grow_vectors(cand: Cell, edges: set[tuple[str, str]], setup: Setup) -> list[str]:
    """Grow the vector grid of each (arc label, output edge) by one position a axis (char.ccs)."""
    grown = []
    for arc in cand.arcs:
        for o_edge in ("rise", "fall"):
            if (arc.label(), o_edge) not in edges:
                continue
            key = f"{arc.label()} {o_edge}"
            rec = cand.notes.get("ccs", {}).get(key)
            if rec is None or key not in cand.notes.get("ccs_sweep", {}) or "size" not in rec:
                raise GateError(f"{cand.name} {key}: no vector grid or sweep on record to grow")
            sweep = ccs.EdgeSweep.from_json(cand.notes["ccs_sweep"][key])
            n1, n2 = rec["size"]
            try:
                grid = ccs.choose_grid(sweep, at_least=(n1 + 1, n2 + 1))
            except ccs.CcsError as e:
                rec["grow_error"] = str(e)
                continue
            arc.ccs[f"output_current_{o_edge}"] = ccs.vectors(sweep, grid, o_edge, setup.vpwr,
                                                             ccs.thresholds(setup.corner))
            new = ccs.grid_record(grid, sweep)
            new["grown_from"] = [n1, n2]
            cand.notes["ccs"][key] = new
            grown.append(key)
    return grown


def gate_view(setup: Setup, cell: Cell, corner: str) -> dict:
    """Write the candidate Liberty, read it back, and judge it by every gate. Where §9.2 under
    ccs_ceff misses on an arc edge timed from its vectors, that edge's vector grid grows and the
    CCS checks run again, at most project.toml [ccs] grow_rounds times."""
    view = cell.view
    cand = copy.deepcopy(cell)
    cand_path = _write_candidate(cand, corner)
    back = read_back(cand, cand_path, corner)
    tags = states_by_tag(cell.name)
    checks: list[Check] = []
    gone = kit_median.missing(back, corner)
    if gone:
        raise GateError(f"{cell.name} view {view}: reference arcs not characterised: {gone}")
    unmatched = kit_median.check_cell(back, corner)[1]
    subject = registry.Subject(setup, back, cand, tags)
    checks += registry.judge(subject, only={"kit median", "timing_sense", "unseen points, NLDM"}, say=say)
    rounds = int(settings()["ccs"]["grow_rounds"])
    grown: list[list[str]] = []
    for rnd in range(rounds + 1):
        say(f"{view}: §9.2 unseen points (ccs_ceff){f', grid grown {rnd} times' if rnd else ''}")
        ccs_checks = ccs_ceff.check_cell(setup, back, tags)
        missed = {(c.detail["arc"], c.detail["o_edge"]) for c in ccs_checks
                  if not c.passed and c.detail["timed_from"] == "output_current"}
        if not missed or rnd == rounds:
            break
        done = grow_vectors(cand, missed, setup)
        if not done:
            break
        grown.append(done)
        cand_path = _write_candidate(cand, corner)
        back = read_back(cand, cand_path, corner)
    checks += ccs_checks
    subject.cell = back                          # the candidate as its vector grids ended
    checks += registry.judge(subject, only={"receiver playback", "CCS charge and playback"}, say=say)
    return {"candidate": str(cand_path), "checks": [c.row() for c in checks], "unmatched": unmatched,
            "model": cand, "back": back, "grown": grown}


def left_out(view_result: dict, cell: Cell) -> tuple[set, set, set, list[dict]]:
    """What missed a gate, with its worst error: whole arcs (§9.1, §9.2 on the NLDM tables), the
    output current vectors of an arc (§9.2 under ccs_ceff, §10.2, §10.3), and receiver tables (§10.1)."""
    arcs, vectors, receivers, rows = set(), set(), set(), {}
    labels = {a.label(): a.key() for a in cell.arcs}
    for c in view_result["checks"]:
        if c["passed"]:
            continue
        d = c["detail"]
        if "pin" in d:
            key = ("receiver", f"{d['pin']} {d['edge']}")
            receivers.add((d["pin"], d["edge"]))
        elif "arc" in d and (c["gate"] in ("10.2", "10.3") or str(d.get("table", "")).startswith("ccs_ceff")):
            key = ("output_current vectors of arc", d["arc"])
            vectors.add(labels[d["arc"]])
        elif "arc" in d:
            key = ("arc", d["arc"])
            arcs.add(labels[d["arc"]])
        else:
            raise GateError(f"a failed check names no arc or pin: {c['item']}")
        worst = rows.get(key)
        ratio = check_ratio(c["value"], c["limit"])
        if worst is None or ratio > worst["ratio"]:
            rows[key] = {"kind": key[0], "name": key[1], "gate": c["gate"], "item": c["item"],
                         "value": c["value"], "limit": c["limit"], "ratio": ratio}
            if "pin" in d:
                rows[key]["reason"] = receiver_reason(cell, d)
    # A group with when does not go out without its group without when: a state with no group of
    # its own would be left with no arc at all.
    for a in cell.arcs:
        if a.when and a.key() not in arcs:
            base = next((b for b in cell.arcs if b.when is None and (b.pin, b.related_pin, b.timing_sense)
                         == (a.pin, a.related_pin, a.timing_sense)), None)
            if base is not None and base.key() in arcs:
                arcs.add(a.key())
                why = rows[("arc", base.label())]
                rows[("arc", a.label())] = {**why, "kind": "arc", "name": a.label(),
                                            "item": f"its group without when left out: {why['item']}"}
    vectors -= arcs
    out = [r for k, r in rows.items() if not (k[0].startswith("output_current") and labels[k[1]] in arcs)]
    return arcs, vectors, receivers, sorted(out, key=lambda r: (r["kind"], r["name"]))


def receiver_reason(cell: Cell, d: dict) -> str:
    """What the characterisation measured of a pin edge whose receiver playback missed: its
    capacitance over the tenth of the swing each side of the delay threshold against the tables'
    averages (20-50% and 50-80%) at that slew (Tool behaviours, Receiver capacitance)."""
    where = cell.notes.get("receiver", {}).get(f"{d['pin']} {d['edge']}")
    k = d.get("slew_index")
    pin = cell.pins.get(d["pin"])
    if where is None or k is None or pin is None or "c1_near_pf" not in where[k]:
        return "no record of the pin's capacitance near the threshold"
    t1 = pin.receiver.get(f"receiver_capacitance1_{d['edge']}")
    t2 = pin.receiver.get(f"receiver_capacitance2_{d['edge']}")
    if t1 is None or t2 is None:
        return "no receiver table"
    under = ""
    if "c1_drive_pf" in d:
        under = (f"; under this drive the pin took {d['c1_drive_pf'] * 1e3:.3g} fF (20-50%) and "
                 f"{d['c2_drive_pf'] * 1e3:.3g} fF (50-80%), the tables at its slew of "
                 f"{d['pin_slew_ns']:.4g} ns give {d['c1_pf'] * 1e3:.3g} and {d['c2_pf'] * 1e3:.3g} fF")
    return (f"characterised (ideal ramp of {t1.index_1[k]:.4g} ns at the pin): "
            f"{where[k]['c1_near_pf'] * 1e3:.3g} fF over the tenth of the swing before the delay "
            f"threshold and {where[k]['c2_near_pf'] * 1e3:.3g} fF after it, against "
            f"receiver_capacitance1 {t1.values[0][k] * 1e3:.3g} fF (20-50%) and receiver_capacitance2 "
            f"{t2.values[0][k] * 1e3:.3g} fF (50-80%){under}")


def vectors_not_built(cell: Cell) -> tuple[set, list[dict]]:
    """The group edges whose output current vectors the characterisation could not build (its
    record's error, char.ccs): each is written NLDM alone and listed with the reason."""
    keys, rows = set(), []
    for a in cell.arcs:
        for o_edge in ("rise", "fall"):
            name = f"output_current_{o_edge}"
            if a.ccs.get(name):
                continue
            rec = cell.notes.get("ccs", {}).get(f"{a.label()} {o_edge}", {})
            rows.append({"kind": f"{name} vectors of arc", "name": a.label(), "gate": "6.1",
                         "not_built": rec.get("error", "no vectors and no record of why"),
                         "item": "not built", "value": None, "limit": None, "ratio": None})
            keys.add(a.key())
    return keys, rows


def as_written_left_out(missed: list[Check], written: Cell) -> tuple[set, set, list[dict]]:
    """What to leave out after §9.2 under ccs_ceff misses on the library as written: a group with
    when that misses goes out (OpenSTA reports its pin pair's largest slew, so a sibling's larger
    slew, or a sibling timed from NLDM, overtakes its own); where a group without when misses, its
    pin pair's groups with when go out if it has any (they are what differs from the group timed
    alone), else its vectors. Returns (arc keys, vector keys, rows with the worst miss of each)."""
    arcs, vectors, rows = set(), set(), {}
    by_label = {a.label(): a for a in written.arcs}
    for c in missed:
        g = by_label.get(c.detail["arc"])
        if g is None:
            raise GateError(f"a miss on the written library names no written group: {c.item}")
        pair = (g.pin, g.related_pin, g.timing_sense)
        sibs = [a for a in written.arcs if a.when and (a.pin, a.related_pin, a.timing_sense) == pair]
        if g.when:
            out = [(g, "arc", "")]
        elif sibs:
            out = [(a, "arc", f"its group without when, {g.label()}, timed with it as written: ") for a in sibs]
        else:
            out = [(g, "output_current vectors of arc", "")]
        for a, kind, pre in out:
            (arcs if kind == "arc" else vectors).add(a.key())
            r = check_ratio(c.value, c.limit)
            key = (kind, a.label())
            nldm = c.detail.get("timed_from") == "NLDM"
            if nldm:
                r = max(r, 1.0)                 # a failed check however small its error
            if key not in rows or r > rows[key]["ratio"]:
                rows[key] = {"kind": kind, "name": a.label(), "gate": c.gate, "item": pre + c.item,
                             "value": c.value, "limit": c.limit, "ratio": r}
                if nldm:
                    rows[key]["timed_from"] = "NLDM"
    return arcs, vectors, sorted(rows.values(), key=lambda r: (r["kind"], r["name"]))


def write_view(setup: Setup, cand: Cell, back: Cell, vr: dict, corner: str) -> tuple[Cell, Path, list[dict], list[Check]]:
    """Write a view's library and judge it as written (§9.5): what missed on the candidate is left
    out; the file is written, read back and timed under ccs_ceff as a whole (gates.ccs_ceff.
    check_written); what misses there is left out too and the file written again, until the
    library as written passes. Then every gate runs on the written file (gates.written.judge),
    and any miss there, or an entry the committed samples hold and this run left out, raises.
    Returns the written cell, its path, the rows left out and the checks of the written file."""
    from .gates import written as written_gate

    view = cand.view
    tags = states_by_tag(cand.name)
    arcs, vectors, receivers, rows = left_out(vr, cand)
    no_vec, no_vec_rows = vectors_not_built(cand)
    rows = rows + [r for r in no_vec_rows if r["name"] not in {a.label() for a in cand.arcs if a.key() in arcs}]
    as_written_misses: list[dict] = []
    for rnd in range(len(cand.arcs) + 1):
        final, every = fitted(without(cand, arcs, receivers, vectors), rows, vr["checks"])
        path = write_cell(final, Corner.of(corner).unit(cand.name, view).liberty)
        written = read_back(cand, path, corner)
        say(f"{view}: §9.2 under ccs_ceff on the library as written" + (f", round {rnd + 1}" if rnd else ""))
        as_written = ccs_ceff.check_written(setup, written, tags, back)
        missed = [c for c in as_written if not c.passed]
        if not missed:
            break
        as_written_misses += [c.row() for c in missed]
        more_arcs, more_vectors, more_rows = as_written_left_out(missed, written)
        arcs |= more_arcs
        vectors |= more_vectors - arcs
        rows = rows + more_rows
    else:
        raise GateError(f"{cand.name} view {view}: the library as written still misses §9.2 under "
                        f"ccs_ceff after {len(cand.arcs) + 1} rounds of leaving out")
    vr["as_written_misses"] = as_written_misses
    written.form = dict(final.form)              # how it is spelled (writer.Form), for the record
    held = {a.key() for a in written.arcs}
    if held & arcs:
        raise GateError(f"{view}: the written library holds arcs that missed a gate: {sorted(held & arcs)}")
    say(f"{view}: every gate on the library as written")
    checks = written_gate.judge(setup, written, back, cand, tags, as_written)
    written_gate.misses(checks, path)
    written_gate.hold_samples(written, corner, view)
    return written, path, every, checks


def fitted(cell: Cell, rows: list[dict], checks: list[dict]) -> tuple[Cell, list[dict]]:
    """The cell as written: fitted to §6.3's bound (fit_size) with a comment for each row left
    out; the comments count towards the bound, so fitting runs again until the text fits with
    them. Returns the cell and every row left out."""
    base = list(cell.comments)
    out, for_size = fit_size(cell, checks)
    while True:
        every = rows + for_size
        out.comments = base + [
            f"left out for size (obtrace specification, 6.3): {r['kind']} {r['name']}" if r["gate"] == "6.3"
            else f"left out (obtrace specification, {r['gate']}): {r['kind']} {r['name']}: not built"
            if r.get("not_built")
            else f"left out (obtrace specification, {r['gate']}): {r['kind']} {r['name']}, error "
                 f"{r['value']:.4g} against {r['limit']:.4g}"
                 + (", timed from NLDM" if r.get("timed_from") == "NLDM" else "") for r in every]
        out.left_out = every
        more_cell, more = fit_size(out, checks)
        if not more:
            return out, every
        out, for_size = more_cell, for_size + more
