"""A copy of the project with one deliberate-test-bug patch of tests/patches applied, for the tests
that plant a fault (the product itself is never patched)."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from obtrace import spec

PATCHES = spec.REPO / "tests" / "patches"


def copy_with(tmp_path: Path, patch: Path) -> Path:
    """tmp_path/project: the package and pyproject.toml, with patch applied; the patch's first line
    must say that it is a deliberate test bug."""
    head = patch.read_text().splitlines()[0].lower()
    assert head.startswith("deliberate test bug"), f"{patch.name}: a patch's first line must say so"
    dst = tmp_path / "project"
    shutil.copytree(spec.REPO / "obtrace", dst / "obtrace", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(spec.REPO / "pyproject.toml", dst)
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=dst, check=True,
                   capture_output=True, text=True)
    return dst
