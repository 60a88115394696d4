"""Thin job control: finding the field's tools, running them, and writing files atomically.

Every external tool run (magic, netgen, ngspice, sta, yosys) goes through run(): the tool gets a
defined environment and standard input, its output is kept in a log, and it must finish within
the bound that project.toml [runner.bounds] names for it (obtrace specification §13). A tool that
exits non-zero raises ToolError; one that does not finish within its bound is killed with every
process it started and raises ToolTimeout, naming the tool, the step, the folder and the log's
last lines. A time-out is a failure: never a pass, a retry or a default. Each run is kept in
RUNS with its wall-clock start and end and the process that ran it (runs_record).
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .settings import settings

TOOLS = ("magic", "netgen", "ngspice", "sta", "yosys")

# Variables passed on from the caller's environment: where the tools and the kit are. Nothing
# else of the caller's environment reaches a tool.
PASSED_ON = ("PATH", "PDK_ROOT")


class ToolError(RuntimeError):
    """A tool is missing or ended badly."""


class ToolTimeout(ToolError):
    """A tool did not finish within its bound and was killed."""


class TemplateError(ValueError):
    """A template placeholder has no value, or a value has no placeholder."""


# Placeholders: @NAME@ in Tcl, Verilog, SDC and SPEF templates; {{name}} in SPICE decks, whose
# own braces and @ (device parameters) stay as they are.
_PLACEHOLDERS = {"at": re.compile(r"@([A-Z][A-Z0-9_]*)@"), "braces": re.compile(r"\{\{(\w+)\}\}")}


def fill(text: str, values: dict, name: str = "template", style: str = "at") -> str:
    """Fill a template's placeholders: every placeholder must have a value and every value a
    placeholder, or TemplateError names the template and what is missing."""
    pattern = _PLACEHOLDERS[style]
    used = set(pattern.findall(text))
    missing, unused = used - set(values), set(values) - used
    if missing:
        raise TemplateError(f"{name}: no value for {', '.join(sorted(missing))}")
    if unused:
        raise TemplateError(f"{name}: no placeholder for {', '.join(sorted(unused))}")
    return pattern.sub(lambda m: str(values[m.group(1)]), text)


def require(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"{tool} not found on PATH")
    return path


def bound(tool: str, analyses: int = 0) -> float:
    """Seconds a run of tool may take before it counts as a hang (project.toml [runner.bounds]).
    ngspice's bound grows with the number of analyses (transients, operating points) its deck
    runs: a count from the deck, never a time measured on the run."""
    bounds = settings()["runner"]["bounds"]
    if tool not in bounds:
        raise ToolError(f"project.toml [runner.bounds] names no bound for {tool}")
    seconds = float(bounds[tool])
    if tool == "ngspice":
        seconds += float(bounds["ngspice_per_analysis"]) * max(0, int(analyses))
    return seconds


def environment(cwd: Path) -> dict[str, str]:
    """The environment every tool runs in, whatever the caller's environment holds.

    - PATH and PDK_ROOT come from the caller (PASSED_ON); nothing else does.
    - HOME is the run folder: no start-up file of the user's (~/.spiceinit, ~/.inputrc,
      ~/.magicrc) changes a run.
    - TMPDIR is `tmp` inside the run folder, given relative: no command line that a tool builds
      from it grows with the run folder's path. Yosys 0.69 builds ABC's `source <TMPDIR>/...`
      line from it; with no terminal type, ABC's line editor scrolls that line once the prompt
      and the line fill the screen's width, and Yosys then misses ABC's end mark and waits
      forever (measured; Tool behaviours, Yosys 0.69 and ABC).
    - TERM=dumb, with COLUMNS far above any such line and INPUTRC empty, so that line editing
      never scrolls or rebinds a key.
    - One thread a process (OMP_NUM_THREADS=1), and the C locale for numbers in logs.
    """
    env = {name: os.environ[name] for name in PASSED_ON if name in os.environ}
    if "PATH" not in env:
        raise ToolError("PATH is not set: no tool can be found")
    env.update({"HOME": str(cwd), "TMPDIR": "tmp", "TERM": "dumb", "COLUMNS": "4096",
                "LINES": "64", "INPUTRC": os.devnull, "LC_ALL": "C", "LANG": "C",
                "OMP_NUM_THREADS": "1"})
    return env


@dataclass
class ToolRun:
    tool: str
    step: str
    seconds: float
    bound: float
    returncode: int | None         # None: killed at its bound
    cpu_seconds: float = 0.0       # user and system time of the tool (wait4)
    started: float = 0.0           # wall-clock time (time.time()) just before the tool started
    ended: float = 0.0             # and just after it ended
    pid: int = 0                   # the process (of obtrace) that ran it


RUNS: list[ToolRun] = []           # every tool run of this process, for the report
_RUNS_LOCK = threading.Lock()


def _tail(text: str, n: int = 15) -> str:
    return "\n".join(text.splitlines()[-n:])


def _kill_group(pid: int, ended: threading.Event) -> None:
    """End a tool and every process it started (its own process group)."""
    for sig in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(pid, sig)
        except ProcessLookupError:
            return
        if ended.wait(5):
            return


def jobs() -> int:
    """Parallel tool runs a pool may start: project.toml [runner] jobs (0: one a core), or
    OBTRACE_JOBS where it is set."""
    from .settings import settings
    env = os.environ.get("OBTRACE_JOBS")
    n = int(env) if env else int(settings()["runner"]["jobs"])
    return n if n > 0 else (os.cpu_count() or 1)


def run(cmd: list[str], cwd: Path, step: str, log: Path | None = None, stdin: str | None = None,
        check: bool = True, env: dict | None = None, analyses: int = 0,
        seconds: float | None = None) -> subprocess.CompletedProcess:
    """Run a tool in cwd in the defined environment (environment()), with stdin as its standard
    input (nothing when None), its output (stdout and stderr together) kept in log.

    step says what the run is for; it names the run in every error. env adds to or overrides the
    defined environment. The run must end within bound(tool, analyses) seconds, or `seconds`
    where a caller sets its own (a test of the bound). Raises ToolTimeout when it does not, and
    ToolError on a non-zero exit when check is set. The result also carries the run's wall time
    (.seconds) and the tool's CPU time (.cpu_seconds)."""
    tool = Path(cmd[0]).name
    exe = require(cmd[0])
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = environment(cwd.resolve())
    if env:
        full_env.update(env)
    tmpdir = Path(full_env["TMPDIR"])
    (tmpdir if tmpdir.is_absolute() else cwd / tmpdir).mkdir(parents=True, exist_ok=True)
    limit = float(seconds) if seconds is not None else bound(tool, analyses)
    started = time.time()
    start = time.monotonic()
    proc = subprocess.Popen([exe, *cmd[1:]], cwd=cwd, env=full_env, text=True,
                            stdin=subprocess.PIPE if stdin is not None else subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            start_new_session=True)
    # The tool's output is read, and the tool waited for with wait4 (for its CPU time), each in
    # a thread of its own, so that the bound holds whatever the tool does with its pipes.
    chunks: list[str] = []
    ended = threading.Event()
    status: dict = {}

    def feed_and_read() -> None:
        if stdin is not None:
            try:
                proc.stdin.write(stdin)
                proc.stdin.close()
            except BrokenPipeError:
                pass
        chunks.append(proc.stdout.read())

    def wait() -> None:
        _, st, usage = os.wait4(proc.pid, 0)
        status.update(code=os.waitstatus_to_exitcode(st), usage=usage)
        ended.set()

    reader = threading.Thread(target=feed_and_read, daemon=True)
    waiter = threading.Thread(target=wait, daemon=True)
    reader.start()
    waiter.start()
    try:
        timed_out = not ended.wait(limit)
        if timed_out:
            _kill_group(proc.pid, ended)
            ended.wait()
    except BaseException:
        _kill_group(proc.pid, ended)
        raise
    proc.returncode = status["code"]
    reader.join()
    proc.stdout.close()
    elapsed = time.monotonic() - start
    ended = time.time()
    usage = status["usage"]
    out = "".join(chunks)
    with _RUNS_LOCK:
        RUNS.append(ToolRun(tool, step, elapsed, limit, None if timed_out else proc.returncode,
                            usage.ru_utime + usage.ru_stime, started, ended, os.getpid()))
    if timed_out:
        out += (f"\nobtrace: {tool} did not finish within its bound of {limit:g} s and was "
                f"killed with every process it started\n")
    if log is not None:
        write_atomic(log, out)
    where = f"{tool} ({step}) in {cwd}"
    if timed_out:
        raise ToolTimeout(f"{where} did not finish within its bound of {limit:g} s and was "
                          f"killed; log {log or '(none kept)'}, last lines:\n{_tail(out)}")
    if check and proc.returncode != 0:
        raise ToolError(f"{where} exited {proc.returncode}; log {log or '(none kept)'}, "
                        f"last lines:\n{_tail(out)}")
    done = subprocess.CompletedProcess(cmd, proc.returncode, out, None)
    done.seconds, done.cpu_seconds = elapsed, usage.ru_utime + usage.ru_stime
    return done


def runs_summary(first: int = 0) -> dict[str, dict]:
    """Per tool, over the runs from index `first` of RUNS on: runs, CPU seconds, the longest run
    and its step, and that run's bound."""
    out: dict[str, dict] = {}
    with _RUNS_LOCK:
        runs = list(RUNS[first:])
    for r in runs:
        s = out.setdefault(r.tool, {"runs": 0, "longest_s": -1.0, "cpu_s": 0.0})
        s["runs"] += 1
        s["cpu_s"] = round(s["cpu_s"] + r.cpu_seconds, 2)
        if r.seconds > s["longest_s"]:
            s.update(longest_s=round(r.seconds, 2), step=r.step, bound_s=r.bound)
    return out


def runs_record(first: int = 0) -> list[dict]:
    """The tool runs of this process from index `first` of RUNS on, as JSON-able dicts: tool,
    step, started and ended (wall-clock, time.time()), seconds (wall), cpu_seconds, returncode
    (None: killed at its bound) and pid. Records of several processes go together to
    peak_overlap()."""
    with _RUNS_LOCK:
        runs = list(RUNS[first:])
    return [{"tool": r.tool, "step": r.step, "started": r.started, "ended": r.ended,
             "seconds": r.seconds, "cpu_seconds": r.cpu_seconds, "returncode": r.returncode,
             "pid": r.pid} for r in runs]


def peak_overlap(records, tool: str) -> int:
    """The largest number of runs of `tool` at once over records (runs_record() dicts, of one
    process or many): runs that only touch (one ends when the next starts) are not at once."""
    events = []
    for r in records:
        if r["tool"] == tool:
            events += [(float(r["started"]), 1), (float(r["ended"]), -1)]
    events.sort()                   # at one time, an end (-1) sorts before a start (+1)
    now = peak = 0
    for _, step in events:
        now += step
        peak = max(peak, now)
    return peak


def write_atomic(path: Path, text: str) -> Path:
    """Write to a temporary name beside path, then rename: nothing half-written is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def template(package_dir: Path, name: str) -> str:
    """Read a template file (.tcl, .sp) that lives beside a stage's code."""
    path = Path(package_dir) / "templates" / name
    if not path.is_file():
        raise FileNotFoundError(f"template not found: {path}")
    return path.read_text()
