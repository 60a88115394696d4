"""The command line (python -m obtrace): a corner or cell the kit does not hold, a missing
specification folder or a missing kit ends with one line naming the problem and exit status 1,
never a Python traceback."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from obtrace import spec


def _run(args: list[str], **env) -> subprocess.CompletedProcess:
    full = {**os.environ, "OBTRACE_SPEC_DIR": str(spec.spec_dir()), **env}
    return subprocess.run([sys.executable, "-m", "obtrace", *args], cwd=spec.REPO, env=full,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("args, env, says", [
    (["extract", "--corner", "nokit", "--cell", "sky130_fd_sc_hd__a21oi_1"], {}, "SpecError: corner 'nokit' is not in limits.toml"),
    (["extract", "--cell", "sky130_fd_sc_hd__nokit_1"], {}, "KitError: cell sky130_fd_sc_hd__nokit_1 not found"),
    (["check", "--cell", "sky130_fd_sc_hd__a21oi_1", "--view", "nokit"], {}, "view 'nokit' is not one of"),
    (["extract", "--cell", "sky130_fd_sc_hd__a21oi_1"], {"OBTRACE_SPEC_DIR": "nokit-spec"}, "SpecError: limits.toml not found"),
    (["extract", "--cell", "sky130_fd_sc_hd__a21oi_1"], {"PDK_ROOT": "nokit-pdk"}, "KitError: kit 'sky130A' not found under $PDK_ROOT"),
    (["report", "--corner", "nokit"], {}, "corner 'nokit'"),
])
def test_bad_input_ends_with_one_line(args, env, says, tmp_path):
    got = _run(args, OBTRACE_BUILD=str(tmp_path), **env)
    assert got.returncode == 1, got.stderr
    lines = [ln for ln in got.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "Traceback" not in got.stderr, got.stderr
    assert lines[0].startswith(f"obtrace {args[0]}: ") and says in lines[0], lines[0]


@pytest.mark.parametrize("stage", ["extract", "lvs", "characterise", "check", "write"])
def test_a_cell_the_kit_lacks_is_named_by_every_stage(stage, tmp_path):
    """Every stage command of a cell: sky130_fd_sc_hd__nokit_1 ends it with one line naming the cell."""
    args = [stage, "--corner", "tt", "--cell", "sky130_fd_sc_hd__nokit_1"] + ([] if stage == "extract" else ["--view", "c"])
    got = _run(args, OBTRACE_BUILD=str(tmp_path))
    lines = [ln for ln in got.stderr.splitlines() if ln.strip()]
    assert got.returncode == 1 and len(lines) == 1, got.stderr
    assert "KitError" in lines[0] and "sky130_fd_sc_hd__nokit_1" in lines[0], lines[0]


@pytest.mark.parametrize("stage", ["merge", "paths", "collect"])
def test_a_cell_choice_the_project_lacks_is_named_by_every_view_stage(stage, tmp_path):
    """The stages over a view or a corner take their cells from project.toml [library] cells, or
    the part of them OBTRACE_CELLS names: a name not there ends them with one line naming it."""
    args = [stage, "--corner", "tt"] + (["--view", "c"] if stage != "collect" else [])
    got = _run(args, OBTRACE_BUILD=str(tmp_path), OBTRACE_CELLS="sky130_fd_sc_hd__nokit_1")
    lines = [ln for ln in got.stderr.splitlines() if ln.strip()]
    assert got.returncode == 1 and len(lines) == 1, got.stderr
    assert "sky130_fd_sc_hd__nokit_1" in lines[0], lines[0]
