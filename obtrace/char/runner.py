"""The ngspice runner: one deck a process, one thread a process, one run folder a deck (§5.2).

Decks run in parallel over the cores; under `make -jN` within make's job slots
(obtrace.jobserver). A deck whose inputs (its text and the text of every file it
includes) are unchanged since a finished run is not run again: its reduced results are reused.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import jobserver, tools
from ..tools import jobs

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# An analysis line of a deck: a .tran/.op card, or tran/op/run in its .control block.
_ANALYSIS = re.compile(r"^\s*\.?(tran|op|run)\b", re.I | re.M)

# Lines in an ngspice log that mean the run is not to be trusted.
_BAD = ("error", "failed", "timestep too small", "singular matrix", "no convergence",
        "aborted", "fatal")


class SimError(RuntimeError):
    """An ngspice run failed: no convergence, a missing measurement, a crossing not found."""


@dataclass
class Deck:
    name: str                                  # unique within a run root, e.g. a21oi_1-B1-rise-s0
    text: str
    includes: list[Path] = field(default_factory=list)   # files whose text enters the reuse key
    reduce: Callable[[Path], dict] | None = None          # run folder -> results (JSON-able)
    note: str = ""                                         # what the deck is, for errors
    code: list[Path] = field(default_factory=list)        # source files of the reduction

    def analyses(self) -> int:
        """The analyses (transients, operating points) the deck runs: the count its run's time
        bound grows with (obtrace.tools.bound)."""
        return len(_ANALYSIS.findall(self.text))

    def key(self) -> str:
        h = hashlib.sha256(self.text.encode())
        h.update(SPICEINIT.encode())
        for src in self.code:
            h.update(Path(src).read_bytes())
        for inc in self.includes:
            h.update(str(inc).encode())
            h.update(Path(inc).read_bytes())
        return h.hexdigest()[:16]


@dataclass
class RunStats:
    decks: int = 0
    reused: int = 0
    ngspice_processes: int = 0
    ngspice_seconds: float = 0.0           # summed wall time of the ngspice processes
    ngspice_cpu_seconds: float = 0.0       # their summed CPU time
    wall_seconds: float = 0.0
    per_deck: list[tuple[str, float]] = field(default_factory=list)   # (root/deck, seconds) a run

    def since(self, before: "RunStats") -> "RunStats":
        """What was added to these totals after the copy `before` was taken."""
        return RunStats(decks=self.decks - before.decks, reused=self.reused - before.reused,
                        ngspice_processes=self.ngspice_processes - before.ngspice_processes,
                        ngspice_seconds=self.ngspice_seconds - before.ngspice_seconds,
                        ngspice_cpu_seconds=self.ngspice_cpu_seconds - before.ngspice_cpu_seconds,
                        wall_seconds=self.wall_seconds - before.wall_seconds,
                        per_deck=self.per_deck[len(before.per_deck):])

    def copy(self) -> "RunStats":
        with _LOCK:
            return RunStats(self.decks, self.reused, self.ngspice_processes, self.ngspice_seconds,
                            self.ngspice_cpu_seconds, self.wall_seconds, list(self.per_deck))

    def add(self, other: "RunStats") -> None:
        self.decks += other.decks
        self.reused += other.reused
        self.ngspice_processes += other.ngspice_processes
        self.ngspice_seconds += other.ngspice_seconds
        self.ngspice_cpu_seconds += other.ngspice_cpu_seconds
        self.wall_seconds += other.wall_seconds
        self.per_deck.extend(other.per_deck)


STATS = RunStats()          # totals over the process, for the report and the benchmark
_LOCK = threading.Lock()


def _slots():
    """A slot for one ngspice process (obtrace.jobserver.slot): at most jobs() at once in this
    process, however many pools ask; under make's job server, each one beyond the first at once
    in the process also holds one of make's slots, so `make -jN` never runs more than N in all."""
    return jobserver.slot(jobs())


def check_log(log: str, deck: Deck, folder: Path) -> None:
    for line in log.splitlines():
        low = line.lower()
        if any(b in low for b in _BAD):
            # ngspice echoes the deck's own comment lines; only tool messages count.
            if low.lstrip().startswith("*"):
                continue
            raise SimError(f"ngspice run {deck.name} ({deck.note}) in {folder}: {line.strip()}")


def run_one(deck: Deck, root: Path) -> tuple[dict, float, float, bool]:
    """Run (or reuse) one deck; return its reduced results, ngspice's wall and CPU seconds, and
    whether it was reused."""
    key = deck.key()
    folder = root / f"{deck.name}-{key}"
    done = folder / "results.json"
    if done.is_file():
        return json.loads(done.read_text()), 0.0, 0.0, True
    for stale in root.glob(f"{deck.name}-*.run*"):
        shutil.rmtree(stale, ignore_errors=True)     # an earlier failed run of this deck
    work = root / f"{deck.name}-{key}.run{os.getpid()}-{threading.get_ident()}"
    work.mkdir(parents=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "deck.sp").write_text(deck.text)
    with _slots():
        proc = tools.run(["ngspice", "-b", "deck.sp"], cwd=work, step=f"deck {deck.name} ({deck.note})",
                         log=work / "ngspice.log", check=False, analyses=deck.analyses())
    seconds, cpu = proc.seconds, proc.cpu_seconds
    if proc.returncode != 0:
        raise SimError(f"ngspice run {deck.name} ({deck.note}) exited {proc.returncode}; "
                       f"log: {work / 'ngspice.log'}")
    check_log(proc.stdout, deck, work)
    results = deck.reduce(work) if deck.reduce else {}
    results["_ngspice_seconds"] = seconds
    results["_ngspice_cpu_seconds"] = cpu
    tools.write_atomic(work / "results.json", json.dumps(results))
    for pattern in ("wave_*.txt", "ramp_*.txt"):
        for wave in work.glob(pattern):
            wave.unlink()                       # waveforms are reduced, never kept
    if folder.exists():
        shutil.rmtree(folder)
    work.rename(folder)
    return results, seconds, cpu, False


def run_decks(decks: list[Deck], root: Path, label: str = "decks") -> dict[str, dict]:
    """Run decks in parallel in one run root; print progress; return results by deck name."""
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise ValueError("deck names must be unique")
    return dict(zip(names, run_decks_grouped([(root, d) for d in decks], label)))


def run_decks_grouped(items: list[tuple[Path, Deck]], label: str = "decks") -> list[dict]:
    """Run (run root, deck) pairs in parallel over the cores; results in the order given."""
    keys = [(str(r), d.name) for r, d in items]
    if len(set(keys)) != len(keys):
        raise ValueError("deck names must be unique within a run root")
    for root, _ in items:
        root.mkdir(parents=True, exist_ok=True)
    out: list[dict | None] = [None] * len(items)
    stats = RunStats(decks=len(items))
    t0 = time.monotonic()
    total = len(items)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs(), total or 1))) as pool:
        futures = {pool.submit(run_one, d, root): (k, d) for k, (root, d) in enumerate(items)}
        for n, fut in enumerate(as_completed(futures), 1):
            k, deck = futures[fut]
            try:
                results, seconds, cpu, reused = fut.result()
            except Exception:
                for f in futures:
                    f.cancel()
                raise
            out[k] = results
            if reused:
                stats.reused += 1
            else:
                stats.ngspice_processes += 1
                stats.ngspice_seconds += seconds
                stats.ngspice_cpu_seconds += cpu
                stats.per_deck.append((f"{items[k][0].name}/{deck.name}", seconds))
            tag = "reused" if reused else f"{seconds:.1f} s"
            print(f"[{label}] {n}/{total} decks done ({deck.name}: {tag})", file=sys.stderr, flush=True)
    stats.wall_seconds = time.monotonic() - t0
    with _LOCK:
        STATS.add(stats)
    return out


def fill(template_text: str, values: dict) -> str:
    """Fill a SPICE deck template's {{name}} placeholders (obtrace.tools.fill)."""
    return tools.fill(template_text, values, "SPICE deck template", style="braces")
