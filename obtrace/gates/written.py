"""What is written is judged again from the written file, as its consumer reads it (obtrace
specification §9.5).

A cell's Liberty file, once written, is read back (the project's reader for tables, vectors and
attributes; OpenSTA for ccs_ceff) and every entry type in it is held to its gate against the
direct runs already made for the candidate (reused, not run again):
- NLDM tables: §9.1 (kit median) and §9.2 (unseen points);
- timing_sense: against ngspice's truth table (gates.sense);
- output current vectors: §9.2 under ccs_ceff on the whole library as written
  (gates.ccs_ceff.check_written), §10.2 and §10.3;
- receiver tables: §10.1;
- rise_capacitance, fall_capacitance, capacitance: against direct runs (gates.pin_cap);
- max_capacitance and max_transition: the least last index_2 and index_1 of the pin's groups (§6.2);
- function: against ngspice's truth table; pg_pin groups: against the netlist and the LEF
  (gates.pins).
Any check that misses is an error of the main job naming the entry and the gate (WrittenError).

The committed samples (samples/<corner>/<view>/) of a cell of limits.toml [ci] sample_cells are
held too: an entry they hold that the written file does not is an error naming it.
"""
from __future__ import annotations

from pathlib import Path

from .. import spec
from ..char.decks import Setup
from ..liberty.reader import read_cell
from ..model import Cell
from . import registry
from .core import Check, GateError

SAMPLES = spec.REPO / "samples"


class WrittenError(GateError):
    """A written entry misses its gate, or a run leaves out an entry the committed samples hold."""


def judge(setup: Setup, written: Cell, back: Cell, cand: Cell, tags: dict,
          as_written: list[Check]) -> list[Check]:
    """Every gate of the registry that applies to a written library, on the written cell (read
    from its file; its arcs' states attached), against the runs made for back (the candidate as
    read back) and cand's records. as_written: the §9.2 ccs_ceff checks of the file as written
    (ccs_ceff.check_written), already made."""
    subject = registry.Subject(setup, written, cand, tags, runs_of=back, written=True,
                               done={"ccs_ceff as written": as_written})
    return registry.judge(subject)


def misses(checks: list[Check], path: Path) -> None:
    """A WrittenError naming every written entry that missed its gate (the worst first)."""
    bad = sorted((c for c in checks if not c.passed), key=lambda c: -(c.value / c.limit if c.limit else 1e9))
    if bad:
        names = "; ".join(f"§{c.gate} {c.item}: error {c.value:.4g} against {c.limit:.4g}" for c in bad[:5])
        raise WrittenError(f"{path.name}: {len(bad)} written entr{'y misses' if len(bad) == 1 else 'ies miss'} "
                           f"a gate: {names}{' ...' if len(bad) > 5 else ''}")


def entries(cell: Cell) -> set[str]:
    """What a Liberty cell holds, by name: its timing groups, their NLDM tables and output current
    groups, and its pins' receiver tables and capacitances."""
    out = set()
    for a in cell.arcs:
        out.add(f"timing group {a.label()}")
        out |= {f"{t} of {a.label()}" for t in a.tables}
        out |= {f"{g} of {a.label()}" for g, v in a.ccs.items() if v}
    for p in cell.pins.values():
        out |= {f"{t} of pin {p.name}" for t in p.receiver}
        out |= {f"{k} of pin {p.name}" for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                if getattr(p, k, None) is not None}
    return out


def sample_path(corner: str, view: str, cell: str) -> Path:
    return SAMPLES / corner / view / f"{cell}.lib"


def against_samples(written: Cell, corner: str, view: str) -> list[str]:
    """The entries the committed sample of this cell and view holds that written does not (for
    a cell of limits.toml [ci] sample_cells with a committed sample; else nothing to hold)."""
    if written.name not in spec.limits()["ci"]["sample_cells"]:
        return []
    path = sample_path(corner, view, written.name)
    if not path.is_file():
        return []
    sample = read_cell(path, written.name, view=view, corner=corner)
    return sorted(entries(sample) - entries(written))


def hold_samples(written: Cell, corner: str, view: str) -> None:
    gone = against_samples(written, corner, view)
    if gone:
        raise WrittenError(f"{written.name} view {view} at {corner}: the committed sample "
                           f"(samples/{corner}/{view}) holds {len(gone)} entr{'y' if len(gone) == 1 else 'ies'} "
                           f"that this run left out: {'; '.join(gone[:8])}{' ...' if len(gone) > 8 else ''}"
                           " (a new miss changes the committed samples: make samples)")
