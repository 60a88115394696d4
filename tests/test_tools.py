"""The one runner of every external tool (obtrace.tools.run; obtrace specification §13): a defined
environment and standard input, a bound per tool, and a named failure on a hang or a bad exit.

The Yosys stress test runs the project's Yosys check many times, from the runner, with the
caller's environment emptied but for PATH and the check's folder deep in a long path: the
conditions under which Yosys 0.69 missed ABC's end mark and waited forever (Tool behaviours, Yosys 0.69 and ABC).
"""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from obtrace import spec, tools
from obtrace.char.runner import Deck, jobs
from obtrace.liberty import checks
from obtrace.settings import settings

pytestmark = pytest.mark.tools

SAMPLE_LIB = spec.REPO / "samples" / "tt" / "c" / "sky130_fd_sc_hd__a21oi_1.lib"
STRESS_RUNS = 200

# OpenSTA prints the environment it was given, one NAME=value a line, between two marks.
PRINT_ENV = """puts "ENV-BEGIN"
foreach name [lsort [array names ::env]] { puts "$name=$::env($name)" }
puts "ENV-END"
"""


def _env_seen(log: str) -> dict[str, str]:
    lines = log.split("ENV-BEGIN\n", 1)[1].split("ENV-END", 1)[0].splitlines()
    return dict(line.split("=", 1) for line in lines)


def _deep(tmp_path: Path, length: int = 120) -> Path:
    """A folder whose absolute path is at least length characters long."""
    folder = tmp_path
    while len(str(folder)) < length:
        folder = folder / "a_long_folder_name"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _processes_in(folder: Path) -> list[str]:
    """Command lines of live processes whose working folder is folder or below it."""
    found = []
    for proc in Path("/proc").iterdir():
        if not proc.name.isdigit():
            continue
        try:
            cwd = os.readlink(proc / "cwd")
            cmdline = (proc / "cmdline").read_bytes().replace(b"\0", b" ").decode().strip()
        except OSError:
            continue
        if cwd == str(folder) or cwd.startswith(str(folder) + "/"):
            found.append(cmdline)
    return found


def test_every_tool_has_a_bound_in_one_place():
    bounds = settings()["runner"]["bounds"]
    for tool in tools.TOOLS:
        assert tools.bound(tool) > 0, tool
        assert tools.bound(tool) == float(bounds[tool])
    per = float(bounds["ngspice_per_analysis"])
    assert per > 0
    assert tools.bound("ngspice", 100) == pytest.approx(tools.bound("ngspice") + 100 * per)
    with pytest.raises(tools.ToolError, match="no bound for nosuchtool"):
        tools.bound("nosuchtool")


def test_deck_counts_its_analyses():
    text = ("* a deck\n.tran 1p 1n\n.control\nrun\nalterparam x = 1\nreset\ntran 1p 2n\n"
            "op\n* tran in a comment is no analysis\nquit\n.endc\n")
    assert Deck(name="d", text=text).analyses() == 4


def test_tool_gets_the_defined_environment_only(tmp_path, monkeypatch):
    monkeypatch.setenv("TERM", "xterm")
    monkeypatch.setenv("TMPDIR", str(_deep(tmp_path / "t")))
    monkeypatch.setenv("OBTRACE_PROBE_VARIABLE", "must not pass")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "env.tcl").write_text(PRINT_ENV)
    proc = tools.run(["sta", "-no_init", "-no_splash", "-exit", "env.tcl"], cwd=folder,
                     step="environment probe", log=folder / "sta.log")
    seen = _env_seen(proc.stdout)
    assert "OBTRACE_PROBE_VARIABLE" not in seen
    assert seen["PATH"] == os.environ["PATH"]
    assert seen["PDK_ROOT"] == os.environ["PDK_ROOT"]
    assert seen["HOME"] == str(folder.resolve())
    assert seen["TMPDIR"] == "tmp" and (folder / "tmp").is_dir()
    assert seen["TERM"] == "dumb" and int(seen["COLUMNS"]) >= 1000
    assert seen["INPUTRC"] == os.devnull
    assert seen["OMP_NUM_THREADS"] == "1"
    # nothing else of the caller's environment (OpenSTA may add its own TCL_* variables)
    expected = set(tools.environment(folder))
    assert {k for k in seen if not k.startswith("TCL")} == expected
    assert (folder / "sta.log").read_text() == proc.stdout


def test_standard_input_is_empty_unless_given(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "read.tcl").write_text('puts "READ<[read stdin]>"\n')
    proc = tools.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=folder,
                     step="stdin probe")
    assert "READ<>" in proc.stdout
    proc = tools.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=folder,
                     step="stdin probe", stdin="given text")
    assert "READ<given text>" in proc.stdout


def test_a_run_past_its_bound_fails_by_name_and_is_killed(tmp_path):
    folder = tmp_path / "hang"
    folder.mkdir()
    (folder / "wait.tcl").write_text('puts "before the wait"\nflush stdout\nafter 120000\n'
                                     'puts "after the wait"\n')
    start = time.monotonic()
    with pytest.raises(tools.ToolTimeout) as err:
        tools.run(["sta", "-no_init", "-no_splash", "-exit", "wait.tcl"], cwd=folder,
                  step="a planted wait", log=folder / "sta.log", seconds=2)
    assert time.monotonic() - start < 60
    msg = str(err.value)
    for part in ("sta", "a planted wait", str(folder), "bound of 2 s", "before the wait"):
        assert part in msg, part
    assert "after the wait" not in msg
    assert "killed" in (folder / "sta.log").read_text()
    assert _processes_in(folder) == []
    assert tools.RUNS[-1].returncode is None and tools.RUNS[-1].step == "a planted wait"


def test_the_bound_also_ends_what_the_tool_started(tmp_path):
    """Yosys 0.69's own stall, made to happen on purpose: the project's Yosys check run again in
    its folder with ABC's line editor given 40 columns (the stall needs only that ABC's
    `source` line fill the width). The runner must fail by name at the bound and leave neither
    yosys nor the yosys-abc it started running."""
    folder = tmp_path / "stall"
    checks.yosys_map(SAMPLE_LIB, workdir=folder)          # writes map.ys and its inputs
    with pytest.raises(tools.ToolTimeout, match=r"yosys \(a planted stall\)"):
        tools.run(["yosys", "-q", "-l", "yosys.log", "map.ys"], cwd=folder,
                  step="a planted stall", env={"COLUMNS": "40"}, seconds=20)
    assert _processes_in(folder) == []


def test_a_bad_exit_names_tool_step_and_folder(tmp_path):
    folder = tmp_path / "bad"
    folder.mkdir()
    (folder / "bad.tcl").write_text('puts "a line before"\nexit 3\n')
    with pytest.raises(tools.ToolError) as err:
        tools.run(["sta", "-no_init", "-no_splash", "-exit", "bad.tcl"], cwd=folder,
                  step="a planted exit")
    msg = str(err.value)
    assert not isinstance(err.value, tools.ToolTimeout)
    for part in ("sta", "a planted exit", str(folder), "exited 3", "a line before"):
        assert part in msg, part
    proc = tools.run(["sta", "-no_init", "-no_splash", "-exit", "bad.tcl"], cwd=folder,
                     step="a planted exit", check=False)
    assert proc.returncode == 3


def test_a_missing_tool_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolError, match="yosys not found on PATH"):
        tools.run(["yosys", "-V"], cwd=tmp_path, step="version")


@pytest.mark.slow
def test_yosys_check_never_stalls(tmp_path, monkeypatch):
    """STRESS_RUNS Yosys checks from the project's runner, the caller's environment emptied but
    for PATH, each check's folder deep in a long path; a single stall (a run past its bound)
    fails the test."""
    assert SAMPLE_LIB.is_file()
    spec.limits()                   # read once, while the specification's folder is still named
    for name in list(os.environ):
        if name != "PATH":
            monkeypatch.delenv(name)
    root = _deep(tmp_path, 160)

    def one(k: int) -> str:
        try:
            res = checks.yosys_map(SAMPLE_LIB, workdir=root / f"y{k:03d}")
        except tools.ToolTimeout as exc:
            return f"run {k}: stalled: {exc}"
        except Exception as exc:               # a failed check is a failure too
            return f"run {k}: {type(exc).__name__}: {exc}"
        return "" if res["cells"] == {"sky130_fd_sc_hd__a21oi_1": 1} else f"run {k}: {res['cells']}"

    before = sum(r.tool == "yosys" for r in tools.RUNS)
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        problems = [p for p in pool.map(one, range(STRESS_RUNS)) if p]
    assert not problems, f"{len(problems)} of {STRESS_RUNS} Yosys checks failed:\n" + \
        "\n".join(problems[:5])
    assert sum(r.tool == "yosys" for r in tools.RUNS) - before == STRESS_RUNS
