"""The step rule and stop time against runs at a 0.1 ps step and maximum step (char.stepping).

A fixed set of points spread over the grid (its four corners and its middle, both input edges
of the arc of project.toml [char.step_check], in every view) runs twice, with the main job's scheme and
with stepping.REFERENCE, through the same deck template and reduction. Every table value
(delay, transition), receiver value (c1, c2, the full-swing pin capacitance) and output current
vector's source must agree within 0.2% or 0.2 ps, whichever is larger. A vector's source is the
output waveform: its crossing time of each level the vectors hold (project.toml [ccs] levels_pct)
and of each tenth of the swing. Times are taken from the input's crossing.

The first and last level (0.1% and 99%) are reported but not judged: they bound the vector where
the output is flat, so their times are ill-conditioned (at the largest slew and load the 0.1%
crossing moved by up to 6 ps between the scheme and 0.1 ps runs, the 20% one by 0.2 ps; plain and
c views, 2026-12-17), and OpenSTA reads no threshold there, only the start and end of the
vector's span. The old vectors' start and end times were not compared either. tests/test_stepping.py judges the differences; `make bench`
reports the worst of each.
"""
from __future__ import annotations

from .. import kit, spec
from ..settings import settings
from ..units import Corner
from . import stepping
from .characterise import model_lib
from .decks import Setup, Unit, cell_deck, estimates_from, pilot_deck
from .logic import ArcSpec
from .runner import run_decks_grouped



def check_cell() -> str:
    """The cell of project.toml [char.step_check]."""
    return settings()["char"]["step_check"]["cell"]


def check_arc() -> ArcSpec:
    """The arc of project.toml [char.step_check], in its one side-input state."""
    c = settings()["char"]["step_check"]
    return ArcSpec(c["pin"], c["related_pin"], c["timing_sense"], [dict(c["state"])])


REL, ABS_S = 0.002, 0.2e-12            # 0.2% or 0.2 ps, whichever is larger


def units(corner: str) -> list[Unit]:
    cell, arc = check_cell(), check_arc()
    out = []
    for in_edge in ("rise", "fall"):
        table = "cell_fall" if in_edge == "rise" else "cell_rise"
        i1, i2 = kit.ref_grid(corner, cell, arc.related_pin, arc.pin, table)
        n1, n2 = len(i1), len(i2)
        only = ((0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (n1 // 2, n2 // 2))
        out.append(Unit(arc, arc.states[0], in_edge, list(i1), list(i2), only=only))
    return out


def pairs(corner: str, views: list[str]) -> dict[str, tuple[dict, dict]]:
    """Per view: (results with the main job's scheme, reference results), by unit tag. The views'
    netlists must have been extracted (the main job's extract stage)."""
    cell = check_cell()
    setups = {}
    for v in views:
        netlist = Corner.of(corner).unit(cell, v).netlist
        if not netlist.is_file():
            raise FileNotFoundError(f"no {v} netlist of {cell} at {netlist}: run the main job first")
        setups[v] = Setup(cell, v, corner, netlist.resolve(), model_lib())
    roots = {v: Corner.of(corner).stepping_runs(v) for v in setups}
    pilots = run_decks_grouped([(roots[v], pilot_deck(s, units(corner))) for v, s in setups.items()],
                               label="step-rule check: pilot runs")
    items = []
    for (v, s), pilot in zip(setups.items(), pilots):
        items.append((roots[v], cell_deck(s, units(corner), stepping.scheme(), estimates_from(pilot),
                                          f"{cell}-scheme")))
        items.append((roots[v], cell_deck(s, units(corner), stepping.REFERENCE, None,
                                          f"{cell}-reference")))
    res = run_decks_grouped(items, label="step-rule check")
    return {v: (res[2 * k]["units"], res[2 * k + 1]["units"]) for k, v in enumerate(setups)}


def _row(where: dict, quantity: str, value: float, ref: float, abs_: float) -> dict:
    allowed = max(REL * abs(ref), abs_)
    return {**where, "quantity": quantity, "value": value, "reference": ref, "allowed": allowed,
            "ratio": abs(value - ref) / allowed}


def differences(found: dict[str, tuple[dict, dict]]) -> list[dict]:
    """Every compared value of every point: its difference from the reference as a fraction of
    what is allowed (ratio; above 1 is a miss). Quantities: delay, transition (s); c1, c2, cfull
    (F, relative term only); level_<p>% and out_<k>0% (s from the input's crossing)."""
    rows = []
    for view, (scheme_run, ref) in found.items():
        for tag, r_unit in ref.items():
            for key, r in r_unit["points"].items():
                o = scheme_run[tag]["points"][key]
                where = {"view": view, "unit": tag, "point": key}
                for q in ("delay", "transition"):
                    rows.append(_row(where, q, o[q], r[q], ABS_S))
                for q in ("c1", "c2", "cfull"):
                    rows.append(_row(where, q, o[q], r[q], 0.0))
                levels = settings()["ccs"]["levels_pct"]
                for k, (p, a, b) in enumerate(zip(levels, o["levels"], r["levels"])):
                    end = "end_" if k in (0, len(levels) - 1) else ""
                    rows.append(_row(where, f"{end}level_{p:g}%", a, b, ABS_S))
                for k, (a, b) in enumerate(zip(o["out_tenths"], r["out_tenths"]), 1):
                    rows.append(_row(where, f"out_{k}0%", a - o["t_in"], b - r["t_in"], ABS_S))
    return rows


def worst_by_kind(rows: list[dict]) -> dict[str, dict]:
    """The row with the largest ratio for each kind: table (delay, transition), receiver (c1, c2,
    cfull) and vector (the level times and the output tenths)."""
    kinds = {"delay": "table", "transition": "table", "c1": "receiver", "c2": "receiver",
             "cfull": "receiver"}
    out: dict[str, dict] = {}
    for r in rows:
        kind = "vector end (not judged)" if r["quantity"].startswith("end_") else kinds.get(r["quantity"], "vector")
        if kind not in out or r["ratio"] > out[kind]["ratio"]:
            out[kind] = r
    return out
