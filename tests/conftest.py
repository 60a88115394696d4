"""Shared fixtures. The main_run fixture runs the main job once per session (finished ngspice decks
whose inputs are unchanged are reused) so the gates of §9 and §10 run in CI."""
from __future__ import annotations

import json

import pytest

from obtrace import spec
from obtrace.settings import settings


@pytest.fixture(scope="session")
def main_run():
    from obtrace.flow import run_library

    return json.loads(json.dumps(run_library(), default=str))


@pytest.fixture(scope="session")
def library_cfg():
    return settings()["library"]


@pytest.fixture(scope="session")
def limits():
    return spec.limits()


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """A build folder of the test module's own, with the views of a21oi_1 extracted once
    (obtrace.extract.views.extract_views), for the extraction and LVS tests."""
    from obtrace.extract import views

    mp = pytest.MonkeyPatch()
    folder = tmp_path_factory.mktemp("build")
    mp.setenv("OBTRACE_BUILD", str(folder))
    results = views.extract_views("sky130_fd_sc_hd__a21oi_1", "tt")
    yield folder, results
    mp.undo()
