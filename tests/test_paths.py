"""The path designs of obtrace specification §8 from project.toml [[paths]] (obtrace.paths.pair_paths):
the files written for them, each cell's side-input state from its own function, the SPEF net
map from the path's cells, and a one-line error for each garbled entry. No tool runs: the pair's
extraction is read from tests/cases/paths (see its README).
"""
from __future__ import annotations

import copy

import pytest

from path_cases import CASES, written

from obtrace.paths import pair_paths
from obtrace.paths.pair_paths import PathsError, read_paths

A21OI = "sky130_fd_sc_hd__a21oi_1"
AND2 = "sky130_fd_sc_hd__and2_1"
ENTRY = {"name": "p", "wire": "pair", "u1_cell": A21OI, "u1_input": "A1", "u2_cell": A21OI,
         "u2_input": "B1"}


def test_written_files_are_those_of_the_cases(tmp_path, monkeypatch):
    """Verilog, SDC, SPEF and ngspice deck of each path in each view, byte for byte as the code
    at the commit named in tests/cases/paths/README.md wrote them."""
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path / "build"))
    got = written(CASES, tmp_path / "netlist", monkeypatch)
    assert sorted({name for name, _ in got}) == ["a1_pair_b1", "a2_pair_b1"]
    for (name, view), files in got.items():
        for fname, text in files.items():
            want = (CASES / name / fname).read_text()
            assert text == want, f"{name} {view}: {fname} differs from the case"


def test_paths_of_project_toml():
    got = {p["name"]: p for p in pair_paths.paths()}
    assert got["a1_pair_b1"]["u1_state"] == {"A2": 1, "B1": 0}
    assert got["a2_pair_b1"]["u1_state"] == {"A1": 1, "B1": 0}
    for p in got.values():
        assert (p["u1_cell"], p["u2_cell"], p["u2_input"]) == (A21OI, A21OI, "B1")
        assert p["u2_state"] == {"A1": 0, "A2": 1}
        assert pair_paths.facts(p) == {"cells": [A21OI, A21OI], "wires": ["pair"],
                                       "from_clock": False, "to_data_pin": False}
    assert pair_paths.arcs_needed(got["a2_pair_b1"]) == ["A2->Y negative_unate", "B1->Y negative_unate"]


def test_a_state_left_out_is_derived_from_the_cells_function():
    (p,) = read_paths([ENTRY])
    assert p["u1_state"] == {"A2": 1, "B1": 0}          # the one state that passes A1
    assert p["u2_state"] == {"A1": 0, "A2": 0}          # the first of three that pass B1


def test_net_map_and_arcs_from_the_paths_own_cells():
    """Line A's near end is u1's output pin as the cell names it; its far end u2's input."""
    (p,) = read_paths([{**ENTRY, "u1_cell": AND2, "u1_input": "B", "u2_input": "A2"}])
    assert p["u1_state"] == {"A": 1} and p["u2_state"] == {"A1": 1, "B1": 0}
    assert pair_paths.net_map(p) == {"A": "a", "B": "b", "A.near": ("u1:X", "O"),
                                     "A.far": ("u2:A2", "I"), "B.near": ("b_quiet", "I")}
    assert pair_paths.wire_ports(p) == ["u1:X", "u2:A2", "b_quiet"]
    assert pair_paths.arcs_needed(p) == ["B->X positive_unate", "A2->Y negative_unate"]
    assert pair_paths.facts(p)["cells"] == [AND2, A21OI]


@pytest.mark.parametrize("change,words", [
    ({"u1_cell": "sky130_fd_sc_hd__nocell_1"}, ["entry 1 (p)", "u1_cell", "nocell_1", "not found"]),
    ({"u2_input": "A9"}, ["entry 1 (p)", "u2_input 'A9'", "has no input A9"]),
    ({"u1_state": {"A2": 0, "B1": 0}}, ["entry 1 (p)", "u1_state", "do not sensitise A1"]),
    ({"u2_state": {"A1": 0}}, ["entry 1 (p)", "u2_state", "exactly the other inputs"]),
    ({"u2_state": {"A1": 0, "A2": 2}}, ["entry 1 (p)", "u2_state A2 = 2", "0 or 1"]),
    ({"u2_state": "A1=0"}, ["entry 1 (p)", "u2_state must be a table"]),
    ({"wire": "long"}, ["entry 1 (p)", "wire 'long'"]),
    ({"u1_input": None}, ["entry 1 (p)", "u1_input missing"]),
    ({"u1_pin": "A1"}, ["entry 1 (p)", "u1_pin is not a path item"]),
    ({"u2_cell": 7}, ["entry 1 (p)", "u2_cell must be a non-empty string"]),
    ({"name": "a/b"}, ["entry 1 (a/b)", "name 'a/b'"]),
])
def test_a_garbled_entry_is_named(change, words):
    entry = {k: v for k, v in {**ENTRY, **change}.items() if v is not None}
    with pytest.raises(PathsError) as err:
        read_paths([entry])
    text = str(err.value)
    assert "\n" not in text and text.startswith("project.toml [[paths]] entry 1")
    for w in words:
        assert w in text, text


def test_a_duplicate_name_is_named():
    with pytest.raises(PathsError) as err:
        read_paths([ENTRY, {**ENTRY, "u1_input": "A2"}])
    text = str(err.value)
    assert "\n" not in text and "entry 2 (p)" in text and "name 'p'" in text and "earlier" in text


def test_no_entry_or_not_a_table():
    with pytest.raises(PathsError, match="no path entries"):
        read_paths(None)
    with pytest.raises(PathsError, match="entry 2: not a table"):
        read_paths([ENTRY, "p"])


def test_paths_reads_project_toml_entries(monkeypatch):
    """paths() reads settings()'s [[paths]]: a garbled entry there fails the same way."""
    from obtrace import settings as settings_mod

    real = settings_mod.settings()
    fake = copy.deepcopy(real)
    fake["paths"][1]["u2_input"] = "C1"
    monkeypatch.setattr(pair_paths, "settings", lambda: fake)
    with pytest.raises(PathsError, match=r"entry 2 \(a2_pair_b1\): u2_input 'C1'"):
        pair_paths.paths()


def test_an_arc_sense_names_the_edge_through_it():
    assert pair_paths._through("rise", "negative_unate") == "fall"
    assert pair_paths._through("fall", "positive_unate") == "fall"
    with pytest.raises(pair_paths.SimError):
        pair_paths._through("rise", "non_unate")
