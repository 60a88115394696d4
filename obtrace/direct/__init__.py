"""Direct ngspice runs: the independent simulations that the gates compare models with.

A direct deck is built apart from the characterisation deck (char/templates/cell.sp): the cell
stands in it once per related pin and side-input state, with the side inputs tied to the rails
rather than driven by sources, the related pin driven by a PULSE source rather than a PWL, and a pi
load (near capacitor, resistor, far capacitor) on the output; every crossing is found here in the
written waveform rather than by .measure. Points that share a related pin, input edge, slew and
load run together, one transient each, with the copies of the other points held still; each
transient's maximum step and stop time come from the pilot run's estimate of its arc edges
(Setup.estimates; char.stepping) or, without one, the fixed step and the settle rule. Values are in
the reference Liberty's units (ns, pF).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..char import measure, stepping
from ..char.decks import Setup, fmt
from ..char.logic import state_tag
from ..char.runner import Deck, SimError, fill, run_decks
from ..settings import settings
from ..units import Corner
from ..tools import template

HERE = Path(__file__).parent

# A lumped load is a pi whose resistor is this small and whose far capacitor is empty.
LUMPED_R_OHM = 1e-3


@dataclass
class Point:
    related_pin: str
    pin: str
    state: dict[str, int]
    in_edge: str                       # rise / fall at the related pin
    out_edge: str                      # rise / fall at the pin
    slew: float                        # input transition, ns
    load: float | None = None          # lumped load, pF
    pi: tuple[float, float, float] | None = None   # or a pi: (near pF, ohm, far pF)
    spans: list[tuple[float, float]] = field(default_factory=list)  # ns after the input crossing
    tag: str = ""

    def total_load(self) -> float:
        if self.load is not None:
            return float(self.load)
        if self.pi is not None:
            return float(self.pi[0] + self.pi[2])
        raise SimError(f"direct point {self.what()}: no load")

    def network(self) -> tuple[float, float, float]:
        """(near pF, ohm, far pF) of the point's load."""
        if self.load is not None:
            return float(self.load), LUMPED_R_OHM, 0.0
        if self.pi is not None:
            return self.pi
        raise SimError(f"direct point {self.what()}: no load")

    def unit_tag(self) -> str:
        """The characterisation's name of this arc edge and state (char.decks.Unit.tag)."""
        return f"{self.related_pin}-{self.pin}-{state_tag(self.state)}-{self.in_edge}"

    def what(self) -> str:
        if self.load is not None:
            ld = f"load {self.load:.6g} pF"
        elif self.pi is not None:
            ld = f"pi {self.pi[0]:.6g} pF, {self.pi[1]:g} ohm, {self.pi[2]:.6g} pF"
        else:
            ld = "no load"
        return (f"{self.related_pin} {self.in_edge} -> {self.pin} {self.out_edge}, state "
                f"{self.state}, slew {self.slew:.6g} ns, {ld}")


@dataclass
class Result:
    delay: float                       # ns, input delay threshold to output delay threshold
    transition: float                  # ns, output slew between the slew thresholds / derate
    charges: list[float]               # pC into the load over each span
    input_charge: float = 0.0          # pC into the input pin over the full input ramp


def _timing(setup: Setup, p: Point, t_ramp_end: float, slew_s: float, cs: float) -> tuple[float, float]:
    """(tmax, tstop) for one point: the scheme's step rule and stop time with the pilot run's
    estimate of the point's arc edge (Setup.estimates), or the fixed step and the settle rule
    where there is no estimate. A pi load counts with its total capacitance."""
    sch = stepping.scheme()
    load_pf = p.total_load()
    est = (setup.estimates or {}).get(p.unit_tag())
    if est is None or (sch.step == "fixed" and sch.stop == "settle"):
        return stepping.step_min(), stepping.settle_stop(t_ramp_end, load_pf * cs)
    e = stepping.Estimate(tuple(est["slews"]), tuple(est["loads"]), np.array(est["delay"]),
                          np.array(est["transition"]))
    tmax = stepping.max_step(sch, slew_s, e.step_transition_at(p.slew, load_pf))
    tstop = stepping.stop_time(sch, t_ramp_end, load_pf * cs, e.delay_at(p.slew, load_pf),
                               e.transition_at(p.slew, load_pf))
    return tmax, tstop


def parts(points: list[Point], most: int | None = None) -> list[list[int]]:
    """The points (by index) of each deck: the related pins in order of first appearance, packed
    into decks of at most `most` copies of the cell (project.toml [direct] copies_per_deck); a
    pin's copies (one a side-input state) always share a deck. Every transient simulates every
    copy of its deck, so a deck's time grows with copies x transients (o311ai_2, seventeen copies
    in one deck: its ccs_ceff deck in the plain view ran past its 650 s bound, 2026-12-18)."""
    most = int(settings()["direct"]["copies_per_deck"]) if most is None else most
    copies: dict[str, set] = {}
    for p in points:
        copies.setdefault(p.related_pin, set()).add((p.pin, state_tag(p.state)))
    decks: list[list[str]] = []
    held = 0
    for pin, c in copies.items():
        if decks and held + len(c) <= most:
            decks[-1].append(pin)
            held += len(c)
        else:
            decks.append([pin])
            held = len(c)
    return [[n for n, p in enumerate(points) if p.related_pin in pins] for pins in decks]


def run(setup: Setup, points: list[Point], name: str) -> list[Result]:
    """Simulate every point; return one Result per point, in order. The points run in one deck, or
    in several (parts) run side by side, each deck its own ngspice process."""
    if not points:
        raise SimError(f"direct run {name}: no points")
    split = parts(points)
    decks = [_deck(setup, [points[n] for n in idx], name if len(split) == 1 else f"{name}-{k + 1}of{len(split)}")
             for k, idx in enumerate(split)]
    root = Corner.of(setup.corner).unit(setup.cell, setup.view).direct_runs
    res = run_decks(decks, root, label=f"direct {setup.view}")
    out: list[Result | None] = [None] * len(points)
    for idx, deck in zip(split, decks):
        for n, r in zip(idx, res[deck.name]["points"]):
            out[n] = Result(**r)
    return out


def _deck(setup: Setup, points: list[Point], name: str) -> Deck:
    """One deck of direct runs: a copy of the cell per related pin, output pin and side-input
    state, a transient per shared (related pin, input edge, slew, load)."""
    header = kit.ref_header(setup.corner)
    ts, cs = header.time_scale(), header.cap_scale()
    th = header.thresholds
    pins = kit.cell_pins(setup.cell)
    vdd = setup.vpwr
    t0 = 2 * float(settings()["char"]["t0_ns"]) * 1e-9

    # one copy of the cell per related pin, output pin and side-input state
    slots: dict[tuple, int] = {}
    copies = []
    for p in points:
        key = (p.related_pin, p.pin, state_tag(p.state))
        if key in slots:
            continue
        k = slots[key] = len(slots)
        nodes = []
        for port in pins.ports:
            if port == p.related_pin:
                nodes.append(f"in{k}")
            elif port == p.pin:
                nodes.append(f"out{k}")
            elif port in p.state:
                nodes.append("VPWR" if p.state[port] else "VGND")
            elif port in pins.pg_pins:
                nodes.append(port)
            elif port in pins.outputs:
                nodes.append(f"open{k}_{port}")
            else:
                raise SimError(f"direct run {name}: input {port} of {setup.cell} has no state")
        copies.append(fill(template(HERE, "direct_copy.sp"), {
            "k": k, "what": f"{p.related_pin} -> {p.pin}, side inputs {state_tag(p.state)}",
            "ports": " ".join(nodes), "cell": setup.cell}))

    def ramp(p: Point) -> float:
        lo, hi = th[f"slew_lower_threshold_pct_{p.in_edge}"], th[f"slew_upper_threshold_pct_{p.in_edge}"]
        return p.slew * ts * header.slew_derate / ((hi - lo) / 100.0)

    # points sharing a related pin, edge, slew and load run in one transient
    shots: dict[tuple, list[int]] = {}
    for n, p in enumerate(points):
        shots.setdefault((p.related_pin, p.in_edge, p.slew, p.network()), []).append(n)
    blocks = []
    shot_of: dict[int, int] = {}
    for s, (key, members) in enumerate(shots.items()):
        related_pin, in_edge, _, (c_near, r_ohm, c_far) = key
        active = {slots[(points[n].related_pin, points[n].pin, state_tag(points[n].state))] for n in members}
        tramp = ramp(points[members[0]])
        timing = [_timing(setup, points[n], t0 + tramp, points[n].slew * ts, cs) for n in members]
        tmax, tstop = min(t for t, _ in timing), max(t for _, t in timing)
        v_from, v_to = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        alters, vectors = [], []
        for k in range(len(slots)):
            if k in active:
                alters += [f"alter @Vin{k}[pulse] = [ {fmt(v_from)} {fmt(v_to)} {fmt(t0)} {fmt(tramp)} "
                           f"{fmt(tramp)} 1 2 ]",
                           f"alter Cn{k} = {fmt(c_near * cs)}", f"alter Rw{k} = {fmt(r_ohm)}",
                           f"alter Cf{k} = {fmt(c_far * cs)}"]
                vectors += [f"v(in{k})", f"v(out{k})", f"i(vl{k})", f"i(vin{k})"]
            else:
                alters.append(f"alter @Vin{k}[pulse] = [ 0 0 0 {fmt(tramp)} {fmt(tramp)} 1 2 ]")
        for n in members:
            shot_of[n] = s
        blocks.append(fill(template(HERE, "direct_shot.sp"), {
            "s": s, "what": "; ".join(points[n].what() for n in members), "alters": "\n".join(alters),
            "tstep": fmt(tmax), "tstop": fmt(tstop), "tmax": fmt(tmax), "wave": f"wave_{s}.txt",
            "vectors": " ".join(vectors)}))
    values = setup.common()
    values.pop("ports")
    values.update({"title": f"{name}: {len(points)} points in {len(shots)} transients",
                   "copies": "\n".join(copies), "shots": "\n".join(blocks)})
    text = fill(template(HERE, "direct.sp"), values)

    def reduce(folder: Path) -> dict:
        waves = {s: measure.read_wave(folder / f"wave_{s}.txt", name) for s in range(len(shots))}
        out = []
        for n, p in enumerate(points):
            k = slots[(p.related_pin, p.pin, state_tag(p.state))]
            w = waves[shot_of[n]]
            t = w["time"]
            o_edge = p.out_edge
            rin, rout = p.in_edge == "rise", o_edge == "rise"
            vin, vout = w[f"v(in{k})"], w[f"v(out{k})"]
            lo = th[f"slew_lower_threshold_pct_{o_edge}"] / 100 * vdd
            hi = th[f"slew_upper_threshold_pct_{o_edge}"] / 100 * vdd
            try:
                t_in = measure.crossing(t, vin, th[f"input_threshold_pct_{p.in_edge}"] / 100 * vdd, rin)
                t_out = measure.crossing(t, vout, th[f"output_threshold_pct_{o_edge}"] / 100 * vdd, rout)
                tr = abs(measure.crossing(t, vout, hi, rout) - measure.crossing(t, vout, lo, rout))
                if p.load is not None:
                    # a lumped load is one capacitor: its charge over a span is C times the change
                    # of its voltage, exact where the sampled current's integral is not (a 0.15 fF
                    # load switching in 6 ps: 16% short at the run's steps, 2026-12-17)
                    c_load = p.load * cs
                    charges = [c_load * (float(np.interp(t_in + b * ts, t, vout))
                                         - float(np.interp(t_in + a * ts, t, vout))) for a, b in p.spans]
                else:
                    charges = [measure.integrate(t, w[f"i(vl{k})"], t_in + a * ts, t_in + b * ts)
                               for a, b in p.spans]
                q_in = measure.integrate(t, -w[f"i(vin{k})"], t0, t0 + ramp(p))
            except ValueError as e:
                raise SimError(f"direct run {name}, {p.what()}: {e}") from None
            out.append({"delay": (t_out - t_in) / ts, "transition": tr / header.slew_derate / ts,
                        "charges": [q / 1e-12 for q in charges], "input_charge": q_in / 1e-12})
        return {"points": out}

    return Deck(name=name, text=text, includes=[setup.netlist], reduce=reduce,
                code=[Path(__file__), Path(measure.__file__)],
                note=f"direct runs of {setup.cell}, view {setup.view}")


def run_many(setup: Setup, groups: dict[str, list[Point]], name: str) -> dict[str, list[Result]]:
    """The points of several groups in one deck (one process: the models load once); the results
    split back by group, in the order given."""
    if not groups:
        raise SimError(f"direct run {name}: no points")
    flat = [p for pts in groups.values() for p in pts]
    results = run(setup, flat, name)
    out, k = {}, 0
    for key, pts in groups.items():
        out[key] = results[k:k + len(pts)]
        k += len(pts)
    return out
