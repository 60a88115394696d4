"""The values the project uses against the specification's (limits.toml): the SDC, derates,
limits, and the corner's model section, supply, temperature and RC style (obtrace specification
§2.2, §8.2, §9, §10)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from obtrace import kit, spec
from obtrace.char.decks import Setup, Unit, cell_deck, truth_deck
from obtrace.char import stepping
from obtrace.char.characterise import model_lib
from obtrace.char.logic import ArcSpec
from obtrace.gates import core
from obtrace.units import Corner

CELL = "sky130_fd_sc_hd__a21oi_1"


def test_gate_limits_are_the_specifications(limits):
    acc, pb = limits["accuracy"], limits["playback"]
    assert core.kit_median_limit("plain") == acc["kit_median_plain"]
    for v in limits["views"]["extracted"]:
        assert core.kit_median_limit(v) == acc["kit_median_extracted"]
    assert core.unseen_bound(1.0) == pytest.approx(acc["unseen_rel"])
    assert core.unseen_bound(0.0) == pytest.approx(acc["unseen_abs_ns"])
    assert core.unseen_check("x", 1.0, 1.0).limit == pytest.approx(max(acc["unseen_rel"], acc["unseen_abs_ns"]))
    assert core.unseen_check("x", 0.0, 0.0, gate="10.1").limit == pytest.approx(pb["receiver_abs_ns"])
    assert core.path_check("x", 1.0, 1.0).limit == acc["path_rel"]
    assert core.ccs_charge_check("x", 1.0, 1.0).limit == pb["ccs_charge_rel"]
    assert not limits.get("widening"), "no widening is granted in this edition (§9.4)"


def test_no_derate_in_any_template():
    """§8.2: no timing derate is set (limits.toml [sdc] timing_derate = 1.0)."""
    assert spec.limits()["sdc"]["timing_derate"] == 1.0
    for path in (spec.REPO / "obtrace").rglob("templates/*"):
        text = path.read_text(errors="replace")
        assert not re.search(r"set_timing_derate|set_derate", text), path


def _deck(corner="tt"):
    netlist = Path(kit.spice())        # any readable file: the deck only names it
    s = Setup(CELL, "plain", corner, netlist, model_lib())
    arc = ArcSpec("Y", "A1", "negative_unate", [{"A2": 1, "B1": 0}])
    i1, i2 = kit.ref_grid(corner, CELL, "A1", "Y", "cell_fall")
    unit = Unit(arc, {"A2": 1, "B1": 0}, "rise", list(i1), list(i2))
    deck = cell_deck(s, [unit], stepping.FIXED, None, f"{CELL}-check")
    return s, deck.text, truth_deck(s).text


@pytest.mark.parametrize("corner", ["tt"])
def test_decks_use_the_corner(corner):
    c = spec.corner(corner)
    s, text, truth = _deck(corner)
    for t in (text, truth):
        assert f'.lib "{model_lib()}" {c["section"]}' in t
        assert re.search(rf"^\.temp {c['temperature']:g}$", t, re.M)
        assert re.search(rf"^VVPWR VPWR 0 {c['vpwr']:g}$", t, re.M)
        assert re.search(r"^VVGND VGND 0 0$", t, re.M)
    assert str(model_lib()).endswith(tuple(spec.limits()["kit"]["models"]))


@pytest.mark.tools
def test_extraction_uses_the_corners_rc_style(main_run):
    """§2.2: the corner's RC style, in the cell's views and in the pair's."""
    corner = main_run["corner"]
    want = spec.corner(corner)["rc_style"]
    for v in spec.limits()["views"]["extracted"]:
        rec = json.loads(Corner.of(corner).unit(CELL, v).filter_record.read_text())
        styles = {str(val) for key, val in rec.items() if "style" in key}
        assert want in styles, (v, rec)
    from obtrace.wires import pair

    for v in spec.limits()["views"]["extracted"]:
        first = (pair.run_dir(corner, v) / "filtering.txt").read_text().splitlines()[0]
        assert first == f"view {v} corner {corner} style {want}", first


def test_wrong_kit_name_is_a_clear_error():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_dir("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.gds("nokit")
