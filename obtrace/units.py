"""Units of work and where every stage writes (the one module that names output paths).

A unit is (kit, corner, cell, view). Its files lie in build/<kit>/<corner>/<cell>/<view>/; what
the cells of a view share (the merged library, the paths timed through it) lies in
build/<kit>/<corner>/<view>/, and what a corner's views share (the wire pair, the collected
results, the report's plots, the run log) in build/<kit>/<corner>/. The build folder is
$OBTRACE_BUILD where it is set, else build/ in the repository (spec.build_dir).

Each stage (obtrace.stages) reads the files of the stages before it and writes its own, by
temporary name and rename, so that make (or an engine across machines) can run units apart.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import spec


@dataclass(frozen=True)
class Corner:
    """A corner of a kit: the name of limits.toml [corners] and the kit it belongs to."""

    kit: str
    name: str

    @staticmethod
    def of(name: str, kit: str | None = None) -> "Corner":
        """The corner by name; SpecError names a corner limits.toml has no table for."""
        spec.corner(name)
        return Corner(kit or spec.limits()["kit"]["name"], name)

    @property
    def values(self) -> dict:
        """limits.toml [corners.<name>]: section, vpwr, temperature, rc_style, reference."""
        return spec.corner(self.name)

    @property
    def folder(self) -> Path:
        return spec.build_dir() / self.kit / self.name

    def unit(self, cell: str, view: str) -> "Unit":
        return Unit(self, cell, view)

    def view(self, view: str) -> "ViewFiles":
        return ViewFiles(self, view)

    def extracted(self, cell: str) -> Path:
        """The extract stage's result for a cell: its views and §4.3's check across them."""
        return self.folder / cell / "extract.json"

    # what the corner's views share
    @property
    def results(self) -> Path:
        """The collected results of the corner's library (stages.collect): what the report, the
        unmet list and the tests read."""
        return self.folder / "library.json"

    @property
    def run_log(self) -> Path:
        """One line a stage run: the stage, its unit and every tool it ran (start and end)."""
        return self.folder / "runs.jsonl"

    @property
    def wires(self) -> Path:
        """The wires stage's result: the pair's coupling report and summary."""
        return self.folder / "wires.json"

    def wires_run(self, view: str) -> Path:
        """The pair's Magic run folder and SPEF for a wire view."""
        return self.folder / "wires" / view

    @property
    def report_plots(self) -> Path:
        return self.folder / "report"

    @property
    def bench(self) -> Path:
        return self.folder / "bench.json"

    def bench_run(self, *parts: str) -> Path:
        return self.folder.joinpath("bench", *parts)

    def stepping_runs(self, view: str) -> Path:
        """Run root of the step-rule check's decks (char.accuracy)."""
        return self.folder / "runs-stepping" / view


@dataclass(frozen=True)
class ViewFiles:
    """What the cells of one view at one corner share."""

    corner: Corner
    view: str

    @property
    def folder(self) -> Path:
        return self.corner.folder / self.view

    @property
    def library(self) -> Path:
        """The merged library of the view (stages.merge)."""
        from .liberty.writer import library_name

        return self.folder / f"{library_name(self.corner.name, self.view)}.lib"

    @property
    def merged(self) -> Path:
        """The merge stage's result: the cells merged and the tools' reads of the library."""
        return self.folder / "merge.json"

    def tool_run(self, what: str) -> Path:
        """OpenSTA's read and Yosys's mapping of the merged library (what: read, yosys)."""
        return self.folder / what

    @property
    def paths(self) -> Path:
        """The paths stage's result: every path timed through the view's library."""
        return self.folder / "paths.json"

    def path_run(self, name: str) -> Path:
        """A path's design, SPEF, library copies and OpenSTA runs."""
        return self.folder / "paths" / name

    @property
    def path_decks(self) -> Path:
        """Run root of the paths' ngspice decks."""
        return self.folder / "runs-paths"


@dataclass(frozen=True)
class Unit:
    """(kit, corner, cell, view): a unit of work."""

    corner: Corner
    cell: str
    view: str

    def __str__(self) -> str:
        return f"{self.corner.kit} {self.corner.name} {self.cell} {self.view}"

    @property
    def folder(self) -> Path:
        return self.corner.folder / self.cell / self.view

    def with_view(self, view: str) -> "Unit":
        return Unit(self.corner, self.cell, view)

    # extraction and LVS
    @property
    def netlist(self) -> Path:
        return self.folder / f"{self.cell}.spice"

    @property
    def filter_record(self) -> Path:
        """The view's filtering settings (§4.2), written beside its netlist."""
        return self.folder / f"{self.cell}.filter.json"

    @property
    def extract_run(self) -> Path:
        """The view's Magic run folder."""
        return self.folder / "extract"

    @property
    def lvs_verdict(self) -> Path:
        return self.folder / f"{self.cell}.lvs.json"

    @property
    def lvs_run(self) -> Path:
        return self.folder / "lvs"

    # characterisation
    def characterised(self, model_tag: str = "") -> Path:
        """The characterised model (Cell JSON) with the chosen model file, or with the file of
        another tag (§2.1's comparison)."""
        return self.folder / (f"{self.cell}.char.json" if not model_tag else f"{self.cell}.char.{model_tag}.json")

    def char_runs(self, model_tag: str = "") -> Path:
        """Run root of the characterisation's decks."""
        return self.folder / ("runs" if not model_tag else f"runs-{model_tag}")

    @property
    def sweep_decision(self) -> Path:
        """The plain view's reduced-sweep decision per arc (char.characterise.sweep_decisions):
        the file every other view's characterisation of the cell reads."""
        return self.with_view("plain").folder / "sweep.json"

    # gates and the written library
    @property
    def candidate(self) -> Path:
        """The candidate Liberty: the model as characterised, read by the gates only."""
        return self.folder / "candidate" / f"{self.cell}.lib"

    @property
    def candidate_model(self) -> Path:
        """The candidate's model as the gates ended it (grown vector grids)."""
        return self.folder / "candidate" / f"{self.cell}.char.json"

    @property
    def checked(self) -> Path:
        """The check stage's result: the candidate's gate verdicts."""
        return self.folder / "check.json"

    @property
    def liberty(self) -> Path:
        """The cell's written Liberty (one file a cell, view and corner)."""
        return self.folder / f"{self.cell}.lib"

    @property
    def written(self) -> Path:
        """The write stage's result: what was written and left out, the written file's gate
        verdicts and the tools' reads of it."""
        return self.folder / "write.json"

    def tool_run(self, what: str) -> Path:
        """OpenSTA's read, Yosys's mapping, or a gate's OpenSTA runs (what: read, yosys, sta/...)."""
        return self.folder / what

    @property
    def direct_runs(self) -> Path:
        """Run root of the direct ngspice runs the gates compare with."""
        return self.folder / "direct"

    @property
    def sense_runs(self) -> Path:
        return self.folder / "sense"


def build_tools(name: str) -> Path:
    """A folder for a tool's own probe (its version), shared by every kit and corner."""
    return spec.build_dir() / "tools" / name


def faults() -> Path:
    """The planted faults' records (tests/test_faults.py writes them)."""
    return spec.build_dir() / "faults"


def ci_record() -> Path:
    """CI's stage times (.ci/run writes it)."""
    return spec.build_dir() / "ci.json"


def relative(path: Path) -> str:
    """A path in the build folder as the build folder's relative path."""
    return str(Path(path).resolve().relative_to(spec.build_dir()))
