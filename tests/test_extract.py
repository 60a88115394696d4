"""Extraction views (obtrace specification, §4.1 to §4.3) and the netlist model they use.

The tests marked tools run Magic on sky130_fd_sc_hd__a21oi_1 in a build folder of their own.
"""
from __future__ import annotations

import json
import os
import re
import struct
import tempfile
from pathlib import Path

import pytest

from obtrace import kit, netlist, spec
from obtrace.extract import magic, views
from obtrace.extract.magic import ExtractError
from obtrace.extract.views import SameTotalCError
from obtrace.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "extract"
CELL = "sky130_fd_sc_hd__a21oi_1"
CORNER = "tt"


def unit_dir(root: Path, view: str) -> Path:
    """Where a view's files lie under the build folder root (obtrace.units)."""
    return root / spec.limits()["kit"]["name"] / CORNER / CELL / view
FF = 1e-15


def limit() -> float:
    return spec.limits()["views"]["same_total_c_rel"]


# --------------------------------------------------------------------------------------------
# netlist model (no tools)


def test_parse_value_suffixes():
    cases = {"0.5f": 0.5e-15, "30a": 30e-18, "0.5fF": 0.5e-15, "1k": 1e3, "2meg": 2e6,
             "650000u": 0.65, "1e+06u": 1.0, "3.3": 3.3, "10ohm": 10.0, "1.5p": 1.5e-12, "2m": 2e-3}
    for text, want in cases.items():
        assert netlist.parse_value(text) == pytest.approx(want, rel=1e-12), text
    for bad in ("abc", "", "1..2", "f1"):
        with pytest.raises(NetlistError):
            netlist.parse_value(bad)


def test_parse_sample_and_helpers():
    sub = netlist.read(CASES / "rc_sample.spice").subckt("sample")
    assert sub.ports == ["A", "Y", "VSS"]
    assert [e.name for e in sub.devices] == ["X0", "X1"]
    x0 = sub.devices[0]
    assert x0.nodes == ["Y.t0", "A.t0", "VSS.t0", "VSS"] and x0.model == "sky130_fd_pr__nfet_01v8"
    assert x0.params["as"] == "0.091" and x0.params["l"] == "0.15"      # '+' continuation joined
    assert len(sub.resistors) == 8 and sub.resistors[2].value == 1000.0
    mapping = netlist.node_nets(sub)
    assert mapping["A.t1"] == "A" and mapping["Y.t0"] == "Y" and mapping["VSS.t0"] == "VSS"
    assert mapping["a_10_20.t1"] == "a_10_20#"                           # no plain name: Magic's '#'
    totals = {n: v / FF for n, v in netlist.total_capacitance(sub).items()}
    assert totals == pytest.approx({"A": 0.12, "Y": 2.14, "VSS": 0.55, "a_10_20#": 0.51}, rel=1e-9)
    assert netlist.ground_caps(sub)["Y"] == pytest.approx(2e-15)
    stripped = netlist.strip_parasitics(sub)
    assert not stripped.capacitors and not stripped.resistors
    assert stripped.devices[1].nodes == ["a_10_20#", "A", "Y", "VSS"]
    again = netlist.parse(stripped.text(["round trip"])).subckt("sample")
    assert [e.text() for e in again.elements] == [e.text() for e in stripped.elements]


@pytest.mark.parametrize("text, words", [
    (".subckt s A B\nX1 A\n.ends\n", "needs nodes and a model"),
    (".subckt s A B\nC1 A B abc\n.ends\n", "not a SPICE number"),
    (".subckt s A B\nC1 A B 1f\n", "has no .ends"),
    ("+ A B\n.subckt s A B\n.ends\n", "continuation"),
    (".subckt s A B\n#garbage line\n.ends\n", "not an element line"),
    (".subckt s A B\nR1 A 1k\n.ends\n", "needs two nodes and a value"),
])
def test_garbled_netlist_lines_name_the_line(text, words):
    with pytest.raises(NetlistError, match=words):
        netlist.parse(text, "garbled.spice")


def test_resistor_joining_two_nets_is_an_error():
    sub = netlist.parse(".subckt s A B\nR1 A B 10\n.ends\n").subckt("s")
    with pytest.raises(NetlistError, match="joins nets A, B|join nets A, B"):
        netlist.node_nets(sub)


def test_missing_subckt_names_it():
    with pytest.raises(NetlistError, match="subckt nosuchcell not found"):
        netlist.read(CASES / "rc_sample.spice").subckt("nosuchcell")


# --------------------------------------------------------------------------------------------
# Magic views of a21oi_1


def _sub(path: Path):
    return netlist.read(path).subckt(CELL)


@pytest.mark.tools
def test_views_exist_with_kit_port_order(build):
    folder, results = build
    ports = kit.kit_ports(CELL)
    n_devices = len(netlist.parse(kit.kit_subckt(CELL)).subckt(CELL).devices)
    for view in views.extracted_views() + [views.baseline_view()]:
        path = results[view].netlist
        assert path == unit_dir(folder, view) / f"{CELL}.spice" and path.is_file()
        sub = _sub(path)
        assert sub.ports == ports, view
        assert len(sub.devices) == n_devices, view
        assert all(d.model.startswith("sky130_fd_pr__") for d in sub.devices), view
        for d in sub.devices:
            assert "w" in d.params and "l" in d.params
    # w and l in the kit's units: the same numbers as the kit's spice view (650000u = 0.65)
    kit_wl = sorted((netlist.parse_value(d.params["w"]), netlist.parse_value(d.params["l"]))
                    for d in _sub(results["plain"].netlist).devices)
    for view in views.extracted_views():
        wl = sorted((netlist.parse_value(d.params["w"]), netlist.parse_value(d.params["l"]))
                    for d in _sub(results[view].netlist).devices)
        assert [x for pair in wl for x in pair] == pytest.approx([x for pair in kit_wl for x in pair]), view


@pytest.mark.tools
def test_same_total_c_on_every_net(build):
    _, results = build
    paths = {v: results[v].netlist for v in views.extracted_views()}
    table = views.check_same_total_c(paths)
    cc_nets = set(netlist.nets(_sub(paths["cc"])))
    assert set(table) == cc_nets and len(table) >= 10
    for net, per_view in table.items():
        assert per_view["cc"] > 0, net
        for view, value in per_view.items():
            assert abs(value - per_view["cc"]) <= limit() * per_view["cc"], (net, view)
    # the output net carries real capacitance (a sanity bound, not a limit of the spec)
    assert 0.1 < table["Y"]["cc"] < 5.0


@pytest.mark.tools
def test_c_has_no_coupling_and_cc_coupling_becomes_c_ground(build):
    _, results = build
    c = _sub(results["c"].netlist)
    cc = _sub(results["cc"].netlist)
    assert netlist.coupling_caps(c) == []
    assert all(netlist.GROUND in cap.nodes for cap in c.capacitors)
    cc_coupling = netlist.coupling_caps(cc)
    assert len(cc_coupling) == len(cc.capacitors) > 20       # cc: every capacitor joins two nets
    c_ground = netlist.ground_caps(c)
    assert sum(c_ground.values()) == pytest.approx(2 * sum(v for _, _, v in cc_coupling), rel=1e-6)
    cc_total = netlist.total_capacitance(cc)
    for net, total in cc_total.items():
        assert c_ground.get(net, 0.0) == pytest.approx(total, rel=1e-6, abs=1e-24), net


@pytest.mark.tools
def test_rcc_has_resistors_and_subnodes_map_to_nets(build):
    _, results = build
    rcc = _sub(results["rcc"].netlist)
    cc = _sub(results["cc"].netlist)
    assert len(rcc.resistors) > 10 and all(r.value > 0 for r in rcc.resistors)
    mapping = netlist.node_nets(rcc)
    subnodes = [n for n in mapping if netlist.SUBNODE.match(n)]
    assert len(subnodes) > 10
    assert set(mapping.values()) == set(netlist.nets(cc))
    assert netlist.coupling_caps(rcc), "rcc keeps coupling capacitors"


@pytest.mark.tools
def test_magic_rcc_double_count_is_corrected(build):
    """Magic's own rcc netlist breaks §4.3 (coupling counted twice); the written view does not."""
    folder, results = build
    raw = netlist.read(unit_dir(folder, "rcc") / "extract" / f"{CELL}.magic.spice").subckt(CELL)
    raw_total = {n: v / FF for n, v in netlist.total_capacitance(raw).items()}
    cc_total = views.net_totals(results["cc"].netlist)
    written = views.net_totals(results["rcc"].netlist)
    assert abs(raw_total["Y"] - cc_total["Y"]) > 10 * limit() * cc_total["Y"]
    assert written["Y"] == pytest.approx(cc_total["Y"], rel=1e-6)
    record = json.loads(results["rcc"].filter.read_text())
    assert record["magic_excess_fF"]["Y"] == pytest.approx(raw_total["Y"] - cc_total["Y"], abs=1e-4)


# --------------------------------------------------------------------------------------------
# §4.1: resistance only where the model file does not hold it


def _other_rcc() -> list[str]:
    return [views.rcc_name(tag) for _, tag in views.model_files()[1:]]


@pytest.mark.tools
def test_rcc_inventory_by_layer(build):
    """a21oi_1's rcc view of each model file, resistor by resistor split by layer: no diffusion or
    well resistance in either; licon on diffusion only in the view of the file whose devices have
    no source/drain resistance; the layers both views extract hold the same resistance; the split
    adds up to the view's resistors."""
    _, results = build
    recs = {}
    for name in ["rcc"] + _other_rcc():
        rec = json.loads(results[name].filter.read_text())["resistance_filter"]
        recs[name] = rec
        inv = rec["inventory_ohm"]
        sub = _sub(results[name].netlist)
        assert sum(inv.values()) == pytest.approx(sum(r.value for r in sub.resistors), rel=2e-3)
        assert "diffusion" not in inv and "well" not in inv, name
        for layer in ("poly", "licon_poly", "li1", "mcon", "met1"):
            assert inv.get(layer, 0) > 0, (name, layer)
        holds = rec["model_holds_source_drain_resistance"]
        assert ("licon_diffusion" in inv) == (not holds), name
        assert rec["layers"]["licon_diffusion"].startswith("not extracted" if holds else "extracted")
        assert "generated from $PDK_ROOT/" in rec["tech_copy"]
    assert [recs[n]["model_holds_source_drain_resistance"] for n in recs] == [True] + [False] * len(_other_rcc())
    for name in _other_rcc():
        for layer in ("poly", "licon_poly", "mcon"):
            assert recs[name]["inventory_ohm"][layer] == pytest.approx(recs["rcc"]["inventory_ohm"][layer], rel=0.01)
        # licon on diffusion: the largest layer where it is extracted (a contact of 185 or 585 ohm
        # on every source and drain)
        assert recs[name]["inventory_ohm"]["licon_diffusion"] > 185.0 * 3
    # the tech copy is written into the run folder, never into the repository
    folder = results["rcc"].netlist.parent / "extract"
    copy = (folder / kit.magic_tech().name).read_text()
    assert copy != kit.magic_tech().read_text()
    import subprocess
    tracked = subprocess.run(["git", "ls-files", "*.tech"], cwd=spec.REPO, capture_output=True, text=True,
                             check=True).stdout.split()
    assert tracked == ["tests/cases/extract/resistance.tech"]


@pytest.mark.tools
def test_rcc_views_pass_same_total_c(build):
    _, results = build
    paths = {v: results[v].netlist for v in views.extracted_views() + _other_rcc()}
    table = views.check_same_total_c(paths)
    assert set(next(iter(table.values()))) == set(paths)


@pytest.mark.tools
@pytest.mark.slow
def test_planted_diffusion_resistance_fails_the_rcc_view(tmp_path):
    """tests/patches/rcc-diffusion-kept.patch, applied to a copy of the project, makes the tech
    copy keep the diffusion's sheet resistance: the rcc view then holds diffusion resistors, and
    its extraction must fail naming one, by the inventory's measured share."""
    import shutil
    import subprocess
    import sys
    patch = spec.REPO / "tests" / "patches" / "rcc-diffusion-kept.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    dst = tmp_path / "project"
    shutil.copytree(spec.REPO / "obtrace", dst / "obtrace", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=dst, check=True,
                   capture_output=True, text=True)
    code = ("import json, obtrace\n"
            "from obtrace.extract import views\n"
            "from obtrace.extract.magic import ExtractError\n"
            f"assert obtrace.__file__.startswith({str(dst)!r})\n"
            "try:\n"
            f"    views.extract_views({CELL!r}, {CORNER!r}, models=False)\n"
            "    print(json.dumps({'error': None}))\n"
            "except ExtractError as err:\n"
            "    print(json.dumps({'error': str(err)}))\n")
    env = dict(os.environ, PYTHONPATH=str(dst), OBTRACE_BUILD=str(tmp_path / "build"),
               OBTRACE_SPEC_DIR=str(spec.spec_dir()))
    proc = subprocess.run([sys.executable, "-c", code], env=env, text=True, capture_output=True, cwd=dst)
    assert proc.returncode == 0, proc.stderr[-3000:]
    error = json.loads(proc.stdout.strip().splitlines()[-1])["error"]
    assert error is not None, "the planted diffusion resistance was not caught"
    m = re.search(r"view rcc: resistor R\d+ \(.*\) holds ([\d.]+) ohm of diffusion resistance", error)
    assert m and float(m.group(1)) > 1.0, error
    assert not (unit_dir(tmp_path / "build", "rcc") / f"{CELL}.spice").exists()   # no view written


def _moved_copy(src: Path, dst: Path, net: str, target_fF: float) -> Path:
    """A copy of a view's netlist where net's total capacitance is target and no other net moves.

    Up: a capacitor from net to ground (node 0) is added. Down: net's largest capacitor to the
    substrate node is reduced and the substrate node gets the difference back to ground.
    """
    sub = _sub(src)
    mapping = netlist.node_nets(sub)
    delta = target_fF * FF - netlist.total_capacitance(sub)[net]
    node = next(n for n, m in mapping.items() if m == net)
    if delta > 0:
        sub.elements.append(netlist.Element("Cmoved", [node, netlist.GROUND], value=delta))
    else:
        substrate = json.loads(src.with_suffix(".filter.json").read_text())["ground_node"]
        caps = [c for c in sub.capacitors if {mapping[n] for n in c.nodes} == {net, substrate}]
        biggest = max(caps, key=lambda c: c.value)
        biggest.value += delta
        assert biggest.value > 0
        sub_node = next(n for n in biggest.nodes if mapping[n] == substrate)
        sub.elements.append(netlist.Element("Cmoved", [sub_node, netlist.GROUND], value=-delta))
    dst.write_text(sub.text([f"deliberate test bug: total capacitance of net {net} moved to "
                             f"{target_fF:.6f} fF (tests/test_extract.py)"]))
    return dst


@pytest.mark.tools
@pytest.mark.parametrize("factor, fails", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_same_total_c_gate_either_side_of_its_limit(build, tmp_path, factor, fails):
    _, results = build
    cc_path, rcc_path = results["cc"].netlist, results["rcc"].netlist
    ref = views.net_totals(cc_path)["Y"]
    copy = _moved_copy(rcc_path, tmp_path / f"{CELL}.spice", "Y", ref * (1 + factor * limit()))
    paths = {"c": results["c"].netlist, "cc": cc_path, "rcc": copy}
    moved = views.net_totals(copy)
    assert moved["Y"] == pytest.approx(ref * (1 + factor * limit()), rel=1e-6)
    others = views.net_totals(rcc_path)
    assert all(moved[n] == pytest.approx(v, rel=1e-6) for n, v in others.items() if n != "Y")
    if fails:
        with pytest.raises(SameTotalCError, match=r"net Y: .* view rcc"):
            views.check_same_total_c(paths)
    else:
        views.check_same_total_c(paths)


@pytest.mark.tools
def test_same_total_c_gate_with_missing_or_garbled_input(build, tmp_path):
    _, results = build
    cc_path = results["cc"].netlist
    with pytest.raises(ExtractError, match="not found"):
        views.check_same_total_c({"cc": cc_path, "rcc": tmp_path / "missing.spice"})
    cut = tmp_path / "cut.spice"
    cut.write_text(results["rcc"].netlist.read_text().split(".ends")[0])
    with pytest.raises(ExtractError, match="no .ends"):
        views.check_same_total_c({"cc": cc_path, "rcc": cut})
    # a net missing from one view
    sub = _sub(results["c"].netlist)
    sub.elements = [e for e in sub.elements if not (e.kind == "C" and "a_199_47#" in e.nodes)]
    sub.elements = [e.copy(nodes=["a_199_47x" if n == "a_199_47#" else n for n in e.nodes])
                    for e in sub.elements]
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(sub.text(["deliberate test bug: net a_199_47# renamed"]))
    with pytest.raises(SameTotalCError, match="different nets"):
        views.check_same_total_c({"cc": cc_path, "c": renamed})


@pytest.mark.tools
def test_filter_settings_recorded(build):
    folder, results = build
    style = spec.corner(CORNER)["rc_style"]
    for view in views.extracted_views():
        rec = json.loads(results[view].filter.read_text())
        assert rec["cell"] == CELL and rec["view"] == view and rec["corner"] == CORNER
        assert rec["extraction_style"] == style
        assert rec["ext2spice_cthresh_fF"] == 0 and rec["ext2spice_rthresh_ohm"] == 0
        assert rec["magic_version"] == magic.version()
        assert rec["comment"].startswith(f"view {view}: Magic ") and style in rec["comment"]
        assert (rec["extresist_tolerance"] is not None) == (view == "rcc")
    assert json.loads(results["c"].filter.read_text())["ground_node"] == netlist.GROUND
    plain = json.loads(results["plain"].filter.read_text())
    assert plain["parasitics"] == "none" and "kit's spice netlist" in plain["source"]
    # no machine path in any record or netlist header
    for view in views.extracted_views() + ["plain"]:
        record = results[view].filter.read_text()
        header = "\n".join(ln for ln in results[view].netlist.read_text().splitlines() if ln.startswith("*"))
        roots = (str(spec.REPO.parent), tempfile.gettempdir(), str(Path.home()), str(folder),
                 os.environ["PDK_ROOT"])
        for root in roots:
            assert root not in record and root not in header, (view, root)


@pytest.mark.tools
def test_rerun_reuses_unchanged_work(build):
    _, first = build
    again = views.extract_views(CELL, CORNER)
    for view in views.extracted_views():
        assert again[view].reused, view
        assert again[view].netlist.read_text() == first[view].netlist.read_text()
    assert again["cc"].magic_seconds == first["cc"].magic_seconds      # no new Magic run


def _tiny_gds(path: Path, cell: str) -> Path:
    """A GDS library holding one empty cell (written here: not a kit file)."""
    def rec(kind: int, dtype: int, data: bytes = b"") -> bytes:
        return struct.pack(">HBB", 4 + len(data), kind, dtype) + data

    def text(s: str) -> bytes:
        b = s.encode()
        return b + (b"\0" if len(b) % 2 else b"")

    def real8(x: float) -> bytes:
        exp = 64
        while x >= 1:
            x /= 16
            exp += 1
        while x < 1 / 16:
            x *= 16
            exp -= 1
        return bytes([exp]) + int(round(x * 2 ** 56)).to_bytes(7, "big")

    date = struct.pack(">12h", 2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0)
    data = (rec(0x00, 0x02, struct.pack(">h", 600)) + rec(0x01, 0x02, date) + rec(0x02, 0x06, text("obtrace_test"))
            + rec(0x03, 0x05, real8(1e-3) + real8(1e-9)) + rec(0x05, 0x02, date)
            + rec(0x06, 0x06, text(cell)) + rec(0x07, 0x00) + rec(0x04, 0x00))
    path.write_bytes(data)
    return path


@pytest.mark.tools
def test_cell_missing_from_gds_names_cell_and_view(tmp_path, monkeypatch):
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path / "build"))
    gds = _tiny_gds(tmp_path / "other.gds", "obtrace_other_cell")
    with pytest.raises(ExtractError, match=rf"cell {CELL} view cc: .*{CELL} not found in GDS"):
        views.extract_views(CELL, CORNER, gds=gds)
    assert not (unit_dir(tmp_path / "build", "cc") / f"{CELL}.spice").exists()


@pytest.mark.tools
def test_missing_gds_file_and_unknown_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path / "build"))
    with pytest.raises(ExtractError, match=f"cell {CELL}: GDS not found"):
        views.extract_views(CELL, CORNER, gds=tmp_path / "none.gds")
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__nokitcell"):
        views.extract_views("sky130_fd_sc_hd__nokitcell", CORNER)


def test_garbled_gds_names_the_cell_and_view(tmp_path, monkeypatch):
    """A GDS file whose bytes are not GDS: Magic's read fails and the error names cell and view;
    no view netlist is left behind."""
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path / "build"))
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"this is not a GDS stream\n" * 40)
    with pytest.raises(ExtractError, match=f"{CELL}.*cc"):
        views.extract_views(CELL, CORNER, gds=bad)
    assert not list((tmp_path / "build").rglob(f"{CELL}.spice"))


# --------------------------------------------------------------------------------------------
# Magic's files, garbled or cut short (no tools: written by the test)

EXT_OK = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 0.5 1
resistclasses 4400000 2200000
port "A" 1 0 0 1 1 li
node "A" 0 20 0 0 li 0 0
substrate "VNB" 0 4 0 0 pw 0 0
node "Y" 0 30 5 5 li 0 0
cap "A" "Y" 8
device msubckt sky130_fd_pr__nfet_01v8 1 1 2 2 "VNB" "A" 4 0 "Y" 4 0 "VNB" 4 0
"""


def test_ext_read_and_garbled_ext_named(tmp_path):
    p = tmp_path / "cell.ext"
    p.write_text(EXT_OK)
    ext = magic.read_ext(p)
    assert ext.cscale == 0.5 and ext.substrate == "VNB" and ext.devices == 1
    assert ext.ground["Y"] == pytest.approx(15e-18) and ext.coupling == [("A", "Y", pytest.approx(4e-18))]
    cases = {
        "a number garbled": (EXT_OK.replace('node "Y" 0 30', 'node "Y" 0 3x0'), r"cell.ext:\d+: can't read node line"),
        "a quote cut": (EXT_OK.replace('cap "A" "Y" 8', 'cap "A "Y" 8'), r"cell.ext:\d+: can't read line"),
        "cut before the scale": ("\n".join(EXT_OK.splitlines()[:4]) + '\nnode "A" 0 20 0 0\n', "node line before the scale line"),
        "no style": (EXT_OK.replace("style ngspice()\n", ""), "no style or scale line"),
        "a hierarchical cell": (EXT_OK + 'use sub sub_0 1 0 0 0 1 0\n', "'use' line: obtrace reads flat cells only"),
        "a cap line cut short": (EXT_OK.replace('cap "A" "Y" 8', 'cap "A" "Y"'), r"can't read cap line"),
    }
    for what, (text, match) in cases.items():
        p.write_text(text)
        with pytest.raises(ExtractError, match=match):
            magic.read_ext(p)
    with pytest.raises(ExtractError, match="Magic output missing"):
        magic.read_ext(tmp_path / "none.ext")


def test_res_ext_garbled_named(tmp_path):
    p = tmp_path / "cell.res.ext"
    p.write_text('rnode "Y.t0" 0 10 1 2 0\nresist "Y" "Y.t0" 25.5\nkillnode "Y"\n')
    res = magic.read_res_ext(p, 0.5)
    assert res.resistors == [("Y", "Y.t0", 25.5)] and res.killed == ["Y"]
    for text, match in (('resist "Y" "Y.t0" 2x5\n', "can't read resist line"),
                        ('rnode "Y.t0" 0 10\n', "can't read rnode line"),
                        ('wobble "Y"\n', "line not understood")):
        p.write_text(text)
        with pytest.raises(ExtractError, match=match):
            magic.read_res_ext(p, 0.5)
    p.write_text('rnode "Y.t0" 0 10 1 2 0\n')
    with pytest.raises(ExtractError, match="no capacitance scale"):
        magic.read_res_ext(p)
