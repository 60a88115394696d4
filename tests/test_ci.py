""".ci/run and the Makefile's test rule: CI installs what it uses, fails by name when a tool or the
kit is missing, runs its set-up to the end with an empty HOME, and a test run that runs no test
is a failure (obtrace specification §13)."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from obtrace import spec


def _copy_of_the_project(dst: Path) -> Path:
    """The files git tracks, as they stand in the work tree, copied to dst (no .venv, no build)."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=spec.REPO, check=True,
                           capture_output=True).stdout.decode().split("\0")
    for name in filter(None, files):
        src = spec.REPO / name
        if src.is_file():
            (dst / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / name)
    return dst


def _bare_env(home: Path, **extra) -> dict:
    home.mkdir(parents=True, exist_ok=True)
    return {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"], "HOME": str(home),
            "OBTRACE_SPEC_DIR": str(spec.spec_dir().resolve()), **extra}


def _ci(env_changes: dict, tmp_path: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, HOME=str(tmp_path / "home"), **env_changes)
    (tmp_path / "home").mkdir(exist_ok=True)
    return subprocess.run(["bash", str(spec.REPO / ".ci" / "run")], env=env, text=True,
                          capture_output=True, cwd=tmp_path, timeout=600)


def test_ci_fails_naming_a_missing_kit(tmp_path):
    (tmp_path / "pdk").mkdir()
    proc = _ci({"PDK_ROOT": str(tmp_path / "pdk")}, tmp_path)
    assert proc.returncode != 0
    assert "lacks sky130A" in proc.stderr


def test_ci_fails_naming_a_missing_tool(tmp_path):
    """A PATH holding every command of this machine but magic."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for d in os.environ["PATH"].split(os.pathsep):
        p = Path(d)
        if not p.is_dir():
            continue
        for exe in p.iterdir():
            if exe.name == "magic" or (bindir / exe.name).exists():
                continue
            if os.access(exe, os.X_OK) and not exe.is_dir():
                (bindir / exe.name).symlink_to(exe)
    assert shutil.which("magic", path=str(bindir)) is None
    proc = _ci({"PATH": str(bindir)}, tmp_path)
    assert proc.returncode != 0
    assert "magic not found on PATH" in proc.stderr


def test_ci_refuses_an_unknown_argument(tmp_path):
    proc = subprocess.run(["bash", str(spec.REPO / ".ci" / "run"), "--nothing"], text=True,
                          capture_output=True, env=_bare_env(tmp_path / "home"), timeout=60)
    assert proc.returncode != 0 and "unknown argument --nothing" in proc.stderr


@pytest.mark.slow
def test_ci_setup_runs_to_its_end_with_an_empty_home(tmp_path):
    """.ci/run's whole set-up in a copy of the project with a bare environment (PATH, PDK_ROOT,
    an empty HOME, the specification's folder): it installs the Python environment from nothing
    and ends with status 0."""
    copy = _copy_of_the_project(tmp_path / "main")
    assert not (copy / ".venv").exists()
    proc = subprocess.run(["bash", ".ci/run", "--setup-only"], cwd=copy, text=True,
                          capture_output=True, env=_bare_env(tmp_path / "home"), timeout=1800)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert "obtrace CI: set-up done" in proc.stdout
    py = copy / ".venv" / "bin" / "python"
    check = subprocess.run([str(py), "-c", "import numpy, scipy, pandas, matplotlib, liberty, pytest"],
                           capture_output=True, text=True)
    assert check.returncode == 0, check.stderr


def test_make_test_fails_saying_so_when_no_test_ran(tmp_path):
    """The Makefile's test rule on a tests folder that holds no test: pytest exits 5, and the rule
    fails with a line that says no test ran."""
    copy = _copy_of_the_project(tmp_path / "main")
    shutil.rmtree(copy / "tests")
    (copy / "tests").mkdir()
    (copy / "tests" / "test_nothing.py").write_text('"""No test here."""\n')
    (copy / ".venv").symlink_to(spec.REPO / ".venv")
    proc = subprocess.run(["make", "-o", ".venv/bin/python", "test"], cwd=copy, text=True,
                          capture_output=True, env=_bare_env(tmp_path / "home"), timeout=300)
    assert proc.returncode != 0
    assert "pytest ran no test (exit 5)" in proc.stderr


def test_gitignore_hides_no_test_input():
    """A new test input of any kind under tests/ is seen by git (the ignored kinds, .spef, .def,
    .log, are committed there); build outputs stay ignored."""
    import subprocess
    from obtrace import spec
    for path in ("tests/cases/new.spef", "tests/cases/wires/new.def", "tests/fixtures/run.log",
                 "tests/cases/extract/new.ext"):
        got = subprocess.run(["git", "check-ignore", "-q", path], cwd=spec.REPO)
        assert got.returncode == 1, f"{path} is hidden by .gitignore"
    for path in ("build/tt/x.spef", "samples/tt/c/run.log", "tests/__pycache__/x.pyc"):
        got = subprocess.run(["git", "check-ignore", "-q", path], cwd=spec.REPO)
        assert got.returncode == 0, f"{path} is not ignored"
