"""The unmet list (obtrace specification §12) is computed from limits.toml and the run's results."""
from __future__ import annotations

import pytest

from obtrace import spec, unmet

CELL = "sky130_fd_sc_hd__a21oi_1"


def _results(**view_extra) -> dict:
    views = {}
    for v in ("plain", "c", "cc", "rcc"):
        views[v] = {"left_out": [], "arcs_written": ["A1->Y negative_unate"], "paths": {}, "checks": [],
                    "as_written_misses": []}
    for v, extra in view_extra.items():
        views[v].update(extra)
    return {"tt": {"cell": CELL, "corner": "tt", "views": views, "pair": {"summary": {"nets": ["a", "b"]}},
                   "models": {}}}


FACTS = {"cells": [CELL, CELL], "wires": ["pair"], "from_clock": False, "to_data_pin": False}


def test_no_results_cannot_be_listed():
    with pytest.raises(unmet.UnmetError):
        unmet.rows({})


def test_everything_not_built_is_listed():
    rows = unmet.rows(_results())
    lim = spec.limits()
    for name in lim["cells"]["names"]:
        assert (f"cell {name}: not built" in rows) == (name != CELL), name
    for c in ("ss", "ff"):
        assert f"corner {c}: not built" in rows
    for kind in lim["required"]["arc_kinds"]:
        assert (f"arc kind {kind}: not built" in rows) == (kind != "combinational")
    assert "wire fanout: not built" in rows and "wire pair: not built" not in rows
    # no check of any gate in these results: every gate of [required] gates is listed
    for g in lim["required"]["gates"]:
        assert f"gate §{g}: no check of it ran in any view" in rows
    built = unmet.built_faults()
    for f in lim["faults"]["ids"]:
        assert any(r.startswith(f"fault {f}:") for r in rows) == (f not in built), f
    for item in lim["required"]["later"]:
        assert f"{item} (§14): not built" in rows
    assert any(r.startswith("paths: 0 of at least") for r in rows)
    for f in lim["faults"]["pending"]:
        assert any(r.startswith(f"fault {f}: not built") for r in rows), f


def test_a_wire_without_extracted_nets_is_not_built():
    res = _results()
    assert "wire pair: not built" not in unmet.rows(res)
    res["tt"]["pair"] = {}
    assert "wire pair: not built" in unmet.rows(res)


def test_every_term_of_8_1_stands_until_it_holds():
    """Eleven paths all of a21oi_1 over the pair: too many, seven cells unused, no fanout or long
    net crossed, none from a clock or to a data pin: each term its own row; five paths that meet
    every term list none."""
    lim = spec.limits()
    paths = {f"p{k}": {"timed": True, "checks": [], **FACTS} for k in range(11)}
    rows = [r for r in unmet.rows(_results(c={"paths": paths})) if r.startswith("paths:")]
    assert "paths: 11 built, more than the 10 of §8.1" in rows
    assert any(r.startswith("paths: no path uses 7 of the cells") for r in rows)
    assert "paths: no path crosses the fanout net (§8.1)" in rows
    assert "paths: no path crosses the long net (§8.1)" in rows
    assert "paths: no path crosses the pair net (§8.1)" not in rows
    assert "paths: no path starts at a flip-flop's clock (§8.1)" in rows
    assert "paths: no path ends at a flip-flop's data pin (§8.1)" in rows
    cells = lim["cells"]["names"]
    good = {f"p{k}": {"timed": True, "checks": [], "cells": cells[k:k + 4] if k < 4 else cells[4:],
                      "wires": [["pair", "fanout", "long"][k % 3]], "from_clock": k == 0,
                      "to_data_pin": k == 1} for k in range(5)}
    assert not [r for r in unmet.rows(_results(c={"paths": good})) if r.startswith("paths:")]


def test_measured_misses_and_untimed_paths_are_listed_with_their_error():
    left = [{"kind": "arc", "name": "A1->Y negative_unate", "gate": "9.1", "item": "c A1 rise_transition",
             "value": 0.1036, "limit": 0.1, "ratio": 1.036}]
    paths = {"a1_pair_b1": {"timed": False, "absent_arcs": ["A1->Y negative_unate"], "why": left},
             "a2_pair_b1": {"timed": True, **FACTS, "checks": [
                 {"gate": "9.3", "item": "path a2_pair_b1, view c, in rise", "value": 0.12, "limit": 0.1,
                  "passed": False, "detail": {}},
                 {"gate": "9.3", "item": "path a2_pair_b1, view c, in fall", "value": 0.01, "limit": 0.1,
                  "passed": True, "detail": {}}]}}
    rows = unmet.rows(_results(c={"left_out": left, "paths": paths}))
    assert any("arc A1->Y negative_unate" in r and "view c" in r and "0.1036" in r for r in rows)
    assert any(r.startswith("path a1_pair_b1, view c") and "not timed" in r and "0.1036" in r for r in rows)
    # a §9.3 miss fails the main job (§9.5), it is not an unmet row
    assert not any(r.startswith("path a2_pair_b1, view c, in rise") for r in rows)
    assert not any("in fall" in r for r in rows)
    assert any(r.startswith("paths: 1 of at least") for r in rows)


def test_edition_2_items_are_listed_until_built(tmp_path, monkeypatch):
    """The rcc view's resistance filter (§4.1) stands on the list until the view's filter record
    holds it; the proof that ccs_ceff timed a point from the vectors (§9.2) until a check holds
    it."""
    import json

    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))
    from obtrace.units import Corner

    rec = Corner.of("tt").unit(CELL, "rcc").filter_record
    rec.parent.mkdir(parents=True)
    rec.write_text(json.dumps({"view": "rcc"}))
    rows = unmet.rows(_results())
    assert any(r.startswith(f"view rcc of {CELL} at tt: the resistance filter") for r in rows)
    assert any(r.startswith(f"§9.2 under ccs_ceff for {CELL} at tt: the proof") for r in rows)
    rec.write_text(json.dumps({"view": "rcc", "resistance_filter": {"diffusion": "never"}}))
    check = {"gate": "9.2", "item": "x", "value": 0.0, "limit": 1.0, "passed": True,
             "detail": {"timed_from": "vectors"}}
    rows = unmet.rows(_results(c={"checks": [check]}))
    assert not any("resistance filter" in r for r in rows)
    assert not any("the proof that OpenSTA timed" in r for r in rows)
    rec.unlink()
    assert any("resistance filter" in r for r in unmet.rows(_results()))


def test_a_gate_counts_where_a_check_of_it_ran():
    lim = spec.limits()
    checks = [{"gate": g, "item": "x", "value": 0.0, "limit": 1.0, "passed": True, "detail": {}}
              for g in lim["required"]["gates"] if g != "10.3"]
    rows = unmet.rows(_results(c={"checks": checks}))
    assert [r for r in rows if r.startswith("gate §")] == ["gate §10.3: no check of it ran in any view"]


def test_a_fault_counts_only_when_its_test_caught_it(tmp_path, monkeypatch):
    """A patch alone is not a built fault; a record of its test catching it is, for the patch as
    it is now; a record that did not catch it lists the fault with the record's note."""
    import hashlib
    import json

    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))
    patch = next(unmet.PATCHES.glob("F1-*.patch"))
    sha = hashlib.sha256(patch.read_bytes()).hexdigest()
    assert "F1" not in unmet.built_faults()
    rows = unmet.rows(_results())
    assert any(r.startswith("fault F1: its patch exists but no record") for r in rows)
    folder = tmp_path / "faults"
    folder.mkdir()
    (folder / "F1.json").write_text(json.dumps({"fault": "F1", "caught": True, "patch_sha256": sha}))
    assert "F1" in unmet.built_faults()
    assert not any(r.startswith("fault F1:") for r in unmet.rows(_results()))
    (folder / "F1.json").write_text(json.dumps({"fault": "F1", "caught": True, "patch_sha256": "0" * 64}))
    assert "F1" not in unmet.built_faults()
    (folder / "F1.json").write_text(json.dumps({"fault": "F1", "caught": False, "patch_sha256": sha,
                                                "note": "moved the path by 3.1%"}))
    assert "fault F1: not caught: moved the path by 3.1%" in unmet.rows(_results())
    (folder / "F1.json").write_text("{garbled")
    with pytest.raises(unmet.UnmetError, match="F1.json: not a JSON record"):
        unmet.rows(_results())


def test_every_miss_is_listed_not_only_the_worst():
    """Three §9.1 misses of one arc: the arc's left-out row carries the worst, and the other two
    stand on rows of their own."""
    fails = [{"gate": "9.1", "item": f"rcc A1->Y negative_unate {t}", "value": v, "limit": 0.1,
              "passed": False, "detail": {"arc": "A1->Y negative_unate", "table": t}}
             for t, v in (("cell_rise", 0.147), ("rise_transition", 0.2), ("cell_fall", 0.13))]
    left = [{"kind": "arc", "name": "A1->Y negative_unate", "gate": "9.1", "item": fails[1]["item"],
             "value": 0.2, "limit": 0.1, "ratio": 2.0}]
    ok = {"gate": "9.1", "item": "rcc A2->Y negative_unate cell_rise", "value": 0.05, "limit": 0.1,
          "passed": True, "detail": {}}
    rows = unmet.rows(_results(rcc={"left_out": left, "checks": fails + [ok]}))
    assert sum("A1->Y negative_unate" in r and "view rcc" in r for r in rows) == 3
    for f in fails:
        assert sum(f["item"] in r for r in rows) == 1, f["item"]
    assert not any("A2->Y" in r for r in rows)


@pytest.mark.parametrize("key", ["checks", "left_out", "paths", "arcs_written", "as_written_misses"])
def test_a_missing_results_key_cannot_be_listed(key):
    res = _results()
    del res["tt"]["views"]["cc"][key]
    with pytest.raises(unmet.UnmetError, match=f"lack the key '{key}'"):
        unmet.rows(res)


def test_formats_are_read_from_the_results():
    """Each format of limits.toml [required] formats stands on the list until the results show it
    written: a Liberty file, and a timed path's Verilog, SPEF and SDC inputs and SDF round trip."""
    lim = spec.limits()
    rows = unmet.rows(_results())
    for f in lim["required"]["formats"]:                  # _results holds no library and no path
        assert f"format {f}: not written by the main job" in rows
    path = {"a1_pair_b1": {"timed": True, "checks": [], "sdf_max_diff_ns": 0.0, **FACTS,
                      "inputs": {"verilog": "x.v", "spef": "x.spef", "sdc": "x.sdc"}}}
    rows = unmet.rows(_results(cc={"liberty": "x.lib", "paths": path}))
    assert not any(r.startswith("format ") for r in rows)
    path["a1_pair_b1"].pop("sdf_max_diff_ns")
    rows = unmet.rows(_results(cc={"liberty": "x.lib", "paths": path}))
    assert [r for r in rows if r.startswith("format ")] == ["format sdf: not written by the main job"]


def test_misses_on_the_library_as_written_and_vectors_not_built_are_listed():
    """Each check of §9.2 under ccs_ceff that missed on a library as first written stands on the
    list (what it judged was left out), and a group edge whose vectors the characterisation could
    not build stands with its reason."""
    miss = {"gate": "9.2", "item": "c B1->Y negative_unate when !A1&A2 fall under ccs_ceff (the library as "
            "written) at slew 0.1 ns: slew", "value": 0.004, "limit": 0.002, "passed": False,
            "detail": {"arc": "B1->Y negative_unate when !A1&A2"}}
    nb = {"kind": "output_current_fall vectors of arc", "name": "B1->Y negative_unate when !A1&A2",
          "gate": "6.1", "not_built": "no grid within the margin", "item": "not built", "value": None,
          "limit": None, "ratio": None}
    rows = unmet.rows(_results(c={"as_written_misses": [miss], "left_out": [nb]}))
    assert sum(miss["item"] in r for r in rows) == 1
    assert ("output_current_fall vectors of arc B1->Y negative_unate when !A1&A2 of "
            f"{CELL}, view c, corner tt: not built: no grid within the margin") in rows
