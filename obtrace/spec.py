"""The obtrace specification's values (limits.toml) and the project's folders.

The specification lives beside the repository, in ../shared/spec (or where $OBTRACE_SPEC_DIR
points). Code reads every limit from here and never restates one.
"""
from __future__ import annotations

import os
import subprocess
import tomllib
from functools import lru_cache
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


class SpecError(RuntimeError):
    """The specification's values can't be read."""


def spec_dir() -> Path:
    env = os.environ.get("OBTRACE_SPEC_DIR")
    return Path(env) if env else REPO.parent / "shared" / "spec"


@lru_cache(maxsize=None)
def limits() -> dict:
    path = spec_dir() / "limits.toml"
    if not path.is_file():
        raise SpecError(f"limits.toml not found: {path} (set OBTRACE_SPEC_DIR to the spec folder)")
    with open(path, "rb") as fh:
        return tomllib.load(fh)


def corner(name: str) -> dict:
    corners = limits()["corners"]
    if name not in corners:
        raise SpecError(f"corner {name!r} is not in limits.toml [corners] ({', '.join(corners)})")
    return corners[name]


def build_dir() -> Path:
    return Path(os.environ.get("OBTRACE_BUILD", REPO / "build")).resolve()


# Files the main job itself writes into the repository: a run that rewrote them is still a run of
# the commit it started from.
OUTPUTS = ("reports/", "samples/")


def commit() -> str:
    """The repository's commit, with " with uncommitted changes" where tracked files other than
    the main job's own outputs (OUTPUTS) differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, text=True,
                              capture_output=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                                text=True, capture_output=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    dirty = [line[3:] for line in status if not line[3:].startswith(OUTPUTS)]
    return head + (" with uncommitted changes" if dirty else "")
