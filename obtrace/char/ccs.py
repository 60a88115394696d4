"""Output current vectors (obtrace specification §6.1) on a grid of their own per arc edge, chosen
and fitted against an emulation of how OpenSTA reads them.

How OpenSTA 3.1.0 reads a vector, as this module assumes it. An earlier session took this from a
reading of OpenSTA's source, which was refused to this project and is not to be used; the
description stands only as the emulation's assumption, held to OpenSTA's own answers by the §9.2
gate under ccs_ceff (gates.ccs_ceff, every point timed in OpenSTA against ngspice) and not yet
re-measured item by item from runs of OpenSTA:
- the vector's current is integrated into the vector's own load by the trapezoid rule from 0 V at
  its first time point, and its last point is set to VPWR; nothing normalises the charge;
- the time at a voltage is read linearly between the vector's time points, for each of the four
  vectors around (slew, capacitance), and those four times are interpolated bilinearly in slew and
  capacitance (plain, not logarithmic);
- the delay is that time at the delay threshold less reference_time (one a slew, linear in slew);
  the slew is the time between the slew thresholds, without slew_derate_from_library;
- ccs_ceff times from the vectors only where the input slew, the near capacitor of the pi and the
  total load all lie within the vectors' ranges, ends included; elsewhere it gives the NLDM result
  with no word.

A vector here holds one time point per level of project.toml [ccs] levels_pct (the delay and slew
thresholds among them), times on the input ramp's axis (0 where the ramp starts), reference_time
the input's delay-threshold crossing on that axis (reference_time()), and non-negative currents set so that the trapezoid charge puts the voltage exactly on the threshold
levels at their time points. On a lumped load the delay OpenSTA reads at (slew, load) is then the
bilinear interpolation of the nodes' delay-threshold times, and its slew that of the nodes'
slew-threshold spans. The emulation is exactly that; it is checked against OpenSTA itself by the
§9.2 gate on a pi load (gates.ccs_ceff), at §9.2's fixed points, in the last interval of both axes
of each vector grid, and at the emulation's worst spots.

Grid and values: per arc edge the grid (index_1 slews, index_2 loads) is the smallest, by node
count, whose fitted values the emulation puts within `margin` of §9.2's bound at every point of
the sweep; a node's delay and span are fitted (a shift of its delay-threshold time and a stretch of
its slew-threshold span), minimax against the sweep as the NLDM tables are (char.fit), and its
other level times move with them.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from decimal import Decimal
from itertools import product

import numpy as np
from scipy.optimize import linprog

from .. import spec
from ..model import CcsVector
from ..settings import settings
from . import fit

DIGITS = 3          # significant digits of a vector's times and currents, as written
SMOOTH = 0.01       # weight of the current's steps against the soft levels' misses
FLOOR = 0.01        # the least sum of a segment's two currents, as a fraction of the mean current


class CcsError(RuntimeError):
    """The vectors of an arc edge could not be built."""


def cfg() -> dict:
    return settings()["ccs"]


def round_sig(x: float, digits: int = DIGITS) -> float:
    return float(f"{float(x):.{digits}g}")


@dataclass
class EdgeSweep:
    """The sweep of one arc edge in the state a group stands for, point by point (slews in ns,
    loads in pF; delay, transition and level times in ns from the input's crossing)."""

    slews: list[float]
    loads: list[float]
    delay: np.ndarray                 # [slew][load]
    transition: np.ndarray            # [slew][load], the reference header's slew measure
    levels: np.ndarray                # [slew][load][level]
    states: list[list[str]]           # the side-input state of each point

    def to_json(self) -> dict:
        return {"slews": self.slews, "loads": self.loads, "delay": self.delay.tolist(),
                "transition": self.transition.tolist(), "levels": self.levels.tolist(),
                "states": self.states}

    @staticmethod
    def from_json(d: dict) -> "EdgeSweep":
        return EdgeSweep(list(d["slews"]), list(d["loads"]), np.array(d["delay"], float),
                         np.array(d["transition"], float), np.array(d["levels"], float),
                         [list(r) for r in d["states"]])


@dataclass
class EdgeGrid:
    """The grid chosen for one arc edge and what the emulation says of it."""

    slews: list[float]                # index_1 of the vectors
    loads: list[float]                # index_2
    slew_pos: list[int]               # where each stands on the sweep's slew axis
    load_pos: list[int]
    delay: np.ndarray                 # fitted node values, ns
    transition: np.ndarray
    worst: float                      # emulated worst error / §9.2's bound, over the sweep
    worst_at: tuple[float, float, str]
    spots: list[tuple[float, float, float]] = field(default_factory=list)  # (slew, load, ratio)


# ---- the emulation --------------------------------------------------------------------------


def emulate(grid_slews: list[float], grid_loads: list[float], nodes: np.ndarray,
            slews: list[float], loads: list[float]) -> np.ndarray:
    """A node value (delay-threshold time or slew-threshold span) as OpenSTA reads it on a lumped
    load at every (slew, load) of the sweep: bilinear in slew and load between the four nodes
    around the point, linear from the end interval outside the grid."""
    rows = fit.bilinear_matrix(grid_slews, grid_loads, [(x, y) for x in slews for y in loads])
    return (rows @ np.asarray(nodes, float).ravel()).reshape(len(slews), len(loads))


def bound(values: np.ndarray) -> np.ndarray:
    """§9.2's bound at each value (ns): the larger of the relative and the absolute term."""
    acc = spec.limits()["accuracy"]
    return np.maximum(acc["unseen_rel"] * np.abs(values), acc["unseen_abs_ns"])


def misfit(sweep: EdgeSweep, g_slews, g_loads, delay_nodes, span_nodes) -> np.ndarray:
    """Per sweep point, the larger of the delay and slew error of the emulation, as a fraction
    of §9.2's bound."""
    d = emulate(g_slews, g_loads, delay_nodes, sweep.slews, sweep.loads)
    s = emulate(g_slews, g_loads, span_nodes, sweep.slews, sweep.loads)
    return np.maximum(np.abs(d - sweep.delay) / bound(sweep.delay),
                      np.abs(s - sweep.transition) / bound(sweep.transition))


# ---- choosing the grid ----------------------------------------------------------------------


def _knots(axis: np.ndarray, curves: list[np.ndarray], count: int) -> list[int]:
    """count positions on a sweep axis (its ends included) that minimise the worst error of
    linear interpolation between them over every curve (rows of values along the axis, each
    with its bound), by dynamic programming."""
    m = axis.size
    if count >= m:
        return list(range(m))
    err = np.zeros((m, m))
    for a in range(m):
        for b in range(a + 2, m):
            f = (axis[a + 1:b] - axis[a]) / (axis[b] - axis[a])
            worst = 0.0
            for vals, bnd in curves:
                lin = vals[:, a:a + 1] * (1 - f) + vals[:, b:b + 1] * f
                worst = max(worst, float(np.max(np.abs(lin - vals[:, a + 1:b]) / bnd[:, a + 1:b])))
            err[a, b] = worst
    inf = float("inf")
    best = np.full((count, m), inf)
    back = np.zeros((count, m), dtype=int)
    best[0, 0] = 0.0
    for k in range(1, count):
        for b in range(1, m):
            cand = [max(best[k - 1, a], err[a, b]) for a in range(b)]
            a = int(np.argmin(cand))
            best[k, b], back[k, b] = cand[a], a
    pos, b = [m - 1], m - 1
    for k in range(count - 1, 0, -1):
        b = int(back[k, b])
        pos.append(b)
    return sorted(pos)


def grid_values(sweep: EdgeSweep, slew_pos: list[int], load_pos: list[int]) -> tuple[list[float], list[float]]:
    """The grid's index values: the sweep's, but the first slew moved just below the sweep's
    first (project.toml [ccs] low_slew_factor), so that the sweep's first slew lies inside."""
    slews = [sweep.slews[p] for p in slew_pos]
    slews[0] = sweep.slews[0] * float(cfg()["low_slew_factor"])
    # as the Liberty writer writes them (6 digits), so that a vector read back names its node
    return [round_sig(x, 6) for x in slews], [round_sig(sweep.loads[p], 6) for p in load_pos]


def fit_grid(sweep: EdgeSweep, slew_pos: list[int], load_pos: list[int]) -> EdgeGrid:
    """Node values on the grid at these sweep positions, fitted (minimax, as char.fit fits the
    NLDM tables) so that the emulation meets the sweep, rounded as written; with the emulated
    worst error over the sweep."""
    acc = spec.limits()["accuracy"]
    g_slews, g_loads = grid_values(sweep, slew_pos, load_pos)
    d, _ = fit.fit_table(g_slews, g_loads, sweep.slews, sweep.loads, sweep.delay,
                         acc["unseen_rel"], acc["unseen_abs_ns"])
    s, _ = fit.fit_table(g_slews, g_loads, sweep.slews, sweep.loads, sweep.transition,
                         acc["unseen_rel"], acc["unseen_abs_ns"])
    d = np.vectorize(round_sig)(d)
    s = np.vectorize(round_sig)(s)
    err = misfit(sweep, g_slews, g_loads, d, s)
    i, j = np.unravel_index(int(np.argmax(err)), err.shape)
    order = np.argsort(-err, axis=None)
    on_grid = {(a, b) for a in slew_pos for b in load_pos}
    spots = []
    for flat in order:
        a, b = np.unravel_index(int(flat), err.shape)
        if (a, b) in on_grid:
            continue
        spots.append((sweep.slews[a], sweep.loads[b], float(err[a, b])))
        if len(spots) >= int(cfg()["worst_spots"]):
            break
    return EdgeGrid(g_slews, g_loads, list(slew_pos), list(load_pos), d, s, float(err[i, j]),
                    (sweep.slews[i], sweep.loads[j], "delay or slew"), spots)


def choose_grid(sweep: EdgeSweep, at_least: tuple[int, int] = (2, 2)) -> EdgeGrid:
    """The smallest grid (fewest nodes, then fewest slews) of at least at_least positions per
    axis whose fitted emulation is within [ccs] margin of §9.2's bound at every sweep point;
    positions per axis by _knots. Raises CcsError when no grid up to [ccs] max_grid is."""
    margin, top = float(cfg()["margin"]), int(cfg()["max_grid"])
    x, y = np.asarray(sweep.slews, float), np.asarray(sweep.loads, float)
    bd, bs = bound(sweep.delay), bound(sweep.transition)
    along_slew = [(sweep.delay.T, bd.T), (sweep.transition.T, bs.T)]
    along_load = [(sweep.delay, bd), (sweep.transition, bs)]
    sizes = sorted(((a, b) for a in range(at_least[0], min(top, x.size) + 1)
                    for b in range(at_least[1], min(top, y.size) + 1)), key=lambda s: (s[0] * s[1], s[0]))
    best = None
    for n1, n2 in sizes:
        g = fit_grid(sweep, _knots(x, along_slew, n1), _knots(y, along_load, n2))
        if g.worst <= margin:
            return g
        if best is None or g.worst < best.worst:
            best = g
    if best is None:
        raise CcsError(f"no vector grid of at least {at_least[0]}x{at_least[1]} positions fits the "
                       f"sweep's {x.size}x{y.size} within {top}x{top}")
    raise CcsError(f"no vector grid of up to {top}x{top} meets {margin} of §9.2's bound on the "
                   f"sweep (best {best.worst:.2f} with {len(best.slews)}x{len(best.loads)})")


# ---- the vectors ----------------------------------------------------------------------------


def node_times(levels: np.ndarray, pct: list[float], delay: float, span: float,
               th: tuple[float, float, float]) -> np.ndarray:
    """A node's level times moved to its fitted values: shifted so that the delay-threshold time
    is delay, stretched about it so that the slew-threshold span is span; the first and last
    level as measured where that keeps the times in order. th: thresholds()."""
    k_mid, k_lo, k_hi = pct.index(th[0]), pct.index(th[1]), pct.index(th[2])
    t = np.asarray(levels, float)
    own = t[k_hi] - t[k_lo]
    if not own > 0:
        raise CcsError(f"a sweep point's slew-threshold span is {own}")
    moved = delay + (t - t[k_mid]) * (span / own)
    # The first and last level keep their measured times where the moved ones stay between them:
    # the vector then spans what the output did (its charge is the run's, §10.2), and OpenSTA's
    # delay and slew, read at the thresholds, are those of the moved levels all the same.
    kept = moved.copy()
    kept[0], kept[-1] = t[0], t[-1]
    return kept if np.all(np.diff(kept) > 0) else moved


def thresholds(corner: str) -> tuple[float, float, float]:
    """(delay, lower slew, upper slew) thresholds in percent from the reference header (§2.3),
    the same for both edges; and slew_derate_from_library 1 (OpenSTA's CCS slew has no derate)."""
    from .. import kit

    header = kit.ref_header(corner)
    if float(header.slew_derate) != 1.0:
        raise CcsError(f"slew_derate_from_library {header.slew_derate}: OpenSTA's CCS slew is not "
                       "derated, the NLDM transition is; not supported")
    th = header.thresholds
    for e in ("rise", "fall"):
        if float(th[f"input_threshold_pct_{e}"]) != 50.0:
            # the vectors' reference_time is the input ramp's crossing at that threshold, the
            # same for a rising and a falling input only at 50%
            raise CcsError(f"input_threshold_pct_{e} {th[f'input_threshold_pct_{e}']}: only 50 is "
                           "supported (one reference_time a slew for both input edges)")
    vals = []
    for name in ("output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        r, f = th[f"{name}_rise"], th[f"{name}_fall"]
        if r != f:
            raise CcsError(f"{name} differs between rise ({r}) and fall ({f}): not supported")
        vals.append(float(r))
    return vals[0], vals[1], vals[2]


def currents(times: list[float], pct: list[float], load_pf: float, vdd: float,
             th: tuple[float, float, float]) -> tuple[list[float], list[float]]:
    """Times (ns) and non-negative currents (mA) whose trapezoid charge into load_pf from 0 V puts
    the voltage on each threshold level exactly at its time point, and as near as can be on the
    other levels (OpenSTA then sets the last point to VPWR, a step of the last level's shortfall
    above every threshold). Where no such currents exist on
    the level times alone, a time point is added at the middle of each interval up to the upper
    threshold, its voltage free (at most twice)."""
    t = [float(x) for x in times]
    levels: list[float | None] = [float(p) for p in pct]
    for _ in range(3):
        i = _currents(t, levels, load_pf, vdd, set(th))
        if i is not None:
            return t, i
        top = levels.index(max(th))
        nt, nl = [t[0]], [levels[0]]
        for k in range(1, len(t)):
            if k <= top:
                nt.append(round_sig((t[k - 1] + t[k]) / 2, DIGITS + 1))
                nl.append(None)
            nt.append(t[k])
            nl.append(levels[k])
        t, levels = nt, nl
    raise CcsError(f"no non-negative currents meet the threshold charges at times {times}")


def _currents(t: list[float], levels: list, load_pf: float, vdd: float, th: set) -> list[float] | None:
    n = len(t)
    dt = np.diff(np.asarray(t, float))
    if np.any(dt <= 0):
        raise CcsError(f"vector times not increasing: {t}")
    target = {k: load_pf * vdd * p / 100.0 for k, p in enumerate(levels) if p is not None and k > 0}
    # cumulative charge at point k: sum over m < k of (i_m + i_{m+1}) dt_m / 2
    rows = np.zeros((n, n))
    for k in range(1, n):
        rows[k] = rows[k - 1]
        rows[k, k - 1] += dt[k - 1] / 2
        rows[k, k] += dt[k - 1] / 2
    exact = [k for k in target if levels[k] in th]
    soft = [k for k in target if levels[k] not in th]
    # variables: n currents, a slack a soft level, a slack a step between currents; minimise the
    # soft levels' relative misses, then (weight SMOOTH) the steps, so the current stays smooth
    ns, nd = len(soft), n - 1
    i_ref = load_pf * vdd / (t[-1] - t[0])
    c = np.concatenate([np.zeros(n), np.ones(ns), np.full(nd, SMOOTH / i_ref)])
    a_eq = np.array([np.concatenate([rows[k], np.zeros(ns + nd)]) for k in exact])
    b_eq = np.array([target[k] for k in exact])
    a_ub, b_ub = [], []
    for s, k in enumerate(soft):
        e = np.zeros(ns + nd)
        e[s] = -target[k]
        a_ub += [np.concatenate([rows[k], e]), np.concatenate([-rows[k], e])]
        b_ub += [target[k], -target[k]]
    for m in range(nd):
        step = np.zeros(n)
        step[m], step[m + 1] = -1.0, 1.0
        e = np.zeros(ns + nd)
        e[ns + m] = -1.0
        a_ub += [np.concatenate([step, e]), np.concatenate([-step, e])]
        b_ub += [0.0, 0.0]
        # every segment carries charge: OpenSTA's time lookup divides by a segment's voltage step,
        # and a flat first segment gives NaN and an abort (Tool behaviours, OpenSTA)
        a_ub.append(np.concatenate([-np.abs(step), np.zeros(ns + nd)]))
        b_ub.append(-FLOOR * i_ref)
    res = linprog(c, A_ub=np.array(a_ub), b_ub=np.array(b_ub), A_eq=a_eq, b_eq=b_eq,
                  bounds=[(0, None)] * (n + ns + nd), method="highs")
    return [float(v) for v in res.x[:n]] if res.status == 0 else None


def vectors(sweep: EdgeSweep, grid: EdgeGrid, o_edge: str, vdd: float,
            th: tuple[float, float, float]) -> list[CcsVector]:
    """One vector a grid node, in Liberty's units and sign (positive out of the pin for a rising
    output, negative for a falling one), rounded as written."""
    pct = [float(p) for p in cfg()["levels_pct"]]
    sign = 1.0 if o_edge == "rise" else -1.0
    out = []
    for a, pa in enumerate(grid.slew_pos):
        for b, pb in enumerate(grid.load_pos):
            exact = node_times(sweep.levels[pa, pb], pct, grid.delay[a, b], grid.transition[a, b], th)
            t = [round_sig(x) for x in exact]
            if any(y <= x for x, y in zip(t, t[1:])):       # rounding met two times: a digit more
                t = [round_sig(x, DIGITS + 1) for x in exact]
            t, i = currents(t, pct, grid.loads[b], vdd, th)
            rt = reference_time(grid.slews[a], th)
            out.append(CcsVector(index_1=grid.slews[a], index_2=grid.loads[b], reference_time=rt,
                                 times=[on_ramp_axis(x, rt) for x in t],
                                 currents=[round_sig(sign * x) for x in i]))
    return out


def reference_time(slew: float, th: tuple[float, float, float]) -> float:
    """The input's delay-threshold crossing, in ns from the start of its ramp (a full-swing linear
    ramp whose time between the slew thresholds is slew, slew_derate_from_library 1): the
    vector's time axis starts with the input's ramp, as a direct run's does, and reference_time
    is where on it the input crosses. Rounded as written; one value a slew (OpenSTA keeps one)."""
    d, lo, hi = th
    return round_sig(slew * d / (hi - lo))


def on_ramp_axis(t: float, rt: float) -> float:
    """A time from the input's crossing, as rounded, moved onto the ramp's axis by adding rt
    exactly in decimal (so that a time less reference_time gives back the rounded time: the
    vector's delay loses nothing to the longer numbers)."""
    return float(Decimal(repr(float(t))) + Decimal(repr(float(rt))))


def grid_record(grid: EdgeGrid, sweep: EdgeSweep) -> dict:
    """What the report and the gates need of a grid: its indexes, the state of each node, the
    emulated worst error and the worst spots."""
    return {"index_1": grid.slews, "index_2": grid.loads,
            "states": [[sweep.states[a][b] for b in grid.load_pos] for a in grid.slew_pos],
            "emulated_worst": grid.worst, "worst_at": list(grid.worst_at),
            "spots": [list(s) for s in grid.spots], "margin": float(cfg()["margin"]),
            "size": [len(grid.slews), len(grid.loads)]}
