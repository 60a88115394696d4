"""netgen LVS of the views against the kit's CDL (obtrace specification, §4.4).

Runs Magic (through obtrace.extract) and netgen on sky130_fd_sc_hd__a21oi_1 in a build folder of
its own. The failing cases are copies of a view's netlist changed here, each headed by a comment
saying it is a deliberate test bug.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from obtrace import netlist, spec
from obtrace.extract import views
from obtrace.lvs import netgen
from obtrace.lvs.netgen import LvsError

CELL = "sky130_fd_sc_hd__a21oi_1"
CORNER = "tt"


def unit_dir(root: Path, view: str) -> Path:
    """Where a view's files lie under the build folder root (obtrace.units)."""
    return root / spec.limits()["kit"]["name"] / CORNER / CELL / view
# every view, and the rcc view made for each other model file (§4.1; rcc-ngspice while the chosen
# file is the combined one)
OTHER_RCC = [views.rcc_name(tag) for _, tag in views.model_files()[1:]]
ALL_VIEWS = ["plain", "c", "cc", "rcc"] + OTHER_RCC


def _bugged(src: Path, dst: Path, what: str, edit) -> Path:
    sub = netlist.read(src).subckt(CELL)
    edit(sub)
    dst.write_text(sub.text([f"deliberate test bug: {what} (tests/test_lvs.py)"]))
    return dst


@pytest.mark.tools
@pytest.mark.parametrize("view", ALL_VIEWS)
def test_every_view_passes(build, view):
    folder, _ = build
    result = netgen.run_lvs(CELL, CORNER, view)
    assert result.match and result.problems == []
    assert result.verdict_line == "Circuits match uniquely."
    assert result.nets[0] == result.nets[1]
    record = json.loads((unit_dir(folder, view) / f"{CELL}.lvs.json").read_text())
    assert record["match"] is True and record["view"] == view and record["cell"] == CELL
    run = unit_dir(folder, view) / "lvs"
    mapped = (run / f"{CELL}.cdl.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8" in mapped and not re.search(r"^M", mapped, re.M)
    assert not netlist.read(run / f"{CELL}.stripped.spice").subckt(CELL).capacitors


@pytest.mark.tools
@pytest.mark.parametrize("view", ["cc", "rcc"] + OTHER_RCC)
def test_one_device_removed_fails(build, tmp_path, view):
    _, results = build

    def drop(sub):
        first = sub.devices[0]
        sub.elements = [e for e in sub.elements if e is not first]

    copy = _bugged(results[view].netlist, tmp_path / f"{CELL}.spice", "one device removed", drop)
    with pytest.raises(LvsError, match=rf"cell {CELL} view {view}: LVS .* failed"):
        netgen.run_lvs(CELL, CORNER, view, netlist=copy)
    record = json.loads((tmp_path / f"{CELL}.lvs.json").read_text())
    assert record["match"] is False and record["problems"]


@pytest.mark.tools
@pytest.mark.parametrize("view", ["cc", "rcc"] + OTHER_RCC)
def test_doubled_length_is_a_property_error(build, tmp_path, view):
    _, results = build

    def double(sub):
        dev = sub.devices[2]
        dev.params["l"] = repr(2 * netlist.parse_value(dev.params["l"]))

    copy = _bugged(results[view].netlist, tmp_path / f"{CELL}.spice",
                   "one transistor's length doubled", double)
    with pytest.raises(LvsError, match=r"property errors.*l=0\.3"):
        netgen.run_lvs(CELL, CORNER, view, netlist=copy)


@pytest.mark.tools
def test_swapped_pins_fail(build, tmp_path):
    _, results = build

    def swap(sub):
        # A1 drives the n-channel transistor next to Y, A2 the one next to VGND: swapping the two
        # pins' connections keeps the function and changes which transistor each pin reaches.
        for e in sub.devices:
            e.nodes = ["A2" if n == "A1" else "A1" if n == "A2" else n for n in e.nodes]

    copy = _bugged(results["cc"].netlist, tmp_path / f"{CELL}.spice", "pins A1 and A2 swapped", swap)
    with pytest.raises(LvsError, match=f"cell {CELL} view cc"):
        netgen.run_lvs(CELL, CORNER, "cc", netlist=copy)


@pytest.mark.tools
def test_garbled_or_missing_netlist_fails_clearly(build, tmp_path):
    _, results = build
    with pytest.raises(LvsError, match=rf"cell {CELL} view rcc: netlist not found"):
        netgen.run_lvs(CELL, CORNER, "rcc", netlist=tmp_path / "missing.spice")
    garbled = tmp_path / "garbled.spice"
    text = results["rcc"].netlist.read_text()
    garbled.write_text(text.replace(" sky130_fd_pr__nfet_01v8", "", 1))
    with pytest.raises(LvsError, match=rf"cell {CELL} view rcc: device X0 .* has model VNB, not one of"):
        netgen.run_lvs(CELL, CORNER, "rcc", netlist=garbled)
    garbled.write_text(text.replace(" w=0.65", " w=", 1))
    with pytest.raises(LvsError, match=rf"cell {CELL} view rcc: can't read the netlist: .*w="):
        netgen.run_lvs(CELL, CORNER, "rcc", netlist=garbled)
    cut = tmp_path / "cut.spice"
    cut.write_text(text[: len(text) // 2])                  # cut inside a line
    with pytest.raises(LvsError, match=rf"view rcc: can't read the netlist: .*cut.spice:\d+"):
        netgen.run_lvs(CELL, CORNER, "rcc", netlist=cut)
    lines = text.splitlines(keepends=True)
    cut.write_text("".join(lines[: len(lines) // 2]))       # cut between lines
    with pytest.raises(LvsError, match="no .ends"):
        netgen.run_lvs(CELL, CORNER, "rcc", netlist=cut)
    empty = tmp_path / "empty.spice"
    empty.write_text(f".subckt {CELL} A1 A2 B1 VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(LvsError, match="no devices"):
        netgen.run_lvs(CELL, CORNER, "rcc", netlist=empty)


@pytest.mark.tools
def test_verdict_reader_flags_each_kind_of_difference():
    """The JSON reader alone, on netgen's shapes: every kind of difference is a problem."""
    good = {"name": [CELL, CELL], "devices": [[["n", 3]], [["n", 3]]], "nets": [10, 10],
            "badnets": [], "badelements": [], "pins": [["A", "Y"], ["Y", "A"]]}
    assert netgen._problems([good], CELL)[0] == []
    for key, value, word in [
        ("badnets", [[[["Y", [["n", "1|3", 2]]]], []]], "nets"),
        ("badelements", [[[["n:1", [["1", 2]]]], []]], "elements"),
        ("properties", [[["n:2", [["l", "0.3"]]], ["n:MMNB0", [["l", "0.15"]]]]], "property"),
        ("pins", [["A", "(no matching pin)"], ["Y", "A"]], "pin mismatch"),
        ("devices", [[["n", 3]], [["n", 2]]], "device counts"),
        ("nets", [10, 9], "net counts"),
    ]:
        bad = dict(good, **{key: value})
        problems = netgen._problems([bad], CELL)[0]
        assert any(word in p for p in problems), (key, problems)
    missing = {k: v for k, v in good.items() if k != "badnets"}
    assert netgen._problems([missing], CELL)[0]
    with pytest.raises(LvsError, match="no comparison"):
        netgen._problems([dict(good, name=["x", "x"])], CELL)
