"""Shared fixtures. The main_run fixture gives the main job's results: the run CI made just before
at the same commit where there is one (_finished_main_job), else the main job run once per session
(finished ngspice decks whose inputs are unchanged are reused), so the gates of §9 and §10 run in
CI."""
from __future__ import annotations

import json

import pytest

from obtrace import spec
from obtrace.settings import settings


def _finished_main_job() -> dict | None:
    """The main job's results in the build folder where they are this checkout's own: written at
    the commit checked out, with no tracked file changed since, and newer than every source file
    of the package (so an edit since the run is never reused). CI runs the main job and then the
    tests at one commit: the tests read that run rather than making it again."""
    from obtrace import flow

    path = flow.results_path(settings()["library"]["corner"])
    if not path.is_file():
        return None
    got = json.loads(path.read_text())
    now = spec.commit()
    if got.get("commit") != now or " " in now:
        return None
    newest = max(p.stat().st_mtime for p in (spec.REPO / "obtrace").rglob("*")
                 if p.is_file() and "__pycache__" not in p.parts)
    return got if path.stat().st_mtime > newest else None


@pytest.fixture(scope="session")
def main_run():
    from obtrace.flow import run_library

    done = _finished_main_job()
    if done is not None:
        return done
    return json.loads(json.dumps(run_library(), default=str))


@pytest.fixture(scope="session")
def library_cfg():
    return settings()["library"]


@pytest.fixture(scope="session")
def limits():
    return spec.limits()


@pytest.fixture(scope="session")
def _extracted(tmp_path_factory):
    """One build folder for the session with the views of a21oi_1 extracted
    (obtrace.extract.views.extract_views); the variable OBTRACE_BUILD is set only while it is made."""
    from obtrace.extract import views

    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OBTRACE_BUILD", str(folder))
        results = views.extract_views("sky130_fd_sc_hd__a21oi_1", "tt")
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
