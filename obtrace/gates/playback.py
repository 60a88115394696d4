"""Playback checks (obtrace specification §10) on a Liberty as read back, against direct runs.

§10.1 receiver capacitance: an input pin driven from a ramp through a resistor, in ngspice with the
cell's netlist, against the same drive into the modelled capacitance (receiver_capacitance1 up to
the delay threshold, receiver_capacitance2 after it), integrated here. The pin's delay-threshold
crossing and its slew must agree within §9.2's bound. The direct runs try every sensitising state
at several loads of the pin's arcs, and the check takes the one in which the pin took the most
charge (the tables' own definition), so the state and load come from these runs, not from the
characterisation's record.

§10.2 CCS charge: each output_current vector, integrated over its time span, against the charge
into the same load over the same span in a direct run.

§10.3 CCS playback: each output_current vector, its current integrated into its own load (index_2)
and timed from its reference_time, gives a delay and a slew; both must agree with the same direct
run within §9.2's bound. The integration here is exact for the current as written (linear between
time points, so the voltage is quadratic in time between them); it is not OpenSTA's reading.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import kit
from ..char import ccs, measure, stepping
from ..char.decks import Setup, fmt
from ..char.runner import Deck, SimError, fill, run_decks
from ..direct import HERE as DIRECT_HERE
from ..direct import Point, run_many
from ..model import Cell
from ..settings import settings
from ..units import Corner
from ..tools import template
from .core import Check, GateError, ccs_charge_check, interp1, unseen_bound, unseen_check
from .unseen import arc_states, in_edge_for

EDGE_OF = {"output_current_rise": "rise", "output_current_fall": "fall"}


# ---- §10.2 ------------------------------------------------------------------------------------


def vector_charge(times: list[float], currents: list[float]) -> float:
    """The integral of a vector's current over its time span (mA x ns = pC), trapezoidal as the
    vector's points are joined linearly."""
    if len(times) != len(currents) or len(times) < 2:
        raise GateError(f"vector of {len(times)} times and {len(currents)} currents")
    return float(np.trapezoid(np.asarray(currents, float), np.asarray(times, float)))


def vector_playback(v, vdd: float, o_edge: str, th: tuple[float, float, float]) -> dict:
    """§10.3: the delay and slew (ns) a vector gives on its own load.

    The current (mA, positive out of the pin into the load) is integrated exactly into index_2
    (pF) from the rail the output leaves (0 V rising, vdd falling) at the first time point; the
    output's crossings of th's levels (percent of vdd: delay, lower and upper slew threshold) are
    solved on each segment's quadratic. delay = the delay-threshold crossing less reference_time
    (a vector read without reference_time is timed from its axis's 0, and "reference_time" says
    so); slew = the time between the slew thresholds (slew_derate_from_library 1). A level the
    voltage never reaches gives None for what needs it."""
    t = np.asarray(v.times, float)
    i = np.asarray(v.currents, float)
    c = float(v.index_2)
    if len(t) < 2 or len(t) != len(i) or c <= 0 or not np.all(np.diff(t) > 0):
        raise GateError(f"vector at slew {v.index_1}, load {v.index_2}: {len(t)} times, {len(i)} "
                        "currents, or a load or times that can't be integrated")
    v0 = 0.0 if o_edge == "rise" else vdd
    dt = np.diff(t)
    volts = v0 + np.concatenate([[0.0], np.cumsum((i[:-1] + i[1:]) / 2 * dt)]) / c

    def crossing(level: float) -> float | None:
        for k in range(len(dt)):
            a, b = volts[k] - level, volts[k + 1] - level
            if a == 0.0:
                return float(t[k])
            if a * b > 0:
                continue
            # v(s) = volts[k] + (i_k s + (i_k1 - i_k) s^2 / (2 dt)) / c, s in [0, dt]
            qa = (i[k + 1] - i[k]) / (2 * dt[k] * c)
            qb = i[k] / c
            roots = np.roots([qa, qb, a]) if qa != 0 else ([-a / qb] if qb != 0 else [])
            good = [float(r.real) for r in np.atleast_1d(roots)
                    if abs(complex(r).imag) < 1e-12 and -1e-12 <= r.real <= dt[k] * (1 + 1e-12)]
            if good:
                return float(t[k] + min(good))
        return None

    d, lo, hi = th
    t_d = crossing(d / 100 * vdd)
    t_lo, t_hi = crossing(lo / 100 * vdd), crossing(hi / 100 * vdd)
    rt = v.reference_time if v.reference_time is not None else 0.0
    return {"delay": None if t_d is None else t_d - rt,
            "slew": None if t_lo is None or t_hi is None else abs(t_hi - t_lo),
            "reference_time": ("absent: timed from the time axis's 0" if v.reference_time is None
                               else v.reference_time)}


def playback_check(item: str, model_ns: float | None, direct_ns: float) -> Check:
    """§10.3 on one value: within §9.2's bound of the direct run; a vector that never reaches the
    level fails (it can't be timed)."""
    if model_ns is None:
        return Check("10.3", item, float("inf"), unseen_bound(direct_ns), False,
                     {"model_ns": None, "direct_ns": direct_ns,
                      "why": "the vector's voltage never reaches the level"})
    c = unseen_check(item, model_ns, direct_ns)
    return Check("10.3", item, c.value, c.limit, c.passed, c.detail)


def _charge_plan(cell: Cell, notes_cell: Cell, states_by_tag) -> dict[str, list[tuple]]:
    """Direct points per arc edge: [(vector number, arc, group name, vector, Point)], each
    vector's slew and load in every state its group stands for."""
    groups: dict[str, list[tuple]] = {}
    for arc in cell.arcs:
        twin = next((a for a in notes_cell.arcs if a.key() == arc.key()), None)
        if twin is None:
            raise GateError(f"{cell.name} {arc.label()}: not in the characterised model")
        states = arc_states(twin, states_by_tag)
        for cname, vectors in arc.ccs.items():
            o_edge = EDGE_OF[cname]
            name = f"charge-{cell.name}-{arc.related_pin}-{arc.timing_sense}-{arc.when or 'all'}-{o_edge}"
            name = name.replace("!", "n").replace("&", "_")
            rows = []
            for k, v in enumerate(vectors):
                rt = v.reference_time if v.reference_time is not None else 0.0
                span = (v.times[0] - rt, v.times[-1] - rt)
                for st in states:
                    rows.append((k, arc, cname, v, Point(arc.related_pin, arc.pin, st, in_edge_for(arc, o_edge),
                                                         o_edge, v.index_1, v.index_2, spans=[span])))
            if rows:
                groups[name] = rows
    return groups


def ccs_charge(setup: Setup, cell: Cell, notes_cell: Cell, states_by_tag, runs_of: Cell | None = None) -> list[Check]:
    """§10.2 and §10.3 for every vector of cell (as read back), against direct runs at the vector's
    own slew and load: a group with when in its state; a group without when in every state it
    stands for (notes_cell's arcs name them), the slowest there taken (§3.2), as the direct runs
    find it, not as the characterisation recorded it. The runs are those of runs_of's vectors (the
    candidate as read back; default cell): a written library's vectors, a part of the candidate's,
    are judged against the runs already made. A cell without any vector has nothing to judge here
    (its groups' vectors stand on the unmet list as left out)."""
    groups = _charge_plan(cell, notes_cell, states_by_tag)
    if not groups:
        return []
    ran = _charge_plan(runs_of, notes_cell, states_by_tag) if runs_of is not None else groups
    results = run_many(setup, {k: [r[-1] for r in rows] for k, rows in ran.items()}, f"charge-{cell.name}")
    found: dict[tuple, object] = {}
    for name, rows in ran.items():
        for (k, arc, cname, v, p), r in zip(rows, results[name]):
            found[(arc.key(), cname, v.index_1, v.index_2, tuple(p.spans), tuple(sorted(p.state.items())))] = r
    checks = []
    vdd = setup.vpwr
    th = ccs.thresholds(setup.corner)
    for name, rows in groups.items():
        slowest: dict[int, tuple] = {}
        for (k, arc, cname, v, p) in rows:
            r = found.get((arc.key(), cname, v.index_1, v.index_2, tuple(p.spans), tuple(sorted(p.state.items()))))
            if r is None:
                raise GateError(f"{cell.name} {arc.label()} {cname} at slew {v.index_1:g} ns, load "
                                f"{v.index_2:g} pF: no direct run")
            if k not in slowest or r.delay > slowest[k][-1].delay:
                slowest[k] = (arc, cname, v, p, r)
        for k in sorted(slowest):
            arc, cname, v, p, r = slowest[k]
            item = (f"{cell.view} {arc.label()} {cname} at slew {v.index_1:.4g} ns, load "
                    f"{v.index_2:.4g} pF")
            where = {"arc": arc.label(), "table": cname, "view": cell.view, "slew": v.index_1,
                     "load": v.index_2, "state": "".join(f"{q}{b}" for q, b in sorted(p.state.items()))}
            c = ccs_charge_check(item, vector_charge(v.times, v.currents), r.charges[0])
            c.detail.update(where)
            checks.append(c)
            played = vector_playback(v, vdd, EDGE_OF[cname], th)
            for what, direct in (("delay", r.delay), ("slew", r.transition)):
                c = playback_check(f"{item}: {what}", played[what], direct)
                c.detail.update({**where, "quantity": what, "reference_time": played["reference_time"]})
                checks.append(c)
    return checks


# ---- §10.1 ------------------------------------------------------------------------------------


def model_timing(corner: str, vdd: float, t0: float, r: dict, t1, t2, name: str) -> tuple[float, float, float, float]:
    """The modelled pin's delay and slew (s) under one copy's drive, and the two capacitances (F)
    looked up at the modelled pin slew (project.toml [gates] receiver_lookups times)."""
    header = kit.ref_header(corner)
    ts, cs = header.time_scale(), header.cap_scale()
    th = header.thresholds
    cfg = settings()["gates"]
    edge = r["edge"]
    v_mid = th[f"input_threshold_pct_{edge}"] / 100 * vdd
    t_src50 = t0 + r["tramp"] * th[f"input_threshold_pct_{edge}"] / 100
    pin_slew = r["slew"]
    d_model = c1 = c2 = None
    for _ in range(int(cfg["receiver_lookups"])):
        c1 = interp1(t1.index_1, t1.values[0], pin_slew / ts) * cs
        c2 = interp1(t2.index_1, t2.values[0], pin_slew / ts) * cs
        t_end = t0 + r["tramp"] + 20 * r["r"] * max(c1, c2)
        t, v = model_pin_wave(t0, r["tramp"], r["v_from"], r["v_to"], r["r"], c1, c2, v_mid, t_end,
                              int(cfg["receiver_steps"]))
        try:
            d_model, pin_slew = _pin_timing(t, v, vdd, th, edge, header.slew_derate, t_src50)
        except ValueError as e:
            raise GateError(f"{name}: model playback: {e}") from None
    return d_model, pin_slew, c1, c2


def model_pin_wave(t_src0: float, tramp: float, v_from: float, v_to: float, r: float,
                   c1: float, c2: float, v_mid: float, t_end: float, steps: int) -> tuple[np.ndarray, np.ndarray]:
    """The pin voltage of a ramp source through r into a capacitance that is c1 until the pin
    crosses v_mid and c2 after it (SI units), by fixed-step midpoint integration."""
    t = np.linspace(0.0, t_end, steps + 1)
    dt = t[1] - t[0]
    rising = v_to > v_from

    def src(x):
        if x <= t_src0:
            return v_from
        if x >= t_src0 + tramp:
            return v_to
        return v_from + (v_to - v_from) * (x - t_src0) / tramp

    def cap(v):
        before = v < v_mid if rising else v > v_mid
        return c1 if before else c2

    v = np.empty_like(t)
    v[0] = v_from
    for k in range(steps):
        f1 = (src(t[k]) - v[k]) / (r * cap(v[k]))
        vm = v[k] + 0.5 * dt * f1
        f2 = (src(t[k] + 0.5 * dt) - vm) / (r * cap(vm))
        v[k + 1] = v[k] + dt * f2
    return t, v


def _pin_caps(t, v_src, v_pin, r, vdd, th, edge) -> tuple[float, float]:
    """The capacitance the pin presented under a drive through r, from the current through r:
    its charge from the lower slew threshold to the delay threshold over that swing, and from the
    delay threshold to the upper one (the windows of the tables' receiver_capacitance1 and 2)."""
    rising = edge == "rise"
    i = (np.asarray(v_src) - np.asarray(v_pin)) / r
    lo = th[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    mid = th[f"input_threshold_pct_{edge}"] / 100 * vdd
    hi = th[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    a, b = (lo, hi) if rising else (hi, lo)
    ta, tm, tb = (measure.crossing(t, v_pin, x, rising) for x in (a, mid, b))
    return (measure.integrate(t, i, ta, tm) / (mid - a), measure.integrate(t, i, tm, tb) / (b - mid))


def _pin_timing(t, v, vdd, th, edge, derate, t_ref):
    rising = edge == "rise"
    t50 = measure.crossing(t, v, th[f"input_threshold_pct_{edge}"] / 100 * vdd, rising)
    lo = th[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    hi = th[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    slew = abs(measure.crossing(t, v, hi, rising) - measure.crossing(t, v, lo, rising)) / derate
    return t50 - t_ref, slew


def _pin_cap(notes_cell: Cell, pname: str) -> float:
    """The pin's full-swing capacitance as the characterisation measured it (its own runs, not the
    Liberty under test), the larger of rise and fall, in the reference Liberty's unit."""
    pin = notes_cell.pins.get(pname)
    caps = [c for c in (pin.rise_capacitance, pin.fall_capacitance) if c] if pin else []
    if not caps:
        raise GateError(f"{notes_cell.name} pin {pname}: no measured pin capacitance to set the "
                        "playback's drive and time by")
    return max(caps)


def _settle(r_drive: float, c_pin: float) -> float:
    """How long after the source's ramp a playback runs: 20 time constants of the drive into the
    pin's capacitance, at most 2 ns (what a scheme with the settle rule's stop keeps,
    char.stepping) unless 5 time constants need more."""
    if stepping.scheme().stop == "settle":
        return max(2e-9, 5 * r_drive * c_pin)
    return min(20 * r_drive * c_pin, max(2e-9, 5 * r_drive * c_pin))


def drives(slew_s: float, c_pin_f: float) -> list[tuple[str, float]]:
    """The drives of §10.1's playback at one source slew (project.toml [gates]): the fixed
    resistor, and one whose time constant into the pin's capacitance is receiver_tau_per_slew
    times the slew."""
    cfg = settings()["gates"]
    r_fixed = float(cfg["receiver_r_ohm"])
    r_slow = float(cfg["receiver_tau_per_slew"]) * slew_s / c_pin_f
    return [("fixed", r_fixed), ("tau", r_slow)]


def run_receiver_decks(decks: list[Deck], root: Path, view: str, rows: list[dict]) -> dict[int, dict]:
    """The direct runs of the receiver decks: per copy n (rows[k]["n"], numbered across the
    decks) the pin's delay and slew (s) and the capacitance it took (F, c1_drive and c2_drive)."""
    out: dict[int, dict] = {}
    for name, res in run_decks(decks, root, label=f"receiver {view}").items():
        out.update({int(n): p for n, p in res["points"].items()})
    missing = [r["n"] for r in rows if r["n"] not in out]
    if missing:
        raise GateError(f"receiver {view}: no direct result for copies {missing[:5]}")
    return out


def pin_conditions(cell: Cell, notes_cell: Cell, pname: str, states_by_tag: dict) -> tuple[dict[str, dict], dict[str, list[float]]]:
    """Every side-input state in which a pin is sensitised (the states its groups without when
    stand for) and, per output it drives, the load grid (pF) of its group's tables: the conditions
    §10.1's direct runs try, so that the run itself finds where the pin takes the most charge."""
    groups = [a for a in notes_cell.arcs if a.related_pin == pname and a.when is None]
    if not groups:
        raise GateError(f"{cell.name} pin {pname}: no arc from the pin in the characterised model")
    states: dict[str, dict] = {}               # tag (states_by_tag's) -> state
    loads: dict[str, list[float]] = {}
    for a in groups:
        for st in arc_states(a, states_by_tag):
            tag = next(t for t, s in states_by_tag.items() if s == st)
            states.setdefault(tag, st)
        if not a.tables:
            raise GateError(f"{cell.name} {a.label()}: no table to take the output loads from")
        grid = list(a.tables[next(iter(a.tables))].index_2)
        if loads.setdefault(a.pin, grid) != grid:
            raise GateError(f"{cell.name} pin {pname}: groups to {a.pin} on different load grids")
    return states, loads


def receiver(setup: Setup, cell: Cell, notes_cell: Cell, states_by_tag: dict,
             complete: bool = True) -> list[Check]:
    """§10.1 on every input pin and edge of cell. At each source slew and drive the direct runs
    try every state that sensitises the pin, each at the loads of its arcs' grids that
    project.toml [gates] receiver_load_positions names (on every output it drives at once), and
    the check takes the one in which the pin took the most charge over its
    swing (c1 + c2 under that drive: the tables' own definition, §6.1), as this run finds it, not
    as the characterisation recorded it. complete: every pin must hold both tables of both edges
    (a candidate library); else a pin edge with neither table is not judged (a written library,
    which keeps only the tables that passed), and one table without its twin still fails."""
    header = kit.ref_header(setup.corner)
    ts, cs = header.time_scale(), header.cap_scale()
    th = header.thresholds
    vdd = setup.vpwr
    cfg = settings()["gates"]
    pins = kit.cell_pins(setup.cell)
    copy_t = template(DIRECT_HERE, "receiver_copy.sp")
    deck_t = template(DIRECT_HERE, "receiver.sp")
    t0 = 2 * float(settings()["char"]["t0_ns"]) * 1e-9
    decks, plans = [], {}
    n = 0                                       # copies are numbered across the decks
    for pname, pin in cell.pins.items():
        if pin.direction != "input":
            continue
        c_pin = _pin_cap(notes_cell, pname) * cs
        for edge in ("rise", "fall"):
            t1 = pin.receiver.get(f"receiver_capacitance1_{edge}")
            t2 = pin.receiver.get(f"receiver_capacitance2_{edge}")
            if t1 is None and t2 is None and not complete:
                continue                # a written library keeps only the tables that passed
            if t1 is None or t2 is None:
                raise GateError(f"{cell.name} pin {pname}: no receiver_capacitance tables for {edge}")
            states, loads = pin_conditions(cell, notes_cell, pname, states_by_tag)
            n_loads = max(len(g) for g in loads.values())
            at_loads = sorted({round(float(f) * (n_loads - 1)) for f in cfg["receiver_load_positions"]})
            if not at_loads or at_loads[0] < 0 or at_loads[-1] > n_loads - 1:
                raise GateError(f"project.toml [gates] receiver_load_positions "
                                f"{cfg['receiver_load_positions']}: positions lie in 0 to 1")
            copies, rows, settle = {}, [], {}     # copies and settle time per source slew
            for k in cfg["receiver_slew_index"]:
                copies[k], settle[k] = [], 0.0
                slew = t1.index_1[k] * ts
                lo, hi = th[f"slew_lower_threshold_pct_{edge}"], th[f"slew_upper_threshold_pct_{edge}"]
                tramp = slew * header.slew_derate / ((hi - lo) / 100.0)
                v_from, v_to = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                for drive, r_drive in drives(slew, c_pin):
                    for tag, state in states.items():
                        for j in at_loads:
                            at = {o: g[min(j, len(g) - 1)] for o, g in loads.items()}
                            here, load_lines = [], []
                            for port in pins.ports:
                                if port == pname:
                                    here.append(f"pin{n}")
                                elif port in at:
                                    here.append(f"out{n}_{port}")
                                    load_lines.append(f"Cl{n}_{port} out{n}_{port} 0 {fmt(at[port] * cs)}")
                                elif port in state:
                                    here.append("VPWR" if state[port] else "VGND")
                                elif port in pins.pg_pins:
                                    here.append(port)
                                else:
                                    here.append(f"open{n}_{port}")
                            copies[k].append(fill(copy_t, {
                                "k": n, "what": f"pin {pname} {edge}, source slew {t1.index_1[k]:.6g} ns, "
                                                f"state {tag}, load "
                                                + ", ".join(f"{o} {c:.6g} pF" for o, c in at.items())
                                                + f", drive {r_drive:.6g} ohm",
                                "v_from": fmt(v_from), "v_to": fmt(v_to), "t0": fmt(t0), "tramp": fmt(tramp),
                                "r_drive": fmt(r_drive), "ports": " ".join(here), "cell": setup.cell,
                                "loads": "\n".join(load_lines)}))
                            settle[k] = max(settle[k], _settle(r_drive, c_pin))
                            rows.append({"k": k, "n": n, "slew": slew, "tramp": tramp, "v_from": v_from,
                                         "v_to": v_to, "tag": tag, "load_index": j, "loads_pf": at,
                                         "edge": edge, "drive": drive, "r": r_drive, "pin": pname})
                            n += 1
            name = f"receiver-{cell.name}-{pname}-{edge}"
            # one deck for the pin edge, or, past project.toml [direct] receiver_copies_per_deck
            # copies, one a source slew, each stopping when its own copies have settled
            slews = list(copies)
            parts = ([slews] if sum(len(c) for c in copies.values()) <= int(settings()["direct"]["receiver_copies_per_deck"])
                     else [[k] for k in slews])
            for part in parts:
                deck_name = name if len(parts) == 1 else f"{name}-s{part[0]}"
                part_rows = [r for r in rows if r["k"] in part]
                values = setup.common()
                values.pop("ports")
                values.update({"title": deck_name, "copies": "\n".join(c for k in part for c in copies[k]),
                               "tstep": fmt(float(settings()["char"]["tstep_ps"]) * 1e-12),
                               "tstop": fmt(t0 + max(r["tramp"] for r in part_rows) + max(settle[k] for k in part)),
                               "vectors": " ".join(f"v(pin{r['n']}) v(src{r['n']})" for r in part_rows)})
                decks.append(Deck(name=deck_name, text=fill(deck_t, values), includes=[setup.netlist],
                                  reduce=_reduce_receiver(deck_name, part_rows, t0, vdd, th, header.slew_derate),
                                  code=[Path(__file__), Path(measure.__file__)],
                                  note=f"receiver playback of {cell.name} pin {pname} {edge}"))
            plans[name] = (pname, edge, t1, t2, rows)
    if not decks:
        if not complete:
            return []               # a written library that keeps no receiver table
        raise GateError(f"{cell.name}: no input pin to play back")
    root = Corner.of(setup.corner).unit(setup.cell, setup.view).direct_runs
    points = run_receiver_decks(decks, root, setup.view, [r for *_, rows in plans.values() for r in rows])
    checks = []
    for name, (pname, edge, t1, t2, rows) in plans.items():
        char_where = notes_cell.notes.get("receiver", {}).get(f"{pname} {edge}")
        for r, direct in most_charge(rows, points, name):
            r_drive = r["r"]
            d_model, pin_slew, c1, c2 = model_timing(setup.corner, vdd, t0, r, t1, t2, name)
            item = (f"{cell.view} pin {pname} {edge}, source slew {r['slew'] / ts:.4g} ns through "
                    f"{r_drive:.4g} ohm ({'the fixed drive' if r['drive'] == 'fixed' else 'time constant near the slew'})")
            for what, m, dval in (("delay", d_model, direct["delay"]), ("slew", pin_slew, direct["slew"])):
                c = unseen_check(f"{item}: {what}", m / ts, dval / ts, gate="10.1")
                c.detail.update({"pin": pname, "edge": edge, "view": cell.view, "what": what,
                                 "c1_pf": c1 / cs, "c2_pf": c2 / cs, "drive": r["drive"], "slew_index": r["k"],
                                 "c1_drive_pf": direct["c1_drive"] / cs, "c2_drive_pf": direct["c2_drive"] / cs,
                                 "r_ohm": r_drive, "pin_slew_ns": pin_slew / ts,
                                 "state": r["tag"], "load_index": r["load_index"], "loads_pf": r["loads_pf"],
                                 "characterised_at": _char_at(char_where, r["k"])})
                checks.append(c)
    return checks


def _char_at(where, k: int):
    """Where the characterisation took the tables at slew index k (state tag, load index), for the
    record beside the direct run's own choice; None where it kept no record."""
    try:
        tag, j = where[k]["c1"]
        return [tag, j]
    except (TypeError, KeyError, IndexError, ValueError):
        return None


def most_charge(rows: list[dict], points: dict[int, dict], name: str) -> list[tuple[dict, dict]]:
    """Per (source slew, drive) the copy, of every state and load tried, in which the pin took the
    most charge over its swing (c1_drive + c2_drive largest), with its direct result; in the order
    the rows first name each (slew, drive)."""
    best: dict[tuple, tuple[dict, dict]] = {}
    for r in rows:
        if r["n"] not in points:
            raise GateError(f"{name}: no direct result for copy {r['n']}")
        p = points[r["n"]]
        key = (r["k"], r["drive"])
        if key not in best or p["c1_drive"] + p["c2_drive"] > best[key][1]["c1_drive"] + best[key][1]["c2_drive"]:
            best[key] = (r, p)
    return list(best.values())


def _reduce_receiver(name: str, rows: list[dict], t0: float, vdd: float, th: dict, derate: float):
    def reduce(folder: Path) -> dict:
        w = measure.read_wave(folder / "wave.txt", name)
        out = {}
        for r in rows:
            t_src50 = t0 + r["tramp"] * th[f"input_threshold_pct_{r['edge']}"] / 100
            try:
                d, s = _pin_timing(w["time"], w[f"v(pin{r['n']})"], vdd, th, r["edge"], derate, t_src50)
                c1, c2 = _pin_caps(w["time"], w[f"v(src{r['n']})"], w[f"v(pin{r['n']})"], r["r"],
                                   vdd, th, r["edge"])
            except ValueError as e:
                raise SimError(f"{name} copy {r['n']}: {e}") from None
            out[str(r["n"])] = {"delay": d, "slew": s, "c1_drive": c1, "c2_drive": c2}
        return {"points": out}
    return reduce
