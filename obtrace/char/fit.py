"""Fitting an NLDM table on the reference grid to the swept values.

A reader of the table interpolates bilinearly between grid points. Where a curve bends, exact grid
values leave the interpolated middle of an interval off by several percent. The table is therefore
fitted: its values on the reference grid are chosen so that bilinear interpolation matches every
swept point (the grid and the geometric midpoints of its intervals) with the least worst error,
each error taken relative to the bound of obtrace specification §9.2 at that point. A second step
keeps that worst error and spends the remaining freedom on the sum of the errors, so the solution
is unique and deterministic.
"""
from __future__ import annotations

import numpy as np
from scipy.optimize import linprog


def bilinear_weights(index_1: list[float], index_2: list[float], x: float, y: float) -> np.ndarray:
    """The row that, dotted with the flattened table, gives its bilinear interpolation at (x, y)."""
    i1, i2 = np.asarray(index_1, float), np.asarray(index_2, float)
    a = int(np.clip(np.searchsorted(i1, x) - 1, 0, i1.size - 2))
    b = int(np.clip(np.searchsorted(i2, y) - 1, 0, i2.size - 2))
    fx = (x - i1[a]) / (i1[a + 1] - i1[a])
    fy = (y - i2[b]) / (i2[b + 1] - i2[b])
    row = np.zeros(i1.size * i2.size)
    n2 = i2.size
    row[a * n2 + b] += (1 - fx) * (1 - fy)
    row[(a + 1) * n2 + b] += fx * (1 - fy)
    row[a * n2 + b + 1] += (1 - fx) * fy
    row[(a + 1) * n2 + b + 1] += fx * fy
    return row


def bilinear_matrix(index_1: list[float], index_2: list[float], points) -> np.ndarray:
    """The rows of bilinear_weights for every (x, y) of points at once: the same arithmetic,
    element by element, so the same numbers."""
    i1, i2 = np.asarray(index_1, float), np.asarray(index_2, float)
    pts = np.asarray(list(points), float).reshape(-1, 2)
    xs, ys = pts[:, 0], pts[:, 1]
    a = np.clip(np.searchsorted(i1, xs) - 1, 0, i1.size - 2)
    b = np.clip(np.searchsorted(i2, ys) - 1, 0, i2.size - 2)
    fx = (xs - i1[a]) / (i1[a + 1] - i1[a])
    fy = (ys - i2[b]) / (i2[b + 1] - i2[b])
    n2 = i2.size
    rows = np.zeros((len(xs), i1.size * n2))
    r = np.arange(len(xs))
    rows[r, a * n2 + b] += (1 - fx) * (1 - fy)
    rows[r, (a + 1) * n2 + b] += fx * (1 - fy)
    rows[r, a * n2 + b + 1] += (1 - fx) * fy
    rows[r, (a + 1) * n2 + b + 1] += fx * fy
    return rows


def fit_table(index_1: list[float], index_2: list[float], xs: list[float], ys: list[float],
              values: np.ndarray, rel: float, abs_: float) -> tuple[np.ndarray, float]:
    """Fit the table on (index_1, index_2) to values[xs x ys]; return it and the worst error
    as a fraction of the bound max(rel * |value|, abs_)."""
    values = np.asarray(values, float)
    pts = [(x, y, values[i, j]) for i, x in enumerate(xs) for j, y in enumerate(ys)]
    A = bilinear_matrix(index_1, index_2, [(x, y) for x, y, _ in pts])
    f = np.array([v for *_, v in pts])
    bound = np.maximum(rel * np.abs(f), abs_)
    n, p = A.shape[1], A.shape[0]
    # step 1: minimise t subject to |A T - f| <= t * bound
    c = np.zeros(n + 1)
    c[-1] = 1.0
    A_ub = np.block([[A, -bound[:, None]], [-A, -bound[:, None]]])
    b_ub = np.concatenate([f, -f])
    bounds = [(None, None)] * n + [(0, None)]
    for method in ("highs", "highs-ds", "highs-ipm"):    # HiGHS's default now and then stops
        r1 = linprog(c, A_ub=A_ub, b_ub=b_ub, bounds=bounds, method=method)   # undecided
        if r1.status == 0:
            break
    if r1.status != 0:
        raise RuntimeError(f"table fit failed: {r1.message}")
    t_star = float(r1.x[-1])
    # step 2: keep the worst error, minimise the sum of normalised errors
    cap = t_star * (1 + 1e-9) + 1e-12
    c2 = np.concatenate([np.zeros(n), 1.0 / bound])
    A2 = np.block([[A, -np.eye(p)], [-A, -np.eye(p)]])
    b2 = np.concatenate([f, -f])
    bounds2 = [(None, None)] * n + [(0, cap * b) for b in bound]
    r2 = linprog(c2, A_ub=A2, b_ub=b2, bounds=bounds2, method="highs")
    table = r2.x[:n] if r2.status == 0 else r1.x[:n]
    worst = float(np.max(np.abs(A @ table - f) / bound))
    return table.reshape(len(index_1), len(index_2)), worst


def left_out_error(index_1: list[float], index_2: list[float], xs: list[float], ys: list[float],
                   rx: list[float], ry: list[float], values: np.ndarray, rel: float,
                   abs_: float) -> tuple[float, tuple[float, float]]:
    """The table fitted to the sub-sweep rx x ry (a subset of xs x ys) of values[xs x ys], read
    by bilinear interpolation at every point of xs x ys outside the sub-sweep: the worst error
    as a fraction of the bound max(rel * |value|, abs_), and the (x, y) where it falls."""
    values = np.asarray(values, float)
    ix = [xs.index(x) for x in rx]
    iy = [ys.index(y) for y in ry]
    table, _ = fit_table(index_1, index_2, rx, ry, values[np.ix_(ix, iy)], rel, abs_)
    flat = table.ravel()
    worst, at = 0.0, (float("nan"), float("nan"))
    left = [(i, j) for i in range(len(xs)) for j in range(len(ys)) if not (i in ix and j in iy)]
    if not left:
        raise ValueError("the sub-sweep leaves no point out")
    for i, j in left:
        model = float(bilinear_weights(index_1, index_2, xs[i], ys[j]) @ flat)
        v = values[i, j]
        ratio = abs(model - v) / max(rel * abs(v), abs_)
        if ratio > worst:
            worst, at = ratio, (xs[i], ys[j])
    return worst, at
