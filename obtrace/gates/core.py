"""The verdicts of the accuracy gates (obtrace specification §9, §10), as plain functions of numbers.

Every limit is read from limits.toml. A verdict on a value that is missing or not finite is a
GateError, never a pass.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from .. import spec


class GateError(RuntimeError):
    """A gate could not decide: an input is missing, garbled or not a number."""


@dataclass
class Check:
    gate: str                 # "9.1", "9.2", "9.3", "10.1", "10.2"
    item: str                 # what was judged: view, arc, table, point, path
    value: float              # the measured error (relative, or seconds for an absolute term)
    limit: float              # the bound it is held to, in the same terms
    passed: bool
    detail: dict = field(default_factory=dict)

    def __post_init__(self):
        # plain Python types: a numpy bool saved as text would read as true
        self.value, self.limit, self.passed = float(self.value), float(self.limit), bool(self.passed)

    def row(self) -> dict:
        return asdict(self)


def ratio(value: float, limit: float) -> float:
    """A check's value as a fraction of its limit; a limit of 0 (a count that must be 0) gives 0
    for 0 and infinity for anything above."""
    if limit > 0:
        return value / limit
    return 0.0 if value == 0 else math.inf


def _finite(*values: float, what: str) -> None:
    for v in values:
        if (v is None or isinstance(v, (bool, np.bool_))
                or not isinstance(v, (int, float, np.floating, np.integer)) or not math.isfinite(v)):
            raise GateError(f"{what}: value {v!r} is not a finite number")


# ---- §9.1 kit median ------------------------------------------------------------------------


def kit_median_limit(view: str) -> float:
    acc = spec.limits()["accuracy"]
    views = spec.limits()["views"]
    if view == views["baseline"]:
        return acc["kit_median_plain"]
    if view in views["extracted"]:
        return acc["kit_median_extracted"]
    raise GateError(f"view {view!r} is not a view of limits.toml [views]")


def kit_median(model: np.ndarray, ref: np.ndarray, what: str) -> float:
    """Median over the grid of |model - reference| / reference."""
    try:
        model, ref = np.asarray(model, dtype=float), np.asarray(ref, dtype=float)
    except (ValueError, TypeError) as e:
        raise GateError(f"{what}: a table is ragged or not numeric ({e})") from None
    if model.shape != ref.shape or model.size == 0:
        raise GateError(f"{what}: table shape {model.shape} does not match the reference {ref.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(ref))):
        raise GateError(f"{what}: a table value is not a finite number")
    if np.any(ref == 0):
        raise GateError(f"{what}: the reference has a zero entry; relative error undefined")
    return float(np.median(np.abs(model - ref) / np.abs(ref)))


def kit_median_check(view: str, item: str, model, ref) -> Check:
    med = kit_median(model, ref, item)
    lim = kit_median_limit(view)
    return Check("9.1", item, med, lim, med <= lim)


# ---- §9.2 unseen points, §10.1 receiver playback (same bound) --------------------------------


def unseen_bound(direct: float, rel: float | None = None, abs_ns: float | None = None) -> float:
    acc = spec.limits()["accuracy"]
    rel = acc["unseen_rel"] if rel is None else rel
    abs_ns = acc["unseen_abs_ns"] if abs_ns is None else abs_ns
    return max(rel * abs(direct), abs_ns)


def unseen_check(item: str, model_ns: float, direct_ns: float, gate: str = "9.2") -> Check:
    """|model - direct| <= max(rel * |direct|, abs): the larger of the two terms (§9.2)."""
    _finite(model_ns, direct_ns, what=item)
    if gate not in ("9.2", "10.1"):
        raise GateError(f"{item}: gate {gate!r} is not one held to the bound of §9.2")
    if gate == "10.1":
        pb = spec.limits()["playback"]
        bound = unseen_bound(direct_ns, pb["receiver_rel"], pb["receiver_abs_ns"])
    else:
        bound = unseen_bound(direct_ns)
    err = abs(model_ns - direct_ns)
    return Check(gate, item, err, bound, err <= bound,
                 {"model_ns": model_ns, "direct_ns": direct_ns,
                  "rel_error": (model_ns - direct_ns) / direct_ns if direct_ns else None})


# ---- §9.3 timed paths -----------------------------------------------------------------------


def path_check(item: str, sta_ns: float, spice_ns: float) -> Check:
    _finite(sta_ns, spice_ns, what=item)
    if spice_ns <= 0:
        raise GateError(f"{item}: ngspice path delay {spice_ns} is not positive")
    lim = spec.limits()["accuracy"]["path_rel"]
    rel = abs(sta_ns - spice_ns) / spice_ns
    return Check("9.3", item, rel, lim, rel <= lim, {"sta_ns": sta_ns, "spice_ns": spice_ns,
                                                      "signed_rel": (sta_ns - spice_ns) / spice_ns})


# ---- §10.2 CCS charge ------------------------------------------------------------------------


def ccs_charge_check(item: str, q_vector: float, q_direct: float) -> Check:
    _finite(q_vector, q_direct, what=item)
    if q_direct == 0:
        raise GateError(f"{item}: the direct run moved no charge")
    lim = spec.limits()["playback"]["ccs_charge_rel"]
    rel = abs(q_vector - q_direct) / abs(q_direct)
    return Check("10.2", item, rel, lim, rel <= lim, {"q_vector_pc": q_vector, "q_direct_pc": q_direct})


# ---- interpolation, as OpenSTA reads a table --------------------------------------------------


def _increasing(index: np.ndarray) -> None:
    if not np.all(np.diff(index) > 0):
        raise GateError(f"table index {index.tolist()} is not strictly increasing")


def interp1(index: list[float], values: list[float], x: float) -> float:
    """Linear interpolation; outside the index, linear extrapolation from the end interval."""
    idx = np.asarray(index, dtype=float)
    v = np.asarray(values, dtype=float)
    if idx.size != v.size or idx.size < 2:
        raise GateError(f"table of {v.size} values on an index of {idx.size}")
    _increasing(idx)
    k = int(np.clip(np.searchsorted(idx, x) - 1, 0, idx.size - 2))
    f = (x - idx[k]) / (idx[k + 1] - idx[k])
    return float(v[k] + f * (v[k + 1] - v[k]))


def interp2(index_1: list[float], index_2: list[float], values, x: float, y: float) -> float:
    """Bilinear interpolation in (index_1, index_2); extrapolation from the end intervals."""
    i1, i2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    v = np.asarray(values, dtype=float)
    if v.shape != (i1.size, i2.size) or i1.size < 2 or i2.size < 2:
        raise GateError(f"table of shape {v.shape} on indices {i1.size}x{i2.size}")
    _increasing(i1)
    _increasing(i2)
    a = int(np.clip(np.searchsorted(i1, x) - 1, 0, i1.size - 2))
    b = int(np.clip(np.searchsorted(i2, y) - 1, 0, i2.size - 2))
    fx = (x - i1[a]) / (i1[a + 1] - i1[a])
    fy = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - fx) * (1 - fy) * v[a, b] + fx * (1 - fy) * v[a + 1, b]
                 + (1 - fx) * fy * v[a, b + 1] + fx * fy * v[a + 1, b + 1])


def unseen_points(index_1: list[float], index_2: list[float]) -> list[tuple[float, float, str]]:
    """A fixed list of points off the grid in both axes, including the last interval of each
    (§9.2): the arithmetic midpoint of the chosen intervals, where linear interpolation errs most."""
    n1, n2 = len(index_1) - 1, len(index_2) - 1
    if n1 < 1 or n2 < 1:
        raise GateError("a grid needs two points on each axis")
    pairs = [(1 % n1, 2 % n2), (3 % n1, 1 % n2), (2 % n1, n2 - 1), (n1 - 1, 3 % n2), (n1 - 1, n2 - 1)]
    out, seen = [], set()
    for a, b in pairs:
        if (a, b) in seen:
            continue
        seen.add((a, b))
        x = (index_1[a] + index_1[a + 1]) / 2
        y = (index_2[b] + index_2[b + 1]) / 2
        out.append((x, y, f"slew interval {a}, load interval {b}"))
    return out
