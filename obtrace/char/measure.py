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
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise SimError(f"deck {deck}: waveform {path.name} malformed ({data.shape})")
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


def ccs_samples(t: np.ndarray, i: np.ndarray, v: np.ndarray, rising: bool, npoints: int,
                tail_frac: float, t_second: float, start_level: float) -> tuple[list[float], list[float]]:
    """The output current over its transition, reduced to npoints by greedy largest-area-error splits.

    The span starts where the output voltage has left its initial level by start_level (volts) in
    the switching direction: after any overshoot the input couples onto the output first, so that
    the current integrated from there, from the rail, follows the output's own voltage (a reader
    such as OpenSTA integrates a vector into its load from the rail at the first time point). It
    ends where the current has fallen below tail_frac of its peak after the output crossed its
    last slew threshold.
    """
    s = 1.0 if rising else -1.0
    si = s * i
    moved = np.nonzero(s * (v - v[0]) >= start_level)[0]
    if moved.size == 0:
        raise ValueError("the output never leaves its initial level")
    k0 = int(moved[0])
    if k0 == 0:
        raise ValueError("the output starts away from its initial level")
    # the exact time the output crosses the start level, and the current there
    f = (v[0] + s * start_level - v[k0 - 1]) / (v[k0] - v[k0 - 1])
    t_start = float(t[k0 - 1] + f * (t[k0] - t[k0 - 1]))
    i_start = float(i[k0 - 1] + f * (i[k0] - i[k0 - 1]))
    k_peak = k0 + int(np.argmax(si[k0:]))
    peak = si[k_peak]
    if peak <= 0:
        raise ValueError("output current never flows in the switching direction")
    after = np.nonzero((si[k_peak:] < tail_frac * peak) & (t[k_peak:] >= t_second))[0]
    if after.size == 0:
        raise ValueError("output current does not settle within the run")
    k1 = k_peak + int(after[0])
    t = np.concatenate(([t_start], t[k0:]))
    i = np.concatenate(([i_start], i[k0:]))
    k_peak, k1, k0 = k_peak - k0 + 1, k1 - k0 + 1, 0
    tt, ii = t[k0:k1 + 1], i[k0:k1 + 1]
    chosen = {0, len(tt) - 1, k_peak - k0}
    while len(chosen) < min(npoints, len(tt)):
        idx = sorted(chosen)
        best, best_err, best_k = None, -1.0, None
        for a, b in zip(idx[:-1], idx[1:]):
            if b - a < 2:
                continue
            seg_t, seg_i = tt[a:b + 1], ii[a:b + 1]
            lin = np.interp(seg_t, [tt[a], tt[b]], [ii[a], ii[b]])
            dev = np.abs(seg_i - lin)
            err = float(np.trapezoid(dev, seg_t))
            if err > best_err:
                best_err, best, best_k = err, (a, b), a + int(np.argmax(dev))
        if best is None:
            break
        if best_k in chosen:
            best_k = (best[0] + best[1]) // 2
        chosen.add(best_k)
    idx = sorted(chosen)
    return [float(tt[k]) for k in idx], [float(ii[k]) for k in idx]
