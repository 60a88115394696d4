"""Shared fixtures. The main_run fixture gives the main job's collected results after `make
library` has brought them up to date: where CI's main job made them just before at this checkout,
make finds every target newer than its prerequisites and runs no stage; a source file changed
since reruns the stages that run it (and ngspice decks whose inputs are unchanged are reused), so
the gates of §9 and §10 run in CI."""
from __future__ import annotations

import json
import os
import subprocess

import pytest

from obtrace import spec, tools
from obtrace.settings import settings


def make_library(build=None, extra: list[str] | None = None, env_extra: dict | None = None,
                 check: bool = True) -> subprocess.CompletedProcess:
    """`make -j <jobs> library` in the repository, the build folder OBTRACE_BUILD's (or build),
    with no make of an outer run's job server in the environment."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    if build is not None:
        env["OBTRACE_BUILD"] = str(build)
    env.update(env_extra or {})
    proc = subprocess.run(["make", f"-j{tools.jobs()}", "-o", ".venv/bin/python", *(extra or ["library"])],
                          cwd=spec.REPO, env=env, text=True, capture_output=True)
    if check and proc.returncode != 0:
        raise AssertionError(f"make {' '.join(extra or ['library'])} exited {proc.returncode}:\n"
                             f"{proc.stdout[-2000:]}\n{proc.stderr[-4000:]}")
    return proc


@pytest.fixture(scope="session")
def main_run():
    from obtrace.units import Corner

    from obtrace.stages import cell_view

    make_library()
    return cell_view(json.loads(Corner.of(settings()["library"]["corners"][0]).results.read_text()))


@pytest.fixture(scope="session")
def library_cfg():
    return settings()["library"]


@pytest.fixture(scope="session")
def limits():
    return spec.limits()


@pytest.fixture(scope="session")
def _extracted(main_run, tmp_path_factory):
    """One build folder for the session with the views of a21oi_1 extracted: the main job's
    extraction copied in (each view's netlist, filter record and Magic run folder), then
    obtrace.extract.views.extract_views there, which reuses every Magic run whose inputs are
    unchanged (the extraction is the main job's, not made again) and writes the plain view. The
    main job's build is never written; OBTRACE_BUILD points at the copy only while it is made."""
    import shutil

    from obtrace.extract import views
    from obtrace.units import Corner

    cell, corner = "sky130_fd_sc_hd__a21oi_1", "tt"
    folder = tmp_path_factory.mktemp("build")
    src = Corner.of(corner).unit(cell, "cc").folder.parent
    for view_dir in src.iterdir():
        if not view_dir.is_dir():
            continue
        dst = folder / src.relative_to(spec.build_dir()) / view_dir.name
        dst.mkdir(parents=True)
        for name in (f"{cell}.spice", f"{cell}.filter.json"):
            if (view_dir / name).is_file():
                shutil.copy2(view_dir / name, dst / name)
        if (view_dir / "extract").is_dir():
            shutil.copytree(view_dir / "extract", dst / "extract")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OBTRACE_BUILD", str(folder))
        results = views.extract_views(cell, corner)
    return folder, results


@pytest.fixture(scope="module")
def build(_extracted):
    """The extraction and LVS tests' build folder: the session's one extraction (made once, not
    once a module), with OBTRACE_BUILD pointing at it for the test module. The tests write what
    they change into tmp_path, never into it."""
    folder, results = _extracted
    mp = pytest.MonkeyPatch()
    mp.setenv("OBTRACE_BUILD", str(folder))
    yield folder, results
    mp.undo()
