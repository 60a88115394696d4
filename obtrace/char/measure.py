"""Reading what ngspice measured: .measure results and the waveforms of each point.

A missing or failed measurement is an error naming the deck and the point; it never gets a default.
All values here are SI (s, F, A, V).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .runner import SimError


def parse_unit_points(path: Path, expected: list[set[tuple[int, int]]], ncols: int,
                      deck: str) -> dict[tuple[int, int, int], list[float]]:
    """Read 'POINT u i j v1 .. vn' lines of a deck whose unit u runs the points expected[u]: every
    expected point once, no other, every value a finite number."""
    if not path.is_file():
        raise SimError(f"deck {deck}: no results file {path.name}")
    out: dict[tuple[int, int, int], list[float]] = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if parts[0] != "POINT" or len(parts) != 4 + ncols:
            raise SimError(f"deck {deck}: results line {n} not understood: {line!r}")
        try:
            u, i, j = int(parts[1]), int(parts[2]), int(parts[3])
            vals = [float(x) for x in parts[4:]]
        except ValueError:
            raise SimError(f"deck {deck}: results line {n} has a value that is not a number "
                           f"(a measurement failed?): {line!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise SimError(f"deck {deck}: results line {n} has a non-finite value: {line!r}")
        if (u, i, j) in out:
            raise SimError(f"deck {deck}: point {u}:{i},{j} reported twice")
        if not (0 <= u < len(expected) and (i, j) in expected[u]):
            raise SimError(f"deck {deck}: point {u}:{i},{j} is not one the deck runs")
        out[(u, i, j)] = vals
    missing = [(u, i, j) for u, pts in enumerate(expected) for i, j in sorted(pts) if (u, i, j) not in out]
    if missing:
        raise SimError(f"deck {deck}: no measurement for points {missing[:5]}"
                       f"{' ...' if len(missing) > 5 else ''} (a crossing was not found)")
    return out


def read_wave(path: Path, deck: str) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise SimError(f"deck {deck}: waveform {path.name} missing")
    with open(path) as fh:
        names = fh.readline().split()
    if not names:
        raise SimError(f"deck {deck}: waveform {path.name} is empty")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:           # a line cut short, or not numbers
        raise SimError(f"deck {deck}: waveform {path} can't be read: {err}") from None
    if not names or data.shape[1] != len(names) or data.shape[0] < 10:
        raise SimError(f"deck {deck}: waveform {path.name} malformed ({data.shape}, columns {names})")
    if not np.all(np.isfinite(data)):
        raise SimError(f"deck {deck}: waveform {path.name} holds values that are not numbers")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def splice(early: dict[str, np.ndarray], late: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """One waveform from two runs of the same point: early's samples up to its last time, late's
    after it. Both must hold the same vectors."""
    if set(early) != set(late):
        raise SimError(f"waveforms to splice hold different vectors: {sorted(early)} and {sorted(late)}")
    cut = early["time"][-1]
    keep = late["time"] > cut
    if not keep.any():
        raise SimError(f"the later waveform ends at {late['time'][-1]:.4g} s, before the earlier one")
    return {k: np.concatenate((early[k], late[k][keep])) for k in early}


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> float:
    """First time v crosses level in the given direction, by linear interpolation."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if idx.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    k = idx[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def integrate(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of y over [a, b], with the ends interpolated."""
    if b < a:
        a, b = b, a
    if a < t[0] or b > t[-1]:
        raise ValueError(f"span {a:.4g}..{b:.4g} s lies outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    ya, yb = np.interp(a, t, y), np.interp(b, t, y)
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([ya], y[inside], [yb]))
    return float(np.trapezoid(yy, tt))
