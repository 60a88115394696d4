"""Characterisation decks from the templates in char/templates, and their reduction to numbers.

Stimuli (what drives the cell), measurements (what is read at which threshold) and the reduction of
each point (delay, transition, output current vector, receiver charge) are kept apart; the deck
text itself lives in the .sp templates.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spec
from ..settings import settings
from ..tools import template
from . import measure, stepping
from .logic import ArcSpec, state_tag, states
from .runner import Deck, SimError, fill

HERE = Path(__file__).parent
# The reduction of a run depends on this code: a change to it makes finished decks run again.
REDUCE_CODE = [HERE / "decks.py", HERE / "measure.py"]


def fmt(x: float) -> str:
    return f"{x:.9g}"


def supplies(pg_pins: dict[str, dict], vpwr: float) -> str:
    lines = []
    for name, attrs in pg_pins.items():
        high = attrs["pg_type"] in ("primary_power", "nwell")
        lines.append(f"V{name} {name} 0 {fmt(vpwr if high else 0.0)}")
    return "\n".join(lines)


@dataclass
class Setup:
    """What every deck of one cell, view and corner shares."""

    cell: str
    view: str
    corner: str
    netlist: Path
    model_lib: Path
    # the pilot run's estimates of each arc edge (unit tag -> Estimate.to_json()), for the step
    # rule and stop time of the gates' direct decks; None: those decks keep the settle rule
    estimates: dict | None = None

    @property
    def corner_values(self) -> dict:
        return spec.corner(self.corner)

    @property
    def vpwr(self) -> float:
        return float(self.corner_values["vpwr"])

    def common(self) -> dict:
        c = self.corner_values
        pins = kit.cell_pins(self.cell)
        return {
            "cell": self.cell, "view": self.view, "corner": self.corner,
            "model_lib": str(self.model_lib), "section": c["section"],
            "netlist": str(self.netlist), "temperature": fmt(c["temperature"]),
            "supplies": supplies(pins.pg_pins, self.vpwr), "ports": " ".join(pins.ports),
        }


# ---------------------------------------------------------------------------------------------
# Truth table


def truth_deck(setup: Setup) -> Deck:
    pins = kit.cell_pins(setup.cell)
    point_t = template(HERE, "truth_point.sp")
    blocks = []
    all_states = states(pins.inputs)
    for k, st in enumerate(all_states):
        alters = "\n".join(f"alter V{p} dc = {fmt(setup.vpwr if v else 0.0)}" for p, v in st.items())
        outputs = " ".join(f"$&v({o})" for o in pins.outputs)
        blocks.append(fill(point_t, {"k": k, "state": state_tag(st), "alters": alters,
                                     "outputs": outputs, "results": "results.txt"}))
    values = setup.common()
    values.update({
        "input_sources": "\n".join(f"V{p} {p} 0 0" for p in pins.inputs),
        "points": "\n".join(blocks),
    })
    text = fill(template(HERE, "truth.sp"), values)
    frac = float(settings()["char"]["truth_high_frac"])

    def reduce(folder: Path) -> dict:
        table = {}
        path = folder / "results.txt"
        if not path.is_file():
            raise SimError(f"truth deck of {setup.cell} ({setup.view}): no results")
        for line in path.read_text().splitlines():
            parts = line.split()
            if len(parts) != 2 + len(pins.outputs) or parts[0] != "STATE":
                raise SimError(f"truth deck of {setup.cell}: line not understood: {line!r}")
            k = int(parts[1])
            levels = [float(x) / setup.vpwr for x in parts[2:]]
            bits = []
            for out, lv in zip(pins.outputs, levels):
                if lv >= frac:
                    bits.append(1)
                elif lv <= 1 - frac:
                    bits.append(0)
                else:
                    raise SimError(f"truth deck of {setup.cell} ({setup.view}): output {out} at "
                                   f"{lv:.2f} VPWR in state {state_tag(all_states[k])}: not a logic level")
            table[k] = bits
        if sorted(table) != list(range(len(all_states))):
            raise SimError(f"truth deck of {setup.cell} ({setup.view}): states missing")
        return {"table": {str(k): v for k, v in table.items()}}

    return Deck(name=f"{setup.cell}-truth", text=text, includes=[setup.netlist], reduce=reduce, code=REDUCE_CODE,
                note=f"truth table of {setup.cell}, view {setup.view}")


def truth_tables(setup: Setup, results: dict) -> dict[str, dict[tuple[int, ...], int]]:
    pins = kit.cell_pins(setup.cell)
    all_states = states(pins.inputs)
    out = {o: {} for o in pins.outputs}
    for k, st in enumerate(all_states):
        bits = results["table"][str(k)]
        for o, b in zip(pins.outputs, bits):
            out[o][tuple(st[p] for p in pins.inputs)] = b
    return out


# ---------------------------------------------------------------------------------------------
# Arc decks. A unit is one arc edge in one side-input state, swept over its reference grid (and
# midpoints of its intervals). Units are packed into decks: one ngspice process loads the models
# once and runs every point of its units, each set by alter (char/templates/cell.sp, point.sp).


def out_edge(arc: ArcSpec, in_edge: str) -> str:
    if arc.timing_sense == "positive_unate":
        return in_edge
    return "fall" if in_edge == "rise" else "rise"


def sweep_axis(index: list[float], last: int | None = None) -> list[float]:
    """A sweep axis: the grid with the geometric midpoint of every interval, or (last given) of
    its last `last` intervals only. Midpoints are the fitting points."""
    out = []
    n = len(index) - 1
    for k, (a, b) in enumerate(zip(index[:-1], index[1:])):
        out.append(float(a))
        if last is None or k >= n - last:
            out.append(float(np.sqrt(a * b)))
    return out + [float(index[-1])]


def ccs_loads(index_2: list[float]) -> tuple[float, float, float]:
    """The loads the sweep adds for the output current vectors (project.toml [ccs]): below the
    grid, low_load_factor times its first load and the geometric midpoint of that and the first
    load (so that a pi whose near capacitor is that fraction of a load on the grid stays within
    the vectors' load range, where OpenSTA's ccs_ceff uses them); above it, high_load_factor
    times its last load (so that a net at max_capacitance stays below the vectors' top load)."""
    cfg = settings()["ccs"]
    lo = float(cfg["low_load_factor"]) * index_2[0]
    hi = float(cfg["high_load_factor"]) * index_2[-1]
    if not (0 < lo < index_2[0] and hi > index_2[-1]):
        raise ValueError(f"project.toml [ccs] load factors put the vectors' loads at {lo}, {hi} "
                         f"for a grid from {index_2[0]} to {index_2[-1]}")
    return lo, float(np.sqrt(lo * index_2[0])), hi


def nldm_columns(axis: list[float], index_2: list[float]) -> list[int]:
    """The positions of a sweep's load axis within the table's grid: the points NLDM tables are
    fitted to (the loads added for the vectors lie outside it)."""
    return [k for k, y in enumerate(axis) if index_2[0] <= y <= index_2[-1]]


def reduced_slews() -> int:
    """The reduced sweep keeps the midpoints of this many last slew intervals, and every load
    midpoint (project.toml [char] sweep_last_slew_intervals)."""
    return int(settings()["char"]["sweep_last_slew_intervals"])


def grid_positions(axis: list[float], index: list[float]) -> list[int]:
    """Where each grid value stands on a sweep axis."""
    pos = []
    for x in index:
        hits = [k for k, a in enumerate(axis) if a == x]
        if len(hits) != 1:
            raise ValueError(f"grid value {x} not once on the sweep axis")
        pos.append(hits[0])
    return pos


@dataclass
class Unit:
    """One arc edge in one side-input state, swept over its grid (index_1: input transitions,
    index_2: loads, in the reference Liberty's units)."""

    arc: ArcSpec
    state: dict[str, int]
    in_edge: str
    index_1: list[float]
    index_2: list[float]
    reduced: bool = False
    only: tuple[tuple[int, int], ...] | None = None   # grid points (a, b) to run, not the sweep

    @property
    def o_edge(self) -> str:
        return out_edge(self.arc, self.in_edge)

    def key(self) -> tuple:
        return (self.arc.related_pin, self.arc.pin, self.arc.timing_sense, state_tag(self.state),
                self.in_edge)

    def tag(self) -> str:
        return f"{self.arc.related_pin}-{self.arc.pin}-{state_tag(self.state)}-{self.in_edge}"

    def axes(self) -> tuple[list[float], list[float]]:
        lo, mid, hi = ccs_loads(self.index_2)
        return (sweep_axis(self.index_1, reduced_slews() if self.reduced else None),
                [lo, mid] + sweep_axis(self.index_2) + [hi])

    def positions(self) -> list[tuple[int, int]]:
        """The sweep positions (i, j) the unit runs: its whole sweep, or its `only` grid points."""
        a, b = self.axes()
        if self.only is None:
            return [(i, j) for i in range(len(a)) for j in range(len(b))]
        g1, g2 = grid_positions(a, self.index_1), grid_positions(b, self.index_2)
        return [(g1[x], g2[y]) for x, y in self.only]

    def npoints(self) -> int:
        return len(self.positions())

    def note(self, setup: "Setup") -> str:
        return (f"{setup.cell} {self.arc.label()} state {state_tag(self.state)} input "
                f"{self.in_edge}, view {setup.view}")


class _Levels:
    """Thresholds and ramp of one setup, from the reference header (§2.3, §5.1)."""

    def __init__(self, setup: "Setup"):
        header = kit.ref_header(setup.corner)
        self.header = header
        self.ts, self.cs = header.time_scale(), header.cap_scale()
        self.th = header.thresholds
        self.vdd = setup.vpwr
        self.t0 = float(settings()["char"]["t0_ns"]) * 1e-9

    def ramp_factor(self, in_edge: str) -> float:
        lo = self.th[f"slew_lower_threshold_pct_{in_edge}"]
        hi = self.th[f"slew_upper_threshold_pct_{in_edge}"]
        return self.header.slew_derate / ((hi - lo) / 100.0)

    def level(self, name: str, edge: str) -> float:
        return self.vdd * self.th[f"{name}_{edge}"] / 100.0


def ccs_levels(setup: "Setup") -> list[float]:
    """The output levels (percent of the swing) whose crossing times every sweep point records for
    the output current vectors (project.toml [ccs] levels_pct): they must hold the reference
    header's delay threshold and slew thresholds of both edges, which the vectors keep exact."""
    levels = [float(x) for x in settings()["ccs"]["levels_pct"]]
    th = kit.ref_header(setup.corner).thresholds
    need = {th[f"{n}_{e}"] for n in ("output_threshold_pct", "slew_lower_threshold_pct",
                                     "slew_upper_threshold_pct") for e in ("rise", "fall")}
    if sorted(set(levels)) != levels or not (0 < levels[0] and levels[-1] < 100):
        raise SimError(f"project.toml [ccs] levels_pct {levels}: increasing, within (0, 100)")
    if not need <= set(levels):
        raise SimError(f"project.toml [ccs] levels_pct {levels} lacks thresholds {sorted(need - set(levels))}")
    return levels


def _point_text(setup: "Setup", lv: _Levels, unit: Unit, u: int, i: int, j: int, slew_lib: float,
                load_lib: float, tmax: float, tstop: float, wave: bool, reset: bool,
                ramp: tuple[float, float] | None = None) -> str:
    pins = kit.cell_pins(setup.cell)
    arc, ie, oe = unit.arc, unit.in_edge, unit.o_edge
    slew = slew_lib * lv.ts
    tramp = slew * lv.ramp_factor(ie)
    v_from, v_to = (0.0, lv.vdd) if ie == "rise" else (lv.vdd, 0.0)
    alters = []
    for p in pins.inputs:
        if p == arc.related_pin:
            alters.append(f"alter @V{p}[pwl] = [ 0 {fmt(v_from)} {fmt(lv.t0)} {fmt(v_from)} "
                          f"{fmt(lv.t0 + tramp)} {fmt(v_to)} ]")
        elif p in unit.state:
            v = lv.vdd if unit.state[p] else 0.0
            alters.append(f"alter @V{p}[pwl] = [ 0 {fmt(v)} 1 {fmt(v)} ]")
        else:
            raise SimError(f"{unit.note(setup)}: input {p} is neither the related pin nor a side input")
    alters.append(f"alter Cload_{arc.pin} = {fmt(load_lib * lv.cs)}")
    lo_out = lv.level("slew_lower_threshold_pct", oe)
    hi_out = lv.level("slew_upper_threshold_pct", oe)
    first, second = (lo_out, hi_out) if oe == "rise" else (hi_out, lo_out)
    levels = ccs_levels(setup)
    level_meas = "\n".join(
        f"meas tran t_lv{k} when v({arc.pin})={fmt(lv.vdd * (p if oe == 'rise' else 100 - p) / 100)} {oe}=1"
        for k, p in enumerate(levels))
    return fill(template(HERE, "point.sp"), {
        "unit": unit.tag(), "u": u, "i": i, "j": j, "slew_lib": fmt(slew_lib), "load_lib": fmt(load_lib),
        "reset": "reset" if reset else "* no reset: alter sets every source and load of the point",
        "alters": "\n".join(alters), "tstep": fmt(tmax), "tstop": fmt(tstop), "tmax": fmt(tmax),
        "t_end": fmt(tstop - 2 * tmax), "related_pin": arc.related_pin, "pin": arc.pin,
        "vin_mid": fmt(lv.level("input_threshold_pct", ie)), "in_dir": ie,
        "vout_mid": fmt(lv.level("output_threshold_pct", oe)), "out_dir": oe,
        "vout_first": fmt(first), "vout_second": fmt(second), "results": "results.txt",
        "level_meas": level_meas, "level_vars": " ".join(f"$&t_lv{k}" for k in range(len(levels))),
        "wave": f"wave_{u}_{i}_{j}.txt", "keep": "" if wave else "* a fitting point, no waveform: ",
        "ramp_run": (fill(template(HERE, "ramp_run.sp"), {
            "rstep": fmt(ramp[0]), "rstop": fmt(ramp[1]),
            "related_pin": arc.related_pin, "pin": arc.pin, "wave": f"ramp_{u}_{i}_{j}.txt"})
            if ramp is not None else "* no ramp run: the transient resolves the input ramp"),
    })


def _deck_text(setup: "Setup", title: str, nunits: int, blocks: list[str]) -> str:
    pins = kit.cell_pins(setup.cell)
    values = setup.common()
    values.update({
        "title": title, "nunits": nunits, "npoints": len(blocks),
        "input_sources": "\n".join(f"V{p} {p} 0 PWL(0 0 1 0)" for p in pins.inputs),
        "loads": "\n".join(f"Vload_{o} {o} {o}_load 0\nCload_{o} {o}_load 0 0" for o in pins.outputs),
        "points": "\n".join(blocks),
    })
    return fill(template(HERE, "cell.sp"), values)


def pilot_deck(setup: "Setup", units: list[Unit]) -> Deck:
    """The pilot run: every unit at the four corners of its grid, with the maximum step scaled to
    the input slew alone and the settle rule's stop. Its delays and transitions give each unit's
    Estimate for the step rule and the stop time of its sweep (char.stepping)."""
    lv = _Levels(setup)
    per = float(settings()["char"]["per_time_scale"])
    blocks, where = [], {}
    for u, unit in enumerate(units):
        for a, i in enumerate((0, len(unit.index_1) - 1)):
            for b, j in enumerate((0, len(unit.index_2) - 1)):
                s, c = unit.index_1[i], unit.index_2[j]
                tmax = max(stepping.step_min(), s * lv.ts / per)
                tstop = stepping.settle_stop(lv.t0 + s * lv.ts * lv.ramp_factor(unit.in_edge), c * lv.cs)
                blocks.append(_point_text(setup, lv, unit, u, a, b, s, c, tmax, tstop, False, False))
                where[(u, a, b)] = tstop
    name = f"{setup.cell}-pilot"
    text = _deck_text(setup, f"pilot run of {len(units)} arc edges at their grids' corners",
                      len(units), blocks)

    def reduce(folder: Path) -> dict:
        corners = {(0, 0), (0, 1), (1, 0), (1, 1)}
        rows = measure.parse_unit_points(folder / "results.txt", [corners] * len(units),
                                        5 + len(ccs_levels(setup)), name)
        out = {}
        for u, unit in enumerate(units):
            d, tr = np.zeros((2, 2)), np.zeros((2, 2))
            for a in range(2):
                for b in range(2):
                    t_in, t_out, t_first, t_second, v_end = rows[(u, a, b)][:5]
                    _settled(setup, unit, v_end, lv, f"{name} {unit.tag()} corner {a},{b}", where[(u, a, b)])
                    d[a, b] = t_out - t_in
                    tr[a, b] = abs(t_second - t_first) / lv.header.slew_derate
            est = stepping.Estimate((unit.index_1[0], unit.index_1[-1]),
                                    (unit.index_2[0], unit.index_2[-1]), d, tr)
            out[unit.tag()] = est.to_json()
        return {"estimates": out}

    return Deck(name=name, text=text, includes=[setup.netlist], reduce=reduce, code=REDUCE_CODE,
                note=f"pilot run of {setup.cell}, view {setup.view}")


def estimates_from(result: dict) -> dict[str, stepping.Estimate]:
    return {tag: stepping.Estimate(tuple(e["slews"]), tuple(e["loads"]), np.array(e["delay"]),
                                   np.array(e["transition"]))
            for tag, e in result["estimates"].items()}


def _settled(setup: "Setup", unit: Unit, v_end: float, lv: _Levels, where: str, tstop: float) -> None:
    final = lv.vdd if unit.o_edge == "rise" else 0.0
    if abs(v_end - final) > float(settings()["char"]["settled_frac"]) * lv.vdd:
        raise SimError(f"{where}: output ends at {v_end:.3f} V, not settled at {final} V by "
                       f"{tstop:.4g} s ({unit.note(setup)})")


def pack(units: list[Unit], points_per_deck: int) -> list[list[Unit]]:
    """Units in order, packed into as few decks as points_per_deck allows, of about equal size
    (a unit larger than the size stands alone); 0 packs one unit a deck."""
    if points_per_deck <= 0:
        return [[u] for u in units]
    total = sum(u.npoints() for u in units)
    decks = max(1, -(-total // points_per_deck))
    size = -(-total // decks)
    groups: list[list[Unit]] = []
    filled = 0
    for unit in units:
        n = unit.npoints()
        if (not groups or (filled + n > size and len(groups) < decks)
                or filled + n > points_per_deck):
            groups.append([unit])
            filled = n
        else:
            groups[-1].append(unit)
            filled += n
    return groups


def cell_deck(setup: "Setup", units: list[Unit], sch: stepping.Scheme,
              estimates: dict[str, stepping.Estimate] | None, name: str) -> Deck:
    """Every point of every unit in one deck, each set by alter (reset first where the scheme
    says so). Point (i, j) of a unit's sweep is a grid point where both axes hold grid values;
    output current vectors and receiver charges are reduced at grid points only."""
    lv = _Levels(setup)
    blocks, tstops, metas, ramps = [], {}, [], set()
    for u, unit in enumerate(units):
        ax1, ax2 = unit.axes()
        g1, g2 = set(grid_positions(ax1, unit.index_1)), set(grid_positions(ax2, unit.index_2))
        est = estimates.get(unit.tag()) if estimates is not None else None
        if est is None and (sch.step == "scaled" or sch.stop == "expected"):
            raise SimError(f"{unit.note(setup)}: no pilot estimate for the {sch.step} step rule")
        positions = unit.positions()
        for i, j in positions:
            s, c = ax1[i], ax2[j]
            slew, load = s * lv.ts, c * lv.cs
            t_ramp_end = lv.t0 + slew * lv.ramp_factor(unit.in_edge)
            tmax = stepping.max_step(sch, slew, est.step_transition_at(s, c) if est else None)
            tstop = stepping.stop_time(sch, t_ramp_end, load,
                                       est.delay_at(s, c) if est else None,
                                       est.transition_at(s, c) if est else None)
            tstops[(u, i, j)] = tstop
            grid = i in g1 and j in g2
            fine = (stepping.ramp_run(sch, t_ramp_end, slew * lv.ramp_factor(unit.in_edge), tmax,
                                      est.delay_at(s, c) if est else None,
                                      est.transition_at(s, c) if est else None) if grid else None)
            if fine is not None:
                ramps.add((u, i, j))
            blocks.append(_point_text(setup, lv, unit, u, i, j, s, c, tmax, tstop, grid, sch.reset, fine))
        metas.append((ax1, ax2, g1, g2, positions))
    text = _deck_text(setup, f"{len(units)} arc edges", len(units), blocks)

    def reduce(folder: Path) -> dict:
        rows = measure.parse_unit_points(folder / "results.txt", [set(m[4]) for m in metas],
                                        5 + len(ccs_levels(setup)), name)
        return {"units": {unit.tag(): _reduce_unit(folder, setup, lv, unit, u, metas[u], rows,
                                                   tstops, ramps, name)
                          for u, unit in enumerate(units)}}

    return Deck(name=name, text=text, includes=[setup.netlist], reduce=reduce, code=REDUCE_CODE,
                note=f"{setup.cell} view {setup.view}: " + ", ".join(x.tag() for x in units))


def _reduce_unit(folder: Path, setup: "Setup", lv: _Levels, unit: Unit, u: int, meta: tuple,
                 rows: dict, tstops: dict, ramps: set, name: str) -> dict:
    ax1, ax2, g1, g2, positions = meta
    ie, oe = unit.in_edge, unit.o_edge
    th, vdd = lv.th, lv.vdd
    lo_in, hi_in = th[f"slew_lower_threshold_pct_{ie}"], th[f"slew_upper_threshold_pct_{ie}"]
    v_from, v_to = (0.0, vdd) if ie == "rise" else (vdd, 0.0)
    out = {}
    for i, j in positions:
        t_in, t_out, t_first, t_second, v_end, *t_levels = rows[(u, i, j)]
        where = f"deck {name} {unit.tag()} point {i},{j}"
        _settled(setup, unit, v_end, lv, where, tstops[(u, i, j)])
        if list(t_levels) != sorted(t_levels):
            raise SimError(f"{where}: the output crosses its levels out of order: {t_levels}")
        # the output's crossing time of each CCS level, from the input's delay-threshold crossing
        point = {"delay": t_out - t_in, "transition": abs(t_second - t_first) / lv.header.slew_derate,
                 "t_in": t_in, "t_out": t_out, "levels": [t - t_in for t in t_levels]}
        out[f"{i},{j}"] = point
        if i not in g1 or j not in g2:
            continue                               # a fitting point: delay and transition only
        w = measure.read_wave(folder / f"wave_{u}_{i}_{j}.txt", name)
        if (u, i, j) in ramps:                     # the ramp run's finer samples up to its end
            w = measure.splice(measure.read_wave(folder / f"ramp_{u}_{i}_{j}.txt", name), w)
        t = w["time"]
        vin, vout = w[f"v({unit.arc.related_pin.lower()})"], w[f"v({unit.arc.pin.lower()})"]
        iin = -w[f"i(v{unit.arc.related_pin.lower()})"]   # into the input pin
        tramp = ax1[i] * lv.ts * lv.ramp_factor(ie)
        rising_in = ie == "rise"
        lo_v, mid_v, hi_v = vdd * lo_in / 100, lv.level("input_threshold_pct", ie), vdd * hi_in / 100
        a_v = lo_v if rising_in else hi_v          # first slew threshold the input crosses
        b_v = hi_v if rising_in else lo_v
        try:
            t_a = measure.crossing(t, vin, a_v, rising_in)
            t_mid = measure.crossing(t, vin, mid_v, rising_in)
            t_b = measure.crossing(t, vin, b_v, rising_in)
            c1 = measure.integrate(t, iin, t_a, t_mid) / (mid_v - a_v)
            c2 = measure.integrate(t, iin, t_mid, t_b) / (b_v - mid_v)
            # the pin's capacitance over the tenth of the swing on each side of the delay
            # threshold (not written: the receiver check's reason where it misses, Tool behaviours, Receiver capacitance)
            tenth = 0.1 * (v_to - v_from)
            t_near_a = measure.crossing(t, vin, mid_v - tenth, rising_in)
            t_near_b = measure.crossing(t, vin, mid_v + tenth, rising_in)
            c1_near = measure.integrate(t, iin, t_near_a, t_mid) / tenth
            c2_near = measure.integrate(t, iin, t_mid, t_near_b) / tenth
            cfull = measure.integrate(t, iin, lv.t0, lv.t0 + tramp) / (v_to - v_from)
            # the output waveform: its time at each tenth of the swing (read by the step-rule
            # check, char.accuracy)
            rising_out = oe == "rise"
            tenths = [measure.crossing(t, vout, vdd * k / 10 if rising_out else vdd * (1 - k / 10), rising_out)
                      for k in range(1, 10)]
        except ValueError as e:
            raise SimError(f"{where}: {e}") from None
        point.update({"c1": c1, "c2": c2, "cfull": cfull, "c1_near": c1_near, "c2_near": c2_near,
                      "out_tenths": tenths})
    return {"points": out, "in_edge": ie, "out_edge": oe, "state": unit.state,
            "index_1": list(unit.index_1), "index_2": list(unit.index_2), "dense_1": ax1, "dense_2": ax2,
            "nldm_2": nldm_columns(ax2, unit.index_2),
            "grid_1": sorted(g1), "grid_2": sorted(g2)}
